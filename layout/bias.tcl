set out build/layout
file mkdir $out

# views of the last build, the cell and the device cells that it used
set old $out/bias.mag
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
load bias -silent

source layout/paint.tcl

# floorplan
# Every mirror unit of the pmos side stands in a column with its cascode below it, the
# cascode's source under the unit's drain, joined by a second-metal link. The links of one
# output meet on a track of the channel between the tiers. The upper tier stands 1 um to
# the right, so that the lower tier's links rise between the upper tier's drops.
set row_left 3.6
set row_right 86.0
set width [expr {$row_right + 0.8}]
set pitch [expr {[footprint 4 1] + $device_gap}]

# nmos rows from the vss rail up, each with the channel above it
set y [row N1 n 0 2 none c1]
set y [channel c1 $y {ibias pcascode input_drain sink_drain}]
set y [row N2 n $y 2 c1 c2]
set y [channel c2 $y {ibias pmirror ncascode pd run pcascode ib1_1 ib2_1 ibk_1 ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4}]
set well_bottom [expr {$y + 0.2}]

# pmos tiers, cascodes hanging below their mirror units
# The cascode row's tap stands 0.2 um below the pads of the mirror row, clear of the
# gate drops' first metal.
set tier_height [expr {2 + 2.1}]
set y [expr {$y + $tier_height}]
row PKB p $y 2 c2 none
set y [expr {$y + $tier_height + 0.2}]
row PB p $y 2 c2 none
set drains {reference_drain ib1_1_drain ib2_1_drain ib1_2_drain ib2_2_drain ib1_3_drain ib2_3_drain ib1_4_drain ib2_4_drain}
set y [channel cA $y [concat $drains {pmirror pcascode ib1_1 {ib1_4 ib1_3 ib1_2 ibk_1 ib2_1 ib2_2 ib2_3 ib2_4}}]]
set y [expr {$y + $tier_height}]
row PKA p $y 2 cA none
set top [expr {$y + $tier_height + 0.2}]
row PA p $top 2 cA none
set offset(A) 1.0
set offset(B) 0.0
rect nwell [expr {$row_left - 0.6}] $well_bottom [expr {$row_right + 0.6}] [expr {$top + 0.2}]

# input diode, reference sink and pmos cascode gate sink, common centroid
in_row N1
dummy N1d1 2 4
set units {XMI0 XMI1 XMI2 XMI3 XMS0 XMI4 XMC XMI5 XMS1 XMI6 XMI7 XMI8 XMI9}
foreach name $units {dev $name 2 4}
dummy N1d2 2 4
foreach name $units {rail $name s}
bar XMI0 XMI9
gate XMC ibias up
foreach name $units {
    switch -glob $name {
        XMI* {stub $name d input_drain up}
        XMS* {stub $name d sink_drain up}
        XMC {stub $name d pcascode up}
    }
}

# nmos cascodes over the same pattern, the start-up path in the middle
in_row N2
dummy N2d1 2 1
set cascodes {XKI0 XKI1 XKI2 XKI3 XKS0 XKI4 XBI XKI5 XKS1 XKI6 XKI7 XKI8 XKI9}
foreach name $cascodes {dev $name 2 1}
dummy N2d2 2 1
foreach name $cascodes {
    switch -glob $name {
        XKI* {
            stub $name s input_drain down
            stub $name d ibias up
        }
        XKS* {
            stub $name s sink_drain down
            stub $name d pmirror up
        }
    }
}
bar XKI0 XKI4
bar XKI5 XKI9
gate XKI0 ncascode up
gate XKI9 ncascode up
stub XBI s input_drain down
diode XBI d
stub XBI d ibias up

# nmos cascode gate diode and the power-down inverter's nmos
dev XMN 0.5 8
rail XMN s
diode XMN d
gate XMN ncascode up
dev XPDN 0.42 0.5
rail XPDN s
stub XPDN d run up
gate XPDN pd up -0.395

