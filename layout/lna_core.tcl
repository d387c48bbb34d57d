# lna_core layout: kit device generators, rows above and below one routing channel

# Device sizes, as in cells/lna_core.sch (W is the total width)
set size(M1)    {W 105 L 0.15 nf 21}
set size(M2)    {W 110 L 0.15 nf 22}
set size(MR2)   {W 10 L 0.15 nf 2}
set size(MB0)   {W 24 L 2 nf 4}
set size(MBT)   {W 24 L 2 nf 4}
set size(MBP)   {W 24 L 2 nf 4}
set size(MBA2)  {W 24 L 2 nf 4}
set size(MPT)   {W 40 L 0.5 nf 4}
set size(MPC2)  {W 40 L 0.5 nf 4}
set size(MPU)   {W 1 L 0.15 nf 1}
set size(MPB)   {W 8 L 1 nf 2}
set size(MPU2)  {W 1 L 0.15 nf 1}
set size(MTAIL) {W 4 L 1 nf 1}
set size(MEA1)  {W 40 L 2 nf 2}
set size(MEA2)  {W 40 L 2 nf 2}
set size(MEL1)  {W 8 L 4 nf 1}
set size(MEL2)  {W 8 L 4 nf 1}
set size(MEC)   {W 128 L 4 nf 16}
set size(MEP)   {W 32 L 1 nf 8}
set size(MN)    {W 400 L 0.15 nf 80}
set size(MSW1)  {W 12 L 0.15 nf 1}
set size(MSW2)  {W 12 L 0.15 nf 1}
set size(MPD1)  {W 1 L 0.15 nf 1}
set size(MPD2)  {W 1 L 0.15 nf 1}
set size(MPD4)  {W 1 L 0.15 nf 1}
set size(MPD5)  {W 1 L 0.15 nf 1}
set size(MPD6)  {W 1 L 0.15 nf 1}
set size(MPD7)  {W 1 L 0.15 nf 1}
set size(MTAIL2) {W 4 L 1 nf 1}
set size(MEB1)  {W 40 L 2 nf 2}
set size(MEB2)  {W 40 L 2 nf 2}
set size(MEM1)  {W 8 L 4 nf 1}
set size(MEM2)  {W 8 L 4 nf 1}
set size(MEC2)  {W 32 L 4 nf 4}
set size(MEP2)  {W 8 L 1 nf 2}
set size(MNR)   {W 200 L 0.15 nf 40}
set size(MPU3)  {W 1 L 0.15 nf 1}
set size(MCL)   {W 10 L 0.15 nf 2}
set size(MCI)   {W 5 L 0.15 nf 1}
set size(MPCL)  {W 1 L 4 nf 1}
set size(MCP)   {W 1 L 0.15 nf 1}
set size(RT1)   {W 1.41 L 8.5}
set size(RT2)   {W 1.41 L 8.5}
set size(RT3)   {W 1.41 L 8.5}
set size(RT4)   {W 1.41 L 8.5}
set size(RT5)   {W 1.41 L 8.5}
set size(RT6)   {W 1.41 L 8.5}
set size(RD2A)  {W 1.41 L 11}
set size(RD2B)  {W 1.41 L 11}
set size(RSH)   {W 5.73 L 4.5}
set size(RSN)   {W 0.69 L 20}
set size(RM)    {W 0.69 L 4}
set size(RVS)   {W 1.41 L 8.5}
set size(RG1)   {W 0.69 L 20}
set size(RG2)   {W 0.69 L 10}
set size(RSS)   {W 0.69 L 20}
set size(RM2)   {W 0.69 L 4}
set size(C2)    {W 12 L 12}
set size(CT)    {W 23 L 23}
set size(CSN)   {W 10 L 10}
set size(CM)    {W 60 L 60}
set size(CC2)   {W 20 L 20}
set size(CG1)   {W 49 L 49}
set size(CG2)   {W 49 L 49}
set size(CSS)   {W 10 L 10}
set size(CM2)   {W 20 L 20}

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/lna_core.gds"}]

# Generated cells, made before the units change to microns
proc size_of {name key} { return [dict get $::size($name) $key] }

proc finger_width {name} {
    return [expr {[size_of $name W] / double([size_of $name nf])}]
}

proc make_mos {type w l nf} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 0 topc 1 botc 1]
}

proc make_res {w l} {
    set variant [string map {. p} [format %.2f $w]]
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$variant \
        w $w l $l guard 0]
}

# MIMs above the generator's 30 um dialog limit are made without its check
proc make_mim {w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
}

set pmos {MPT MPC2 MPU MPB MPU2 MTAIL MEA1 MEA2 MEP MTAIL2 MEB1 MEB2 MEP2 MPU3 MPCL}
foreach name [array names size] {
    set w [size_of $name W]
    set l [size_of $name L]
    if {$name in $pmos} {
        set cell($name) [make_mos pfet [finger_width $name] $l [size_of $name nf]]
        continue
    }
    switch -glob $name {
        M*  { set cell($name) [make_mos nfet [finger_width $name] $l [size_of $name nf]] }
        R*  { set cell($name) [make_res $w $l] }
        C*  { set cell($name) [make_mim $w $l] }
    }
}

# M2 in halves around its replica
set nf [size_of M2 nf]
set half(M2) [expr {$nf / 2}]
set cell(M2a) [make_mos nfet [finger_width M2] [size_of M2 L] $half(M2)]
set cell(M2b) [make_mos nfet [finger_width M2] [size_of M2 L] [expr {$nf - $half(M2)}]]

# Dummy fingers, one cell for each matched device
set dummies {M1 nfet M2 nfet MB0 nfet MEA1 pfet MEL1 nfet}
foreach {name type} $dummies {
    set cell(dummy_$name) [make_mos $type [finger_width $name] [size_of $name L] 1]
}
set cell(dummy_R) [make_res [size_of RT1 W] [size_of RT1 L]]

# Mirror devices drawn finger by finger for interdigitation
set mirrors {MB0 MBT MBP MBA2}
foreach name $mirrors {
    set cell(unit_$name) [make_mos nfet [finger_width $name] [size_of $name L] 1]
}

load lna_core -silent
units microns
snap internal
drc off

# Drawing helpers, in um
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc place {name x y} {
    getcell $::cell($name) child 0 0 parent [grid $x] [grid $y]
    if {[incr ::placed($name)] == 1} {
        identify X$name
    } else {
        identify X${name}_$::placed($name)
    }
}

