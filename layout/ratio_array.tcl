set netlist ip/ratio_array.spice
set out build/layout
file mkdir $out
drc off
snap internal
load ratio_array -silent

source layout/paint.tcl

# The array is drawn in op1's own frame: op1 places it at its origin and the amplifier in
# the notch left above the long row. Every port line of the array ends at x = 0.

# netlist and placement
set file [open $netlist]
set text [read $file]
close $file
set short_rows {}
foreach entry [split $text \n] {
    if {[regexp {^\* long row: ([CD]+)$} $entry -> long_row]} continue
    if {[regexp {^\* short row (\d+): ([AB.]+)$} $entry -> r pattern]} {
        set short_row([scan $r %d]) $pattern
        continue
    }
    if {[regexp {^X(short|long)_(\d+)(?:_(\d+))? (\S+) (\S+) \S+ \S+ W=(\S+) L=(\S+)} $entry -> kind i j a b w l]} {
        if {$kind eq "short"} {
            set key short,[scan $i %d],[scan $j %d]
            set short_l $l
        } else {
            set key long,[scan $i %d]
            set long_l $l
        }
        # the first node is at the bottom head
        lappend heads($a) [list $key bottom]
        lappend heads($b) [list $key top]
        set unit_at($key) 1
    }
}
set rows [array size short_row]
set columns [string length $short_row(0)]
regexp -line {^\.subckt ratio_array (.*)$} $text -> ports
proc ladder_length {name} {
    global text
    if {![regexp -line "^X$name \\S+ \\S+ \\S+ \\S+ W=0.35 L=(\\S+)" $text -> l]} {error "no ladder device $name"}
    return $l
}

# port lines at the left edge (third metal), bottom and top
set channel_nets {pw vss vdd pd ibk ib2 ib1 t5 t4 t3 t2 t1 t0 vmid s4}
set k 0
foreach net $channel_nets {
    set line($net) [list [expr {0.4 + 0.8 * $k}] [expr {0.8 + 0.8 * $k}]]
    incr k
}
proc line_y {net} {
    global line
    return [expr {([lindex $line($net) 0] + [lindex $line($net) 1]) / 2.0}]
}
proc port_line {net x2} {
    global line
    claim metal3 $net 0 [lindex $line($net) 0] $x2 [lindex $line($net) 1]
}

# long row
# Twenty long units and a dummy at each end, at the generator's pitch. Heads carry first
# metal from 0.055 um to 2.1 um beyond the body.
set long_pitch 6.21
set long_y 60.08
set long_half [expr {($long_l - 0.16) / 2.0}]
set long_slots [string length $long_row]
proc long_x {slot} {return [expr {7.85 + 6.21 * ($slot + 1)}]}
proc long_head {side} {
    global long_y long_half
    if {$side eq "top"} {
        return [list [expr {$long_y + $long_half + 0.055}] [expr {$long_y + $long_half + 2.1}]]
    }
    return [list [expr {$long_y - $long_half - 2.1}] [expr {$long_y - $long_half - 0.055}]]
}
set long_params [list w 5.73 l $long_l guard 0]
for {set slot -1} {$slot <= $long_slots} {incr slot} {
    place sky130_fd_pr__res_high_po_5p73 $long_params [long_x $slot] $long_y
}

# long ring of p-taps at vss, dummies tied to it
set long_left [expr {[long_x -1] - 2.865 - 0.98 - 0.5}]
set long_right [expr {[long_x $long_slots] + 2.865 + 0.98 + 0.5}]
set long_bottom [expr {$long_y - $long_half - 2.16 - 0.72 - 0.5}]
set long_top [expr {$long_y + $long_half + 2.16 + 0.72 + 0.5}]
tap p $long_left $long_bottom $long_right [expr {$long_bottom + 0.5}]
tap p $long_left [expr {$long_top - 0.5}] $long_right $long_top
tap p $long_left $long_bottom [expr {$long_left + 0.5}] $long_top
tap p [expr {$long_right - 0.5}] $long_bottom $long_right $long_top
foreach side {top bottom} {
    lassign [long_head $side] y1 y2
    rect metal1 $long_left $y1 [expr {[long_x -1] + 2.845}] $y2
    rect metal1 [expr {[long_x $long_slots] - 2.845}] $y1 $long_right $y2
}

