set out build/layout
file mkdir $out

# views of the last build, the cell and the device cells that it used
set old $out/ota_summer.mag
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
load ota_summer -silent

source layout/paint.tcl

# floorplan
# Six device rows on the left; the sink's, start-up and hold capacitors stand over the
# right ends of the pmos rows, and the three miller capacitors with the nulling resistor
# in a column at the right edge, above the channel that takes out to its pin.
set row_left 3.6
set row_right 120.0

# nmos rows from the vss rail up, each with the channel above it
set y [row N3 n 0 4 none cA]
# The port on the left takes the higher track, so no port's rise crosses another's track.
# Tracks that rows below reach come first, so rises from below and drops from above never cross.
set y [channel cA $y {pd ib1 s pb pc out ib2 g2 bias_gate tie_gate g3 nc m1 m2}]
set y [row N2 n $y 4 cA cB]
set y [channel cB $y {o1 o2 nc overload g2 rearm pd run ib1 ib2 s tail}]
set y [row NP n $y 20 cB cC]
# a second tap above the pair's row keeps its tall devices within the latch-up distance
set np_tap [expr {$y + 0.3}]
tap_strip n $row_left $row_right $np_tap [expr {$np_tap + $tap_height}]
rect metal1 0 $np_tap $row_left [expr {$np_tap + $tap_height}]
set y [expr {$np_tap + $tap_height}]
set y [channel cC $y {inn inp f1 f2 g3 bias_gate nc o1 o2 pc out pd run pb overload rearm g2 tie_gate}]
set cC_top $y
set well_bottom [expr {$y + 0.2}]
set y [expr {$y + 5 + 2.1}]
row P2 p $y 5 cC cD
set y [channel cD $y {f1 f2 pb}]
set y [expr {$y + 4 + 2.1}]
row P1 p $y 4 cD cE
set y [channel cE $y {f1 f2 pb}]
# room above the pmos rows' right ends for the start-up capacitor
set y [expr {$y + 2.5}]
set top [expr {$y + 4 + 2.1}]
row P0 p $top 4 cE none
rect nwell [expr {$row_left - 0.6}] $well_bottom [expr {$row_right + 0.6}] [expr {$top + 0.2}]

# tail sink with the first-stage references in its middle, output sink, output stage bias
in_row N3
dummy N3d1 2 2
set sinks {XM5a XM5b XM5c XM5d XM5e XM5f XM5g XM5h XMB1 XMB2 XMB4 XM5i XM5j XM5k XM5l XM5m XM5n XM5o XM5p}
foreach name $sinks {dev $name 2 2}
dummy N3d2 2 2
dev XMO2 4 0.5 4
foreach name [concat $sinks XMO2] {rail $name s}
bar XM5a XM5p
gate XMB1 ib1 up
diode XMB1 d
foreach name $sinks {
    if {[string match XM5* $name]} {stub $name d s up}
}
stub XMB2 d pb up
stub XMB4 d pc up
bar XMO2 XMO2
stub XMO2 d out up
gate XMO2 g2 up 1.185

dev XM6 1 2
rail XM6 s
diode XM6 d
gate XM6 g3 up
# nmos cascode gate, two long units in series
set stack_x [expr {$cursor + [footprint 4 1] / 2.0}]
set stack_y [expr {$R(N3,edge) + 0.25}]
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
set stack_y [expr {$R(N3,edge) + 0.21}]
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