# Via stack from layer `from` up to m3 at (x, y), pads centred on the point
proc stack {from x y} {
    set levels {li 0 m1 1 m2 2 m3 3}
    set start [dict get $levels $from]
    if {$start <= 0} {
        rect li [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$start <= 1} {
        rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Stubs: m3 from a pin at (x, y) to the net's channel track, drawn once the
# channel is laid out
set stubs {}
proc stub {net x y {pin m2} {width 0.45} {via {}}} {
    lappend ::stubs [list $net [grid $x] [grid $y] $pin $width $via]
}

# Supply metal. Metal 3 of VSS and VDD is listed as it is drawn, and so are
# the metal 4 and metal 5 areas of each net, so that via3 and via4 can be cut
# wherever a net's layers overlap once the channel is laid out.
set supplies {VSS VDD}
set supply_wires {}
proc supply_m3 {net x1 y1 x2 y2} {
    if {$net in $::supplies} { lappend ::supply_wires [list $net $x1 $y1 $x2 $y2] }
}

proc plate {layer net x1 y1 x2 y2} {
    lappend ::plates($layer.$net) [list $x1 $y1 $x2 $y2]
}

# Metal 4 of a supply from y in a row to the net's band in the channel,
# and metal 5 of VSS from y to the channel's VSS plane (VDD has no metal 5)
proc riser {net x1 x2 y} {
    set edge $::riser_edge($net.[expr {$y > 0 ? "A" : "B"}])
    plate m4 $net $x1 [expr {min($y, $edge)}] $x2 [expr {max($y, $edge)}]
}

proc rise5 {net x1 x2 y} {
    if {$net ne "VSS"} return
    set edge [expr {$y > 0 ? [lindex $::spine 1] - 0.1 : [lindex $::spine 0] + 0.1}]
    plate m5 $net $x1 [expr {min($y, $edge)}] $x2 [expr {max($y, $edge)}]
}

# Metal 2 and 3 over one area, joined by a via2 array
proc pad {net x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    supply_m3 $net $x1 $y1 $x2 $y2
}

# Metal 1 to 3 over one area, with via1 and via2 arrays
proc full_pad {net x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    pad $net $x1 $y1 $x2 $y2
}

# Guard ring through contact centres x1 y1 x2 y2, tap type psd or nsd
proc ring {tap x1 y1 x2 y2} {
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $tap [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.165}] [expr {$c + 0.165}] [expr {$d + 0.165}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $contact [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $contact [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}

# MOS geometry: contact pitch, strip positions and gate contact rows
proc pitch {l nf} {
    set half [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    return [expr {2 * ($half + 0.145)}]
}

proc strips {cx l nf} {
    set p [pitch $l $nf]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$cx + ($i - $nf / 2.0) * $p}]
    }
    return $result
}

proc half_width {l nf} { return [expr {$nf * [pitch $l $nf] / 2.0 + 0.145}] }

# Source and drain straps on metal 2, via1 on every strip of the terminal,
# widened to reach the stubs
proc strap {xs ya yb pins} {
    foreach x $xs {
        rect m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
        rect via1 [expr {$x - 0.13}] [expr {$ya + 0.05}] [expr {$x + 0.13}] [expr {$yb - 0.05}]
    }
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    foreach x $pins {
        set left [expr {min($left, $x - 0.3)}]
        set right [expr {max($right, $x + 0.3)}]
    }
    rect m2 $left $ya $right $yb
}

# Gate pin above a metal 1 gate row at height gy
proc gate_pin {net x gy} {
    rect m1 [expr {$x - 0.25}] [expr {$gy - 0.115}] [expr {$x + 0.25}] [expr {$gy + 0.6}]
    rect via1 [expr {$x - 0.13}] [expr {$gy + 0.03}] [expr {$x + 0.13}] [expr {$gy + 0.29}]
    rect m2 [expr {$x - 0.3}] $gy [expr {$x + 0.3}] [expr {$gy + 0.75}]
    stub $net $x [expr {$gy + 0.55}]
}

# Multi-finger device: source strap below, drain strap above, gate contacts
# joined on metal 1, stubs spread over its width with the gate in the middle
proc mos {cx cy w l nf gate source drain {nsource 1} {ndrain 1} {width 0.45}} {
    set xs [strips $cx $l $nf]
    set drains {}
    set sources {}
    # a supply source takes the even strips, one more than the odd ones and
    # the outer ones among them
    set supply [expr {$source in $::supplies}]
    set i 0
    foreach x $xs {
        if {($i % 2 == 0) != $supply} { lappend drains $x } else { lappend sources $x }
        incr i
    }

    set n [expr {$nsource + $ndrain + 1}]
    set step [expr {max(0.9, $width + 0.32, ([lindex $xs end] - [lindex $xs 0]) / double($n))}]
    set slots {}
    for {set j 0} {$j < $n} {incr j} {
        lappend slots [expr {$cx + ($j - ($n - 1) / 2.0) * $step}]
    }
    set source_pins [lrange $slots 0 [expr {$nsource - 1}]]
    set gate_x [lindex $slots $nsource]
    set drain_pins [lrange $slots [expr {$nsource + 1}] end]

    set hw [expr {$w / 2.0}]
    set ys [expr {$cy - $hw / 2.0 - 0.075}]
    set yd [expr {$cy + $hw / 2.0 + 0.075}]
    # a supply source strap takes 65% of the finger, for more via1
    set split [expr {$supply ? 0.3 * $hw : 0}]
    strap $sources [expr {$cy - $hw + 0.1}] [expr {$cy + $split - 0.25}] $source_pins
    strap $drains [expr {$cy + $split + 0.25}] [expr {$cy + $hw - 0.1}] $drain_pins
    set via {}
    if {$supply} {
        set via [expr {$cy > 0 ? $cy - $hw + 0.1 : $cy + $split - 0.25}]
    }
    foreach x $source_pins { stub $source $x $ys m2 $width $via }
    foreach x $drain_pins { stub $drain $x $yd m2 $width }
    if {$supply} {
        set blocked [list $gate_x 0.45]
        foreach x $drain_pins { lappend blocked $x $width }
        source_pad $source $xs $sources $cy $hw $split $l $nf $blocked
    }

    # short fingers have their gate contacts on alternate ends
    set p [pitch $l $nf]
    set gy [expr {$cy + $hw + 0.275}]
    set left [expr {[lindex $xs 0] - 0.53}]
    set right [expr {[lindex $xs end] - $p / 2.0 + 0.145}]
    set by [expr {$cy - $hw - 0.275}]
    rect m1 $left [expr {$gy - 0.115}] $right [expr {$gy + 0.115}]
    rect m1 $left [expr {$by - 0.115}] $right [expr {$by + 0.115}]
    if {$nf > 1 && $l < 0.26} {
        rect m1 $left [expr {$by - 0.115}] [expr {$left + 0.2}] [expr {$gy + 0.115}]
    }
    gate_pin $gate $gate_x $gy
}

# Supply source strap grown into a pad: metal 1 beside the outer strips,
# metal 2 and 3 over the device's width and out to pad_low, which the group
# sets on the source side. Above the channel the drain and gate stubs cross
# the pad, so its metal 3 is cut around them.
proc source_pad {net xs sources cy hw split l nf blocked} {
    set ya [expr {$cy - $hw}]
    set yb [expr {$cy + $split - 0.25}]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set x1 [expr {$first - 0.2}]
    set x2 [expr {$last + 0.2}]
    # short fingers join their gate rows with a metal 1 bar left of the
    # first strip
    if {!($nf > 1 && $l < 0.26)} {
        set x1 [expr {$first - 0.6}]
        rect m1 $x1 $ya [expr {$first + 0.13}] $yb
        rect via1 [expr {$x1 + 0.06}] [expr {$ya + 0.06}] [expr {$first + 0.13}] [expr {$yb - 0.06}]
    }
    if {[lindex $sources end] == $last} {
        set x2 [expr {$last + 0.6}]
        rect m1 [expr {$last - 0.13}] $ya $x2 $yb
        rect via1 [expr {$last - 0.13}] [expr {$ya + 0.06}] [expr {$x2 - 0.06}] [expr {$yb - 0.06}]
    }
    set y1 [expr {min($::pad_low, $ya)}]
    rect m2 $x1 $y1 $x2 $yb

    set segments [list [list $x1 $x2]]
    if {$cy > 0} {
        foreach {x width} $blocked {
            set cut_left [expr {$x - $width / 2.0 - 0.45}]
            set cut_right [expr {$x + $width / 2.0 + 0.45}]
            set kept {}
            foreach segment $segments {
                lassign $segment a b
                if {$cut_left > $a} { lappend kept [list $a [expr {min($b, $cut_left)}]] }
                if {$cut_right < $b} { lappend kept [list [expr {max($a, $cut_right)}] $b] }
            }
            set segments $kept
        }
    }
    foreach segment $segments {
        lassign $segment a b
        if {$b - $a >= 0.5} { pad $net $a $y1 $b $yb }
    }
}

# The unused lower gate contact of a single finger, grown to the minimum
# metal 1 area
proc bottom_contact {x by} {
    rect m1 [expr {$x - 0.25}] [expr {$by - 0.115}] [expr {$x + 0.25}] [expr {$by + 0.115}]
}

# Single finger: drain jogs left and source right on metal 2, gate above
proc narrow {cx cy w l gate source drain} {
    set hw [expr {$w / 2.0}]
    set p [pitch $l 1]
    set xd [expr {$cx - $p / 2.0}]
    set xs [expr {$cx + $p / 2.0}]
    set h [expr {min($hw - 0.1, 0.35)}]
    foreach x [list $xd $xs] {
        rect m1 [expr {$x - 0.13}] [expr {$cy - $h - 0.05}] [expr {$x + 0.13}] [expr {$cy + $h + 0.05}]
        rect via1 [expr {$x - 0.13}] [expr {$cy - $h}] [expr {$x + 0.13}] [expr {$cy + $h}]
    }
    bottom_contact $cx [expr {$cy - $hw - 0.275}]
    rect m2 [expr {$xd - 1.2}] [expr {$cy - $h - 0.05}] [expr {$xd + 0.13}] [expr {$cy + $h + 0.05}]
    rect m2 [expr {$xs - 0.13}] [expr {$cy - $h - 0.05}] [expr {$xs + 1.2}] [expr {$cy + $h + 0.05}]
    stub $drain [expr {$xd - 0.95}] $cy
    stub $source [expr {$xs + 0.95}] $cy
    gate_pin $gate $cx [expr {$cy + $hw + 0.275}]

    # a supply source gets a pad beside its strip and a column clear of the
    # gate contacts, from pad_low to pad_high
    if {$source in $::supplies} {
        set x2 [expr {$xs + 1.25}]
        full_pad $source [expr {$xs - 0.13}] [expr {$cy - $hw}] $x2 [expr {$cy + $hw}]
        set x1 [expr {max($cx + 0.53, $cx + max(0.25, $l / 2.0) + 0.14, $xs - 0.13)}]
        full_pad $source $x1 $::pad_low $x2 $::pad_high
    }
}

# Dummy finger: source, drain and gate on one metal 2 patch to its tie net
proc dummy {cx cy w l net} {
    set hw [expr {$w / 2.0}]
    set p [pitch $l 1]
    set gy [expr {$cy + $hw + 0.275}]
    bottom_contact $cx [expr {$cy - $hw - 0.275}]
    foreach x [list [expr {$cx - $p / 2.0}] [expr {$cx + $p / 2.0}]] {
        rect m1 [expr {$x - 0.13}] [expr {$cy - $hw + 0.1}] [expr {$x + 0.13}] [expr {$cy + $hw - 0.1}]
        rect via1 [expr {$x - 0.13}] [expr {$cy - $hw + 0.15}] [expr {$x + 0.13}] [expr {$cy + $hw - 0.15}]
    }
    rect m2 [expr {$cx - $p / 2.0 - 0.13}] [expr {$cy - $hw + 0.1}] [expr {$cx + $p / 2.0 + 0.13}] [expr {$cy + $hw - 0.1}]
    rect m1 [expr {$cx - 0.25}] [expr {$gy - 0.115}] [expr {$cx + 0.25}] [expr {$gy + 0.6}]
    rect via1 [expr {$cx - 0.13}] [expr {$gy + 0.03}] [expr {$cx + 0.13}] [expr {$gy + 0.29}]
    rect m2 [expr {$cx - 0.2}] [expr {$cy}] [expr {$cx + 0.2}] [expr {$gy + 0.34}]
    stub $net $cx $cy
}

# Resistor heads: metal 1 pads at each end of the body
proc head_y {cy l end} {
    return [expr {$cy + $end * (($l - 0.16) / 2.0 + 1.08)}]
}

proc res_pin {net x y} {
    stack m1 $x $y
    stub $net $x $y m3
}

# Supply head: the whole metal 1 head taken up to metal 3, and over the
# pin beside it if there is one
proc res_head {net cx y w {pin {}} {wide 0}} {
    set hw [expr {$w / 2.0 - 0.05}]
    set x1 [expr {$cx - $hw}]
    set x2 [expr {$cx + $hw}]
    if {$pin ne ""} {
        set x1 [expr {min($x1, $pin - 0.25)}]
        set x2 [expr {max($x2, $pin + 0.25)}]
    }
    full_pad $net $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    if {$wide > $hw} {
        pad $net [expr {$cx - $wide}] [expr {$y - 1.0}] [expr {$cx + $wide}] [expr {$y + 1.0}]
    }
}

proc jumper {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# Resistor whose head nearest the channel is `edge` (side -1 below the
# channel, +1 above), body length l
proc resistor {name cx edge side {l {}}} {
    if {$l eq ""} { set l [size_of $name L] }
    set cy [expr {$edge + $side * (($l - 0.16) / 2.0 + 2.13)}]
    place $name $cx $cy
    return $cy
}

# Lone resistor with both heads taken to the channel. A narrow body has its
# far pin jogged aside on metal 1 (jog -1 left, +1 right) so that the two
# stubs clear each other, while a wide one has room for both on its heads.
proc two_pin {name x edge side near far {jog 1}} {
    set w [size_of $name W]
    set l [size_of $name L]
    set cx [expr {$x + max($w / 2.0, 1.5)}]
    set cy [resistor $name $cx $edge $side]
    set yn [head_y $cy $l [expr {-$side}]]
    set yf [head_y $cy $l $side]
    set jogged [expr {$w > 3 ? "" : $cx + $jog * 1.0}]
    foreach net [list $near $far] y [list $yn $yf] pin [list {} $jogged] {
        if {$net in $::supplies} {
            res_head $net $cx $y $w $pin
            riser $net [expr {$cx - max($w / 2.0, 1.0)}] [expr {$cx + max($w / 2.0, 1.0)}] \
                [expr {$y + $side * 1.2}]
        }
    }
    if {$w > 3} {
        res_pin $near [expr {$cx + $jog * 1.5}] $yn
        res_pin $far [expr {$cx - $jog * 1.5}] $yf
    } else {
        res_pin $near $cx $yn
        set xf [expr {$cx + $jog * 1.0}]
        rect m1 [expr {min($cx, $xf) - 0.25}] [expr {$yf - 0.25}] [expr {max($cx, $xf) + 0.25}] [expr {$yf + 0.25}]
        res_pin $far $xf $yf
    }
    return [expr {$cx + max($w / 2.0, 1.5) + 1.0}]
}

# MIM: top plate brought out on metal 4 towards the channel (dir -1 below,
# +1 above), bottom plate taken from its contact side on metal 3
proc mim {name cx cy top bottom dir} {
    set w [size_of $name W]
    set l [size_of $name L]
    place $name $cx $cy
    set xt [expr {$cx - $w / 2.0 + 1.5}]
    set edge [expr {$cy + $dir * $l / 2.0}]
    set yv [expr {$edge + $dir * 2.2}]
    set y1 [expr {$edge - $dir * 1.0}]
    set stub_m4 [list [expr {$xt - 0.4}] [expr {min($y1, $yv) - 0.3}] [expr {$xt + 0.4}] [expr {max($y1, $yv) + 0.3}]]
    rect m4 {*}$stub_m4
    lappend ::foreign_m4 $stub_m4
    rect via3 [expr {$xt - 0.2}] [expr {$yv - 0.2}] [expr {$xt + 0.2}] [expr {$yv + 0.2}]
    rect m3 [expr {$xt - 0.3}] [expr {$yv - 0.3}] [expr {$xt + 0.3}] [expr {$yv + 0.3}]
    stub $top $xt $yv m3 0.6
    set xb [expr {$cx + $w / 2.0 + 0.55}]
    stub $bottom $xb [expr {$edge - $dir * 0.5}] m3 0.6

    set left [expr {$cx - $w / 2.0 - 0.93}]
    set right [expr {$cx + $w / 2.0 + 0.93}]
    set bottom_y [expr {$cy - $l / 2.0 - 0.14}]
    set top_y [expr {$cy + $l / 2.0 + 0.14}]
    lappend ::keep_out [list [expr {$left - 0.3}] [expr {$bottom_y - 0.3}] [expr {$right + 0.3}] [expr {$top_y + 0.3}]]

    # A supply bottom plate is taken up from the generator's metal 4 strip
    # along its right side, widened to 0.4 um short of the next MIM's top
    # plate. Metal 5 covers the MIM too unless its top plate is an RF node.
    if {$bottom in $::supplies} {
        set far [expr {$dir < 0 ? $top_y : $bottom_y}]
        riser $bottom [expr {$right - 0.5}] [expr {$right + 1.495}] $far
        set x1 [expr {$name in $::covered ? $left - 0.2 : $right - 0.65}]
        rise5 $bottom $x1 [expr {$right + 1.645}] [expr {$far - $dir * 0.2}]
        set ::mim_m5($name) [list $x1 [expr {$right + 1.645}]]
    }
    return [list $left $right]
}

# MIM placed from x with its channel side 2.5 um off the row edge; returns
# the x after it. The 1.5 um margin keeps a neighbour's metal 3 clear of the
# top plate (capm.11).
proc mim_at {name x edge side top bottom} {
    set w [size_of $name W]
    set l [size_of $name L]
    set cx [expr {$x + 1.5 + $w / 2.0 + 0.93}]
    set cy [expr {$edge + $side * ($l / 2.0 + 2.5)}]
    return [lindex [mim $name $cx $cy $top $bottom [expr {-$side}]] 1]
}

# Device rows in one guard ring. Elements: {mos KEY gate source drain
# nsource ndrain width}, {narrow KEY gate source drain} or {dummy KEY net}.
# side is +1 for a row above the channel (edge is its bottom), -1 below.
# A supply net given as plate is laid over the group on metal 4, and VSS
# on metal 5 as well, down to the channel's bands.
proc group {x0 edge side tap ringnet elements {plate {}}} {
    set wmax 0
    foreach element $elements {
        set wmax [expr {max($wmax, [lindex $::dims([lindex $element 1]) 0])}]
    }
    if {$side > 0} {
        set cy [expr {$edge + 1.205 + $wmax / 2.0}]
    } else {
        set cy [expr {$edge - 1.705 - $wmax / 2.0}]
    }
    set ring_x1 [expr {$x0 + 0.205}]
    set x [expr {$ring_x1 + 1.0}]
    set ring_y1 [expr {$cy - $wmax / 2.0 - 1.0}]
    set ring_y2 [expr {$cy + $wmax / 2.0 + 1.5}]

    # supply pads reach out to the ring on the source side, and below the
    # channel through it
    if {$side > 0} {
        set ::pad_low $ring_y1
    } else {
        set ::pad_low [expr {$ring_y1 - 0.6}]
    }
    set ::pad_high [expr {$ring_y2 - 0.6}]

    foreach element $elements {
        lassign [concat $element {{} {} {} 1 1 0.45}] kind key gate source drain nsource ndrain width
        if {$kind eq "mos" && [llength $element] < 6} { lassign {1 1} nsource ndrain }
        if {$kind eq "mos" && [llength $element] < 8} { set width 0.45 }
        if {$kind eq "dummy" && $gate eq ""} { set gate VSS }
        lassign $::dims($key) w l nf
        set extent [expr {[half_width $l $nf] + 0.5}]
        if {$kind eq "narrow"} { set extent [expr {max($extent, 1.55, [pitch $l 1] / 2.0 + 1.35)}] }
        if {$kind eq "mos" && $nf < 4} { set extent [expr {max($extent, 1.4)}] }
        set cx [expr {$x + $extent}]
        place $key $cx $cy
        switch $kind {
            mos    { mos $cx $cy $w $l $nf $gate $source $drain $nsource $ndrain $width }
            narrow { narrow $cx $cy $w $l $gate $source $drain }
            dummy  { dummy $cx $cy $w $l $gate }
        }
        set x [expr {$cx + $extent + 0.5}]
    }

    set ring_x2 [expr {$x + 0.1}]
    ring $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2
    if {$tap eq "nsd"} {
        rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
    }
    set ry [expr {$side > 0 ? $ring_y1 : $ring_y2}]
    stack li [expr {$ring_x1 + 0.35}] $ry
    stub $ringnet [expr {$ring_x1 + 0.35}] $ry m3

    if {$plate ne ""} {
        set far [expr {$side > 0 ? $ring_y2 + 0.3 : $::pad_low - 0.3}]
        set x1 [expr {$ring_x1 - 0.3}]
        set x2 [expr {$ring_x2 + 0.3}]
        # a neighbour's plate of the same net is joined, since a narrow notch
        # between two wide plates breaks met4.5a
        if {[info exists ::last_plate] && [lindex $::last_plate 0] eq $plate
                && $x1 > [lindex $::last_plate 2] && $x1 - [lindex $::last_plate 2] < 1.5} {
            set x1 [expr {[lindex $::last_plate 2] - 0.1}]
        }
        riser $plate $x1 $x2 $far
        rise5 $plate [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] [expr {$far + $side * 0.2}]
        set ::last_plate [list $plate $x1 $x2 $far]
    }
    return [expr {$ring_x2 + 0.205}]
}

# Finger sizes of every device and of the split halves and dummies
foreach name [array names size] {
    if {[string match M* $name]} {
        set dims($name) [list [finger_width $name] [size_of $name L] [size_of $name nf]]
    }
}
lassign $dims(M2) w l nf
set dims(M2a) [list $w $l $half(M2)]
set dims(M2b) [list $w $l [expr {$nf - $half(M2)}]]
foreach {name type} $dummies {
    set dims(dummy_$name) [list [finger_width $name] [size_of $name L] 1]
}
foreach name $mirrors {
    set dims(unit_$name) [list [finger_width $name] [size_of $name L] 1]
}

# Channel: the lower half serves the row below, the upper half the row
# above. A net used by both rows is bridged at the left end, or at the right
# end for the amplifier's nets, which then never run past the RF devices.
# Nets in one braced entry share a track height and must not overlap in x.
# Bridged nets are nested, the lowest in the lower half being the highest in
# the upper half and the outermost, so that no bridge crosses another track.
set widths {VSS 1.5 VDD 1.0 D2 1.0 S2 1.0 D1 1.0 IN 1.0 VS 1.0}
set lower {VSS VDD {IBC TAIL TAIL2} {VB OUT2} {VT NA NA2} {PD X2} PDB {FCH X} {NG OUT1} VBP {VG XM2} VG2 VR2 {RD2 VS} VSN SR S2N CLG}
set upper {CLG S2N SR {VSN VS} {RD2 OUT1} {VR2 X} {VG2 XM} VG VDD VSS D2 S2 D1 IN}
set right_bridged {X OUT1 VS SR S2N CLG}
set both_ends {VSS}
set y 0.5
foreach side {B A} entries [list $lower $upper] {
    foreach entry $entries {
        set width 0.5
        foreach net $entry {
            if {[dict exists $widths $net]} { set width [expr {max($width, [dict get $widths $net])}] }
        }
        foreach net $entry {
            set track($net.$side) [expr {$y + $width / 2.0}]
            set track_width($net.$side) $width
            lappend tracks $net.$side
        }
        lappend shared [list $side $entry]
        set y [expr {$y + $width + 0.5}]
    }
}
set row_a [expr {$y + 1.0}]
set row_b -1.0

# Supply bands on metal 4 along the channel: VSS over its lower track, VDD
# over the middle and VSS over its upper track. Metal 5 of VSS covers the
# channel up to the top of the upper VSS band, which leaves the RF tracks
# above it free of supply metal.
proc track_edge {key end} {
    return [expr {$::track($key) + $end * $::track_width($key) / 2.0}]
}
set band(VDD) [list [track_edge VDD.B -1] [expr {[track_edge VDD.A 1] + 0.1}]]
set band(VSS.B) [list [expr {$row_b + 0.45}] [expr {[lindex $band(VDD) 0] - 0.4}]]
set band(VSS.A) [list [expr {[lindex $band(VDD) 1] + 0.4}] [expr {[track_edge VSS.A 1] + 0.2}]]
set riser_edge(VDD.A) [expr {[lindex $band(VDD) 1] - 0.1}]
set riser_edge(VDD.B) [expr {[lindex $band(VDD) 0] + 0.5}]
set riser_edge(VSS.A) [expr {[lindex $band(VSS.A) 0] + 0.1}]
set riser_edge(VSS.B) [expr {[lindex $band(VSS.B) 1] - 0.1}]
set spine [list $row_b [lindex $band(VSS.A) 1]]

# MIMs whose top plate may lie under VSS metal 5, and areas that via3 keeps
# out of, around every MIM
set covered {CSN CG1 CC2 CG2}
set keep_out {}
set foreign_m4 {}

# Row above the channel: RFIN sense, input and cascode devices, D2 tank,
# then the amplifier's output stage and compensation
set x 0
set x [mim_at CSN $x $row_a 1 VSN VSS]
set x [two_pin RSN [expr {$x + 1.0}] $row_a 1 IN VSN -1]

# M1's stub count follows its finger count, so that its pins stay within
# its own fingers and clear the dummies
set pins [expr {max(2, [size_of M1 nf] / 4)}]
set x [group $x $row_a 1 psd VSS [list \
    {dummy dummy_M1} [list mos M1 VG IN D1 $pins $pins 0.6] {dummy dummy_M1} \
    {mos MCL CLG VS IN}]]
set x [mim_at C2 $x $row_a 1 D1 S2]
set x [group [expr {$x + 2.0}] $row_a 1 psd VSS {
    {dummy dummy_M2} {mos M2a VG2 S2 D2 3 3 0.6} {dummy dummy_M2}
    {mos MR2 VR2 SR RD2} {dummy dummy_M2}
    {mos M2b VG2 S2 D2 3 3 0.6} {dummy dummy_M2}
}]
set x [two_pin RSS [expr {$x + 1.5}] $row_a 1 S2 S2N]
set x [mim_at CSS $x $row_a 1 S2N VSS]
set x [two_pin RSH [expr {$x + 2.0}] $row_a 1 D2 VDD]
set x [mim_at CT $x $row_a 1 D2 VSS]
set x [mim_at CG1 $x $row_a 1 VG VSS]

set x [mim_at CM $x $row_a 1 XM OUT1]
set x [two_pin RM [expr {$x + 1.0}] $row_a 1 X XM]
# MN carries VS's 0.6 mA, so its sources take ten wide stubs to VSS, and VSS
# is bridged beside it at the right end as well
set x [group [expr {$x + 1.0}] $row_a 1 psd VSS {
    {mos MEC OUT1 VSS X 2 2} {mos MN X VSS VS 10 6 0.6}
} VSS]
set x [two_pin RVS [expr {$x + 1.0}] $row_a 1 VS VSS]

# Row below the channel: switches, mirrors, PMOS, resistors, MIMs, then the
# amplifier's bias, input pair and load
set x 0
set x [group $x $row_b -1 psd VSS {
    {narrow MSW1 FCH VG NG} {narrow MSW2 FCH VG2 VR2}
    {narrow MPD1 PD VSS VG} {narrow MPD2 PD VSS VG2}
    {narrow MPD4 PD VSS VR2} {narrow MPD5 PD VSS IBC}
} VSS]
# Mirror fingers in the order ABCD DCBA ABCD ..., dummies at both ends
set drain {MB0 IBC MBT VB MBP VBP MBA2 VR2}
set fingers {}
for {set i 0} {$i < [size_of MB0 nf]} {incr i} {
    set order [expr {$i % 2 ? [lreverse $mirrors] : $mirrors}]
    foreach name $order {
        lappend fingers [list mos unit_$name IBC VSS [dict get $drain $name]]
    }
}
set x [group [expr {$x + 1.0}] $row_b -1 psd VSS [concat {{dummy dummy_MB0}} $fingers {{dummy dummy_MB0}}] VSS]
foreach {name gate source drain body} {MPT VB VT VB VT  MPC2 VB RD2 VR2 RD2} {
    set x [group [expr {$x + 2.5}] $row_b -1 nsd $body [list [list mos $name $gate $source $drain]]]
}
set x [group [expr {$x + 2.5}] $row_b -1 nsd VDD {{narrow MPU PDB VDD VB}} VDD]
set mpu_plate $last_plate

# Resistor array: series chain for VT, and the replica load as two longer
# parallel units of the same width. Every unit has its upper head at one
# height, so only the replica pair's lower heads sit apart.
set units {dummy_R RT1 RT2 RT3 RT4 RT5 RT6 RD2A RD2B dummy_R}
set pitch_r 2.8
set x [expr {$x + 2.0}]
foreach name $units {
    lappend rx($name) [expr {$x + 1.0}]
    set unit_l [expr {$name in {RD2A RD2B} ? [size_of $name L] : [size_of RT1 L]}]
    set unit_y [resistor $name [expr {$x + 1.0}] $row_b -1 $unit_l]
    if {$name ni {RD2A RD2B}} { set ry $unit_y }
    set x [expr {$x + $pitch_r}]
}
set l [size_of RT1 L]
set top [head_y $ry $l 1]
set bottom [head_y $ry $l -1]
set bottom_rd2 [head_y [expr {$ry + ($l - [size_of RD2A L]) / 2.0}] [size_of RD2A L] -1]
foreach {a b y} [list RT1 RT2 $bottom RT2 RT3 $top RT3 RT4 $bottom RT4 RT5 $top RT5 RT6 $bottom \
                     RD2A RD2B $top RD2A RD2B $bottom_rd2] {
    jumper $rx($a) $rx($b) $y
}
res_pin VDD $rx(RT1) $top
res_pin VT $rx(RT6) $top
res_pin VDD $rx(RD2A) $top
# The array's supply heads also take metal 2 and 3 over part of the gap to
# their neighbours. RD2B keeps its bare head, since its RD2 stub runs up
# past it.
foreach name {RT1 RD2A} { res_head VDD $rx($name) $top [size_of $name W] {} 1.1 }
riser VDD [expr {[lindex $mpu_plate 2] - 0.1}] [expr {$rx(RD2B) + 1.0}] [expr {$top - 1.3}]
res_pin RD2 $rx(RD2B) $bottom_rd2
foreach x $rx(dummy_R) {
    res_pin VSS $x $top
    rect m1 $x [expr {$bottom - 0.25}] [expr {$x + 1.15}] [expr {$bottom + 0.25}]
    res_pin VSS [expr {$x + 0.9}] $bottom
}
set x [expr {$x + 1.0}]

set x [two_pin RG1 $x $row_b -1 NG VG]
set x [two_pin RG2 $x $row_b -1 VR2 VG2]
set x [mim_at CC2 $x $row_b -1 VR2 VSS]
set x [mim_at CG2 $x $row_b -1 VG2 VSS]

set x [group [expr {$x + 2.5}] $row_b -1 nsd VDD {
    {mos MPB VBP VDD VBP} {narrow MPU2 PDB VDD VBP}
    {narrow MTAIL VBP VDD TAIL} {mos MEP VBP VDD X} {narrow MPCL PD VDD CLG}
} VDD]
set mpb_plate $last_plate
# Matched pairs side by side in one orientation, each between dummies
set x [group [expr {$x + 2.5}] $row_b -1 nsd TAIL {
    {dummy dummy_MEA1 TAIL} {mos MEA1 VSN TAIL NA} {mos MEA2 VS TAIL OUT1} {dummy dummy_MEA1 TAIL}
}]
set x [group [expr {$x + 2.5}] $row_b -1 psd VSS {
    {dummy dummy_MEL1} {narrow MEL1 NA VSS NA} {narrow MEL2 NA VSS OUT1} {dummy dummy_MEL1}
    {narrow MPD6 PD VSS X} {narrow MPD7 PD VSS OUT2} {narrow MCI X VSS CLG}
    {narrow MCP PD VSS CLG}
} VSS]

# Amplifier that holds SR at S2's sensed level, and its sink
set x [group [expr {$x + 2.5}] $row_b -1 nsd VDD {
    {mos MEP2 VBP VDD X2} {narrow MTAIL2 VBP VDD TAIL2} {narrow MPU3 PDB VDD X2}
} VDD]
set x [group [expr {$x + 2.5}] $row_b -1 nsd TAIL2 {
    {dummy dummy_MEA1 TAIL2} {mos MEB1 S2N TAIL2 NA2} {mos MEB2 SR TAIL2 OUT2} {dummy dummy_MEA1 TAIL2}
}]
set x [group [expr {$x + 2.5}] $row_b -1 psd VSS {
    {dummy dummy_MEL1} {narrow MEM1 NA2 VSS NA2} {narrow MEM2 NA2 VSS OUT2} {dummy dummy_MEL1}
    {mos MEC2 OUT2 VSS X2} {mos MNR X2 VSS SR 6 4 0.6}
} VSS]
set x [two_pin RM2 [expr {$x + 1.0}] $row_b -1 X2 XM2]
set x [mim_at CM2 $x $row_b -1 XM2 OUT2]

# Each stub goes to the track of its own row
set keyed {}
foreach stub $stubs {
    lassign $stub net x y pin width via
    set key $net.[expr {$y > 0 ? "A" : "B"}]
    if {![info exists track($key)]} {
        puts stderr "no track for $key"
        exit 1
    }
    lappend keyed [list $key $x $y $pin $width $via]
}

# Stubs must not touch one another
set count [llength $keyed]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $keyed $i] key_i x_i y_i pin_i w_i
    set t_i $track($key_i)
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $keyed $j] key_j x_j y_j pin_j w_j
        set t_j $track($key_j)
        if {abs($x_i - $x_j) >= ($w_i + $w_j) / 2.0 + 0.31} continue
        if {min(max($y_i, $t_i), max($y_j, $t_j)) + 0.6 < max(min($y_i, $t_i), min($y_j, $t_j))} continue
        if {$key_i eq $key_j && $x_i == $x_j} continue
        puts stderr "stub clash: $key_i at ($x_i, $y_i) and $key_j at ($x_j, $y_j)"
        incr ::clashes
    }
}