# Every link between long units is a third metal bar over the heads between them, each head
# landed by one via array of 0.8 by 0.3 um. A bar over three slots runs in the half of the head
# away from the body, a bar between neighbours in the half next to it, under the other
# resistor's bars. R4b has five links over three slots and four between neighbours, R4a four
# and five, so a bar between neighbours is drawn narrower, in the ratio of the lengths between
# its landings, and every link carries the same resistance: R4b/R4a keeps its drawn ratio in
# Magic's rc extraction.
proc long_zone {side zone} {
    lassign [long_head $side] y1 y2
    if {$side eq "bottom"} {
        # the half next to the body is the upper one
        set zone [dict get {near far far near upper upper lower lower} $zone]
        if {$zone eq "near"} {return [list [expr {$y2 - 0.6}] [expr {$y2 - 0.1}]]}
        if {$zone eq "far"} {return [list [expr {$y1 + 0.1}] [expr {$y2 - 0.92}]]}
    }
    switch $zone {
        near {return [list [expr {$y1 + 0.1}] [expr {$y1 + 0.6}]]}
        far {return [list [expr {$y1 + 0.92}] [expr {$y2 - 0.1}]]}
        upper {return [list [expr {$y2 - 0.8}] [expr {$y2 - 0.2}]]}
        lower {return [list [expr {$y1 + 0.2}] [expr {$y1 + 0.8}]]}
    }
}
proc long_land {net slot side zone {dx 0}} {
    lassign [long_zone $side $zone] ya yb
    set y [expr {($ya + $yb) / 2.0}]
    set x [expr {[long_x $slot] + $dx}]
    lift $net metal1 metal3 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
}
set near_width 0.31
set span_width [expr {$near_width * (3 * $long_pitch - 1.0) / ($long_pitch - 1.0)}]
set long_ports {}
foreach node [lsort [array names heads]] {
    set list {}
    foreach h $heads($node) {
        lassign $h key side
        if {[string match long,* $key]} {lappend list [list [lindex [split $key ,] 1] $side]}
    }
    if {$list eq ""} continue
    if {$node in $ports} {
        foreach h $list {lappend long_ports [list $node {*}$h]}
        continue
    }
    if {[llength $list] != 2} {error "long node $node has [llength $list] heads"}
    lassign [lsort -integer -index 0 $list] h1 h2
    lassign $h1 p1 s1
    lassign $h2 p2 s2
    if {$s1 ne $s2} {error "long link $node crosses sides"}
    if {$p2 == $p1 + 1} {
        set zone near
        set width $near_width
    } elseif {$p2 == $p1 + 3} {
        set zone far
        set width $span_width
    } else {
        error "long link $node is neither between neighbours nor over three slots"
    }
    long_land $node $p1 $s1 $zone
    long_land $node $p2 $s1 $zone
    lassign [long_zone $s1 $zone] ya yb
    set middle [expr {($ya + $yb) / 2.0}]
    claim metal3 $node [expr {[long_x $p1] - 0.5}] [expr {$middle - $width / 2.0}] [expr {[long_x $p2] + 0.5}] [expr {$middle + $width / 2.0}]
}

# The ports of R4a and R4b are matched: u lands on the right of slot 0's top head and x on
# the left of slot 1's, each by one via array, u in the head's upper half and x in its lower
# half, and each on a line of the same width from the left edge. The s4 ends, slots 18 and 19,
# land alike and meet in the middle between them.
lassign [long_head top] top1 top2
set line(u) [list [expr {$top2 - 0.8}] [expr {$top2 - 0.2}]]
set line(x) [list [expr {$top1 + 0.2}] [expr {$top1 + 0.8}]]
foreach port $long_ports {
    lassign $port node slot side
    if {$side ne "top"} {error "long port $node is not at the top"}
    lappend ports_at($node) $slot
}
if {$ports_at(u) != 0 || $ports_at(x) != 1} {error "long ports u and x are not at slots 0 and 1"}
long_land u 0 top upper 2.0
port_line u [expr {[long_x 0] + 2.5}]
long_land x 1 top lower -2.0
port_line x [expr {[long_x 1] - 1.5}]
lassign [lsort -integer $ports_at(s4)] s4a s4b
if {$s4b != $s4a + 1} {error "the s4 ends are not neighbours"}
long_land s4 $s4a top upper 2.0
long_land s4 $s4b top upper -2.0
set s4_middle [expr {([long_x $s4a] + [long_x $s4b]) / 2.0}]
claim metal3 s4 [expr {[long_x $s4a] + 1.5}] [expr {$top2 - 0.8}] [expr {[long_x $s4b] - 1.5}] [expr {$top2 - 0.2}]
claim metal3 s4 [expr {$s4_middle - 0.3}] [expr {$top1 + 0.2}] [expr {$s4_middle + 0.3}] [expr {$top2 - 0.2}]
set s4_x 143.8
claim metal3 s4 [expr {$s4_middle - 0.3}] [expr {$top1 + 0.2}] [expr {$s4_x + 0.3}] [expr {$top1 + 0.8}]
lift s4 metal3 metal4 [expr {$s4_x - 0.15}] [expr {$top1 + 0.35}] [expr {$s4_x + 0.15}] [expr {$top1 + 0.65}]
claim metal4 s4 [expr {$s4_x - 0.2}] [line_y s4] [expr {$s4_x + 0.2}] [expr {$top1 + 0.75}]
lift s4 metal3 metal4 [expr {$s4_x - 0.15}] [expr {[line_y s4] - 0.1}] [expr {$s4_x + 0.15}] [expr {[line_y s4] + 0.1}]
port_line s4 [expr {$s4_x + 0.3}]

