set out build/layout
file mkdir $out

# views of the last build, the cell and the device cells that it used
set old $out/ota_neutralized.mag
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
load ota_neutralized -silent

source layout/paint.tcl

# floorplan
set row_left 3.6
set row_right 80.0
set column_a 82.0
set column_b [expr {$column_a + 52.5}]
set width [expr {$column_b + 38.0}]

# nmos rows from the vss rail up, each with the channel above it
set y [row N4 n 0 5 none c_N4]
set y [channel c_N4 $y {{out pd} rearm tie_gate g2 bias_gate ib2 pc pb s ib1 ibk}]
set y [row N3 n $y 8 c_N4 c_N3]
set y [channel c_N3 $y {{ibk pd} gk s kd m4d}]
set y [row N2 n $y 4 c_N3 c_N2]
set y [channel c_N2 $y {{tail pd} ibk pk g3 nc overload ib2 rearm g2}]
set y [row N1 n $y 10 c_N2 c_N1]
# Nets in braces share one track, at spans that do not overlap.
set y [channel c_N1 $y {{inn rearm} {inp pd} {f1 run} f2 m1 m2 nc o1 o2 s pk pc g3 out overload}]
set well_bottom [expr {$y + 0.2}]
set y [expr {$y + 5 + 2.1}]
row P2 p $y 5 c_N1 c_P2
set y [channel c_P2 $y {{f1 run} f2 pb nc {bias_gate overload}}]
set top [expr {$y + 4 + 2.1}]
row P1 p $top 4 c_P2 none
rect nwell [expr {$row_left - 0.6}] $well_bottom [expr {$row_right + 0.6}] [expr {$top + 0.2}]

# tail sink, references and output sink
in_row N4
dummy N4d1 2 2
foreach name {XM5a XM5b XMB1 XMB2 XM5c XM5d} {dev $name 2 2}
dummy N4d2 2 2
dev XMB4 2 2
dev XMB9 1 0.5
dev XMR4 5 0.5 4
set stack_x [expr {$cursor + [footprint 16 1] / 2.0}]
set stack_y [expr {$R(N4,edge) + 0.21}]
put XMR1 n 0.42 16 1 $stack_x $stack_y top
put XMR2 n 0.42 16 1 $stack_x [expr {$stack_y + 1.45}] top
put XMR3 n 0.42 16 1 $stack_x [expr {$stack_y + 2.9}] top
space [expr {[footprint 16 1] + $device_gap}]
dev XMT2 0.42 1
dev XMT1 2 1
dev XMO2 4 0.5 4

foreach name {XM5a XM5b XMB1 XMB2 XM5c XM5d XMB4 XMB9 XMO2} {rail $name s}
bar XM5a XM5d
gate XMB1 ib1 up
diode XMB1 d
foreach name {XM5a XM5b XM5c XM5d} {stub $name d s up}
stub XMB2 d pb up
stub XMB4 d pc up
gate XMB4 ib1 up
diode XMB9 d
gate XMB9 ib2 up
diode XMR4 d
bar XMR4 XMR4
stub XMR4 s ib2 up
gate XMR4 bias_gate up 0.395
jumper XMR1 XMR2 r
jumper XMR2 XMR3 l
gate_column XMR1 XMR3
stub XMR1 l ib2 up
stub XMR3 r g2 up
gate XMR3 bias_gate up
diode XMT2 d
gate XMT2 tie_gate up
stub XMT2 s ib2 up
stub XMT1 l ib2 up
stub XMT1 r g2 up
gate XMT1 tie_gate up
bar XMO2 XMO2
stub XMO2 d out up
gate XMO2 g2 up 1.185

