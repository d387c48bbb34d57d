# Merged capacitance extraction of a drawn block, for simulation. Magic writes
# every finger of a multi-finger device as its own transistor, which makes the
# long transients several times slower; merged, a device is one card with M=N.

set cell $env(CELL)
set gds build/layout/$cell.gds
set out build/layout/$cell.spice
set flat ${cell}_flat

drc off
gds read $gds
load $cell
flatten $flat
load $flat
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $out.raw

# The kit scales mismatch by 1/sqrt(l w mult), and mult is a parameter of its
# own that M leaves at 1, so a joined device also gets mult=N
set file [open $out.raw]
set text [read $file]
close $file
file delete $out.raw $flat.ext
regsub -all -line {^(X\S+ .* M=(\d+))$} $text {\1 mult=\2} text
regsub -all -line "^(\\.subckt|\\.ends) $flat" $text "\\1 $cell" text

set file [open $out w]
puts -nonewline $file "* $cell, merged capacitance extraction written by layout/extract.tcl\n$text"
close $file
quit -noprompt