# short block
# 11 rows of 25 units inside a ring of dummies, at the generator's pitch of 3.33 um across and
# 0.6 um between the heads of neighbouring rows.
set short_half [expr {($short_l - 0.16) / 2.0}]
set short_pitch 3.33
set row_pitch [expr {2 * $short_half + 4.32 + 0.6}]
set block_left 181.0
set block_bottom 102.5
proc short_x {c} {global block_left; return [expr {$block_left + 0.5 + 0.98 + 1.425 + 3.33 * ($c + 1)}]}
proc short_y {r} {global block_bottom row_pitch short_half; return [expr {$block_bottom + 0.5 + 0.72 + $short_half + 2.16 + $row_pitch * ($r + 1)}]}
proc short_head {r side} {
    global short_half
    set y [short_y $r]
    if {$side eq "top"} {
        return [list [expr {$y + $short_half + 0.055}] [expr {$y + $short_half + 2.1}]]
    }
    return [list [expr {$y - $short_half - 2.1}] [expr {$y - $short_half - 0.055}]]
}
set short_params [list w 2.85 l $short_l guard 0]
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        place sky130_fd_pr__res_high_po_2p85 $short_params [short_x $c] [short_y $r]
    }
}
set block_right [expr {[short_x $columns] + 1.425 + 0.98 + 0.5}]
set block_top [expr {[short_y $rows] + $short_half + 2.16 + 0.72 + 0.5}]
tap p $block_left $block_bottom $block_right [expr {$block_bottom + 0.5}]
tap p $block_left [expr {$block_top - 0.5}] $block_right $block_top
tap p $block_left $block_bottom [expr {$block_left + 0.5}] $block_top
tap p [expr {$block_right - 0.5}] $block_bottom $block_right $block_top