# neutralizer's matched row
in_row N3
dummy N3d1 8 4
foreach name {XM5ka XM5kb XM7 XM4 XM5kc XM5kd} {dev $name 8 4}
dummy N3d2 8 4
foreach name {XM5ka XM5kb XM7 XM4 XM5kc XM5kd} {rail $name s}
foreach name {XM5ka XM5kb XM5kc XM5kd} {stub $name d s up}
foreach {name dx} {XM5ka 0 XM5kb -0.75 XM5kc 0 XM5kd 0} {gate $name ibk up $dx}
stub XM7 d kd up
gate XM7 ibk up
stub XM4 d m4d up
gate XM4 gk up

# power-down, the references' switches
foreach name {XSI1 XSI2 XSIK} {dev $name 1 0.5}
foreach {name net} {XSI1 ib1 XSI2 ib2 XSIK ibk} {
    rail $name s
    stub $name d $net down
}
bar XSI1 XSIK
gate XSI1 pd up

# tail cascode
in_row N2
dummy N2d1 4 0.5
dev XM7c 4 0.5 1 1
dev XM3 4 0.5 16
dev XM4c 4 0.5
dummy N2d2 4 0.5
dev XM6 0.84 4.5
dev XMB7 0.5 4
bar XM7c XM4c
gate XM3 g3 up -0.395
stub XM3 d tail up
stub XM3 s s down
stub XM7c d ibk up
stub XM7c s kd down
stub XM4c d pk up
stub XM4c s m4d down
rail XM6 s
diode XM6 d
gate XM6 g3 up
rail XMB7 s
diode XMB7 d
gate XMB7 nc up

# overload tie, its nmos half
dev XML1 0.42 0.5
space 0.6
dev XML6 0.42 8
dev XML5 0.42 8
dev XML4 2 1
rail XML1 s
stub XML1 d overload up
gate XML1 g2 up -0.395
rail XML6 s
diode XML6 d
diode XML5 d
gate XML5 rearm up
# XML5's source onto XML6's drain
rect metal1 [expr {[strip XML6 1] - 0.115}] [expr {$D(XML6,cy) - 0.1}] [expr {[strip XML5 0] + 0.115}] [expr {$D(XML6,cy) + 0.1}]
stub XML4 l ib2 up
stub XML4 r g2 up
gate XML4 rearm up

# power-down, sink gate and hold node to vss
dev XSG2 0.42 8 1 1
dev XSRA 0.42 8
foreach {name net} {XSG2 g2 XSRA rearm} {
    rail $name s
    stub $name d $net up
    gate $name pd up
}

# input pair and nmos mirror
in_row N1
dummy N1d1 10 2
foreach name {XM1a XM2a XM2b XM1b} {dev $name 10 2}
dummy N1d2 10 2
dummy N1d3 2.5 2.5
dev XMN1 2.5 2.5
dev XMN2 2.5 2.5
dummy N1d4 2.5 2.5
space 6.0
dev XMN3 2 1
dev XMN4 2 1
foreach {name f g} {XM1a f1 inn XM2a f2 inp XM2b f2 inp XM1b f1 inn} {
    stub $name d $f up
    stub $name s tail down
    gate $name $g up
}
rail XMN1 s
rail XMN2 s
stub XMN1 d m1 up
stub XMN2 d m2 up
bar XMN1 XMN2
gate XMN1 o1 up 3.335
bar XMN3 XMN4
gate XMN3 nc up
stub XMN3 l m1 up
stub XMN3 r o1 up
stub XMN4 l m2 up
stub XMN4 r o2 up

# power-down inverter, its nmos
dev XPDN 0.42 0.5
rail XPDN s
stub XPDN d run up
gate XPDN pd up -0.395