# nmos mirror in common centroid with its cascodes
in_row N2
dummy N2d1 4 8
foreach name {XMN1a XMN2a XMN2b XMN1b} {dev $name 4 8}
dummy N2d2 4 8
foreach name {XMN1a XMN2a XMN2b XMN1b} {rail $name s}
bar XMN1a XMN1b
gate XMN1a o1 up
foreach {name m} {XMN1a m1 XMN2a m2 XMN2b m2 XMN1b m1} {stub $name d $m down}
set cascodes {XMN3a XMN4a XMN4b XMN3b XMN3c XMN4c XMN4d XMN3d}
foreach name $cascodes {dev $name 2 1}
bar XMN3a XMN3d
gate XMN3a nc up
foreach name $cascodes {
    set side [expr {[string match XMN3* $name] ? 1 : 2}]
    stub $name l m$side down
    stub $name r o$side up
}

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
stub XSI1 d ib1 up
stub XSI2 d ib2 up
bar XSI1 XSI2
gate XSI1 pd up -0.395

# input pair in common centroid, tail cascode, replica diode
in_row NP
dummy NPd1 20 4
set pair {XM1a XM2a XM2b XM1b XM1c XM2c XM2d XM1d XM1e XM2e XM2f XM1f XM1g XM2g XM2h XM1h}
foreach name $pair {dev $name 20 4}
dummy NPd2 20 4
foreach name {XM3a XM3b XM3c XM3d} {dev $name 16 0.5}
dev XMR4 20 0.5
foreach name $pair {
    if {[string match XM1* $name]} {
        stub $name d f1 up
        gate $name inn up
    } else {
        stub $name d f2 up
        gate $name inp up
    }
    stub $name s tail down
}
foreach name {XM3a XM3b XM3c XM3d} {
    stub $name d tail down
    stub $name s s down
    gate $name g3 up
}
diode XMR4 d
stub XMR4 s ib2 down
gate XMR4 bias_gate up