# Outputs in 0.5 uA units over two tiers of eleven columns. Each pair of units stands at
# mirrored places in the two tiers, so its centroid is the array's centre. The lone ibk
# unit takes the centre of the upper tier and a dummy that of the lower.
set tier(A) {ib1_4a ib1_3a ib1_2a ib1_1a R0 ibk_1a ib2_1a ib1_1b ib2_2a ib2_3a ib2_4a}
set tier(B) {ib2_4b ib2_3b ib2_2b ib1_1c ib2_1b - R1 ib1_1d ib1_2b ib1_3b ib1_4b}
foreach {side mirrors cascodes} {A PA PKA B PB PKB} {
    in_row $mirrors
    space $offset($side)
    dummy ${mirrors}d1 2 4
    foreach unit $tier($side) {
        if {$unit eq "-"} {
            dummy ${mirrors}d3 2 4
            continue
        }
        if {[string match R* $unit]} {
            dev XP$unit 2 4
        } else {
            dev XM$unit 2 4
        }
    }
    dummy ${mirrors}d2 2 4

    in_row $cascodes
    set i 0
    foreach unit [concat d1 $tier($side) d2] {
        set cursor [expr {$row_left + $offset($side) + $i * $pitch + [footprint 4 1] - 0.29}]
        switch -glob $unit {
            d* {dummy ${cascodes}$unit 2 1}
            - {dummy ${cascodes}d3 2 1}
            R* {dev XK$unit 2 1}
            default {dev XK$unit 2 1}
        }
        incr i
    }
}

# mirror drain to cascode source, cascode drain to its output
foreach {side mirrors cascodes} {A PA PKA B PB PKB} {
    foreach unit $tier($side) {
        if {$unit eq "-"} continue
        if {[string match R* $unit]} {
            set mirror XP$unit
            set drain reference_drain
            set output pmirror
        } else {
            set mirror XM$unit
            set output [string range $unit 0 end-1]
            set drain ${output}_drain
        }
        set cascode XK$unit
        set x [terms $mirror d]
        rail $mirror s
        link $drain $x $D($mirror,cy) $D($cascode,cy)
        stub $cascode d $output down
        if {$drain ne "ibk_1_drain"} {
            drop $drain $x $D([expr {$side eq "A" ? $cascode : $mirror}],cy) cA
        }
    }
}
bar XMib1_4a XMib2_4a
bar XKib1_4a XKib2_4a
bar XMib2_4b XMib1_4b
bar XKib2_4b XKib1_4b
gate XPR0 pmirror down
gate XKibk_1a pcascode down
gate XPR1 pmirror down
gate XKR1 pcascode down

# cascode gate diode, nmos cascode gate source, power-down
in_row PKA
set cursor [expr {$row_left + $offset(A) + 12 * $pitch + [footprint 4 1] - 0.29 + [footprint 1 1] + $device_gap}]
dev XPC 0.5 8
rail XPC s
diode XPC d
gate XPC pcascode down
in_row PKB
set cursor [expr {$row_left + 12 * $pitch + [footprint 4 1] - 0.29 + [footprint 1 1] + $device_gap}]
dev XPN 0.5 8
rail XPN s
stub XPN d ncascode down
gate XPN pcascode down
in_row PB
set cursor [expr {$row_left + 13 * $pitch}]
dev XPDP 0.84 0.5
rail XPDP s
stub XPDP d run down
gate XPDP pd down -0.395
dev XSPM 1 0.5
rail XSPM s
stub XSPM d pmirror down
gate XSPM run down -0.395

# spines, each output's beside its upper-tier unit
foreach unit {ib1_4a ib1_3a ib1_2a ib1_1a ibk_1a ib2_1a ib2_2a ib2_3a ib2_4a} {
    spine [string range $unit 0 end-1] [expr {[terms XK$unit d] + 1.0}] {cA c2}
}
spine pmirror [expr {[terms XKR0 d] + 1.0}] {cA c2}
spine pcascode [expr {$D(XMC,cx) + 1.8}] {c1 c2 cA}
spine ibias 2.0 {c1 c2}

# ports, the inputs and outputs on the left edge
set ports {ibias ib1_1 ib2_1 ibk_1 ib1_2 ib2_2 ib1_3 ib2_3 ib1_4 ib2_4 pd}
foreach net $ports {use_track c2 $net 0.19}
draw_tracks

rect metal1 0 0 $width $tap_height
rect metal1 0 [expr {$top - $tap_height}] $width $top
rect metal1 0 0 0.8 $R(N2,tap)
rect metal1 0 $R(PKB,tap) 0.8 $top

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
puts "size: [grid $width] x [grid [expr {$top + 0.2}]] um"
select top cell
cd $out
writeall force
save bias
gds write bias.gds
quit -noprompt
