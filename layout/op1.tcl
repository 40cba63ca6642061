set out build/layout
file delete $out/op1.mag $out/op1.gds
addpath [file normalize $out]
drc off
snap internal
load op1 -silent

source layout/paint.tcl

# floorplan
# The array is drawn in op1's frame and leaves a notch above its long row for the amplifier,
# which is mirrored so that its inputs face the corridor to the short block and its output
# faces op1's left edge, where the array's u line starts.
set amplifier_left 4.5
set amplifier_right [expr {$amplifier_left + 172.5}]
set amplifier_y 107.3
getcell ratio_array 0 child 0 0 parent 0 0
getcell ota_neutralized h child 0 0 parent [um $amplifier_right] [um $amplifier_y]

# the array's lines at the left edge, bottom and top, as ratio_array.tcl draws them
set k 0
foreach net {pw vss vdd pd ibk ib2 ib1 t5 t4 t3 t2 t1 t0 vmid s4} {
    set line($net) [list [expr {0.4 + 0.8 * $k}] [expr {0.8 + 0.8 * $k}]]
    incr k
}
set line(x) {103.755 104.355}
set line(u) {104.8 105.4}
set line(in) {197.745 198.055}
proc line_middle {net} {
    global line
    return [expr {([lindex $line($net) 0] + [lindex $line($net) 1]) / 2.0}]
}

# summing node, from inn across the corridor onto the array's s1 line
set inn [expr {$amplifier_y + 57.2}]
set s1_x 179.2
claim metal3 s1 [expr {$amplifier_right - 0.38}] [expr {$inn - 0.19}] [expr {$s1_x + 0.25}] [expr {$inn + 0.19}]
lift s1 metal2 metal3 [expr {$s1_x - 0.15}] [expr {$inn - 0.15}] [expr {$s1_x + 0.15}] [expr {$inn + 0.15}]

# inp onto the array's vmid line on fourth metal
set inp [expr {$amplifier_y + 58.0}]
set vmid_x 177.6
claim metal3 vmid [expr {$amplifier_right - 0.38}] [expr {$inp - 0.19}] [expr {$vmid_x + 0.25}] [expr {$inp + 0.19}]
lift vmid metal3 metal4 [expr {$vmid_x - 0.15}] [expr {$inp - 0.15}] [expr {$vmid_x + 0.15}] [expr {$inp + 0.15}]

# amplifier output to the array's u point
set output [expr {$amplifier_y + 7.7}]
set x 1.5
claim metal3 u [expr {$x - 0.25}] [expr {$output - 0.19}] [expr {$amplifier_left + 0.38}] [expr {$output + 0.19}]
via via3 [expr {$x - 0.16}] [expr {$output - 0.16}] [expr {$x + 0.16}] [expr {$output + 0.16}]
claim metal4 u [expr {$x - 0.2}] [line_middle u] [expr {$x + 0.2}] [expr {$output + 0.25}]
via via3 [expr {$x - 0.16}] [expr {[line_middle u] - 0.16}] [expr {$x + 0.16}] [expr {[line_middle u] + 0.16}]

# bias inputs, from the amplifier's bottom edge along the gap under it to drops on fourth
# metal beside the long row, and down to their lines at the left edge
# The leftmost pin takes the highest track, so no pin's drop crosses another's track.
set track [expr {$amplifier_y - 0.4}]
set drop 145.0
foreach {net offset} {pd 3.4 ib2 2.6 ib1 1.8 ibk 1.0} {
    set x [expr {$amplifier_right - $offset}]
    claim metal3 $net [expr {$x - 0.19}] [expr {$track - 0.2}] [expr {$x + 0.19}] [expr {$amplifier_y + 0.38}]
    claim metal3 $net [expr {$drop - 0.25}] [expr {$track - 0.2}] [expr {$x + 0.19}] [expr {$track + 0.2}]
    lift $net metal3 metal4 [expr {$drop - 0.15}] [expr {$track - 0.15}] [expr {$drop + 0.15}] [expr {$track + 0.15}]
    claim metal4 $net [expr {$drop - 0.2}] [line_middle $net] [expr {$drop + 0.2}] [expr {$track + 0.25}]
    lift $net metal3 metal4 [expr {$drop - 0.15}] [expr {[line_middle $net] - 0.1}] [expr {$drop + 0.15}] [expr {[line_middle $net] + 0.1}]
    claim metal3 $net 0 {*}[lindex $line($net) 0] [expr {$drop + 0.25}] [lindex $line($net) 1]
    set track [expr {$track - 0.8}]
    set drop [expr {$drop + 0.9}]
}

# supplies: the amplifier's rails down the left edge on fourth metal to their lines, and its
# vss rail onto the long row's ring below it
set rail_vdd [expr {$amplifier_y + 86.4}]
set rail_vss [expr {$amplifier_y + 0.4}]
foreach {net rail x} [list vdd $rail_vdd 3.7 vss $rail_vss 2.5] {
    rect metal1 [expr {$x - 0.5}] [expr {$rail - 0.4}] [expr {$amplifier_left + 0.8}] [expr {$rail + 0.4}]
    lift $net metal1 metal4 [expr {$x - 0.3}] [expr {$rail - 0.2}] [expr {$x + 0.3}] [expr {$rail + 0.2}]
    claim metal4 $net [expr {$x - 0.4}] [line_middle $net] [expr {$x + 0.4}] [expr {$rail + 0.3}]
    lift $net metal3 metal4 [expr {$x - 0.3}] [expr {[line_middle $net] - 0.1}] [expr {$x + 0.3}] [expr {[line_middle $net] + 0.1}]
}
rect metal1 $amplifier_left 106.88 142.605 $amplifier_y

# ports, on the left edge in the schematic's order from the top
set index 1
foreach net {in u x s4 vmid t0 t1 t2 t3 t4 t5 ib1 ib2 ibk pd vdd vss pw} {
    pin $net metal3 0 [lindex $line($net) 0] 1 [lindex $line($net) 1] $index
    incr index
}

if {$conflicts > 0} {
    puts "layout not written: $conflicts conflicts"
    exit 1
}
select top cell
lassign [box values] left bottom right top
puts "size: [grid [expr {($right - $left) * 0.005}]] x [grid [expr {($top - $bottom) * 0.005}]] um"
cd $out
save op1
gds write op1.gds
quit -noprompt
