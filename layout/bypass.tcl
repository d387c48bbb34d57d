# bypass layout: switches in one guard ring, gate feeds and GS buffers above them, the DC block beside MS2

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout/bypass.gds"}]

# Generated cells, made before the units change to microns
proc make_mos {type w nf top bottom} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l 0.15 nf $nf guard 0 topc $top botc $bottom]
}

# RSH's 4 um has no generator of its own, so the 1.41 um one draws it wider
proc make_res {variant w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$variant \
        w $w l $l guard 0]
}

# One column of MIM units, plates joined along it by the generator
proc make_mim {w l units} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $w l $l nx 1 ny $units]
}

# The switches share strips, so the finger count must stay even
set fingers 16
set rsh_width 4
set cell(switch) [make_mos nfet 5 $fingers 1 1]
set cell(nbuffer) [make_mos nfet 1 1 1 0]
set cell(pbuffer) [make_mos pfet 2 1 0 1]
set cell(feed) [make_res 0p35 0.35 44]
set cell(shunt) [make_res 1p41 $rsh_width 0.8]
set cell(block) [make_mim 30 30 3]

load bypass -silent
units microns
snap internal
drc off

# Drawing helpers, in um
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc place {name key x y {orient 0}} {
    getcell $::cell($key) $orient child 0 0 parent [grid $x] [grid $y]
    identify X$name
}

proc label_at {net layer x y {port 0}} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net c $layer
    if {$port} { port make }
}