# Bridges between the halves, beyond every stub at either end, innermost
# first
set left 1e9
set right -1e9
foreach stub $keyed {
    lassign $stub key x y pin width
    lappend reach($key) $x
    set left [expr {min($left, $x)}]
    set right [expr {max($right, $x)}]
}
set bridge_width {VSS 1.5}
set bridged {}
foreach key $tracks {
    lassign [split $key .] net side
    if {$side ne "B" || ![info exists reach($net.A)] || ![info exists reach($net.B)]} continue
    lappend bridged [list $net $track($net.B)]
}
set bridged [lsort -real -decreasing -index 1 $bridged]
foreach end {-1 1} {
    set bridge [expr {$end < 0 ? $left : $right}]
    set last 0
    foreach item $bridged {
        set net [lindex $item 0]
        set at_right [expr {$net in $right_bridged || $net in $both_ends}]
        set at_left [expr {$net ni $right_bridged}]
        if {($end < 0 && !$at_left) || ($end > 0 && !$at_right)} continue
        set width [expr {[dict exists $bridge_width $net] ? [dict get $bridge_width $net] : 0.6}]
        set bridge [expr {$bridge + $end * ($last / 2.0 + 0.4 + $width / 2.0 + ($last == 0 ? 0.8 : 0))}]
        set last $width
        lappend reach($net.A) $bridge
        lappend reach($net.B) $bridge
        set hw [expr {$width / 2.0}]
        rect m3 [expr {$bridge - $hw}] [expr {$track($net.B) - 0.3}] [expr {$bridge + $hw}] [expr {$track($net.A) + 0.3}]
        supply_m3 $net [expr {$bridge - $hw}] [expr {$track($net.B) - 0.3}] [expr {$bridge + $hw}] [expr {$track($net.A) + 0.3}]
        foreach side {A B} {
            set t $track($net.$side)
            rect via2 [expr {$bridge - $hw + 0.1}] [expr {$t - 0.15}] [expr {$bridge + $hw - 0.1}] [expr {$t + 0.15}]
        }
    }
}