# dummies: the ring rows by bars across all heads, the ring columns and the dummies at the
# ends of the B rows by first metal out to the side taps
foreach r [list -1 $rows] {
    foreach side {top bottom} {
        lassign [short_head $r $side] y1 y2
        rect metal1 $block_left $y1 $block_right $y2
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set first [string first [string trimleft $short_row($r) .] $short_row($r)]
    set last [expr {[string length [string trimright $short_row($r) .]] - 1}]
    foreach side {top bottom} {
        lassign [short_head $r $side] y1 y2
        rect metal1 $block_left $y1 [expr {[short_x [expr {$first - 1}]] + 1.405}] $y2
        rect metal1 [expr {[short_x [expr {$last + 1}]] - 1.405}] $y1 $block_right $y2
    }
}

# short links
proc short_land {net r c side top} {
    lassign [short_head $r $side] y1 y2
    set x [short_x $c]
    lift $net metal1 $top [expr {$x - 0.8}] [expr {$y1 + 0.45}] [expr {$x + 0.8}] [expr {$y2 - 0.45}]
}
set short_ports {}
foreach node [lsort [array names heads]] {
    set list {}
    foreach h $heads($node) {
        lassign $h key side
        if {[string match short,* $key]} {lappend list [list {*}[lrange [split $key ,] 1 2] $side]}
    }
    if {$list eq ""} continue
    if {$node in $ports} {
        foreach h $list {lappend short_ports [list $node {*}$h]}
        continue
    }
    if {[llength $list] != 2} {error "short node $node has [llength $list] heads"}
    lassign [lsort -integer -index 1 [lsort -integer -index 0 $list]] h1 h2
    lassign $h1 r1 c1 s1
    lassign $h2 r2 c2 s2
    if {$r1 == $r2} {
        # neighbours in a row
        if {$s1 ne $s2 || abs($c2 - $c1) != 1} {error "short link $node is not between neighbours"}
        lassign [short_head $r1 $s1] y1 y2
        rect metal1 [expr {[short_x [expr {min($c1, $c2)}]] + 1.0}] $y1 [expr {[short_x [expr {max($c1, $c2)}]] - 1.0}] $y2
        continue
    }
    # a link between rows, from the lower row's top head to the upper row's bottom head
    if {$r1 > $r2} {lassign [list $h2 $h1] h1 h2; lassign $h1 r1 c1 s1; lassign $h2 r2 c2 s2}
    if {$r2 != $r1 + 2 || $c1 != $c2 || $s1 ne "top" || $s2 ne "bottom"} {error "short link $node is not a turn"}
    set x [short_x $c1]
    set ya [lindex [short_head $r1 top] 0]
    set yb [lindex [short_head $r2 bottom] 1]
    set middle [string index $short_row([expr {$r1 + 1}]) $c1]
    if {$middle eq "."} {
        # over a dummy at the end of the row between, on second metal
        short_land $node $r1 $c1 top metal2
        short_land $node $r2 $c1 bottom metal2
        claim metal2 $node [expr {$x - 1.0}] [expr {$ya + 0.35}] [expr {$x + 1.0}] [expr {$yb - 0.35}]
        continue
    }
    # past a full row, along the ring column on third metal
    set ring [expr {$c1 < $columns / 2 ? -1 : $columns}]
    set xr [short_x $ring]
    short_land $node $r1 $c1 top metal3
    short_land $node $r2 $c1 bottom metal3
    set y1 [expr {([lindex [short_head $r1 top] 0] + [lindex [short_head $r1 top] 1]) / 2.0}]
    set y2 [expr {([lindex [short_head $r2 bottom] 0] + [lindex [short_head $r2 bottom] 1]) / 2.0}]
    claim metal3 $node [expr {min($x, $xr) - 0.9}] [expr {$y1 - 0.4}] [expr {max($x, $xr) + 0.9}] [expr {$y1 + 0.4}]
    claim metal3 $node [expr {min($x, $xr) - 0.9}] [expr {$y2 - 0.4}] [expr {max($x, $xr) + 0.9}] [expr {$y2 + 0.4}]
    claim metal3 $node [expr {$xr - 0.5}] $y1 [expr {$xr + 0.5}] $y2
}
foreach port $short_ports {
    lassign $port node r c side
    set short_port($node,[expr {$r % 2 ? "A" : "B"}]) [list $r $c $side]
}

# corridor between the amplifier and the block: vmid, u and s1 on fourth metal, s1 from the
# amplifier's inn on second metal
set vmid_x 177.6
set u_x 178.4
set s1_x 179.2
set s1_low_x 180.0
set s1_top 164.5
set vmid_top 165.3

# s1: Rin1's end in row 1 down over the dummy below, along row 0's bottom heads past Rf1's
# first unit, to the corridor
lassign $short_port(s1,A) ra ca sa
lassign $short_port(s1,B) rb cb sb
if {$sa ne "bottom" || $sb ne "bottom" || $rb != $ra - 1} {error "s1 ends are not at the bottom left"}
short_land s1 $ra $ca bottom metal2
short_land s1 $rb $cb bottom metal2
lassign [short_head $rb bottom] y1 y2
set s1_y [expr {($y1 + $y2) / 2.0}]
claim metal2 s1 [expr {[short_x $ca] - 1.0}] [expr {$s1_y - 0.4}] [expr {[short_x $ca] + 1.0}] [expr {[lindex [short_head $ra bottom] 1] - 0.35}]
claim metal2 s1 [expr {$s1_x - 0.2}] [expr {$s1_y - 0.4}] [expr {[short_x $cb] + 1.0}] [expr {$s1_y + 0.4}]
claim metal2 s1 [expr {$s1_x - 0.2}] [expr {$s1_y - 0.4}] [expr {$s1_x + 0.2}] [expr {$s1_top + 0.2}]
lift s1 metal2 metal4 [expr {$s1_low_x - 0.15}] [expr {$s1_y - 0.15}] [expr {$s1_low_x + 0.15}] [expr {$s1_y + 0.15}]

# in and u leave the block's top for lines along op1's top edge
# Rf1 carries the longer wiring, up the left edge and along the top, and its links pass the
# A rows on third metal with more vias, so the in line is drawn narrower. Magic's rc
# extraction places s1 differently from run to run, so in_width is not yet tuned on it.
set in_width 0.315
set line(u_top) [list [expr {$block_top + 0.35}] [expr {$block_top + 0.95}]]
set line(in) [list [expr {$block_top + 1.65 - $in_width / 2.0}] [expr {$block_top + 1.65 + $in_width / 2.0}]]
foreach {node letter name} {in A in u B u_top} {
    lassign $short_port($node,$letter) r c side
    if {$side ne "top"} {error "$node end is not at the top"}
    short_land $node $r $c top metal2
    set x [short_x $c]
    claim metal2 $node [expr {$x - 1.0}] [expr {[lindex [short_head $r top] 0] + 0.35}] [expr {$x + 1.0}] [lindex $line($name) 1]
    lift $node metal2 metal3 [expr {$x - 0.8}] [expr {[lindex $line($name) 0] + 0.15}] [expr {$x + 0.8}] [expr {[lindex $line($name) 1] - 0.15}]
    set end_x($node) [expr {$x + 1.0}]
}
claim metal3 in 0 {*}[lindex $line(in) 0] $end_x(in) [lindex $line(in) 1]
claim metal3 u 0.2 {*}[lindex $line(u_top) 0] $end_x(u) [lindex $line(u_top) 1]

# u: up the left edge from its port line to the top line, and down the corridor to the ladder
set u_left 0.6
set u_line_y [line_y u]
lift u metal3 metal4 [expr {$u_left - 0.15}] [expr {$u_line_y - 0.15}] [expr {$u_left + 0.15}] [expr {$u_line_y + 0.15}]
set u_top_y [expr {([lindex $line(u_top) 0] + [lindex $line(u_top) 1]) / 2.0}]
lift u metal3 metal4 [expr {$u_left - 0.15}] [expr {$u_top_y - 0.15}] [expr {$u_left + 0.15}] [expr {$u_top_y + 0.15}]
claim metal4 u [expr {$u_left - 0.3}] $u_line_y [expr {$u_left + 0.3}] $u_top_y
lift u metal3 metal4 [expr {$u_x - 0.15}] [expr {$u_top_y - 0.15}] [expr {$u_x + 0.15}] [expr {$u_top_y + 0.15}]

# ladder
# Each 200 kOhm unit is four strips of 50 um joined end to end, 0.83 um apart, so that
# every unit and every leg is alike; signoff's LVS merges strips in series. The units stand
# left to right as the divider's top, then each leg of two units followed by the series
# unit below it, and the termination last. Every unit starts and ends at a bottom head.
set strip_l 50
set ladder_x 178.4
set ladder_y 72.92
set strip_half [expr {($strip_l - 0.16) / 2.0 + 2.16}]
set end_y [expr {$strip_half - 1.08}]
proc ladder_x {k} {global ladder_x; return [expr {$ladder_x + 0.83 * $k}]}
set groups {
    divider_top 4 u ladder5
    leg5 8 ladder5 leg5 series5 4 ladder5 ladder4
    leg4 8 ladder4 leg4 series4 4 ladder4 ladder3
    leg3 8 ladder3 leg3 series3 4 ladder3 ladder2
    leg2 8 ladder2 leg2 series2 4 ladder2 ladder1
    leg1 8 ladder1 leg1 series1 4 ladder1 ladder0
    leg0 8 ladder0 leg0 end 8 ladder0 end
}
foreach name {divider_top leg5a leg5b series5 end_a end_b} {
    if {[ladder_length $name] != 200} {error "$name is not a 200 um unit"}
}
set strips 0
foreach {name count first last} $groups {incr strips $count}
place sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $strip_l nx $strips guard 0] [expr {([ladder_x 0] + [ladder_x [expr {$strips - 1}]]) / 2.0}] $ladder_y
set bottom_y [expr {$ladder_y - $end_y}]
set top_y [expr {$ladder_y + $end_y}]
proc jump {k y} {
    rect metal1 [expr {[ladder_x $k] - 0.125}] [expr {$y - 0.4}] [expr {[ladder_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.4}]
}
set bar_y [expr {$bottom_y - 2.0}]
set k 0
set previous ""
foreach {name count first last} $groups {
    for {set j 0} {$j < $count - 1} {incr j} {
        jump [expr {$k + $j}] [expr {$j % 2 ? $bottom_y : $top_y}]
    }
    # a unit's first node: on from the previous unit, or by the bar from where that node began
    if {$first eq $previous} {
        jump [expr {$k - 1}] $bottom_y
        set node_x($first) [expr {[ladder_x $k] - 0.415}]
    } elseif {[info exists node_x($first)]} {
        set x0 $node_x($first)
        set x1 [ladder_x $k]
        rect metal1 [expr {$x0 - 0.15}] [expr {$bar_y - 0.3}] [expr {$x1 + 0.125}] [expr {$bar_y + 0.3}]
        rect metal1 [expr {$x0 - 0.15}] [expr {$bar_y - 0.3}] [expr {$x0 + 0.15}] [expr {$bottom_y - 0.4}]
        rect metal1 [expr {$x1 - 0.125}] [expr {$bar_y - 0.3}] [expr {$x1 + 0.125}] $bottom_y
    } else {
        set exit_x($first) [ladder_x $k]
    }
    set node_x($first) [expr {[info exists node_x($first)] ? $node_x($first) : [ladder_x $k]}]
    set exit_x($last) [ladder_x [expr {$k + $count - 1}]]
    set previous $last
    incr k $count
}

# divider bottom, left of the ladder with its bottom head on the ladder's
set divider_l [ladder_length divider_bottom]
set divider_half [expr {($divider_l - 0.16) / 2.0 + 2.16}]
set divider_x [ladder_x -2]
set divider_y [expr {$bottom_y - 1.08 + $divider_half}]
place sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $divider_l nx 1 guard 0] $divider_x $divider_y
set x0 $node_x(ladder5)
rect metal1 [expr {$divider_x - 0.125}] [expr {$bar_y - 0.3}] [expr {$x0 + 0.15}] [expr {$bar_y + 0.3}]
rect metal1 [expr {$divider_x - 0.125}] [expr {$bar_y - 0.3}] [expr {$divider_x + 0.125}] $bottom_y
set divider_top_y [expr {$divider_y + $divider_half - 1.08}]
lift vmid metal1 metal2 [expr {$divider_x - 0.13}] [expr {$divider_top_y - 0.4}] [expr {$divider_x + 0.13}] [expr {$divider_top_y + 0.4}]
claim metal2 vmid [expr {$divider_x - 0.23}] [expr {$divider_top_y - 0.3}] [expr {$vmid_x + 0.2}] [expr {$divider_top_y + 0.3}]
lift vmid metal2 metal4 [expr {$vmid_x - 0.15}] [expr {$divider_top_y - 0.15}] [expr {$vmid_x + 0.15}] [expr {$divider_top_y + 0.15}]