# cascodes, return mirror and output source
in_row P2
dummy P2d1 2 2
foreach name {XP2a XP2b XP1 XP2c XP2d} {dev $name 2 2}
dummy P2d2 2 2
# the cascodes stay clear of the drops from the folding sources' row
space [expr {14.0 - [footprint 0.5 1] - $device_gap}]
# power-down inverter, its pmos, in that clearance with its drops going down
dev XPDP 0.84 0.5
dev XMP3 4 1
dev XMB5 0.5 4
dev XMP4 4 1
dev XMB8 4 16
dev XMO1 5 0.5 8
foreach name {XP2a XP2b XP1 XP2c XP2d XMB5 XMB8 XMO1} {rail $name s}
foreach name {XP2a XP2b XP2c XP2d} {stub $name d s down}
bar XP2a XP2d
diode XP1 d
gate XP1 pk down
stub XMP3 s f1 up
stub XMP3 d o1 down
gate XMP3 pc down
diode XMB5 d
gate XMB5 pc down
stub XMP4 s f2 up
stub XMP4 d o2 down
gate XMP4 pc down
stub XMB8 d g3 down
gate XMB8 pb up
rail XPDP s
stub XPDP d run down
gate XPDP pd down -0.395
bar XMO1 XMO1
stub XMO1 d out down
gate XMO1 o2 down -0.395

# overload tie, its switch onto rearm
dev XML3 0.42 0.5
rail XML3 s
stub XML3 d rearm down
gate XML3 overload down -0.395

# folding sources with their reference
in_row P1
dummy P1d1 4 4
foreach name {XMP1a XMP2a XMP1b XMB3 XMP2b XMP1c XMP2c} {dev $name 4 4}
dummy P1d2 4 4
dev XMB6 4 4
set stack_x [expr {$cursor + [footprint 8 1] / 2.0}]
set stack_y [expr {$R(P1,edge) - 0.21}]
put XPR1 p 0.42 8 1 $stack_x $stack_y bottom
put XPR2 p 0.42 8 1 $stack_x [expr {$stack_y - 1.45}] bottom
foreach name {XMP1a XMP2a XMP1b XMB3 XMP2b XMP1c XMP2c XMB6} {rail $name s}
foreach {name net} {XMP1a f1 XMP2a f2 XMP1b f1 XMP2b f2 XMP1c f1 XMP2c f2} {stub $name d $net down}
bar XMP1a XMP2c
diode XMB3 d
gate XMB3 pb down
stub XMB6 d nc down
gate XMB6 pb down
rail XPR1 l
jumper XPR2 XPR1 r
gate_column XPR2 XPR1
stub XPR2 l bias_gate down
gate XPR2 pb down

# overload tie, its copy of the pmos reference
space [expr {[footprint 8 1] + $device_gap}]
dev XML2 4 4
rail XML2 s
stub XML2 d overload down
gate XML2 pb down

# power-down, pmos reference, detector output and first-stage output to vdd
foreach {name w l} {XSPB 1 0.5 XSOV 0.42 1 XSO2 0.42 1} {dev $name $w $l}
foreach name {XSPB XSOV XSO2} {rail $name s}
stub XSPB d pb down
gate XSPB run down -0.395
stub XSOV d overload down
gate XSOV run down
gate XSO2 run down
# o2 straight down past the row's end onto its track in c_N1
drop o2 [strip XSO2 1] $D(XSO2,cy) c_N1

# spines between channels
spine ibk 7.0 {c_N2 c_N3 c_N4}
spine f1 9.0 {c_P2 c_N1}
spine f2 10.0 {c_P2 c_N1}
spine pb 20.5 {c_P2 c_N4}
spine s 24.0 {c_N1 c_N3 c_N4}
spine pk 25.0 {c_N1 c_N2}
spine g3 30.0 {c_N1 c_N2}
spine pc 42.0 {c_N1 c_N4}
spine nc 45.0 {c_P2 c_N1 c_N2}
spine bias_gate 64.0 {c_P2 c_N4}
spine out 70.0 {c_N1 c_N4}
spine overload 72.0 {c_N1 c_N2}
spine overload 76.8 {c_P2 c_N1}
spine rearm 79.4 {c_N1 c_N2}
spine ib2 52.0 {c_N2 c_N4}
spine rearm 53.2 {c_N2 c_N4}
spine g2 54.4 {c_N2 c_N4}
spine pd 47.0 {c_N1 c_N2 c_N3 c_N4}
spine run 80.5 {c_P2 c_N1}