# Tracks and stubs
foreach key $tracks {
    if {![info exists reach($key)]} {
        puts stderr "unused track $key"
        continue
    }
    set xs [lsort -real $reach($key)]
    set span($key) [list [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]]
    set y $track($key)
    set width $track_width($key)
    rect m2 [lindex $span($key) 0] [expr {$y - $width / 2.0}] \
            [lindex $span($key) 1] [expr {$y + $width / 2.0}]
}
foreach stub $keyed {
    lassign $stub key x y pin width via
    set t $track($key)
    set hw [expr {$width / 2.0}]
    set hv [expr {$hw - 0.075}]
    set box [list [expr {$x - $hw}] [expr {min($y, $t) - 0.2}] [expr {$x + $hw}] [expr {max($y, $t) + 0.2}]]
    rect m3 {*}$box
    supply_m3 [lindex [split $key .] 0] {*}$box
    rect via2 [expr {$x - $hv}] [expr {$t - 0.15}] [expr {$x + $hv}] [expr {$t + 0.15}]
    if {$pin eq "m2"} {
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    # a supply pin has via2 along all of its strap
    if {$via ne ""} {
        rect via2 [expr {$x - $hv}] [expr {min($y, $via) + 0.05}] [expr {$x + $hv}] [expr {max($y, $via) - 0.05}]
    }
}

# Rectangle helpers for the supply metal, boxes as {x1 y1 x2 y2}
proc gap {p q} {
    lassign $p a b c d
    lassign $q e f g h
    return [expr {max($e - $c, $a - $g, $f - $d, $b - $h)}]
}

proc overlap {p q} {
    lassign $p a b c d
    lassign $q e f g h
    return [list [expr {max($a, $e)}] [expr {max($b, $f)}] [expr {min($c, $g)}] [expr {min($d, $h)}]]
}

proc shrunk {box margin} {
    lassign $box a b c d
    return [list [expr {$a + $margin}] [expr {$b + $margin}] [expr {$c - $margin}] [expr {$d - $margin}]]
}

proc fits {box size} {
    lassign $box a b c d
    return [expr {$c - $a >= $size && $d - $b >= $size}]
}

# Parts of box outside the area k
proc outside {box k} {
    lassign $box a b c d
    lassign $k e f g h
    if {$e >= $c || $g <= $a || $f >= $d || $h <= $b} { return [list $box] }
    set parts {}
    if {$f > $b} { lappend parts [list $a $b $c $f] }
    if {$h < $d} { lappend parts [list $a $h $c $d] }
    set low [expr {max($b, $f)}]
    set high [expr {min($d, $h)}]
    if {$e > $a} { lappend parts [list $a $low $e $high] }
    if {$g < $c} { lappend parts [list $g $low $c $high] }
    return $parts
}

proc inside {x y boxes margin} {
    foreach box $boxes {
        lassign $box a b c d
        if {$x - $margin >= $a && $x + $margin <= $c && $y - $margin >= $b && $y + $margin <= $d} { return 1 }
    }
    return 0
}

# A band of metal 4 along the channel, cut 0.4 um clear of the other net's
# risers
proc band {net x1 y1 x2 y2} {
    set other [expr {$net eq "VSS" ? "VDD" : "VSS"}]
    set cuts {}
    foreach box $::plates(m4.$other) {
        lassign $box a b c d
        if {$b < $y2 + 0.4 && $d > $y1 - 0.4} { lappend cuts [list [expr {$a - 0.4}] [expr {$c + 0.4}]] }
    }
    set from $x1
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut a b
        if {$a > $from} { plate m4 $net $from $y1 [expr {min($a, $x2)}] $y2 }
        set from [expr {max($from, $b)}]
    }
    if {$from < $x2} { plate m4 $net $from $y1 $x2 $y2 }
}

