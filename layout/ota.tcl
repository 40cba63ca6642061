set out build/layout
file mkdir $out

# views of the last build, the cell and the device cells that it used
set old $out/ota.mag
if {[file exists $old]} {
    set file [open $old]
    foreach line [split [read $file] \n] {
        if {[regexp {^use (\S+) } $line -> child]} {file delete $out/$child.mag}
    }
    close $file
    file delete $old
}
drc off
snap internal
load ota -silent

source layout/paint.tcl

# floorplan
# Five device rows on the left; the sink's, start-up and hold capacitors stand in the
# pair's row to its right, and the two miller capacitors with the nulling resistors in
# a column at the right edge, above the channel that takes out to its pin.
set row_left 3.6
set row_right 91.0

# nmos rows from the vss rail up, each with the channel above it
set y [row N3 n 0 4 none cA]
# The port on the left takes the higher track, so no port's rise crosses another's track.
set y [channel cA $y {pd ib1 s pb pc out g2 o1 m1 m2}]
set y [row N2 n $y 3.5 cA cB]
# Tracks that rows below reach come first, so rises from below and drops from above never cross.
set y [channel cB $y {g2 tie_gate o2 o1 rearm run overload pd bias_gate nc g3 ib2 s tail}]
set y [row NP n $y 20 cB cC]
# a second tap above the pair's row keeps its tall devices within the latch-up distance
set np_tap [expr {$y + 0.3}]
tap_strip n $row_left $row_right $np_tap [expr {$np_tap + $tap_height}]
rect metal1 0 $np_tap $row_left [expr {$np_tap + $tap_height}]
set y [expr {$np_tap + $tap_height}]
# Nets in braces share one track, at spans that do not overlap.
set y [channel cC $y {inn inp f1 f2 g3 bias_gate nc o1 o2 pc out pd run pb overload rearm}]
set well_bottom [expr {$y + 0.2}]
set y [expr {$y + 5 + 2.1}]
row P2 p $y 5 cC cD
set y [channel cD $y {f1 f2 pb}]
set top [expr {$y + 4 + 2.1}]
row P1 p $top 4 cD none
rect nwell [expr {$row_left - 0.6}] $well_bottom [expr {$row_right + 0.6}] [expr {$top + 0.2}]

# tail sink with the first-stage references in its middle, output sink, nmos mirror
in_row N3
dummy N3d1 2 2
foreach name {XM5a XM5b XM5c XM5d XMB1 XMB2 XMB4 XM5e XM5f XM5g XM5h} {dev $name 2 2}
dummy N3d2 2 2
dev XMO2 4 0.5 4
dummy N3d3 4 8
dev XMN1 4 8
dev XMN2 4 8
dummy N3d4 4 8

foreach name {XM5a XM5b XM5c XM5d XMB1 XMB2 XMB4 XM5e XM5f XM5g XM5h XMO2 XMN1 XMN2} {rail $name s}
bar XM5a XM5h
gate XMB1 ib1 up
diode XMB1 d
foreach name {XM5a XM5b XM5c XM5d XM5e XM5f XM5g XM5h} {stub $name d s up}
stub XMB2 d pb up
stub XMB4 d pc up
bar XMO2 XMO2
stub XMO2 d out up
gate XMO2 g2 up 1.185
bar XMN1 XMN2
gate XMN1 o1 up
stub XMN1 d m1 up
stub XMN2 d m2 up

# cascode gate diodes, output stage bias, ties, power-down switches and mirror cascodes
in_row N2
dev XM6 1 2
rail XM6 s
diode XM6 d
gate XM6 g3 up
# nmos cascode gate, two long units in series
set stack_x [expr {$cursor + [footprint 4 1] / 2.0}]
set stack_y [expr {$R(N2,edge) + 0.25}]
put XMB7b n 0.5 4 1 $stack_x $stack_y top
put XMB7a n 0.5 4 1 $stack_x [expr {$stack_y + 1.55}] top
space [expr {[footprint 4 1] + $device_gap}]
rail XMB7b l
jumper XMB7b XMB7a r
gate_column XMB7b XMB7a
diode XMB7a s
gate XMB7a nc up

dev XMB9 1 0.5
rail XMB9 s
diode XMB9 d
gate XMB9 ib2 up

