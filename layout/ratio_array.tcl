set netlist ip/ratio_array.spice
set out build/layout
file mkdir $out

# drawing helpers

proc g {v} { return [expr {round($v / 0.005) * 0.005}] }
proc um {v} { return [format %.3fum [g $v]] }
proc i {v} { return [expr {round($v / 0.005)}] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
# Cuts and contacts are painted last, over the metal that surrounds them.
set ::cuts {}
proc cut {layer x1 y1 x2 y2} { lappend ::cuts [list $layer $x1 $y1 $x2 $y2] }
# a via between two metals, with each metal 0.1 um beyond the cut area
array set below {via1 m1 via2 m2 via3 m3 mcon li}
array set above {via1 m2 via2 m3 via3 m4 mcon m1}
proc V {via x1 y1 x2 y2 {over 0.1}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    R $::below($via) [expr {$x1 - $over}] [expr {$y1 - $over}] [expr {$x2 + $over}] [expr {$y2 + $over}]
    R $::above($via) [expr {$x1 - $over}] [expr {$y1 - $over}] [expr {$x2 + $over}] [expr {$y2 + $over}]
    cut $via $x1 $y1 $x2 $y2
}
# a stack of vias from m1 up to the given metal
proc stack {top x1 y1 x2 y2} {
    foreach via {via1 via2 via3} metal {m2 m3 m4} {
        V $via $x1 $y1 $x2 $y2
        if {$metal eq $top} break
    }
}
# a tap strip (psd or nsd) with contacts, li and m1 over it; at least 0.5 um wide
proc tap {kind x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set contact [dict get {psd psc nsd nsc} $kind]
    R $kind $x1 $y1 $x2 $y2
    R li $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
    set i 0.165
    cut $contact [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
    cut mcon [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
}
proc place {cellname x y {orient 0}} {
    getcell $cellname $orient child 0 0 parent [um $x] [um $y]
}
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make
}

# netlist

set text [read [open $netlist]]
set order ""
set units {}
set reading 0
foreach line [split $text \n] {
    if {[string match "* placement*" $line]} { set reading 1; continue }
    if {$reading && [regexp {^\* ([ABCD]+)$} $line -> part]} { append order $part; continue }
    if {$reading && $order ne ""} { set reading 0 }
    if {[regexp {^Xunit(\d+) (\S+) (\S+) \S+ \S+ W=(\S+) L=(\S+)} $line -> slot a b w l]} {
        lappend units [list [scan $slot %d] $a $b $w $l]
    }
    if {[regexp {^Xdummy\d+ } $line]} { incr dummies }
}
set dummies [expr {$dummies / 2}]
if {[string length $order] != [llength $units]} { error "placement comment and units disagree" }
foreach u $units { lassign $u slot a b w l; set unitof($slot) $u }

# devices

set short_l 0; set long_l 0
foreach u $units { lassign $u slot a b w l; if {$l > $long_l} { set long_l $l }; if {$short_l == 0 || $l < $short_l} { set short_l $l } }
set unit_w [lindex $units 0 3]
set SHORT [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $unit_w l $short_l guard 0]
set LONG [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $unit_w l $long_l guard 0]
set ladder_l {}
foreach {all name l} [regexp -all -inline -line {^X(divider_top|divider_bottom|leg\d[ab]|series\d|end_[ab]|tie) \S+ \S+ \S+ \S+ W=0.35 L=(\S+)} $text] {
    dict set ladder_l $name $l
}
proc narrow {l} { return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $l guard 0] }
set SWITCH [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 8 l 0.35 nf 1 guard 0 topc 0 botc 1]
set INV_N [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
set INV_P [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0]

cellname create ratio_array
load ratio_array
box values 0 0 0 0

# unit row

set P [expr {$unit_w + 0.48}]           ;# strip pitch, the generator's own spacing of 0.48 um
set X0 238.16                            ;# centre of the first dummy
set nslots [expr {[string length $order] + 2 * $dummies}]
proc xs {phys} { return [expr {$::X0 + $phys * $::P}] }
# heads: the generator draws the body l - 0.16 long and a 2.16 um head at each end
proc ends {l} {
    set body [expr {($l - 0.16) / 2.0}]
    return [list [expr {$body + 0.055}] [expr {$body + 2.10}]]   ;# first metal over the head, from the centre
}
lassign [ends $short_l] S_in S_out
lassign [ends $long_l] L_in L_out
set hw 2.845                             ;# half width of first metal over a head

# tracks and buses (third metal), y ranges
set T(C,top) {48 52};  set T(D,top) {53 57}
set T(D,bot) {-52 -48}; set T(C,bot) {-57 -53}
set BUS(s1) {58.5 62.5}; set BUS(u) {-62.5 -58.5}; set BUS(in) {-67.5 -63.5}; set BUS(s4) {-72.5 -68.5}
set ring_in 46.3; set ring_out 46.8

for {set p 0} {$p < $nslots} {incr p} {
    set slot [expr {$p - $dummies}]
    if {$slot < 0 || $slot >= [string length $order]} {
        place $SHORT [xs $p] 0
        set letter_at($p) dummy
        continue
    }
    set letter [string index $order $slot]
    set letter_at($p) $letter
    lassign $unitof($slot) - a b w l
    place [expr {$l == $long_l ? $LONG : $SHORT}] [xs $p] 0
    if {![info exists k($letter)]} { set k($letter) 0 }
    # unit k of its resistor runs from the bottom head up when k is even, down when odd
    if {$k($letter) % 2 == 0} { set sa bot; set sb top } else { set sa top; set sb bot }
    incr k($letter)
    lappend heads($a) [list $p $sa $letter]
    lappend heads($b) [list $p $sb $letter]
}

proc head_y {p side} {
    set long [expr {$::letter_at($p) eq "C" || $::letter_at($p) eq "D"}]
    set in [expr {$long ? $::L_in : $::S_in}]
    set outr [expr {$long ? $::L_out : $::S_out}]
    if {$side eq "top"} { return [list $in $outr] } else { return [list [expr {-$outr}] [expr {-$in}]] }
}
proc sgn {side} { return [expr {$side eq "top" ? 1 : -1}] }

# the row's links and ports
set ports {in s1 u x s4}
set spans {}
set stubs {}
foreach node [lsort [array names heads]] {
    set hs $heads($node)
    if {$node in $ports} {
        foreach h $hs { lappend stubs [list $node {*}$h] }
        continue
    }
    if {[llength $hs] != 2} { error "node $node has [llength $hs] heads" }
    lassign [lsort -integer -index 0 $hs] h1 h2
    lassign $h1 p1 s1 c1
    lassign $h2 p2 s2 c2
    if {$s1 ne $s2 || $c1 ne $c2} { error "link $node crosses sides" }
    if {$c1 eq "C" || $c1 eq "D"} {
        lappend tracklinks [list $c1 $s1 $p1 $p2]
    } elseif {$p2 == $p1 + 1} {
        # neighbours: first metal across the gap
        lassign [head_y $p1 $s1] y1 y2
        R m1 [expr {[xs $p1] + 2}] $y1 [expr {[xs $p2] - 2}] $y2
    } else {
        lappend spans [list $s1 $p1 $p2 $c1]
    }
}
# spans: over other strips, Rin1 (A) on second metal along the outer half of the head row and
# Rf1 (B) on third metal along its inner half, so that each letter's spans never overlap.
# Second metal, the more resistive, widens outward past the head by M2EXT, chosen so that the
# wiring keeps Rf1 / Rin1 at 126 / 125 in Magic's rc extraction (within 0.002 % at tt; about
# 700 Ohm of wiring, mostly heads and vias, in each of the two)
set spans_on(top) {}; set spans_on(bot) {}
set M2EXT 0.565
foreach s [lsort -integer -index 2 $spans] {
    lassign $s side p1 p2 c
    set layer [expr {$c eq "A" ? "m2" : "m3"}]
    foreach t [lsearch -all -inline -index 2 $spans_on($side) $layer] {
        if {$p1 <= [lindex $t 1] && $p2 >= [lindex $t 0]} { error "spans overlap at $p1" }
    }
    lappend spans_on($side) [list $p1 $p2 $layer]
    lassign [head_y $p1 $side] y1 y2
    # the row: outer or inner half of the head, 0.8 um wide (where the vias sit)
    set outer [expr {$side eq "top" ? $y2 : $y1}]
    set inner [expr {$side eq "top" ? $y1 : $y2}]
    set edge [expr {$layer eq "m2" ? $outer : $inner}]
    if {($layer eq "m2") == ($side eq "top")} { set ya [expr {$edge - 0.91}]; set yb [expr {$edge - 0.11}] } else { set ya [expr {$edge + 0.11}]; set yb [expr {$edge + 0.91}] }
    set ra $ya; set rb $yb
    if {$layer eq "m2"} { if {$side eq "top"} { set rb [expr {$yb + $::M2EXT}] } else { set ra [expr {$ya - $::M2EXT}] } }
    R $layer [expr {[xs $p1] - 2.5}] $ra [expr {[xs $p2] + 2.5}] $rb
    foreach p [list $p1 $p2] {
        V via1 [expr {[xs $p] - 2.3}] [expr {$ya + 0.1}] [expr {[xs $p] + 2.3}] [expr {$yb - 0.1}]
        if {$layer eq "m3"} { V via2 [expr {[xs $p] - 2.3}] [expr {$ya + 0.1}] [expr {[xs $p] + 2.3}] [expr {$yb - 0.1}] }
    }
}
proc under_span {p side {layers {m2 m3}}} {
    foreach t $::spans_on($side) {
        if {[lindex $t 2] in $layers && $p >= [lindex $t 0] && $p <= [lindex $t 1]} { return 1 }
    }
    return 0
}

# a stub from a long head to its track: via1 on the head, second metal out, via2 on the track
proc track_stub {p side track} {
    lassign [head_y $p $side] y1 y2
    lassign $track t1 t2
    set x [xs $p]
    V via1 [expr {$x - 2.3}] [expr {$y1 + 0.2}] [expr {$x + 2.3}] [expr {$y2 - 0.2}]
    R m2 [expr {$x - 2.5}] [expr {$side eq "top" ? $y1 + 0.1 : $y2 - 0.1}] [expr {$x + 2.5}] [expr {$side eq "top" ? $t2 : $t1}]
    V via2 [expr {$x - 2.3}] [expr {$t1 + 0.3}] [expr {$x + 2.3}] [expr {$t2 - 0.3}]
}
foreach tl $tracklinks {
    lassign $tl c side p1 p2
    track_stub $p1 $side $T($c,$side)
    track_stub $p2 $side $T($c,$side)
    R m3 [expr {[xs $p1] - 2.5}] {*}[lindex $T($c,$side) 0] [expr {[xs $p2] + 2.5}] [lindex $T($c,$side) 1]
}

# the point where R4a and R4b meet for s4, right of the row
set XJ [expr {[xs [expr {$nslots - 1}]] + 8}]
set XL_EDGE 0
foreach st $stubs {
    lassign $st node p side c
    set x [xs $p]
    if {$c eq "C" || $c eq "D"} {
        if {$side ne "bot"} { error "port $node of $c is not at the bottom" }
        track_stub $p bot $T($c,bot)
        lassign $T($c,bot) t1 t2
        if {$node eq "s4"} {
            R m3 [expr {$x - 2.5}] $t1 [expr {$XJ + 2}] $t2
        } else {
            R m3 $XL_EDGE $t1 [expr {$x + 2.5}] $t2
            set portside($node) [list $c $t1 $t2]
        }
        continue
    }
    # a short unit's end: a stub to the net's bus, through fourth metal where the bus is on the other side
    lassign $BUS($node) b1 b2
    set busside [expr {$b1 > 0 ? "top" : "bot"}]
    lassign [head_y $p $side] y1 y2
    if {$busside eq $side} {
        if {[under_span $p $side m2]} { error "port $node at $p lies under a span" }
        V via1 [expr {$x - 2.3}] [expr {$y1 + 0.2}] [expr {$x + 2.3}] [expr {$y2 - 0.2}]
        R m2 [expr {$x - 2.5}] [expr {$side eq "top" ? $y1 + 0.1 : $y2 - 0.1}] [expr {$x + 2.5}] [expr {$side eq "top" ? $b2 : $b1}]
        V via2 [expr {$x - 2.3}] [expr {$b1 + 0.3}] [expr {$x + 2.3}] [expr {$b2 - 0.3}]
    } else {
        if {[under_span $p $side]} { error "port $node at $p lies under a span" }
        stack m4 [expr {$x - 2.2}] [expr {$y1 + 0.3}] [expr {$x + 2.2}] [expr {$y2 - 0.3}]
        R m4 [expr {$x - 2.4}] [expr {$y1 + 0.2}] [expr {$x + 2.4}] [expr {$b1 > 0 ? $b2 : $b1}]
        V via3 [expr {$x - 2.2}] [expr {$b1 + 0.3}] [expr {$x + 2.2}] [expr {$b2 - 0.3}]
    }
}
# buses along the row to the left edge
set XEND [expr {[xs [expr {$nslots - 1}]] + 4}]
foreach net {s1 u in} { R m3 $XL_EDGE {*}[lindex $BUS($net) 0] $XEND [lindex $BUS($net) 1] }
R m3 $XL_EDGE [lindex $BUS(s4) 0] [expr {$XJ + 2}] [lindex $BUS(s4) 1]
# s4: the two tracks meet in a bar, and second metal takes the bar down to the s4 bus
R m3 [expr {$XJ - 2}] [lindex $T(C,bot) 0] [expr {$XJ + 2}] [lindex $T(D,bot) 1]
R m2 [expr {$XJ - 1.5}] [lindex $BUS(s4) 0] [expr {$XJ + 1.5}] -52.2
V via2 [expr {$XJ - 1.3}] -52.8 [expr {$XJ + 1.3}] -52.3 0.1
V via2 [expr {$XJ - 1.3}] [expr {[lindex $BUS(s4) 0] + 0.3}] [expr {$XJ + 1.3}] [expr {[lindex $BUS(s4) 1] - 0.3}]
# u: the bus joins R4b's track at the left edge
R m2 1 [lindex $BUS(u) 0] 4 [lindex $T(D,bot) 1]
V via2 1.2 [expr {[lindex $BUS(u) 0] + 0.3}] 3.8 [expr {[lindex $BUS(u) 1] - 0.3}]
V via2 1.2 [expr {[lindex $T(D,bot) 0] + 0.3}] 3.8 [expr {[lindex $T(D,bot) 1] - 0.3}]

# dummies: both heads tied together and to the ring
set xr1 [expr {[xs 0] - $hw - 1.0}]
set xr2 [expr {[xs [expr {$nslots - 1}]] + $hw + 1.0}]
foreach {pa pb} [list 0 1 [expr {$nslots - 2}] [expr {$nslots - 1}]] {
    foreach side {top bot} {
        lassign [head_y $pa $side] y1 y2
        R m1 [expr {[xs $pa] + 2}] $y1 [expr {[xs $pb] - 2}] $y2
    }
}
foreach p [list 0 [expr {$nslots - 1}]] {
    R m1 [expr {[xs $p] - 1}] [expr {-$ring_in}] [expr {[xs $p] + 1}] $ring_in
}
# the p-tap ring at vss around the row
tap psd $xr1 $ring_in $xr2 $ring_out
tap psd $xr1 -$ring_out $xr2 -$ring_in
tap psd [expr {$xr1 - 0.5}] -$ring_out $xr1 $ring_out
tap psd $xr2 -$ring_out [expr {$xr2 + 0.5}] $ring_out

puts "row: $nslots strips at pitch $P from x [xs 0] to [xs [expr {$nslots - 1}]]"

# trim

# The ladder: horizontal strips at a 2 um pitch, every one starting at x = XH. Each row names its
# device and which node lies at its left end; nodes that repeat on one side in neighbouring rows
# are joined by first metal across the heads, others by second metal in the column nearest the
# heads; legs, the end, u and vmid leave in columns of their own.
set XH 12.0
set rows {
    {divider_bottom ladder5} {divider_top ladder5} {leg5a ladder5} {leg5b leg5} {series5 ladder5}
    {leg4a leg4_mid} {leg4b leg4_mid} {series4 ladder3} {leg3a ladder3} {leg3b leg3} {series3 ladder3}
    {leg2a leg2_mid} {leg2b leg2_mid} {series2 ladder1} {leg1a ladder1} {leg1b leg1} {series1 ladder1}
    {leg0a leg0_mid} {leg0b leg0_mid} {end_a end_mid} {end_b end_mid} {tie vmid}
}
set YTOP 52.0
set column(L,1) [expr {$XH - 1.5}]
foreach {node n} {leg1 2 leg3 3 leg5 4 vmid 5} { set exitcol(L,$node) [expr {$XH - 1.5 - 2 * ($n - 1)}] }
set length200 [dict get $ladder_l divider_top]
set XR [expr {$XH + $length200 - 0.16 + 4.32}]
set column(R,1) [expr {$XR + 1.5}]
foreach {node n} {end 2 leg0 3 leg2 4 leg4 5 u 6} { set exitcol(R,$node) [expr {$XR + 1.5 + 2 * ($n - 1)}] }
set XS1 [expr {$XR + 13.5}]             ;# the column that takes s1 from the switches up to its bus

set r 0
foreach row $rows {
    lassign $row name leftnode
    lassign [regexp -inline -line "^X$name (\\S+) (\\S+) \\S+ \\S+ W=0.35 L=(\\S+)" $text] - a b l
    if {$a eq ""} { error "no ladder device $name" }
    set rightnode [expr {$leftnode eq $a ? $b : $a}]
    set y [expr {$YTOP - 2.0 * $r}]
    set half [expr {($l - 0.16) / 2.0 + 2.16}]
    place [narrow $l] [expr {$XH + $half}] $y 90
    set rowy($r) $y
    set rnode(L,$r) $leftnode
    # a short strip's right end lies inside the ladder, not at XR
    if {abs($l - $length200) < 0.01} {
        set rnode(R,$r) $rightnode
    } else {
        set innerend($rightnode) [list [expr {$XH + 2 * $half - 1.05}] $y]
    }
    incr r
}
set nrows $r

# joins on each side
foreach side {L R} {
    set headx [expr {$side eq "L" ? $XH : $XR}]
    set dir [expr {$side eq "L" ? -1 : 1}]
    set seen {}
    for {set r 0} {$r < $nrows} {incr r} {
        if {![info exists rnode($side,$r)]} continue
        set n $rnode($side,$r)
        set y $rowy($r)
        if {[dict exists $seen $n]} {
            set last [dict get $seen $n]
            if {$last == $r - 1} {
                # neighbours: a first metal strap across the two heads
                R m1 [expr {$headx - $dir * 0.6}] $y [expr {$headx - $dir * 1.0}] $rowy($last)
            } else {
                # over another row: a stub from each head to the first column, second metal between
                set cx $column($side,1)
                foreach rr [list $last $r] {
                    R m1 [expr {$headx - $dir * 1.5}] [expr {$rowy($rr) - 0.2}] [expr {$cx + $dir * 0.5}] [expr {$rowy($rr) + 0.2}]
                    cut via1 [expr {$cx - 0.3}] [expr {$rowy($rr) - 0.13}] [expr {$cx + 0.3}] [expr {$rowy($rr) + 0.13}]
                }
                R m2 [expr {$cx - 0.4}] [expr {$rowy($last) + 0.3}] [expr {$cx + 0.4}] [expr {$y - 0.3}]
            }
        }
        dict set seen $n $r
        if {[info exists exitcol($side,$n)]} {
            set cx $exitcol($side,$n)
            R m1 [expr {$headx - $dir * 1.5}] [expr {$y - 0.2}] [expr {$cx + $dir * 0.5}] [expr {$y + 0.2}]
            cut via1 [expr {$cx - 0.3}] [expr {$y - 0.13}] [expr {$cx + 0.3}] [expr {$y + 0.13}]
            set exity($n) $y
        }
    }
}

# the switches: x_s(i) for the end switch (i = 0) and the pairs off/on of bits 5 to 0
set YS -6.5
set XS0 [expr {$XH + 103.6}]
proc xsw {i} { return [expr {$::XS0 + 2.2 * $i}] }
set devices {{end_switch vmid end}}
foreach bit {5 4 3 2 1 0} { lappend devices [list off$bit vmid leg$bit] [list on$bit leg$bit s1] }
set i 0
foreach d $devices {
    lassign $d name left right
    set x [xsw $i]
    place $SWITCH $x $YS
    set sw($name) $i
    # sources onto their buses: vmid below the middle, s1 above it
    foreach {stripe n} [list -1 $left 1 $right] {
        if {$n ne "vmid" && $n ne "s1"} continue
        set ya [expr {$n eq "vmid" ? $YS - 3.3 : $YS + 1.7}]
        set yb [expr {$ya + 1.6}]
        set xa [expr {$x + $stripe * 0.205}]
        set xb [expr {$x + $stripe * 0.605}]
        set xc [expr {($xa + $xb) / 2}]
        R m1 $xa $ya $xb $yb
        R m2 $xa $ya $xb $yb
        cut via1 [expr {$xc - 0.13}] [expr {$ya + 0.1}] [expr {$xc + 0.13}] [expr {$yb - 0.1}]
        cut via2 [expr {$xc - 0.14}] [expr {$ya + 0.1}] [expr {$xc + 0.14}] [expr {$yb - 0.1}]
    }
    # the gate's contact, widened for a via to the driver's second metal line
    R m1 [expr {$x - 0.19}] [expr {$YS - 4.55}] [expr {$x + 0.19}] [expr {$YS - 4.005}]
    incr i
}
R m3 [expr {$XS0 - 1.5}] [expr {$YS + 1.7}] [expr {$XS1 + 0.5}] [expr {$YS + 3.3}]
R m3 0 [expr {$YS - 3.3}] [expr {[xsw 12] + 0.8}] [expr {$YS - 1.7}]
# drains: a strap between each pair, and the end switch's own pad, each reached by a drop
set drop(end) [expr {$XS0 + 0.7}]
R m1 [expr {$XS0 + 0.205}] [expr {$YS - 0.4}] [expr {$XS0 + 1.0}] [expr {$YS + 0.4}]
foreach bit {5 4 3 2 1 0} {
    set xa [xsw $sw(off$bit)]
    set xb [xsw $sw(on$bit)]
    R m1 [expr {$xa + 0.205}] [expr {$YS - 0.4}] [expr {$xb - 0.205}] [expr {$YS + 0.4}]
    set drop(leg$bit) [expr {($xa + $xb) / 2}]
}
# channel: one third metal track for each leg and the end, from its column to its drop
set kc 0
foreach n {leg5 leg3 leg1 end leg0 leg2 leg4} {
    set side [expr {[info exists exitcol(L,$n)] ? "L" : "R"}]
    set cx $exitcol($side,$n)
    set ya [expr {8.4 - 1.2 * $kc}]
    set yb [expr {$ya + 0.6}]
    R m2 [expr {$cx - 0.4}] $ya [expr {$cx + 0.4}] [expr {$exity($n) + 0.3}]
    cut via2 [expr {$cx - 0.2}] [expr {$ya + 0.15}] [expr {$cx + 0.2}] [expr {$yb - 0.15}]
    R m3 [expr {min($cx, $drop($n)) - 0.4}] $ya [expr {max($cx, $drop($n)) + 0.4}] $yb
    set dx $drop($n)
    R m2 [expr {$dx - 0.3}] [expr {$YS - 0.4}] [expr {$dx + 0.3}] $yb
    cut via2 [expr {$dx - 0.15}] [expr {$ya + 0.15}] [expr {$dx + 0.15}] [expr {$yb - 0.15}]
    cut via1 [expr {$dx - 0.13}] [expr {$YS - 0.3}] [expr {$dx + 0.13}] [expr {$YS + 0.3}]
    incr kc
}
# vmid: its column from above the ladder to the vmid bus, fed by the divider's inner end
set cx $exitcol(L,vmid)
lassign $innerend(vmid) vx vy
R m1 [expr {$vx - 0.8}] [expr {$vy - 0.2}] [expr {$vx + 0.8}] [expr {$vy + 0.2}]
R m2 [expr {$vx - 0.9}] [expr {$vy - 0.3}] [expr {$vx + 0.9}] 54.9
cut via1 [expr {$vx - 0.8}] [expr {$vy - 0.13}] [expr {$vx + 0.8}] [expr {$vy + 0.13}]
R m3 [expr {$cx - 0.4}] 54.1 [expr {$vx + 0.9}] 54.8
cut via2 [expr {$vx - 0.8}] 54.25 [expr {$vx + 0.8}] 54.65
cut via2 [expr {$cx - 0.2}] 54.25 [expr {$cx + 0.2}] 54.65
R m2 [expr {$cx - 0.4}] [expr {$YS - 3.3}] [expr {$cx + 0.4}] 54.9
cut via2 [expr {$cx - 0.2}] [expr {$YS - 3.1}] [expr {$cx + 0.2}] [expr {$YS - 1.9}]
# u: its column down to the u bus
set cx $exitcol(R,u)
R m2 [expr {$cx - 0.4}] [lindex $BUS(u) 0] [expr {$cx + 0.4}] [expr {$exity(u) + 0.3}]
cut via2 [expr {$cx - 0.2}] [expr {[lindex $BUS(u) 0] + 0.3}] [expr {$cx + 0.2}] [expr {[lindex $BUS(u) 1] - 0.3}]
# s1: from the switches' bus up to the s1 bus
R m2 [expr {$XS1 - 0.4}] [expr {$YS + 1.7}] [expr {$XS1 + 0.4}] [lindex $BUS(s1) 1]
cut via2 [expr {$XS1 - 0.2}] [expr {$YS + 1.9}] [expr {$XS1 + 0.2}] [expr {$YS + 3.1}]
cut via2 [expr {$XS1 - 0.2}] [expr {[lindex $BUS(s1) 0] + 0.3}] [expr {$XS1 + 0.2}] [expr {[lindex $BUS(s1) 1] - 0.3}]

# the p-well (30 by 12 um), its tap to pw, the deep n-well and the n-well ring at vdd
set PW [list [expr {$XS0 - 1.8}] [expr {$YS - 6.5}] [expr {$XS0 + 28.2}] [expr {$YS + 5.5}]]
lassign $PW px1 py1 px2 py2
R pwell $px1 $py1 $px2 $py2
R dnwell [expr {$px1 - 1.03}] [expr {$py1 - 1.03}] [expr {$px2 + 1.03}] [expr {$py2 + 1.03}]
set o 1.43
R nwell [expr {$px1 - $o}] [expr {$py1 - $o}] [expr {$px2 + $o}] $py1
R nwell [expr {$px1 - $o}] $py2 [expr {$px2 + $o}] [expr {$py2 + $o}]
R nwell [expr {$px1 - $o}] $py1 $px1 $py2
R nwell $px2 $py1 [expr {$px2 + $o}] $py2
tap nsd [expr {$px1 - 0.965}] [expr {$py1 - 0.965}] [expr {$px2 + 0.965}] [expr {$py1 - 0.465}]
tap nsd [expr {$px1 - 0.965}] [expr {$py2 + 0.465}] [expr {$px2 + 0.965}] [expr {$py2 + 0.965}]
tap nsd [expr {$px1 - 0.965}] [expr {$py1 - 0.465}] [expr {$px1 - 0.465}] [expr {$py2 + 0.465}]
tap nsd [expr {$px2 + 0.465}] [expr {$py1 - 0.465}] [expr {$px2 + 0.965}] [expr {$py2 + 0.465}]
tap psd [expr {$px1 + 0.4}] [expr {$py2 - 0.9}] [expr {$px2 - 0.4}] [expr {$py2 - 0.4}]
# pw: from the tie's inner end down to the tap
lassign $innerend(pw) wx wy
set wx [expr {$wx + 0.2}]
R m1 [expr {$wx - 0.5}] [expr {$wy - 0.2}] [expr {$wx + 0.4}] [expr {$wy + 0.2}]
R m2 [expr {$wx - 0.4}] [expr {$py2 - 0.9}] [expr {$wx + 0.4}] [expr {$wy + 0.3}]
cut via1 [expr {$wx - 0.3}] [expr {$wy - 0.13}] [expr {$wx + 0.3}] [expr {$wy + 0.13}]
cut via1 [expr {$wx - 0.3}] [expr {$py2 - 0.78}] [expr {$wx + 0.3}] [expr {$py2 - 0.52}]
# and out to its pin, in the channel's fourth track left of the end switch's drop
set PWPIN {4.8 5.4}
R m3 0 [lindex $PWPIN 0] [expr {$wx + 0.4}] [lindex $PWPIN 1]
cut via2 [expr {$wx - 0.2}] [expr {[lindex $PWPIN 0] + 0.15}] [expr {$wx + 0.2}] [expr {[lindex $PWPIN 1] - 0.15}]
# the end switch's gate to the ring at vdd
R m1 [expr {$XS0 - 0.19}] [expr {$py1 - 0.5}] [expr {$XS0 + 0.19}] [expr {$YS - 4.2}]

# the inverters, each under the switch it drives: n-fet above, p-fet below, gates joined in the middle
set YI [expr {$YS - 11}]
set YG [expr {$YI - 1.235}]
set xl [expr {$XS0 - 1.0}]
set xr [expr {[xsw 12] + 1.0}]
tap psd $xl [expr {$YI + 1.2}] $xr [expr {$YI + 1.7}]
tap nsd $xl [expr {$YI - 5.2}] $xr [expr {$YI - 4.7}]
R nwell [expr {$xl - 0.4}] [expr {$YI - 5.6}] [expr {$xr + 0.4}] [expr {$YI - 1.5}]
set tk 0
foreach bit {5 4 3 2 1 0} {
    foreach {name input} [list off$bit t$bit on$bit off$bit] {
        set xsv [xsw $sw($name)]
        set x [expr {$xsv - 0.625}]
        place $INV_N $x $YI
        place $INV_P $x [expr {$YI - 2.99}]
        R m1 [expr {$x - 0.145}] [expr {$YI - 1.965}] [expr {$x + 0.145}] [expr {$YI - 0.505}]
        R m1 [expr {$x - 0.19}] [expr {$YG - 0.19}] [expr {$x + 0.19}] [expr {$YG + 0.19}]
        R m2 [expr {$x - 0.2}] [expr {$YG - 0.2}] [expr {$x + 0.2}] [expr {$YG + 0.2}]
        cut via1 [expr {$x - 0.13}] [expr {$YG - 0.13}] [expr {$x + 0.13}] [expr {$YG + 0.13}]
        # sources to the rails
        R m1 [expr {$x - 0.335}] [expr {$YI + 0.6}] [expr {$x - 0.105}] [expr {$YI + 1.3}]
        R m1 [expr {$x - 0.335}] [expr {$YI - 4.8}] [expr {$x - 0.105}] [expr {$YI - 4.1}]
        # drains to the output line, which rises to the switch's gate
        foreach yd [list [expr {$YI + 0.15}] [expr {$YI - 3.25}]] {
            R m1 [expr {$x + 0.105}] [expr {$yd - 0.25}] [expr {$x + 0.8}] [expr {$yd + 0.25}]
            cut via1 [expr {$x + 0.495}] [expr {$yd - 0.13}] [expr {$x + 0.755}] [expr {$yd + 0.13}]
        }
        R m2 [expr {$xsv - 0.175}] [expr {$YI - 3.5}] [expr {$xsv + 0.175}] [expr {$YS - 4.1}]
        cut via1 [expr {$xsv - 0.13}] [expr {$YS - 4.48}] [expr {$xsv + 0.13}] [expr {$YS - 4.22}]
        if {[string match t* $input]} {
            # the pin's track below
            set ya [expr {$YI - 7.4 - 1.2 * $tk}]
            R m2 [expr {$x - 0.2}] $ya [expr {$x + 0.2}] $YG
            R m3 0 $ya [expr {$x + 0.3}] [expr {$ya + 0.6}]
            cut via2 [expr {$x - 0.14}] [expr {$ya + 0.16}] [expr {$x + 0.14}] [expr {$ya + 0.44}]
            set tracky($input) $ya
            incr tk
        } else {
            # the buffer's input from the driver's output line
            set xo [xsw $sw($input)]
            R m2 [expr {$xo - 0.175}] [expr {$YG - 0.2}] [expr {$x + 0.2}] [expr {$YG + 0.2}]
        }
    }
}
# vdd: ring to the rail to its track; vss: rail to its track, on to the row's ring
set VDD {-33 -32}; set VSS {-35 -34}
R m2 [expr {$XS0 - 0.3}] [lindex $VDD 0] [expr {$XS0 + 0.3}] [expr {$py1 - 0.465}]
cut via1 [expr {$XS0 - 0.2}] [expr {$py1 - 0.845}] [expr {$XS0 + 0.2}] [expr {$py1 - 0.585}]
cut via1 [expr {$XS0 - 0.2}] [expr {$YI - 5.08}] [expr {$XS0 + 0.2}] [expr {$YI - 4.82}]
cut via2 [expr {$XS0 - 0.2}] [expr {[lindex $VDD 0] + 0.2}] [expr {$XS0 + 0.2}] [expr {[lindex $VDD 1] - 0.2}]
R m3 0 {*}[lindex $VDD 0] [expr {$XS0 + 0.4}] [lindex $VDD 1]
set xv [expr {$XS0 - 0.8}]
R m2 [expr {$xv - 0.25}] [lindex $VSS 0] [expr {$xv + 0.25}] [expr {$YI + 1.7}]
cut via1 [expr {$xv - 0.13}] [expr {$YI + 1.32}] [expr {$xv + 0.13}] [expr {$YI + 1.58}]
cut via2 [expr {$xv - 0.14}] [expr {[lindex $VSS 0] + 0.2}] [expr {$xv + 0.14}] [expr {[lindex $VSS 1] - 0.2}]
R m3 0 [lindex $VSS 0] [expr {$xr1 - 0.1}] [lindex $VSS 1]
tap psd [expr {$xr1 - 1.0}] [lindex $VSS 0] $xr1 [lindex $VSS 1]
V via1 [expr {$xr1 - 0.8}] [expr {[lindex $VSS 0] + 0.2}] [expr {$xr1 - 0.2}] [expr {[lindex $VSS 1] - 0.2}]
V via2 [expr {$xr1 - 0.8}] [expr {[lindex $VSS 0] + 0.2}] [expr {$xr1 - 0.2}] [expr {[lindex $VSS 1] - 0.2}]

# ports on the left edge
# third metal at x = 0, in the netlist's order
set PIN(s1) $BUS(s1); set PIN(in) $BUS(in); set PIN(s4) $BUS(s4)
set PIN(u) $T(D,bot); set PIN(x) $T(C,bot); set PIN(vmid) [list [expr {$YS - 3.3}] [expr {$YS - 1.7}]]
foreach t {t0 t1 t2 t3 t4 t5} { set PIN($t) [list $tracky($t) [expr {$tracky($t) + 0.6}]] }
set PIN(vdd) $VDD; set PIN(vss) $VSS; set PIN(pw) $PWPIN
regexp -line {^\.subckt ratio_array (.*)$} $text -> portlist
foreach p $portlist {
    pin $p m3 0 [lindex $PIN($p) 0] 1 [lindex $PIN($p) 1]
    puts [format "pin %-5s third metal, x 0 to 1, y %7.2f to %7.2f" $p {*}$PIN($p)]
}

# write
foreach c $::cuts { R {*}$c }
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "ratio_array: %.2f by %.2f um, from (%.2f, %.2f)" [expr {($bx2 - $bx1) * 0.005}] [expr {($by2 - $by1) * 0.005}] [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}]]
gds write $out/ratio_array.gds
set root [pwd]
cd $out
foreach sub [cellname list children ratio_array] { load $sub; save $sub }
load ratio_array
save ratio_array
cd $root
quit -noprompt
