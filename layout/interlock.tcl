set out build/layout
file mkdir $out

# views of the last build, the cell and the device cells that it used
set old $out/interlock.mag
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
load interlock -silent

source layout/paint.tcl

# floorplan
# Logic in rows from the vss rail up, the filter capacitor on top in its own well at vmid.
set row_left 3.6
set row_right 96.0
set width 97.6
set cap_right 93.6
set cap_pitch 23.0

# nmos rows, each with the channel above it
set y [row N3 n 0 5 none c3]
set y [channel c3 $y {ibias pbias {high_tail low_tail} filter_tail nslow vmid vmid_low sense_8}]
set y [row N1 n $y 2 c3 c1]
set y [channel c1 $y {{high_tail low_tail} {high_mirror low_mirror} {high_out low_out} vf vmid}]
set y [row N2 n $y 2 c1 c2]
set y [channel c2 $y {vin sense_8 filter_tail ibias bias_low vmid vf vmid_low bias_ok vmid_ok high_ok low_ok fault run pd off filter_mirror high_mirror high_out low_mirror low_out}]
set well_bottom [expr {$y + 0.2}]

# pmos rows
set y [expr {$y + 4 + 2.1}]
row P1 p $y 4 c2 none
set y [channel cP $y {bias_low pbias nslow vmid_low vss}]
set y [expr {$y + 5 + 2.1}]
row P2 p $y 5 cP none
set well_top [expr {$y + 0.2}]
rect nwell [expr {$row_left - 0.6}] $well_bottom [expr {$row_right + 0.6}] $well_top

# capacitor rows, their well and taps at vmid
# Each row stands 0.8 um higher over its channel than a logic row, which keeps the tracks
# 1.34 um from the mim and leaves room for a second tap below the row.
set row_right $cap_right
set y [channel cC1 $y {vf vmid}]
set cap_well_bottom [expr {$y - 0.2}]
set y [expr {$y + 20 + 2.1 + 0.8}]
row C1 p $y 20 cC1 none
set y [channel cC2 $y {vf vmid}]
set y [expr {$y + 20 + 2.1 + 0.8}]
row C2 p $y 20 cC2 none
rect nwell [expr {$row_left - 0.6}] $cap_well_bottom [expr {$cap_right + 0.6}] [expr {$y + 0.2}]
set top [expr {$y + 1.3}]
set row_right 96.0

# tail stacks, filter tail, nslow diode and the vmid sense stack
# Long narrow devices stand in columns of up to four at 1.45 um, their ends joined beside
# the gate contacts and their gates by a first-metal column.
in_row N3
column 8 {XSB0 XSB1}
rail XSB0 l
jumper XSB0 XSB1 r
gate_column XSB0 XSB1
stub XSB1 l pbias up
gate XSB1 ibias up

column 8 {XHT1 XHT0}
rail XHT1 l
jumper XHT1 XHT0 r
gate_column XHT1 XHT0
stub XHT0 l high_tail up
gate XHT0 ibias up

column 8 {XIT3 XIT2 XIT1 XIT0}
rail XIT3 l
jumper XIT3 XIT2 r
jumper XIT2 XIT1 l
jumper XIT1 XIT0 r
gate_column XIT3 XIT0
stub XIT0 l filter_tail up
gate XIT0 nslow up

column 8 {XNS0 XNS1}
rail XNS0 l
jumper XNS0 XNS1 l
jumper XNS0 XNS1 r
gate_column XNS0 XNS1
diode XNS1 r
stub XNS1 r nslow up

# sense stack in two columns joined at the top
column 8 {XVS7 XVS6 XVS5 XVS4}
jumper XVS7 XVS6 l
jumper XVS6 XVS5 r
jumper XVS5 XVS4 l
gate_column XVS7 XVS4
stub XVS7 r sense_8 up
gate XVS4 vmid up
column 8 {XVS0 XVS1 XVS2 XVS3}
jumper XVS0 XVS1 r
jumper XVS1 XVS2 l
jumper XVS2 XVS3 r
gate_column XVS0 XVS3
stub XVS0 l vmid_low up
gate XVS3 vmid up
rect metal1 [expr {[strip XVS4 1] - 0.115}] [expr {$D(XVS4,cy) - 0.1}] [expr {[strip XVS3 0] + 0.115}] [expr {$D(XVS4,cy) + 0.1}]

column 8 {XLT1 XLT0}
rail XLT1 l
jumper XLT1 XLT0 r
gate_column XLT1 XLT0
stub XLT0 l low_tail up
gate XLT0 ibias up