# the sink gate's pseudo-resistor
set stack_x [expr {$cursor + [footprint 16 1] / 2.0}]
set stack_y [expr {$R(N2,edge) + 0.21}]
put XMR1 n 0.42 16 1 $stack_x $stack_y top
put XMR2 n 0.42 16 1 $stack_x [expr {$stack_y + 1.45}] top
put XMR3 n 0.42 16 1 $stack_x [expr {$stack_y + 2.9}] top
space [expr {[footprint 16 1] + $device_gap}]
jumper XMR1 XMR2 r
jumper XMR2 XMR3 l
gate_column XMR1 XMR3
stub XMR1 l ib2 up
stub XMR3 r g2 up
gate XMR3 bias_gate up

dev XMT2 0.42 1
dev XMT1 2 1
diode XMT2 d
gate XMT2 tie_gate up
stub XMT2 s ib2 up
stub XMT1 l ib2 up
stub XMT1 r g2 up
gate XMT1 tie_gate up

# overload tie, its nmos half, with the hold stack of two diodes in series
dev XML1 0.42 0.5
rail XML1 s
stub XML1 d overload up
gate XML1 g2 up -0.395
set stack_x [expr {$cursor + [footprint 8 1] / 2.0}]
set stack_y [expr {$R(N2,edge) + 0.21}]
put XML6 n 0.42 8 1 $stack_x $stack_y top
put XML5 n 0.42 8 1 $stack_x [expr {$stack_y + 1.45}] top
space [expr {[footprint 8 1] + $device_gap}]
rail XML6 l
diode XML6 d
jumper XML6 XML5 r
diode XML5 s
gate XML5 rearm up
dev XML4 2 1
stub XML4 l ib2 up
stub XML4 r g2 up
gate XML4 rearm up

# power-down, sink gate and hold node to vss, the inverter's nmos, references off
dev XSG2 0.42 8 1 1
dev XSRA 0.42 8
foreach {name net} {XSG2 g2 XSRA rearm} {
    rail $name s
    stub $name d $net up
    gate $name pd up
}
dev XPDN 0.42 0.5
rail XPDN s
stub XPDN d run up
gate XPDN pd up -0.395
dev XSI1 1 0.5
dev XSI2 1 0.5
rail XSI1 s
rail XSI2 s
stub XSI1 d ib1 down
stub XSI2 d ib2 up
bar XSI1 XSI2
gate XSI1 pd up

# nmos mirror's cascodes
foreach name {XMN3a XMN4a XMN4b XMN3b} {dev $name 2 1}
bar XMN3a XMN3b
gate XMN3a nc up
foreach {name m o} {XMN3a m1 o1 XMN4a m2 o2 XMN4b m2 o2 XMN3b m1 o1} {
    stub $name l $m down
    stub $name r $o up
}

# input pair in common centroid, tail cascode, replica diode
in_row NP
dummy NPd1 20 4
foreach name {XM1a XM2a XM2b XM1b XM1c XM2c XM2d XM1d} {dev $name 20 4}
dummy NPd2 20 4
dev XM3a 16 0.5
dev XM3b 16 0.5
dev XMR4 20 0.5
foreach {name f g} {XM1a f1 inn XM2a f2 inp XM2b f2 inp XM1b f1 inn XM1c f1 inn XM2c f2 inp XM2d f2 inp XM1d f1 inn} {
    stub $name d $f up
    stub $name s tail down
    gate $name $g up
}
foreach name {XM3a XM3b} {
    stub $name d tail down
    stub $name s s down
    gate $name g3 up
}
diode XMR4 d
stub XMR4 s ib2 down
gate XMR4 bias_gate up