# the p-well tie, two strips of half its length joined at the top, left of the divider
set tie_l [expr {[ladder_length tie] / 2.0}]
set tie_half [expr {($tie_l - 0.16) / 2.0 + 2.16}]
set tie_y [expr {$bottom_y - 1.08 + $tie_half}]
place sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $tie_l nx 2 guard 0] [expr {([ladder_x -5] + [ladder_x -4]) / 2.0}] $tie_y
set tie_top [expr {$tie_y + $tie_half - 1.08}]
rect metal1 [expr {[ladder_x -5] - 0.125}] [expr {$tie_top - 0.4}] [expr {[ladder_x -4] + 0.125}] [expr {$tie_top + 0.4}]
lift vmid metal1 metal2 [expr {[ladder_x -4] - 0.13}] [expr {$bottom_y - 0.4}] [expr {[ladder_x -4] + 0.13}] [expr {$bottom_y + 0.4}]
claim metal2 vmid [expr {[ladder_x -4] - 0.23}] [expr {$bottom_y - 0.5}] [expr {[ladder_x -4] + 0.23}] [expr {$bottom_y + 1.7}]
claim metal2 vmid [expr {[ladder_x -4] - 0.23}] [expr {$bottom_y + 1.1}] [expr {$vmid_x + 0.2}] [expr {$bottom_y + 1.7}]
lift vmid metal2 metal4 [expr {$vmid_x - 0.15}] [expr {$bottom_y + 1.25}] [expr {$vmid_x + 0.15}] [expr {$bottom_y + 1.55}]
set exit_x(pw) [ladder_x -5]

