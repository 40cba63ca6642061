set out build/layout
file delete $out/op1.mag $out/op1.gds
addpath [file normalize $out]
drc off
snap internal
load op1 -silent

source layout/paint.tcl

# floorplan
# The array's ports all leave its left edge on third metal. The amplifier stands to its
# left, mirrored so that its inputs face the array, and the array's port lines run left
# under it to op1's edge.
set array_x 183.5
set array_y 72.5
set amplifier_left 8.5
set amplifier_right [expr {$amplifier_left + 172.5}]
set amplifier_y 81.0
getcell ratio_array 0 child 0 0 parent [um $array_x] [um $array_y]
getcell ota_neutralized h child 0 0 parent [um $amplifier_right] [um $amplifier_y]
set array_pin [expr {$array_x + 1.0}]

# array ports, bottom and top of each line on the array's edge
array set line {
    s4 {-72.5 -68.5} in {-67.5 -63.5} x {-57 -53} u {-52 -48}
    vss {-35 -34} vdd {-33 -32} t0 {-30.9 -30.3} t1 {-29.7 -29.1} t2 {-28.5 -27.9}
    t3 {-27.3 -26.7} t4 {-26.1 -25.5} t5 {-24.9 -24.3} vmid {-9.8 -8.2} pw {4.8 5.4}
}
foreach net [array names line] {
    lassign $line($net) bottom top
    set bottom [expr {$bottom + $array_y}]
    set top [expr {$top + $array_y}]
    set line($net) [list $bottom $top]
    rect metal3 0 $bottom $array_pin $top
}
proc line_middle {net} {
    global line
    return [expr {([lindex $line($net) 0] + [lindex $line($net) 1]) / 2.0}]
}

# summing node, from inn across the gap and down onto the array's s1 bus
set inn_bottom [expr {$amplifier_y + 57.01}]
set inn_top [expr {$amplifier_y + 57.39}]
rect metal3 [expr {$amplifier_right - 0.38}] $inn_bottom $array_pin $inn_top
rect metal3 $array_x [expr {$array_y + 62.0}] $array_pin $inn_top

# inp to vmid, on fourth metal across the summing node
set inp [expr {$amplifier_y + 58.0}]
set x [expr {$amplifier_right + 0.8}]
rect metal3 [expr {$amplifier_right - 0.38}] [expr {$inp - 0.19}] $x [expr {$inp + 0.19}]
via via3 [expr {$x - 0.16}] [expr {$inp - 0.16}] [expr {$x + 0.16}] [expr {$inp + 0.16}]
rect metal4 [expr {$x - 0.26}] [line_middle vmid] [expr {$x + 0.26}] [expr {$inp + 0.26}]
via via3 [expr {$x - 0.16}] [expr {[line_middle vmid] - 0.6}] [expr {$x + 0.16}] [expr {[line_middle vmid] + 0.6}]

# amplifier output to the array's u point
set output [expr {$amplifier_y + 7.7}]
set x 5.8
rect metal3 $x [expr {$output - 0.19}] [expr {$amplifier_left + 0.38}] [expr {$output + 0.19}]
via via3 [expr {$x - 0.5}] [expr {$output - 0.5}] [expr {$x + 0.5}] [expr {$output + 0.5}]
rect metal4 [expr {$x - 0.6}] [line_middle u] [expr {$x + 0.6}] [expr {$output + 0.6}]
via via3 [expr {$x - 0.5}] [expr {[line_middle u] - 1.5}] [expr {$x + 0.5}] [expr {[line_middle u] + 1.5}]

# bias inputs, from the amplifier's bottom edge to tracks under it
# The leftmost pin takes the highest track, so no pin's drop crosses another's track.
# Four tracks fit between the array's pw line and the amplifier at a pitch of 0.7 um.
set track [expr {$amplifier_y - 0.2}]
foreach {net offset} {pd 3.4 ib2 2.6 ib1 1.8 ibk 1.0} {
    set x [expr {$amplifier_right - $offset}]
    set line($net) [list [expr {$track - 0.4}] $track]
    rect metal3 [expr {$x - 0.19}] [expr {$track - 0.4}] [expr {$x + 0.19}] [expr {$amplifier_y + 0.38}]
    rect metal3 0 [expr {$track - 0.4}] [expr {$x + 0.19}] $track
    set track [expr {$track - 0.7}]
}

# supplies, from the amplifier's rails down the left edge on second metal
set rail_vdd [expr {$amplifier_y + 86.2}]
set rail_vss [expr {$amplifier_y + 0.4}]
foreach {net rail x} [list vdd $rail_vdd 1.4 vss $rail_vss 3.6] {
    rect metal1 [expr {$x - 0.6}] [expr {$rail - 0.4}] [expr {$amplifier_left + 0.8}] [expr {$rail + 0.4}]
    via via1 [expr {$x - 0.4}] [expr {$rail - 0.2}] [expr {$x + 0.4}] [expr {$rail + 0.2}]
    rect metal2 [expr {$x - 0.6}] [line_middle $net] [expr {$x + 0.6}] [expr {$rail + 0.3}]
    via via2 [expr {$x - 0.4}] [expr {[line_middle $net] - 0.3}] [expr {$x + 0.4}] [expr {[line_middle $net] + 0.3}]
}

# ports, on the left edge in the schematic's order
set index 1
foreach net {in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk pd vdd vss pw} {
    pin $net metal3 0 [lindex $line($net) 0] 1 [lindex $line($net) 1] $index
    incr index
}

select top cell
lassign [box values] left bottom right top
puts "size: [grid [expr {($right - $left) * 0.005}]] x [grid [expr {($top - $bottom) * 0.005}]] um"
cd $out
save op1
gds write op1.gds
quit -noprompt