# Channel ends, and the right end of the RF tracks
set x_left 1e9
set x_right -1e9
foreach key [array names span] {
    lassign $span($key) a b
    set x_left [expr {min($x_left, $a)}]
    set x_right [expr {max($x_right, $b)}]
}
set rf_end -1e9
foreach net {IN D1 S2 D2} {
    if {[info exists span($net.A)]} { set rf_end [expr {max($rf_end, [lindex $span($net.A) 1] + 1.0)}] }
}

# VDD also runs down to the core's lower edge below the PMOS groups, where
# it has pins of its own, and so does VSS under CG2
set y_bottom 1e9
foreach box $plates(m5.VSS) { set y_bottom [expr {min($y_bottom, [lindex $box 1])}] }
set edge_pins {}
foreach {x1 x2 y} [list [lindex $mpu_plate 1] [expr {$rx(RD2B) + 1.0}] [lindex $mpu_plate 3] \
                      [lindex $mpb_plate 1] [lindex $mpb_plate 2] [lindex $mpb_plate 3]] {
    plate m4 VDD $x1 $y_bottom $x2 [expr {$y + 0.1}]
    lappend edge_pins VDD metal4 [expr {($x1 + $x2) / 2.0}]
}
lassign $mim_m5(CG2) x1 x2
lappend edge_pins VSS metal5 [expr {($x1 + $x2) / 2.0}]