# neutralizer's bias resistor, ten units of six strips joined end to end
set rk_length 35.835
set rk_strips 60
set rk_x [expr {$column_a + 26.14}]
set rk_y 22.05
set rk_end [expr {$rk_length / 2.0 + 1.0}]
resistor $rk_length $rk_strips $rk_x $rk_y
for {set k 0} {$k < $rk_strips - 1} {incr k} {
    set y [expr {$k % 2 ? $rk_y - $rk_end : $rk_y + $rk_end}]
    rect metal1 [expr {[strip_end $rk_x $rk_strips $k] - 0.125}] [expr {$y - 0.4}] [expr {[strip_end $rk_x $rk_strips [expr {$k + 1}]] + 0.125}] [expr {$y + 0.4}]
}
set y [expr {$rk_y - $rk_length / 2.0 - 2.6}]
rect metal1 [expr {$rk_x - 20}] $tap_height [expr {$rk_x + 20}] $y
set x [strip_end $rk_x $rk_strips 0]
drop ibk $x [expr {$rk_y - $rk_end}] c_N4

# return capacitor over the resistor, gk below and g3 on top
set ck_x [expr {$column_a + 3.5}]
set ck_y 12.0
cap 31.6 31.6 $ck_x $ck_y
use_track c_N3 gk [expr {$ck_x + 0.5}]
set x [strip_end $rk_x $rk_strips [expr {$rk_strips - 1}]]
set y [expr {$ck_y + 1.0}]
via1 gk $x [expr {$rk_y - $rk_end}]
claim metal2 gk [expr {$x - 0.1}] [expr {$rk_y - $rk_end}] [expr {$x + 0.1}] $y
via2 gk $x $y
claim metal3 gk [expr {$ck_x + 30}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
set y [track_y c_N2 g3]
via3 g3 [expr {$column_a + 0.8}] $y
use_track c_N2 g3 [expr {$column_a + 0.8}]
claim metal4 g3 [expr {$column_a + 0.6}] [expr {$y - 0.2}] [expr {$ck_x + 2}] [expr {$y + 0.2}]

# miller capacitor, o2 below and z on top
set cc_x [expr {$column_a + 3.5}]
set cc_y 46.0
cap 37 37 $cc_x $cc_y 1
use_track c_N1 o2 [expr {$cc_x + 0.5}]

# sink coupling capacitor, g2 below and o2 on top
set cs_x [expr {$column_b + 1.0}]
set cs_y 12.0
cap 20 20 $cs_x $cs_y
use_track c_N4 g2 [expr {$cs_x + 1.0}]
claim metal3 g2 [expr {$cs_x + 0.81}] [track_y c_N4 g2] [expr {$cs_x + 1.19}] [expr {$cs_y + 1.0}]
set x [expr {$cs_x + 5.0}]
set y 47.0
claim metal4 o2 [expr {$x - 0.2}] [expr {$cs_y + 10}] [expr {$x + 0.2}] [expr {$y + 0.2}]
claim metal4 o2 [expr {$cc_x + 40.0}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
via3 o2 [expr {$cc_x + 40.0}] $y
claim metal3 o2 [expr {$cc_x + 36}] [expr {$y - 0.2}] [expr {$cc_x + 40.2}] [expr {$y + 0.2}]

# nulling resistor, out below and z on top
set rz_length 15
set rz_x [expr {$column_b + 22.5}]
set rz_y 44.0
set rz_end [expr {$rz_length / 2.0 + 1.0}]
resistor $rz_length 1 $rz_x $rz_y
drop out $rz_x [expr {$rz_y - $rz_end}] c_N4
set y [expr {$rz_y + $rz_end}]
via1 z $rz_x $y
via2 z $rz_x $y
via3 z $rz_x $y
claim metal4 z [expr {$cc_x + 30}] [expr {$y - 0.2}] [expr {$rz_x + 0.2}] [expr {$y + 0.2}]

# start-up capacitor, vdd below and tie_gate on top
set ct_x [expr {$column_b + 1.0}]
set ct_y 60.0
cap 13 13 $ct_x $ct_y
set x [expr {$column_b + 24.0}]
set y [expr {$ct_y + 13 + 1.0}]
via3 tie_gate $x [track_y c_N4 tie_gate]
use_track c_N4 tie_gate $x
claim metal4 tie_gate [expr {$x - 0.2}] [track_y c_N4 tie_gate] [expr {$x + 0.2}] [expr {$y + 0.2}]
claim metal4 tie_gate [expr {$ct_x + 5}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
claim metal4 tie_gate [expr {$ct_x + 5}] [expr {$ct_y + 10}] [expr {$ct_x + 5.4}] [expr {$y + 0.2}]
set x [expr {$ct_x + 8.0}]
claim metal3 vdd [expr {$x - 0.2}] [expr {$ct_y + 12}] [expr {$x + 0.2}] [expr {$top - 0.4}]
via2 vdd $x [expr {$top - 0.4}]
via1 vdd $x [expr {$top - 0.4}]

# overload tie's capacitor, run below and rearm on top
set cr_x [expr {$column_b + 26.0}]
set cr_y 20.0
cap 10 10 $cr_x $cr_y
set x [expr {$column_b + 30.0}]
via3 rearm $x [track_y c_N4 rearm]
use_track c_N4 rearm $x
claim metal4 rearm [expr {$x - 0.2}] [track_y c_N4 rearm] [expr {$x + 0.2}] [expr {$cr_y + 1.0}]
# run from its spine over the miller capacitor and down the right edge
set x [expr {$cr_x + 11.4}]
set y [expr {$top - 1.3}]
set run_x 80.5
claim metal4 run [expr {$run_x - 0.2}] [track_y c_P2 run] [expr {$run_x + 0.2}] [expr {$y + 0.2}]
claim metal4 run [expr {$run_x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
claim metal4 run [expr {$x - 0.2}] [expr {$cr_y + 9.5}] [expr {$x + 0.2}] [expr {$y + 0.2}]

# ports
foreach {net x} {ibk 1.0 ib1 1.8 ib2 2.6 pd 3.4} {
    use_track c_N4 $net $x
    claim metal3 $net [expr {$x - 0.19}] 0 [expr {$x + 0.19}] [track_y c_N4 $net]
}
use_track c_N1 inn 0.19
use_track c_N1 inp 0.19
use_track c_N4 out [expr {$width - 0.19}]
draw_tracks

rect metal1 0 0 $width $tap_height
rect metal1 0 [expr {$top - $tap_height}] $width $top
rect metal1 0 0 0.8 $R(N1,tap)
rect metal1 0 $R(P2,tap) 0.8 $top

pin inp metal3 0 [expr {[track_y c_N1 inp] - 0.19}] 0.38 [expr {[track_y c_N1 inp] + 0.19}] 1
pin inn metal3 0 [expr {[track_y c_N1 inn] - 0.19}] 0.38 [expr {[track_y c_N1 inn] + 0.19}] 2
pin out metal3 [expr {$width - 0.38}] [expr {[track_y c_N4 out] - 0.19}] $width [expr {[track_y c_N4 out] + 0.19}] 3
pin ib1 metal3 1.61 0 1.99 0.38 4
pin ib2 metal3 2.41 0 2.79 0.38 5
pin ibk metal3 0.81 0 1.19 0.38 6
pin pd metal3 3.21 0 3.59 0.38 7
pin vdd metal1 0 [expr {$top - $tap_height}] $width $top 8
pin vss metal1 0 0 $width $tap_height 9

if {$conflicts > 0} {
    puts "layout not written: $conflicts conflicts"
    exit 1
}
puts "size: [grid $width] x [grid [expr {$top + 0.2}]] um"
select top cell
cd $out
writeall force
save ota_neutralized
gds write ota_neutralized.gds
quit -noprompt