# u lands on the divider's first strip from the corridor
lift u metal1 metal4 [expr {$u_x - 0.13}] [expr {$bottom_y - 0.4}] [expr {$u_x + 0.13}] [expr {$bottom_y + 0.4}]
if {abs($exit_x(u) - $u_x) > 0.01} {error "the divider's first strip is not under the u line"}
claim metal4 u [expr {$u_x - 0.2}] [expr {$bottom_y - 0.5}] [expr {$u_x + 0.2}] $u_top_y

# switches
# Thirteen switches in their p-well, in deep n-well at vdd, with the drivers below them, at
# the right of the array and far from the amplifier's bias lines.
set XS0 225.0
set YS 29.5
proc xsw {i} {global XS0; return [expr {$XS0 + 2.2 * $i}]}
set later {}
proc later {layer x1 y1 x2 y2} {global later; lappend later [list $layer $x1 $y1 $x2 $y2]}
set switch [list w 8 l 0.35 nf 1 guard 0 topc 0 botc 1]
set devices {{end_switch vmid end}}
foreach bit {5 4 3 2 1 0} {lappend devices [list off$bit vmid leg$bit] [list on$bit leg$bit s1]}
set i 0
foreach d $devices {
    lassign $d name left right
    set x [xsw $i]
    place sky130_fd_pr__nfet_01v8 $switch $x $YS
    set sw($name) $i
    # sources onto their buses: vmid below the middle, s1 above it
    foreach {stripe n} [list -1 $left 1 $right] {
        if {$n ne "vmid" && $n ne "s1"} continue
        set ya [expr {$n eq "vmid" ? $YS - 3.3 : $YS + 1.7}]
        set yb [expr {$ya + 1.6}]
        set xa [expr {$x + $stripe * 0.205}]
        set xb [expr {$x + $stripe * 0.605}]
        set xc [expr {($xa + $xb) / 2}]
        rect metal1 $xa $ya $xb $yb
        claim metal2 $n [expr {min($xa, $xb)}] $ya [expr {max($xa, $xb)}] $yb
        later via1 [expr {$xc - 0.13}] [expr {$ya + 0.1}] [expr {$xc + 0.13}] [expr {$yb - 0.1}]
        later via2 [expr {$xc - 0.14}] [expr {$ya + 0.1}] [expr {$xc + 0.14}] [expr {$yb - 0.1}]
    }
    # the gate's contact, widened for a via to the driver's second metal line
    rect metal1 [expr {$x - 0.19}] [expr {$YS - 4.55}] [expr {$x + 0.19}] [expr {$YS - 4.005}]
    incr i
}
claim metal3 s1 [expr {$s1_low_x - 0.3}] [expr {$YS + 1.7}] [expr {[xsw 12] + 0.8}] [expr {$YS + 3.3}]
claim metal3 vmid [expr {$vmid_x - 0.3}] [expr {$YS - 3.3}] [expr {[xsw 12] + 0.8}] [expr {$YS - 1.7}]
lift s1 metal3 metal4 [expr {$s1_low_x - 0.15}] [expr {$YS + 2.35}] [expr {$s1_low_x + 0.15}] [expr {$YS + 2.65}]
claim metal4 s1 [expr {$s1_low_x - 0.2}] [expr {$YS + 2.5}] [expr {$s1_low_x + 0.2}] $s1_y
lift vmid metal3 metal4 [expr {$vmid_x - 0.15}] [expr {$YS - 2.65}] [expr {$vmid_x + 0.15}] [expr {$YS - 2.35}]
lift vmid metal3 metal4 [expr {$vmid_x - 0.15}] [expr {[line_y vmid] - 0.1}] [expr {$vmid_x + 0.15}] [expr {[line_y vmid] + 0.1}]
claim metal4 vmid [expr {$vmid_x - 0.2}] [line_y vmid] [expr {$vmid_x + 0.2}] [expr {$vmid_top + 0.2}]
port_line vmid [expr {$vmid_x + 0.3}]

# drains: a strap between each pair, and the end switch's own pad
set drop(end) [expr {$XS0 + 0.7}]
rect metal1 [expr {$XS0 + 0.205}] [expr {$YS - 0.4}] [expr {$XS0 + 1.0}] [expr {$YS + 0.4}]
foreach bit {5 4 3 2 1 0} {
    set xa [xsw $sw(off$bit)]
    set xb [xsw $sw(on$bit)]
    rect metal1 [expr {$xa + 0.205}] [expr {$YS - 0.4}] [expr {$xb - 0.205}] [expr {$YS + 0.4}]
    set drop(leg$bit) [expr {($xa + $xb) / 2}]
}