# Bands and the VSS plane over the channel. Above the upper VSS band the RF
# tracks run at the left, so VSS fills the channel only to their right.
lassign $band(VSS.B) y1 y2
band VSS $x_left $y1 $x_right $y2
lassign $band(VDD) y1 y2
band VDD $x_left $y1 $x_right $y2
lassign $band(VSS.A) y1 y2
band VSS $x_left $y1 $x_right $y2
band VSS $rf_end $y1 $x_right [expr {$row_a - 0.45}]
lassign $spine y1 y2
plate m5 VSS $x_left $y1 $x_right $y2
plate m5 VSS $rf_end [expr {$y2 - 0.1}] $x_right [expr {$row_a - 0.4}]

# Supply metal 4 keeps 0.4 um from the other net's and from the MIMs' own
foreach net $supplies other {VDD {}} {
    foreach box $plates(m4.$net) {
        foreach near [concat [expr {$other eq "" ? {} : $plates(m4.$other)}] $foreign_m4] {
            if {[gap $box $near] < 0.399} {
                puts stderr "metal 4 clash: $net $box and $near"
                incr ::clashes
            }
        }
    }
}

foreach net $supplies {
    foreach box $plates(m4.$net) { rect m4 {*}$box }
}
foreach box $plates(m5.VSS) { rect m5 {*}$box }