# window comparators' pairs, two units against five, common centroid
in_row N1
dummy N1d1 2 4
set high {XH2a XH2b XH1a XH2c XH1b XH2d XH2e}
set low {XL2a XL2b XL1a XL2c XL1b XL2d XL2e}
foreach name $high {dev $name 2 4}
dummy N1d2 2 4
foreach name $low {dev $name 2 4}
dummy N1d3 2 4
foreach name $high {
    stub $name s high_tail up
    stub $name d [expr {[string match XH1* $name] ? "high_mirror" : "high_out"}] up
}
foreach name $low {
    stub $name s low_tail up
    stub $name d [expr {[string match XL1* $name] ? "low_mirror" : "low_out"}] up
}
bar XH2a XH2b
bar XH2d XH2e
bar XL2a XL2b
bar XL2d XL2e
foreach {name net} {XH2a vmid XH1a vf XH2c vmid XH1b vf XH2e vmid XL2a vf XL1a vmid XL2c vf XL1b vmid XL2e vf} {
    gate $name $net up
}

# filter pair and the bias detector's bank units
in_row N2
dummy N2d1 2 4
dev XI1 2 4
dev XI2 2 4
dummy N2d2 2 4
dev XDN0 2 4
dev XDN1 2 4
dummy N2d3 2 4
stub XI1 s filter_tail up
stub XI1 d filter_mirror up
gate XI1 vin up
stub XI2 s filter_tail up
diode XI2 d
stub XI2 d vf up
foreach name {XDN0 XDN1} {
    rail $name s
    stub $name d bias_low up
}
bar XDN0 XDN1
gate XDN0 ibias up

# nmos logic, sources on vss
foreach {name w l drain gate_net} {
    XBIN 0.42 0.5 bias_ok bias_low
    XVE 0.42 0.5 sense_8 bias_ok
    XVIN 0.42 0.5 vmid_ok vmid_low
    XHG 0.42 0.5 high_ok bias_low
    XLG 0.42 0.5 low_ok bias_low
    XHK 0.42 8 high_ok ibias
    XLK 0.42 8 low_ok ibias
    XON0 0.42 0.5 run pd
    XON1 0.42 0.5 run fault
    XDRN 2 0.5 off run
} {
    dev $name $w $l
    rail $name s
    stub $name d $drain up
    gate $name $gate_net up [expr {$l < 1 ? -0.395 : 0}]
}

# fault stack, each drain onto the next source
set fault_stack {XFN3 low_ok XFN2 high_ok XFN1 vmid_ok XFN0 bias_ok}
foreach {name gate_net} $fault_stack {
    dev $name 0.84 0.5
    gate $name $gate_net up -0.395
}
rail XFN3 s
foreach {lower upper} {XFN3 XFN2 XFN2 XFN1 XFN1 XFN0} {
    rect metal1 [expr {[strip $lower 1] - 0.115}] [expr {$D($lower,cy) - 0.1}] [expr {[strip $upper 0] + 0.115}] [expr {$D($lower,cy) + 0.1}]
}
stub XFN0 d fault up

# comparator and filter mirrors, interdigitated with dummies, and the pmos logic
in_row P1
dummy P1d1 2 4
dev XHP1 2 4
dev XHP2 2 4
dummy P1d2 2 4
dev XIP1 2 4
dev XIP2 2 4
dummy P1d3 2 4
foreach {diode_side output mirror_net out_net} {XHP1 XHP2 high_mirror high_out XIP1 XIP2 filter_mirror vf} {
    rail $diode_side s
    rail $output s
    bar $diode_side $output
    diode $diode_side d
    stub $diode_side d $mirror_net down
    stub $output d $out_net down
}
foreach {name w l drain gate_net} {
    XBIP 0.84 0.5 bias_ok bias_low
    XVF 0.42 0.5 vmid_low bias_ok
    XVIP 0.84 0.5 vmid_ok vmid_low
    XHF 0.42 0.5 high_out bias_ok
    XHS 0.42 1 high_ok high_out
    XLF 0.42 0.5 low_out bias_ok
    XLS 0.42 1 low_ok low_out
    XFP0 0.84 0.5 fault bias_ok
    XFP1 0.84 0.5 fault vmid_ok
    XFP2 0.84 0.5 fault high_ok
    XFP3 0.84 0.5 fault low_ok
} {
    dev $name $w $l
    rail $name s
    stub $name d $drain down
    gate $name $gate_net down [expr {$l < 1 ? -0.395 : 0}]
}

# off's gate, pd and fault in series to vdd, then the driver
dev XOP0 1.68 0.5
dev XOP1 1.68 0.5
rail XOP0 s
rect metal1 [expr {[strip XOP0 1] - 0.115}] [expr {$D(XOP0,cy) - 0.1}] [expr {[strip XOP1 0] + 0.115}] [expr {$D(XOP0,cy) + 0.1}]
gate XOP0 pd down -0.395
gate XOP1 fault down -0.395
stub XOP1 d run down
dev XDRP 4 0.5
rail XDRP s
stub XDRP d off down
gate XDRP run down -0.395

dummy P1d4 2 4
dev XLP1 2 4
dev XLP2 2 4
dummy P1d5 2 4
rail XLP1 s
rail XLP2 s
bar XLP1 XLP2
diode XLP1 d
stub XLP1 d low_mirror down
stub XLP2 d low_out down