# pmos cascodes, replica current, output source and the pmos-reference copies
in_row P2
set cascodes {XMP3a XMP4a XMP4b XMP3b XMP3c XMP4c XMP4d XMP3d}
foreach name $cascodes {dev $name 4 1}
bar XMP3a XMP3d
gate XMP3a pc down
foreach name $cascodes {
    set side [expr {[string match XMP3* $name] ? 1 : 2}]
    stub $name s f$side up
    stub $name d o$side down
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

foreach name {XMB6 XMB8 XML2a XML2b} {dev $name 4 4}
foreach name {XMB6 XMB8 XML2a XML2b} {rail $name s}
bar XMB6 XML2b
gate XMB6 pb down
stub XMB6 d nc down
stub XMB8 d g3 down
foreach name {XML2a XML2b} {stub $name d overload down}

# folding sources in common centroid over two rows, the reference in the middle of one
foreach {row folding} {
    P1 {XMP1a XMP2a XMP1b XMP2b XMP1c XMP2c XMB3 XMP2d XMP1d XMP2e XMP1e XMP2f XMP1f}
    P0 {XMP2g XMP1g XMP2h XMP1h XMP2i XMP1i XMP1j XMP2j XMP1k XMP2k XMP1l XMP2l}
} {
    in_row $row
    dummy ${row}d1 4 4
    foreach name $folding {dev $name 4 4}
    dummy ${row}d2 4 4
    foreach name $folding {rail $name s}
    foreach name $folding {
        if {$name eq "XMB3"} continue
        stub $name d [expr {[string match XMP1* $name] ? "f1" : "f2"}] down
    }
    bar [lindex $folding 0] [lindex $folding end]
}
diode XMB3 d
gate XMB3 pb down
gate XMP2g pb down

# spines between channels
spine f1 8.0 {cC cD cE}
spine f2 10.0 {cC cD cE}
spine nc 12.0 {cA cB cC}
spine s 14.0 {cA cB}
spine ib2 16.5 {cA cB}
spine ib1 18.5 {cA cB}
spine g2 20.5 {cA cB cC}
spine pb 26.0 {cA cC cD cE}
spine pc 29.0 {cA cC}
spine pd 31.5 {cA cB cC}
spine g3 34.0 {cA cC}
spine bias_gate 36.5 {cA cC}
spine tie_gate 39.0 {cA cC}
spine out 42.0 {cA cC}
spine o1 44.5 {cB cC}
spine o2 47.0 {cB cC}
spine overload 49.5 {cB cC}
spine rearm 52.0 {cB cC}
spine run 54.5 {cB cC}

# Each capacitor over the pmos rows' right ends is reached by fourth-metal rises from
# its nets' tracks right below it.
proc rise {net x channel y} {
    via3 $net $x [track_y $channel $net]
    use_track $channel $net $x
    claim metal4 $net [expr {$x - 0.2}] [track_y $channel $net] [expr {$x + 0.2}] $y
}

# overload tie's capacitor, run below and rearm on top
set cr_x 88.5
set cr_y [expr {$cC_top + 1.6}]
cap 10 10 $cr_x $cr_y
rise rearm [expr {$cr_x + 5.0}] cC [expr {$cr_y + 5.0}]
rise run [expr {$cr_x + 11.4}] cC [expr {$cr_y + 1.0}]

# sink coupling capacitor, g2 below and o2 on top
set cs_x 101.6
set cs_y $cr_y
cap 20 20 $cs_x $cs_y
rise o2 [expr {$cs_x + 10.0}] cC [expr {$cs_y + 5.0}]
rise g2 [expr {$cs_x + 21.4}] cC [expr {$cs_y + 1.0}]

# start-up capacitor, vdd below and tie_gate on top
set ct_x 124.7
set ct_y $cr_y
cap 13 13 $ct_x $ct_y
rise tie_gate [expr {$ct_x + 5.0}] cC [expr {$ct_y + 5.0}]
set x [expr {$ct_x + 14.4}]
claim metal4 vdd [expr {$x - 0.2}] [expr {$ct_y + 12.0}] [expr {$x + 0.2}] [expr {$top - 0.4}]
via3 vdd $x [expr {$top - 0.4}]
via2 vdd $x [expr {$top - 0.4}]
via1 vdd $x [expr {$top - 0.4}]

# miller capacitors in a column, o2 on their left via columns and z on top
# Only out's track runs on under the column, so the lowest capacitor stands just above it.
set cc_x 142.4
set cc_y [expr {[track_y cA out] + 1.8}]
set cc_pitch 27.6
for {set k 0} {$k < 3} {incr k} {
    cap 26 26 $cc_x [expr {$cc_y + $k * $cc_pitch}] 1
}
set x [expr {$cc_x - 1.4}]
claim metal4 o2 [expr {$x - 0.24}] [expr {$cc_y + 1.0}] [expr {$x + 0.24}] [expr {$cc_y + 2 * $cc_pitch + 25.0}]
# o2's track runs on into the middle capacitor's bottom plate
use_track cC o2 $x
claim metal4 z [expr {$cc_x + 12.0}] [expr {$cc_y + 25.0}] [expr {$cc_x + 14.0}] [expr {$cc_y + 2 * $cc_pitch + 1.0}]

# nulling resistor, out below and z on top
set rz_length 5
set rz_x [expr {$cc_x + 28.5}]
set rz_y [expr {$cc_y + 6.0}]
set rz_end [expr {$rz_length / 2.0 + 1.0}]
resistor $rz_length 1 $rz_x $rz_y
drop out $rz_x [expr {$rz_y - $rz_end}] cA
set y [expr {$rz_y + $rz_end}]
via1 z $rz_x $y
via2 z $rz_x $y
via3 z $rz_x $y
claim metal4 z [expr {$cc_x + 20.0}] [expr {$y - 0.2}] [expr {$rz_x + 0.2}] [expr {$y + 0.2}]
set width [expr {$rz_x + 1.5}]

# ports
foreach {net x} {ib2 1.0 ib1 1.8 pd 2.6} {
    use_track cA $net $x
    claim metal3 $net [expr {$x - 0.19}] 0 [expr {$x + 0.19}] [track_y cA $net]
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
save ota_summer
gds write ota_summer.gds
quit -noprompt