# Metal 1 pad with via1 up to metal 2, and on to metal 3 if asked
proc stack {x y {top m2}} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top eq "m3"} {
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Metal 2 and 3 over one area, joined by a via2 array
proc pad {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Metal 2 strap over strips xs between ya and yb, via1 on every strip
proc strap {xs ya yb x1 x2} {
    foreach x $xs {
        rect m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
        rect via1 [expr {$x - 0.13}] [expr {$ya + 0.05}] [expr {$x + 0.13}] [expr {$yb - 0.05}]
    }
    rect m2 $x1 $ya $x2 $yb
}

proc row {x1 x2 y} { rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }

# Tap strip through contact centres, psd or nsd, with metal 1 over it
proc tap {type x1 y1 x2 y2} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect m1 [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    } else {
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc ring {x1 y1 x2 y2} {
    tap psd $x1 $y1 $x2 $y1
    tap psd $x1 $y2 $x2 $y2
    tap psd $x1 $y1 $x1 $y2
    tap psd $x2 $y1 $x2 $y2
}

# Strip centres of a switch. The kit puts finger k's gate contact below the
# channel for even k and above it for odd k.
set pitch 0.48
proc strips {cx} {
    set result {}
    for {set i 0} {$i <= $::fingers} {incr i} {
        lappend result [expr {$cx + ($i - $::fingers / 2) * $::pitch}]
    }
    return $result
}

proc every_other {items start} {
    set result {}
    for {set i $start} {$i < [llength $items]} {incr i 2} { lappend result [lindex $items $i] }
    return $result
}

# Switch rows: MS1 and MS2 share the MID strip where they meet, so that MID
# has one diffusion strip fewer. Their channel nets take the upper halves of
# the fingers (RFIN and PATH_OUT) and the lower half (MID).
set half_finger 2.5
set gate_y [expr {$half_finger + 0.275}]
set ms1_x 0
set ms2_x [expr {$fingers * $pitch}]
set shared [expr {$fingers / 2 * $pitch}]
place MS1 switch $ms1_x 0
place MS2 switch $ms2_x 0
set ms1 [strips $ms1_x]
set ms2 [strips $ms2_x]

# Shunt row below, with RSH to the right of MSH
set msh_x $shared
set msh_y -6.5
set msh [strips $msh_x]
set rsh_half [expr {$rsh_width / 2.0}]
set rsh_x [expr {[lindex $msh end] + 1.14 + $rsh_half}]

# Guard ring contact centres, and the ring's outer edges
set ring_left [expr {[lindex $ms1 0] - 1.82}]
set ring_right [expr {max([lindex $ms2 end] + 1.26, $rsh_x + $rsh_half + 1.0)}]
set ring_bottom -10.3
set ring_top 3.9
set x_left [expr {$ring_left - 0.205}]
set x_right [expr {$ring_right + 0.205}]
set y_bottom [expr {$ring_bottom - 0.205}]

set upper_low 0.25
set upper_high [expr {$half_finger - 0.1}]
set rfin_end [expr {[lindex $ms1 end-1] + 0.2}]
set rfout_start [expr {[lindex $ms2 1] - 0.2}]
strap [every_other $ms1 1] $upper_low $upper_high $x_left $rfin_end
strap [every_other $ms2 1] $upper_low $upper_high $rfout_start $x_right
pad $x_left $upper_low $rfin_end $upper_high
pad $rfout_start $upper_low $x_right $upper_high
set mid_left [expr {[lindex $ms1 0] - 0.2}]
set mid_right [expr {[lindex $ms2 end] + 0.2}]
strap [concat [every_other $ms1 0] [lrange [every_other $ms2 0] 1 end]] \
    [expr {-$upper_high}] [expr {-$upper_low}] $mid_left $mid_right

# Gate rows, joined at the outer end of each switch
set half_pitch [expr {$pitch / 2.0}]
set ms1_bar [expr {[lindex $ms1 0] - 0.53}]
set ms2_bar [expr {[lindex $ms2 end] + 0.53}]
row $ms1_bar [expr {[lindex $ms1 end-1] + $half_pitch + 0.145}] $gate_y
row $ms1_bar [expr {[lindex $ms1 end-2] + $half_pitch + 0.145}] [expr {-$gate_y}]
rect m1 $ms1_bar [expr {-$gate_y - 0.115}] [expr {$ms1_bar + 0.2}] [expr {$gate_y + 0.115}]
row [expr {[lindex $ms2 1] + $half_pitch - 0.145}] $ms2_bar $gate_y
row [expr {[lindex $ms2 0] + $half_pitch - 0.145}] $ms2_bar [expr {-$gate_y}]
rect m1 [expr {$ms2_bar - 0.2}] [expr {-$gate_y - 0.115}] $ms2_bar [expr {$gate_y + 0.115}]

# Shunt switch, MID in its upper half and VSS in its lower half
place MSH switch $msh_x $msh_y
set msh_top [expr {$msh_y + $gate_y}]
set msh_bottom [expr {$msh_y - $gate_y}]
strap [every_other $msh 1] [expr {$msh_y + $upper_low}] [expr {$msh_y + $upper_high}] \
    [expr {[lindex $msh 0] - 0.2}] [expr {[lindex $msh end] + 0.2}]
strap [every_other $msh 0] [expr {$msh_y - $upper_high}] [expr {$msh_y - $upper_low}] \
    [expr {[lindex $msh 0] - 0.2}] [expr {[lindex $msh end] + 0.2}]
set msh_bar [expr {[lindex $msh 0] - 0.53}]
row $msh_bar [expr {[lindex $msh end-1] + $half_pitch + 0.145}] $msh_top
row $msh_bar [expr {[lindex $msh end-2] + $half_pitch + 0.145}] $msh_bottom
rect m1 $msh_bar [expr {$msh_bottom - 0.115}] [expr {$msh_bar + 0.2}] [expr {$msh_top + 0.115}]

# RSH's heads to metal 2
place RSH shunt $rsh_x $msh_y
set head_half [expr {$rsh_half - 0.05}]
set via_half [expr {$rsh_half - 0.1}]
foreach head [list [expr {$msh_y + 0.345}] [expr {$msh_y - 2.445}]] {
    rect m1 [expr {$rsh_x - $head_half}] $head [expr {$rsh_x + $head_half}] [expr {$head + 2.1}]
    rect via1 [expr {$rsh_x - $via_half}] [expr {$head + 0.05}] [expr {$rsh_x + $via_half}] [expr {$head + 2.05}]
}

# MID joins the switch row to MSH and RSH on metal 2
set strap_right [expr {$rsh_x + $head_half}]
rect m2 [expr {[lindex $msh 0] - 0.2}] [expr {$msh_y + $upper_low}] $strap_right [expr {-$upper_high}]

# Guard ring, metal 1 over its taps all round
ring $ring_left $ring_bottom $ring_right $ring_top

# VSS from MSH and RSH straight down to the ring and the pin
rect m2 [expr {[lindex $msh 0] - 0.2}] $y_bottom $strap_right [expr {$msh_y - $upper_low}]
rect via1 [lindex $msh 0] [expr {$ring_bottom - 0.13}] [expr {$rsh_x + $rsh_half - 0.2}] [expr {$ring_bottom + 0.13}]

# Gate feeds: 44 um bodies standing above the ring, gate heads below
set feed_bottom 4.9
set feed_y [expr {$feed_bottom + 24.08}]
set low_head [expr {$feed_bottom + 1.08}]
set rg3_x [expr {$ring_left + 0.7}]
set rg1_x [expr {[lindex $ms1 0] + 1.88}]
set rg2_x [expr {[lindex $ms2 end] - 0.44}]
place RG1 feed $rg1_x $feed_y
place RG2 feed $rg2_x $feed_y
place RG3 feed $rg3_x $feed_y

# GATE_IN and GATE_OUT up from the switches' upper gate rows on metal 2
foreach x [list $rg1_x $rg2_x] {
    rect m1 [expr {$x - 0.25}] [expr {$gate_y - 0.115}] [expr {$x + 0.25}] [expr {$gate_y + 0.6}]
    rect via1 [expr {$x - 0.13}] [expr {$gate_y + 0.03}] [expr {$x + 0.13}] [expr {$gate_y + 0.29}]
    rect m2 [expr {$x - 0.3}] $gate_y [expr {$x + 0.3}] $low_head
    stack $x $low_head
}

# GATE_SHUNT from MSH's upper gate row, along the ring's left side under
# RFIN, then up on metal 2
set shunt_y 3.1
row [expr {$rg3_x - 0.1}] $msh_bar $msh_top
rect m1 [expr {$rg3_x - 0.1}] [expr {$msh_top - 0.115}] [expr {$rg3_x + 0.1}] $shunt_y
stack $rg3_x $shunt_y
rect m2 [expr {$rg3_x - 0.25}] $shunt_y [expr {$rg3_x + 0.25}] $low_head
stack $rg3_x $low_head

# GS buffers between RG1 and RG2 below their heads, each inverter an NMOS
# below a PMOS with its sources on the left strip
set vss_rail 44.2
set nmos_y 45.5
set pmos_y 48.7
set vdd_rail 50.6
set gate_mid [expr {($nmos_y + 0.89 + $pmos_y - 1.435) / 2.0}]
set shunt_line 52.55
set series_line 51.5
set inv1_x 1.3
set inv2_x 4.3
tap psd 0.5 $vss_rail 6.3 $vss_rail
rect nwell 0 [expr {$pmos_y - 1.6}] 6.8 [expr {$vdd_rail + 0.5}]
tap nsd 0.5 $vdd_rail 6.3 $vdd_rail

# The kit centres a device's bounding box, so one with a single gate contact
# sits off its origin by half the contact's reach
set nmos_shift 0.155
set pmos_shift -0.18

foreach {name x} [list 1 $inv1_x 2 $inv2_x] {
    place MN$name nbuffer $x [expr {$nmos_y + $nmos_shift}]
    place MP$name pbuffer $x [expr {$pmos_y + $pmos_shift}]
    set source [expr {$x - 0.22}]
    set drain [expr {$x + 0.22}]
    rect m1 [expr {$source - 0.115}] $vss_rail [expr {$source + 0.115}] $nmos_y
    rect m1 [expr {$source - 0.115}] $pmos_y [expr {$source + 0.115}] $vdd_rail
    rect m1 [expr {$x - 0.145}] [expr {$nmos_y + 0.66}] [expr {$x + 0.145}] [expr {$pmos_y - 1.205}]
    rect m1 [expr {$x - 0.85}] [expr {$gate_mid - 0.25}] [expr {$x + 0.145}] [expr {$gate_mid + 0.25}]
    stack [expr {$x - 0.6}] $gate_mid [expr {$name == 1 ? "m3" : "m2"}]
    foreach y [list $nmos_y $pmos_y] h {0.35 0.7} {
        rect m1 [expr {$drain - 0.13}] [expr {$y - $h - 0.05}] [expr {$drain + 0.13}] [expr {$y + $h + 0.05}]
        rect via1 [expr {$drain - 0.13}] [expr {$y - $h}] [expr {$drain + 0.13}] [expr {$y + $h}]
    }
    set line [expr {$name == 1 ? $shunt_line : $series_line}]
    rect m2 [expr {$drain - 0.15}] [expr {$nmos_y - 0.4}] [expr {$drain + 0.15}] [expr {$line + 0.25}]
}

# SHUNT_DRIVE to the second inverter and RG3 on metal 2, SERIES_DRIVE from
# the second inverter to RG2 on metal 3
rect m2 [expr {$inv1_x + 0.07}] [expr {$gate_mid - 0.15}] [expr {$inv2_x - 0.6}] [expr {$gate_mid + 0.15}]
rect m2 [expr {$rg3_x - 0.25}] [expr {$shunt_line - 0.2}] [expr {$inv1_x + 0.37}] [expr {$shunt_line + 0.2}]
stack $rg3_x $shunt_line
set drain [expr {$inv2_x + 0.22}]
rect m3 [expr {$drain - 0.25}] [expr {$series_line - 0.25}] [expr {$rg2_x + 0.25}] [expr {$series_line + 0.25}]
stack $rg2_x $series_line m3
rect m2 [expr {$drain - 0.25}] [expr {$series_line - 0.25}] [expr {$drain + 0.25}] [expr {$series_line + 0.25}]
rect via2 [expr {$drain - 0.15}] [expr {$series_line - 0.15}] [expr {$drain + 0.15}] [expr {$series_line + 0.15}]

# PDI to RG1's upper head on metal 3
stack $rg1_x $series_line m3

# VSS up the middle from the ring to the buffers' tap
set vss_x 2.8
stack $vss_x $ring_top
stack $vss_x $vss_rail
rect m2 [expr {$vss_x - 0.25}] $ring_top [expr {$vss_x + 0.25}] $vss_rail

# GS, VDD and PDI out to the left edge on metal 3, over RG1's and RG3's
# bodies, since the DC block takes the right side
set gs_x [expr {$inv1_x - 0.6}]
rect m3 $x_left [expr {$gate_mid - 0.25}] [expr {$gs_x + 0.25}] [expr {$gate_mid + 0.25}]
set vdd_x 6.0
stack $vdd_x $vdd_rail m3
rect m3 $x_left [expr {$vdd_rail - 0.25}] [expr {$vdd_x + 0.25}] [expr {$vdd_rail + 0.25}]
rect m3 $x_left [expr {$series_line - 0.25}] [expr {$rg1_x + 0.25}] [expr {$series_line + 0.25}]

# DC block: two rows of three MIM units beside MS2. Each row is a generated
# column turned on its side, with the bottom plate contacts on the array's
# outer edges, so that the top plates of both rows face each other across
# the middle gap.
set plate 30.4
set gap 1.2
set unit_pitch [expr {$plate + $gap}]
set unit_height [expr {$plate + 1.46}]
set block_half [expr {(3 * $unit_pitch - $gap) / 2.0}]
set block_left [expr {$x_right + 0.8}]
set block_x [expr {$block_left + $block_half}]
set block_right [expr {$block_x + $block_half}]
set lower_y [expr {$y_bottom + $unit_height / 2.0}]
set upper_y [expr {$lower_y + $unit_height + $gap}]
place CB_lower block $block_x $lower_y 90
place CB_upper block $block_x $upper_y 270
set lower_top [expr {$lower_y + $unit_height / 2.0}]
set upper_bottom [expr {$upper_y - $unit_height / 2.0}]

# Bottom plates joined on metal 3 across the gaps
foreach y [list $lower_y $upper_y] {
    foreach x [list [expr {$block_x - $unit_pitch + $plate / 2.0}] [expr {$block_x + $plate / 2.0}]] {
        rect m3 $x [expr {$y - $unit_height / 2.0}] [expr {$x + $gap}] [expr {$y + $unit_height / 2.0}]
    }
}
rect m3 $block_left $lower_top $block_right $upper_bottom

# PATH_OUT from MS2 straight into the lower row's bottom plate
rect m3 $x_right $upper_low $block_left $upper_high

# RFOUT on metal 4 between the rows, joining all six top plates, out to the
# right edge past the generator's 0.6 um strap ends. A top plate's edge lies
# 0.395 um inside its bottom plate's.
set cell_right [expr {$block_right + 0.6}]
set rfout_low [expr {$lower_top - 0.395}]
set rfout_high [expr {$upper_bottom + 0.395}]
rect m4 [expr {$block_left + 0.2}] $rfout_low $cell_right $rfout_high

# Pins at the edges, in the schematic's order
set rf_y [expr {($upper_low + $upper_high) / 2.0}]
label_at RFIN metal3 [expr {$x_left + 0.1}] $rf_y 1
label_at RFOUT metal4 [expr {$cell_right - 0.1}] [expr {($rfout_low + $rfout_high) / 2.0}] 1
label_at GS metal3 [expr {$x_left + 0.1}] $gate_mid 1
label_at PDI metal3 [expr {$x_left + 0.1}] $series_line 1
label_at VDD metal3 [expr {$x_left + 0.1}] $vdd_rail 1
label_at VSS metal2 $shared [expr {$y_bottom + 0.1}] 1

# Inner nets are labelled too, since the merged extraction keeps only
# labelled names and the model bench reads the switches by their nets
label_at mid metal2 $shared [expr {-$upper_high - 0.5}]
label_at path_out metal3 [expr {($x_right + $block_left) / 2.0}] $rf_y
label_at gate_in metal2 $rg1_x [expr {$gate_y + 1.0}]
label_at gate_out metal2 $rg2_x [expr {$gate_y + 1.0}]
label_at gate_shunt metal2 $rg3_x [expr {$shunt_y + 1.0}]
label_at shunt_drive metal2 [expr {$rg1_x + 0.8}] $shunt_line
label_at series_drive metal3 [expr {$rg2_x - 0.8}] $series_line

select top cell
puts "bypass bounding box [box values] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