# via3 wherever a supply's metal 3 lies on its own metal 4, away from the
# MIMs
foreach item $supply_wires {
    set net [lindex $item 0]
    foreach box $plates(m4.$net) {
        set parts [list [overlap [lrange $item 1 end] $box]]
        foreach k $keep_out {
            set kept {}
            foreach part $parts { lappend kept {*}[outside $part $k] }
            set parts $kept
        }
        foreach part $parts {
            set cut [shrunk $part 0.06]
            if {[fits $cut 0.32]} { rect via3 {*}$cut }
        }
    }
}

# via4 wherever VSS metal 4 lies under its metal 5, as squares on a grid of
# each plate's own and 0.42 um apart where plates overlap. Large via4 areas
# of different extents would give cuts closer than via4.2 allows.
set pitch4 1.7
foreach box $plates(m4.VSS) {
    lassign $box a b c d
    set nx [expr {int(floor(($c - $a - 1.22) / $pitch4)) + 1}]
    set ny [expr {int(floor(($d - $b - 1.22) / $pitch4)) + 1}]
    set x0 [expr {($a + $c) / 2.0 - ($nx - 1) * $pitch4 / 2.0}]
    set y0 [expr {($b + $d) / 2.0 - ($ny - 1) * $pitch4 / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [grid [expr {$x0 + $i * $pitch4}]]
            set y [grid [expr {$y0 + $j * $pitch4}]]
            if {![inside $x $y $plates(m5.VSS) 0.72]} continue
            set bx [expr {int(floor($x / 5.0))}]
            set by [expr {int(floor($y / 5.0))}]
            set near 0
            foreach di {-1 0 1} {
                foreach dj {-1 0 1} {
                    set key [expr {$bx + $di}],[expr {$by + $dj}]
                    if {![info exists cuts4($key)]} continue
                    foreach point $cuts4($key) {
                        lassign $point u v
                        if {max(abs($u - $x), abs($v - $y)) < 1.6} { set near 1 }
                    }
                }
            }
            if {$near} continue
            lappend cuts4($bx,$by) [list $x $y]
            rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        }
    }
}