# bias detector's stack, the pmos reference and its copies
in_row P2
column 8 {XDP5 XDP4 XDP3}
rail XDP5 l
jumper XDP4 XDP5 r
jumper XDP3 XDP4 l
gate_column XDP3 XDP5
column 8 {XDP0 XDP1 XDP2}
jumper XDP1 XDP0 l
jumper XDP2 XDP1 r
gate_column XDP2 XDP0
stub XDP0 r bias_low down
rect metal1 [expr {[strip XDP3 1] - 0.115}] [expr {$D(XDP3,cy) - 0.1}] [expr {[strip XDP2 0] + 0.115}] [expr {$D(XDP3,cy) + 0.1}]
gate XDP3 vss down
gate XDP2 vss down

column 8 {XPS0 XPS1 XPS2 XPS3}
rail XPS0 l
jumper XPS1 XPS0 r
jumper XPS2 XPS1 l
jumper XPS3 XPS2 r
gate_column XPS3 XPS0
stub XPS3 l nslow down
gate XPS3 pbias down

column 8 {XPB0 XPB1}
rail XPB0 l
jumper XPB1 XPB0 l
jumper XPB1 XPB0 r
gate_column XPB1 XPB0
diode XPB1 r
stub XPB1 r pbias down

column 8 {XVR0 XVR1}
rail XVR0 l
jumper XVR1 XVR0 l
jumper XVR1 XVR0 r
gate_column XVR1 XVR0
stub XVR1 r vmid_low down
gate XVR1 pbias down

# the detector stack's gates from the vss tap of the logic rows
drop vss 2.0 [expr {$R(N2,tap) - 0.4}] cP

# filter capacitor, gate units with mim units over them
# The mim's bottom plate comes down on fourth metal from its via column, 1.4 um right of
# the dielectric, and its top plate from the gate's drop.
foreach {cap_row channel names} {C1 cC1 {0 1 2 3} C2 cC2 {4 5 6}} {
    in_row $cap_row
    set bottom [expr {$R($cap_row,edge) - 20}]
    tap_strip p $row_left $cap_right [expr {$bottom - 1.3}] [expr {$bottom - 0.7}]
    foreach k $names {
        set name XC$k
        dev $name 20 20
        space [expr {$cap_pitch - [footprint 20 1] - $device_gap}]
        rail $name s
        rail $name d
        stub $name d vmid down
        gate $name vf down
        set x [gate_x $name 0]
        set left [expr {$x - 10}]
        set bottom [expr {$D($name,cy) - 10}]
        cap 20 20 $left $bottom
        set y [track_y $channel vf]
        via3 vf $x $y
        claim metal4 vf [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$bottom + 1.0}]
        set x [expr {$left + 21.4}]
        set y [track_y $channel vmid]
        via3 vmid $x $y
        use_track $channel vmid $x
        claim metal4 vmid [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$bottom + 1.0}]
    }
}

# spines between channels
spine ibias 2.5 {c3 c2}
spine pbias 6.0 {c3 cP}
spine high_mirror 12.0 {c1 c2}
spine high_out 13.0 {c1 c2}
spine high_tail 17.4 {c3 c1}
spine bias_low 23.0 {c2 cP}
spine filter_tail 27.0 {c3 c2}
spine nslow 30.0 {c3 cP}
spine sense_8 47.0 {c3 c2}
spine vmid_low 52.0 {c3 c2 cP}
spine low_tail 65.0 {c3 c1}
spine low_mirror 80.0 {c1 c2}
spine low_out 81.0 {c1 c2}
spine vf 95.2 {c1 c2 cC1 cC2}
spine vmid 95.9 {c3 c1 c2 cC1 cC2}

# ports, the inputs and off on the left edge
set ports {pd vin vmid ibias off}
foreach net $ports {use_track c2 $net 0.19}
draw_tracks

rect metal1 0 0 $width $tap_height
rect metal1 0 0 0.8 $R(N2,tap)
rect metal1 0 $R(P1,tap) 0.8 [expr {$R(P2,tap) + $tap_height}]
foreach name {P1 P2} {
    rect metal1 $row_right $R($name,tap) $width [expr {$R($name,tap) + $tap_height}]
}
rect metal1 [expr {$width - 0.8}] $R(P1,tap) $width $top
rect metal1 0 [expr {$top - $tap_height}] $width $top

set index 1
foreach net $ports {
    set y [track_y c2 $net]
    pin $net metal3 0 [expr {$y - 0.19}] 0.38 [expr {$y + 0.19}] $index
    incr index
}
pin vdd metal1 0 [expr {$top - $tap_height}] $width $top $index
pin vss metal1 0 0 $width $tap_height [incr index]

if {$conflicts > 0} {
    puts "layout not written: $conflicts conflicts"
    exit 1
}
select top cell
lassign [box values] left bottom right top
puts "size: [grid [expr {($right - $left) * 0.005}]] x [grid [expr {($top - $bottom) * 0.005}]] um"
cd $out
writeall force
save interlock
gds write interlock.gds
quit -noprompt