# tracks under the ladder, from each leg's last strip and the termination's to its switches,
# and from the tie to the p-well
set k 0
foreach net {pw leg5 leg4 leg3 leg2 end leg1 leg0} {
    set track_y [expr {$bar_y - 1.2 - 0.8 * (7 - $k)}]
    set ex $exit_x($net)
    if {$net eq "pw"} {
        set dx 221.0
    } else {
        set dx $drop($net)
    }
    lift $net metal1 metal2 [expr {$ex - 0.13}] [expr {$bottom_y - 0.4}] [expr {$ex + 0.13}] [expr {$bottom_y + 0.4}]
    claim metal2 $net [expr {$ex - 0.2}] [expr {$track_y - 0.2}] [expr {$ex + 0.2}] [expr {$bottom_y + 0.5}]
    lift $net metal2 metal3 [expr {$ex - 0.1}] [expr {$track_y - 0.1}] [expr {$ex + 0.1}] [expr {$track_y + 0.1}]
    claim metal3 $net [expr {min($ex, $dx) - 0.2}] [expr {$track_y - 0.2}] [expr {max($ex, $dx) + 0.2}] [expr {$track_y + 0.2}]
    lift $net metal2 metal3 [expr {$dx - 0.1}] [expr {$track_y - 0.1}] [expr {$dx + 0.1}] [expr {$track_y + 0.1}]
    if {$net ne "pw"} {
        claim metal2 $net [expr {$dx - 0.3}] [expr {$YS - 0.4}] [expr {$dx + 0.3}] [expr {$track_y + 0.2}]
        later via1 [expr {$dx - 0.13}] [expr {$YS - 0.3}] [expr {$dx + 0.13}] [expr {$YS + 0.3}]
    }
    incr k
}

# the p-well (30 by 12 um), its tap to pw, the deep n-well and the n-well ring at vdd
lassign [list [expr {$XS0 - 1.8}] [expr {$YS - 6.5}] [expr {$XS0 + 28.2}] [expr {$YS + 5.5}]] px1 py1 px2 py2
rect pwell $px1 $py1 $px2 $py2
rect dnwell [expr {$px1 - 1.03}] [expr {$py1 - 1.03}] [expr {$px2 + 1.03}] [expr {$py2 + 1.03}]
set o 1.43
rect nwell [expr {$px1 - $o}] [expr {$py1 - $o}] [expr {$px2 + $o}] $py1
rect nwell [expr {$px1 - $o}] $py2 [expr {$px2 + $o}] [expr {$py2 + $o}]
rect nwell [expr {$px1 - $o}] $py1 $px1 $py2
rect nwell $px2 $py1 [expr {$px2 + $o}] $py2
tap n [expr {$px1 - 0.965}] [expr {$py1 - 0.965}] [expr {$px2 + 0.965}] [expr {$py1 - 0.465}]
tap n [expr {$px1 - 0.965}] [expr {$py2 + 0.465}] [expr {$px2 + 0.965}] [expr {$py2 + 0.965}]
tap n [expr {$px1 - 0.965}] [expr {$py1 - 0.465}] [expr {$px1 - 0.465}] [expr {$py2 + 0.465}]
tap n [expr {$px2 + 0.465}] [expr {$py1 - 0.465}] [expr {$px2 + 0.965}] [expr {$py2 + 0.465}]
tap p [expr {$px1 + 0.4}] [expr {$py2 - 0.9}] [expr {$px2 - 0.4}] [expr {$py2 - 0.4}]
# pw: from the tap out past the ring to its column, and down the column to its port line
set pw_x 221.0
set pw_y [expr {$py2 - 0.65}]
later via1 [expr {$px1 + 0.6}] [expr {$pw_y - 0.13}] [expr {$px1 + 1.0}] [expr {$pw_y + 0.13}]
claim metal2 pw [expr {$pw_x - 0.2}] [expr {$pw_y - 0.2}] [expr {$px1 + 1.1}] [expr {$pw_y + 0.2}]
claim metal2 pw [expr {$pw_x - 0.2}] [line_y pw] [expr {$pw_x + 0.2}] [expr {$bar_y - 1.2 - 0.8 * 7 + 0.2}]
lift pw metal2 metal3 [expr {$pw_x - 0.1}] [expr {[line_y pw] - 0.1}] [expr {$pw_x + 0.1}] [expr {[line_y pw] + 0.1}]
port_line pw [expr {$pw_x + 0.2}]
# the end switch's gate to the ring at vdd
rect metal1 [expr {$XS0 - 0.19}] [expr {$py1 - 0.5}] [expr {$XS0 + 0.19}] [expr {$YS - 4.2}]