# Tracks that share a height must keep apart
foreach item $shared {
    lassign $item side nets
    set spans {}
    foreach net $nets {
        if {[info exists span($net.$side)]} { lappend spans [concat $net $span($net.$side)] }
    }
    set spans [lsort -real -index 1 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans [expr {$i - 1}]] net_a from_a to_a
        lassign [lindex $spans $i] net_b from_b to_b
        if {$from_b - $to_a < 1.0} {
            puts stderr "track overlap: $net_a and $net_b on side $side"
            incr ::clashes
        }
    }
}

# Ports on the tracks
foreach net {IN D1 S2 D2 IBC NG VG VS PD PDB FCH} {
    set key [expr {[info exists reach($net.B)] ? "$net.B" : "$net.A"}]
    set x [lindex [lsort -real $reach($key)] 0]
    set y $track($key)
    box values [grid [expr {$x - 0.4}]] [grid [expr {$y - 0.1}]] [grid [expr {$x - 0.2}]] [grid [expr {$y + 0.1}]]
    label $net c metal2
    port make
}

# Inner nets are labelled too, since the merged extraction keeps only
# labelled names and the loop benches break the core at X
foreach key $tracks {
    lassign [split $key .] net side
    if {$net in {IN D1 S2 D2 IBC NG VG VS PD PDB FCH VDD VSS} || [info exists named($net)]} continue
    set named($net) 1
    set x [lindex [lsort -real $reach($key)] 0]
    set y $track($key)
    box values [grid [expr {$x - 0.4}]] [grid [expr {$y - 0.1}]] [grid [expr {$x - 0.2}]] [grid [expr {$y + 0.1}]]
    label [string tolower $net] c metal2
}

# Supply pins at both ends of the core, VDD on its metal 4 band and VSS on
# metal 5; the second label of each joins the first one's port
foreach {net layer from to} [list VDD metal4 {*}$band(VDD) VSS metal5 {*}$spine] {
    set index {}
    set y [expr {($from + $to) / 2.0}]
    foreach x [list [expr {$x_left + 1.0}] [expr {$x_right - 1.0}]] {
        box values [grid [expr {$x - 0.5}]] [grid [expr {$y - 0.5}]] [grid [expr {$x + 0.5}]] [grid [expr {$y + 0.5}]]
        label $net c $layer
        if {$index eq ""} {
            port make
            set index [port index]
        } else {
            port make $index
        }
    }
}
foreach {net layer x} $edge_pins {
    set y [expr {$y_bottom + 1.0}]
    box values [grid [expr {$x - 0.5}]] [grid [expr {$y - 0.5}]] [grid [expr {$x + 0.5}]] [grid [expr {$y + 0.5}]]
    label $net c $layer
    port make [port $net index]
}

if {[info exists clashes]} {
    puts stderr "$clashes clashes"
    exit 1
}

select top cell
puts "lna_core bounding box [box values] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