# pmos cascodes, replica current, output source and the pmos-reference copies
in_row P2
foreach name {XMP3a XMP4a XMP4b XMP3b} {dev $name 4 1}
bar XMP3a XMP3b
gate XMP3a pc down
foreach {name f o} {XMP3a f1 o1 XMP4a f2 o2 XMP4b f2 o2 XMP3b f1 o1} {
    stub $name s $f up
    stub $name d $o down
}
dev XMB5 0.5 4
rail XMB5 s
diode XMB5 d
gate XMB5 pc down
dev XMO1 5 0.5 8
rail XMO1 s
bar XMO1 XMO1
stub XMO1 d out down
gate XMO1 o2 down -0.395
set stack_x [expr {$cursor + [footprint 8 1] / 2.0}]
set stack_y [expr {$R(P2,edge) - 0.21}]
put XPR1 p 0.42 8 1 $stack_x $stack_y bottom
put XPR2 p 0.42 8 1 $stack_x [expr {$stack_y - 1.45}] bottom
space [expr {[footprint 8 1] + $device_gap}]
rail XPR1 l
jumper XPR2 XPR1 r
gate_column XPR2 XPR1
stub XPR2 l bias_gate down
gate XPR2 pb down

# power-down, the inverter's pmos and the switches to vdd
dev XPDP 0.84 0.5
rail XPDP s
stub XPDP d run down
gate XPDP pd down -0.395
foreach {name w l} {XSPB 1 0.5 XSOV 0.42 1 XSO2 0.42 1} {dev $name $w $l}
foreach name {XSPB XSOV XSO2} {rail $name s}
stub XSPB d pb down
gate XSPB run down -0.395
stub XSOV d overload down
gate XSOV run down
stub XSO2 d o2 down
gate XSO2 run down
dev XML3 0.42 0.5
rail XML3 s
stub XML3 d rearm down
gate XML3 overload down -0.395

foreach name {XMB6 XMB8 XML2a XML2b XML2c XML2d} {dev $name 4 4}
foreach name {XMB6 XMB8 XML2a XML2b XML2c XML2d} {rail $name s}
bar XMB6 XML2d
gate XMB6 pb down
stub XMB6 d nc down
stub XMB8 d g3 down
foreach name {XML2a XML2b XML2c XML2d} {stub $name d overload down}

# folding sources in common centroid about their reference
in_row P1
dummy P1d1 4 4
set folding {XMP1a XMP2a XMP1b XMP2b XMP1c XMP2c XMB3 XMP2d XMP1d XMP2e XMP1e XMP2f XMP1f}
foreach name $folding {dev $name 4 4}
dummy P1d2 4 4
foreach name $folding {rail $name s}
foreach name $folding {
    if {$name eq "XMB3"} continue
    stub $name d [expr {[string match XMP1* $name] ? "f1" : "f2"}] down
}
bar XMP1a XMP1f
diode XMB3 d
gate XMB3 pb down

# spines between channels
spine f1 8.0 {cC cD}
spine f2 10.0 {cC cD}
spine nc 12.0 {cB cC}
spine s 20.0 {cA cB}
spine bias_gate 23.5 {cB cC}
spine pb 26.0 {cA cC cD}
spine pc 29.0 {cA cC}
spine pd 31.5 {cA cB cC}
spine run 42.0 {cB cC}
spine rearm 44.5 {cB cC}
spine overload 47.0 {cB cC}
spine out 50.0 {cA cC}
spine g2 54.0 {cA cB}
spine o1 57.0 {cA cB cC}
spine g3 59.0 {cB cC}

# sink coupling capacitor in the pair's row, g2 below and o2 on top
set cs_x 65.0
set cs_y [expr {$R(NP,tap) + 0.25}]
cap 20 20 $cs_x $cs_y
set x [expr {$cs_x + 21.4}]
via3 g2 $x [track_y cB g2]
use_track cB g2 $x
claim metal4 g2 [expr {$x - 0.2}] [track_y cB g2] [expr {$x + 0.2}] [expr {$cs_y + 1.0}]
spine o2 [expr {$cs_x + 10.0}] {cB cC}

# start-up capacitor, vdd below and tie_gate on top
set ct_x 88.2
set ct_y [expr {$cs_y + 3.5}]
cap 13 13 $ct_x $ct_y
set x [expr {$ct_x + 5.0}]
via3 tie_gate $x [track_y cB tie_gate]
use_track cB tie_gate $x
claim metal4 tie_gate [expr {$x - 0.2}] [track_y cB tie_gate] [expr {$x + 0.2}] [expr {$ct_y + 5.0}]
set x [expr {$ct_x + 14.4}]
claim metal4 vdd [expr {$x - 0.2}] [expr {$ct_y + 12.0}] [expr {$x + 0.2}] [expr {$top - 0.4}]
via3 vdd $x [expr {$top - 0.4}]
via2 vdd $x [expr {$top - 0.4}]
via1 vdd $x [expr {$top - 0.4}]