# the inverters, each under the switch it drives: n-fet above, p-fet below, gates joined in the middle
set inverter_n [list w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
set inverter_p [list w 2 l 0.15 nf 1 guard 0 topc 1 botc 0]
set YI [expr {$YS - 11}]
set YG [expr {$YI - 1.235}]
set xl [expr {$XS0 - 1.0}]
set xr [expr {[xsw 12] + 1.0}]
tap p $xl [expr {$YI + 1.2}] $xr [expr {$YI + 1.7}]
tap n $xl [expr {$YI - 5.2}] $xr [expr {$YI - 4.7}]
rect nwell [expr {$xl - 0.4}] [expr {$YI - 5.6}] [expr {$xr + 0.4}] [expr {$YI - 1.5}]
foreach bit {5 4 3 2 1 0} {
    foreach {name input} [list off$bit t$bit on$bit off$bit] {
        set xsv [xsw $sw($name)]
        set x [expr {$xsv - 0.625}]
        place sky130_fd_pr__nfet_01v8 $inverter_n $x $YI
        place sky130_fd_pr__pfet_01v8 $inverter_p $x [expr {$YI - 2.99}]
        rect metal1 [expr {$x - 0.145}] [expr {$YI - 1.965}] [expr {$x + 0.145}] [expr {$YI - 0.505}]
        rect metal1 [expr {$x - 0.19}] [expr {$YG - 0.19}] [expr {$x + 0.19}] [expr {$YG + 0.19}]
        claim metal2 $input [expr {$x - 0.2}] [expr {$YG - 0.2}] [expr {$x + 0.2}] [expr {$YG + 0.2}]
        later via1 [expr {$x - 0.13}] [expr {$YG - 0.13}] [expr {$x + 0.13}] [expr {$YG + 0.13}]
        # sources to the rails
        rect metal1 [expr {$x - 0.335}] [expr {$YI + 0.6}] [expr {$x - 0.105}] [expr {$YI + 1.3}]
        rect metal1 [expr {$x - 0.335}] [expr {$YI - 4.8}] [expr {$x - 0.105}] [expr {$YI - 4.1}]
        # drains to the output line, which rises to the switch's gate
        foreach yd [list [expr {$YI + 0.15}] [expr {$YI - 3.25}]] {
            rect metal1 [expr {$x + 0.105}] [expr {$yd - 0.25}] [expr {$x + 0.8}] [expr {$yd + 0.25}]
            later via1 [expr {$x + 0.495}] [expr {$yd - 0.13}] [expr {$x + 0.755}] [expr {$yd + 0.13}]
        }
        claim metal2 $name [expr {$xsv - 0.175}] [expr {$YI - 3.5}] [expr {$xsv + 0.175}] [expr {$YS - 4.1}]
        later via1 [expr {$xsv - 0.13}] [expr {$YS - 4.48}] [expr {$xsv + 0.13}] [expr {$YS - 4.22}]
        if {[string match t* $input]} {
            # down to the pin's line
            set ty [line_y $input]
            claim metal2 $input [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $YG
            lift $input metal2 metal3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            port_line $input [expr {$x + 0.2}]
        } else {
            # the buffer's input from the driver's output line
            set xo [xsw $sw($input)]
            claim metal2 $input [expr {$xo - 0.175}] [expr {$YG - 0.2}] [expr {$x + 0.2}] [expr {$YG + 0.2}]
        }
    }
}

# vdd: the ring and the drivers' n-tap down to its line; vss: the drivers' p-tap down to its line
claim metal2 vdd [expr {$XS0 - 0.3}] [line_y vdd] [expr {$XS0 + 0.3}] [expr {$py1 - 0.465}]
later via1 [expr {$XS0 - 0.2}] [expr {$py1 - 0.845}] [expr {$XS0 + 0.2}] [expr {$py1 - 0.585}]
later via1 [expr {$XS0 - 0.2}] [expr {$YI - 5.08}] [expr {$XS0 + 0.2}] [expr {$YI - 4.82}]
lift vdd metal2 metal3 [expr {$XS0 - 0.1}] [expr {[line_y vdd] - 0.1}] [expr {$XS0 + 0.1}] [expr {[line_y vdd] + 0.1}]
port_line vdd [expr {$XS0 + 0.3}]
set xv [expr {$XS0 - 0.8}]
claim metal2 vss [expr {$xv - 0.2}] [line_y vss] [expr {$xv + 0.2}] [expr {$YI + 1.7}]
later via1 [expr {$xv - 0.13}] [expr {$YI + 1.32}] [expr {$xv + 0.13}] [expr {$YI + 1.58}]
lift vss metal2 metal3 [expr {$xv - 0.1}] [expr {[line_y vss] - 0.1}] [expr {$xv + 0.1}] [expr {[line_y vss] + 0.1}]
port_line vss [expr {$xv + 0.2}]
# the block's ring to the long row's, and the long row's ring to the vss line at the left
rect metal1 $long_right [expr {$long_top - 0.5}] $block_left $long_top
lift vss metal1 metal3 [expr {$long_left + 0.1}] [expr {[line_y vss] - 0.1}] [expr {$long_left + 0.4}] [expr {[line_y vss] + 0.1}]
rect metal1 $long_left [expr {[line_y vss] - 0.3}] [expr {$long_left + 0.5}] $long_bottom

# ports, at the left edge in the netlist's order, and s1 at the corridor's top
set index 1
foreach net $ports {
    if {$net eq "s1"} {
        pin s1 metal2 [expr {$s1_x - 0.2}] [expr {$s1_top - 0.2}] [expr {$s1_x + 0.2}] [expr {$s1_top + 0.2}] $index
    } else {
        pin $net metal3 0 [lindex $line($net) 0] 1 [lindex $line($net) 1] $index
    }
    incr index
}

foreach c $later {rect {*}$c}
if {$conflicts > 0} {
    puts "layout not written: $conflicts conflicts"
    exit 1
}
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "ratio_array: %.2f by %.2f um, from (%.2f, %.2f)" [expr {($bx2 - $bx1) * 0.005}] [expr {($by2 - $by1) * 0.005}] [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}]]
gds write $out/ratio_array.gds
set root [pwd]
cd $out
foreach sub [cellname list children ratio_array] {load $sub; save $sub}
load ratio_array
save ratio_array
cd $root
quit -noprompt