# overload tie's capacitor, run below and rearm on top
set cr_x 104.2
set cr_y [expr {$cs_y + 5.0}]
cap 10 10 $cr_x $cr_y
set x [expr {$cr_x + 5.0}]
via3 rearm $x [track_y cB rearm]
use_track cB rearm $x
claim metal4 rearm [expr {$x - 0.2}] [track_y cB rearm] [expr {$x + 0.2}] [expr {$cr_y + 5.0}]
set x [expr {$cr_x + 11.4}]
via3 run $x [track_y cB run]
use_track cB run $x
claim metal4 run [expr {$x - 0.2}] [track_y cB run] [expr {$x + 0.2}] [expr {$cr_y + 1.0}]

# miller capacitors in a column, o2 on their left via columns and z on top
set cc_x 119.2
set cca_y $R(N2,tap)
set ccb_y [expr {$cca_y + 27.6}]
cap 26 26 $cc_x $cca_y 1
cap 26 26 $cc_x $ccb_y 1
set x [expr {$cc_x - 1.4}]
claim metal4 o2 [expr {$x - 0.24}] [expr {$cca_y + 1.0}] [expr {$x + 0.24}] [expr {$ccb_y + 25.0}]
use_track cC o2 $x
claim metal4 z [expr {$cc_x + 12.0}] [expr {$cca_y + 25.0}] [expr {$cc_x + 14.0}] [expr {$ccb_y + 1.0}]

# nulling resistors, two strips side by side, out below and z on top
set rz_length 30
set rz_x [expr {$cc_x + 29.0}]
set rz_y 35.0
set rz_end [expr {$rz_length / 2.0 + 1.0}]
resistor $rz_length 2 $rz_x $rz_y
foreach y [list [expr {$rz_y - $rz_end}] [expr {$rz_y + $rz_end}]] {
    rect metal1 [expr {[strip_end $rz_x 2 0] - 0.125}] [expr {$y - 0.4}] [expr {[strip_end $rz_x 2 1] + 0.125}] [expr {$y + 0.4}]
}
set x [strip_end $rz_x 2 0]
drop out $x [expr {$rz_y - $rz_end}] cA
set y [expr {$rz_y + $rz_end}]
via1 z $x $y
via2 z $x $y
via3 z $x $y
claim metal4 z [expr {$cc_x + 20.0}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
set width [expr {$rz_x + 2.0}]

# ports
foreach {net x} {ib2 1.0 ib1 1.8 pd 2.6} {
    set channel [expr {$net eq "ib2" ? "cB" : "cA"}]
    use_track $channel $net $x
    claim metal3 $net [expr {$x - 0.19}] 0 [expr {$x + 0.19}] [track_y $channel $net]
}
use_track cC inn 0.19
use_track cC inp 0.19
use_track cA out [expr {$width - 0.19}]
draw_tracks

rect metal1 0 0 $width $tap_height
rect metal1 0 [expr {$top - $tap_height}] $width $top
rect metal1 0 0 0.8 [expr {$np_tap + $tap_height}]
rect metal1 0 $R(P2,tap) 0.8 $top

pin inp metal3 0 [expr {[track_y cC inp] - 0.19}] 0.38 [expr {[track_y cC inp] + 0.19}] 1
pin inn metal3 0 [expr {[track_y cC inn] - 0.19}] 0.38 [expr {[track_y cC inn] + 0.19}] 2
pin out metal3 [expr {$width - 0.38}] [expr {[track_y cA out] - 0.19}] $width [expr {[track_y cA out] + 0.19}] 3
pin ib1 metal3 1.61 0 1.99 0.38 4
pin ib2 metal3 0.81 0 1.19 0.38 5
pin pd metal3 2.41 0 2.79 0.38 6
pin vdd metal1 0 [expr {$top - $tap_height}] $width $top 7
pin vss metal1 0 0 $width $tap_height 8

if {$conflicts > 0} {
    puts "layout not written: $conflicts conflicts"
    exit 1
}
puts "size: [grid $width] x [grid [expr {$top + 0.2}]] um"
select top cell
cd $out
writeall force
save ota
gds write ota.gds
quit -noprompt
