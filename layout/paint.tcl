proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc um {value} {
    return "[grid $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# drawing rules in um
set tap_height 0.8
set tap_gap 0.7
set track_pitch 0.8
set device_gap 0.9
set spacing(metal2) 0.14
set spacing(metal3) 0.3
set spacing(metal4) 0.3
set conflicts 0
set claims {}

# Wires above metal 1 are claimed with their net, so that two nets that touch or come
# too close are reported here rather than found later as a short in LVS.
proc claim {layer net x1 y1 x2 y2} {
    global claims conflicts spacing
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    set gap [expr {$spacing($layer) - 0.001}]
    foreach other $claims {
        lassign $other layer2 net2 l2 b2 r2 t2
        if {$layer2 ne $layer} continue
        if {!($left < $r2 + $gap && $l2 < $right + $gap && $bottom < $t2 + $gap && $b2 < $top + $gap)} continue
        if {$net2 ne $net} {
            puts "conflict on $layer between $net and $net2 at [grid $left] [grid $bottom]"
            incr conflicts
            continue
        }
        # pieces of one net that nearly touch are filled in between
        set y1 [expr {max($bottom, $b2)}]
        set y2 [expr {min($top, $t2)}]
        set x1 [expr {max($left, $l2)}]
        set x2 [expr {min($right, $r2)}]
        if {$y2 > $y1 && $x1 > $x2} {rect $layer $x2 $y1 $x1 $y2}
        if {$x2 > $x1 && $y1 > $y2} {rect $layer $x1 $y2 $x2 $y1}
    }
    lappend claims [list $layer $net $left $bottom $right $top]
    rect $layer $left $bottom $right $top
}

# vias
proc via1 {net x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    claim metal2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    cut via1 0.26 $x $y
}

# Cuts of one net closer than their spacing are drawn as one wider cut.
proc cut {layer size x y} {
    global cuts
    set x1 [expr {$x - $size / 2.0}]
    set x2 [expr {$x + $size / 2.0}]
    foreach other [array names cuts $layer,*] {
        lassign $cuts($other) ox oy
        if {abs($oy - $y) < 0.01 && abs($ox - $x) < $size + 0.3} {
            set x1 [expr {min($x1, $ox - $size / 2.0)}]
            set x2 [expr {max($x2, $ox + $size / 2.0)}]
        }
    }
    set cuts($layer,[array size cuts]) [list $x $y]
    rect $layer $x1 [expr {$y - $size / 2.0}] $x2 [expr {$y + $size / 2.0}]
}

proc via2 {net x y} {
    claim metal2 $net [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    claim metal3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via2 0.28 $x $y
}

proc via3 {net x y} {
    claim metal3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    claim metal4 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# devices
# Each transistor is placed with the centre of its diffusion at (cx, cy). Gate contacts
# are on the side away from the row's tap; dummies have them on the tap side.
proc place {model params x y {orientation 0}} {
    global generated
    set key "$model $params"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$model scratch {*}$params
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    getcell $generated($key) $orientation child 0 0 parent [um $x] [um $y]
}

proc put {name type w l nf cx cy pad {flip 0}} {
    global D current_row
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set topc [expr {$pad eq "top"}]
    # the generator centres the device with its gate contacts, not its diffusion
    set shift [expr {$type eq "n" ? 0.155 : 0.18}]
    set origin [expr {$topc ? $cy + $shift : $cy - $shift}]
    place $model [list w $w l $l nf $nf guard 0 topc $topc botc [expr {!$topc}]] $cx $origin
    foreach {key value} [list type $type w $w l $l nf $nf cx $cx cy $cy pad $pad flip $flip row $current_row] {
        set D($name,$key) $value
    }
}

proc footprint {l nf} {
    return [expr {$nf * $l + ($nf + 1) * 0.29}]
}

# a device in the current row, bottom-aligned in an nmos row and top-aligned in a pmos row
proc dev {name w l {nf 1} {flip 0}} {
    global R current_row cursor device_gap
    set width [footprint $l $nf]
    set cx [expr {$cursor + $width / 2.0}]
    if {$R($current_row,type) eq "n"} {
        put $name n $w $l $nf $cx [expr {$R($current_row,edge) + $w / 2.0}] top $flip
    } else {
        put $name p $w $l $nf $cx [expr {$R($current_row,edge) - $w / 2.0}] bottom $flip
    }
    set cursor [expr {$cursor + $width + $device_gap}]
}

proc dummy {name w l} {
    global R D current_row cursor device_gap
    set width [footprint $l 1]
    set cx [expr {$cursor + $width / 2.0}]
    set type $R($current_row,type)
    if {$type eq "n"} {
        set cy [expr {$R($current_row,edge) + $w / 2.0}]
        put $name n $w $l 1 $cx $cy bottom
        set y1 $R($current_row,tap)
        set y2 [expr {$cy - $w / 2.0 + 0.1}]
    } else {
        set cy [expr {$R($current_row,edge) - $w / 2.0}]
        put $name p $w $l 1 $cx $cy top
        set y1 [expr {$cy + $w / 2.0 - 0.1}]
        set y2 $R($current_row,tap)
    }
    rect metal1 [expr {[strip $name 0] - 0.115}] $y1 [expr {[strip $name 1] + 0.115}] $y2
    set cursor [expr {$cursor + $width + $device_gap}]
}

proc in_row {name} {
    global current_row cursor row_left
    set current_row $name
    set cursor $row_left
}

proc space {distance} {
    global cursor
    set cursor [expr {$cursor + $distance}]
}

proc strip {name k} {
    global D
    set l $D($name,l)
    set x0 [expr {$D($name,cx) - [footprint $l $D($name,nf)] / 2.0}]
    return [expr {$x0 + 0.145 + $k * ($l + 0.29)}]
}

proc gate_x {name k} {
    global D
    return [expr {[strip $name $k] + 0.145 + $D($name,l) / 2.0}]
}

# s and d are the even and odd contact strips (swapped by flip on one finger), l and r the ends
proc terms {name which} {
    global D
    set nf $D($name,nf)
    switch $which {
        l {return [list [strip $name 0]]}
        r {return [list [strip $name $nf]]}
    }
    set odd [expr {$which eq "d"}]
    if {$D($name,flip) && $nf == 1} {set odd [expr {!$odd}]}
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == $odd} {lappend xs [strip $name $k]}
    }
    return $xs
}

proc pad_band {name} {
    global D
    set half [expr {$D($name,w) / 2.0}]
    if {$D($name,pad) eq "top"} {
        return [list [expr {$D($name,cy) + $half + 0.16}] [expr {$D($name,cy) + $half + 0.435}]]
    }
    return [list [expr {$D($name,cy) - $half - 0.435}] [expr {$D($name,cy) - $half - 0.16}]]
}

# connections
proc rail {name which} {
    global D R
    set half [expr {$D($name,w) / 2.0}]
    set tap $R($D($name,row),tap)
    foreach x [terms $name $which] {
        if {$D($name,type) eq "n"} {
            rect metal1 [expr {$x - 0.115}] $tap [expr {$x + 0.115}] [expr {$D($name,cy) - $half + 0.1}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$D($name,cy) + $half - 0.1}] [expr {$x + 0.115}] $tap
        }
    }
}

proc track_y {channel net} {
    global T
    if {![info exists T($channel,$net)]} {error "no track for $net in $channel"}
    return $T($channel,$net)
}

proc use_track {channel net x} {
    global U
    lappend U($channel,$net) $x
}

proc drop {net x y channel} {
    set ty [track_y $channel $net]
    via1 $net $x $y
    claim metal2 $net [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    via2 $net $x $ty
    use_track $channel $net $x
}

proc row_channel {name dir} {
    global D R
    return $R($D($name,row),$dir)
}

proc stub {name which net dir} {
    global D
    foreach x [terms $name $which] {
        drop $net $x $D($name,cy) [row_channel $name $dir]
    }
}

proc gate {name net dir {dx 0}} {
    global D
    lassign [pad_band $name] p1 p2
    set x0 [gate_x $name 0]
    set x [expr {$x0 + $dx}]
    if {$dx != 0} {rect metal1 $x0 $p1 $x $p2}
    if {$D($name,pad) eq "top"} {
        set y [expr {$p1 + 0.16}]
    } else {
        set y [expr {$p2 - 0.16}]
    }
    drop $net $x $y [row_channel $name $dir]
}

proc bar {first last} {
    global D
    lassign [pad_band $first] p1 p2
    set x1 [expr {[gate_x $first 0] - $D($first,l) / 2.0 + 0.02}]
    set x2 [expr {[gate_x $last [expr {$D($last,nf) - 1}]] + $D($last,l) / 2.0 - 0.02}]
    rect metal1 $x1 $p1 $x2 $p2
}

proc diode {name which} {
    global D
    lassign [pad_band $name] p1 p2
    set half [expr {$D($name,w) / 2.0}]
    set nf $D($name,nf)
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $name $k]
        if {[lsearch -exact [terms $name $which] $x] < 0} continue
        set g [gate_x $name [expr {$k > 0 ? $k - 1 : 0}]]
        if {$D($name,pad) eq "top"} {
            rect metal1 [expr {$x - 0.115}] [expr {$D($name,cy) + $half - 0.1}] [expr {$x + 0.115}] $p2
        } else {
            rect metal1 [expr {$x - 0.115}] $p1 [expr {$x + 0.115}] [expr {$D($name,cy) - $half + 0.1}]
        }
        rect metal1 [expr {min($x, $g)}] $p1 [expr {max($x, $g)}] $p2
    }
}

# stacked long devices share a centre line; ends are joined outside the gate contacts
proc jumper {lower upper side} {
    global D
    set l $D($lower,l)
    if {$side eq "r"} {
        set x [expr {$D($lower,cx) + $l / 2.0 + 0.2}]
        set x2 [expr {$x + 0.23}]
    } else {
        set x [expr {$D($lower,cx) - $l / 2.0 - 0.2}]
        set x2 [expr {$x - 0.23}]
    }
    rect metal1 $x $D($lower,cy) $x2 $D($upper,cy)
    foreach name [list $lower $upper] {
        set s [lindex [terms $name $side] 0]
        rect metal1 [expr {$s - 0.115}] [expr {$D($name,cy) - 0.1}] $x2 [expr {$D($name,cy) + 0.1}]
    }
}

# Narrow long devices of the current row in a column at the cursor, from the row's edge
# away from its tap at 1.45 um.
proc column {l names} {
    global R current_row cursor device_gap
    set type $R($current_row,type)
    set x [expr {$cursor + [footprint $l 1] / 2.0}]
    set step [expr {$type eq "n" ? 1.45 : -1.45}]
    set y [expr {$R($current_row,edge) + ($type eq "n" ? 0.21 : -0.21)}]
    foreach name $names {
        put $name $type 0.42 $l 1 $x $y [expr {$type eq "n" ? "top" : "bottom"}]
        set y [expr {$y + $step}]
    }
    set cursor [expr {$cursor + [footprint $l 1] + $device_gap}]
}

# a second-metal link between two contact strips at one x
proc link {net x y1 y2} {
    via1 $net $x $y1
    claim metal2 $net [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    via1 $net $x $y2
}

proc gate_column {lower upper} {
    global D
    set x $D($lower,cx)
    set y1 [lindex [pad_band $lower] 0]
    set y2 [lindex [pad_band $upper] 1]
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# rows and channels
proc tap_strip {type x1 x2 y1 y2} {
    if {$type eq "n"} {
        rect psubdiff $x1 $y1 $x2 $y2
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0 - 0.085}] [expr {$x2 - 0.2}] [expr {($y1 + $y2) / 2.0 + 0.085}]
    } else {
        rect nsubdiff $x1 $y1 $x2 $y2
        rect nsubdiffcont [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0 - 0.085}] [expr {$x2 - 0.2}] [expr {($y1 + $y2) / 2.0 + 0.085}]
    }
    rect locali [expr {$x1 + 0.1}] [expr {($y1 + $y2) / 2.0 - 0.2}] [expr {$x2 - 0.1}] [expr {($y1 + $y2) / 2.0 + 0.2}]
    rect viali [expr {$x1 + 0.2}] [expr {($y1 + $y2) / 2.0 - 0.085}] [expr {$x2 - 0.2}] [expr {($y1 + $y2) / 2.0 + 0.085}]
    rect metal1 $x1 $y1 $x2 $y2
}

# An nmos row stands on its tap at y; a pmos row hangs from its tap at y.
proc row {name type y height down up} {
    global R current_row cursor tap_height tap_gap row_left row_right
    set current_row $name
    set cursor $row_left
    set R($name,type) $type
    set R($name,down) $down
    set R($name,up) $up
    if {$type eq "n"} {
        tap_strip n $row_left $row_right $y [expr {$y + $tap_height}]
        rect metal1 0 $y $row_left [expr {$y + $tap_height}]
        set R($name,tap) [expr {$y + $tap_height}]
        set R($name,edge) [expr {$y + $tap_height + $tap_gap}]
        return [expr {$R($name,edge) + $height + 0.6}]
    }
    tap_strip p $row_left $row_right [expr {$y - $tap_height}] $y
    rect metal1 0 [expr {$y - $tap_height}] $row_left $y
    set R($name,tap) [expr {$y - $tap_height}]
    set R($name,edge) [expr {$y - $tap_height - $tap_gap}]
    return [expr {$R($name,edge) - $height - 0.6}]
}

proc channel {name y nets} {
    global T track_pitch
    set i 0
    foreach group $nets {
        foreach net $group {
            set T($name,$net) [expr {$y + 0.6 + $i * $track_pitch}]
        }
        incr i
    }
    return [expr {$y + 0.6 + ($i - 1) * $track_pitch + 0.6}]
}

proc spine {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via3 $net $x $y
        use_track $channel $net $x
        lappend ys $y
    }
    claim metal4 $net [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

proc draw_tracks {} {
    global U T
    foreach key [lsort [array names U]] {
        lassign [split $key ,] channel net
        set xs $U($key)
        set y $T($key)
        claim metal3 $net [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.19}]
    }
}

# passives
# (x, y) is the lower left corner of the dielectric. The bottom plate's via column is
# on the right, or on the left of a mirrored capacitor.
proc cap {w l x y {mirrored 0}} {
    set params [list w $w l $l wmax 40 lmax 40]
    if {$mirrored} {
        place sky130_fd_pr__cap_mim_m3_1 $params [expr {$x + $w / 2.0 - 0.73}] [expr {$y + $l / 2.0}] h
    } else {
        place sky130_fd_pr__cap_mim_m3_1 $params [expr {$x + $w / 2.0 + 0.73}] [expr {$y + $l / 2.0}]
    }
}

proc resistor {length count x y} {
    place sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $length nx $count viagb 100] $x $y
}

proc strip_end {cx count k} {
    return [expr {$cx + ($k - ($count - 1) / 2.0) * 0.83}]
}

proc pin {net layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net FreeSans 0.3 0 0 0 c $layer
    port make $index
}

# a via with both metals 0.1 um beyond the cut area
proc via {layer x1 y1 x2 y2} {
    array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach metal $metals($layer) {
        rect $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# a tap of any shape, at least 0.5 um across, with its contacts, local interconnect and first metal
proc tap {type x1 y1 x2 y2} {
    set diffusion [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    rect $diffusion $left $bottom $right $top
    rect locali $left $bottom $right $top
    rect metal1 $left $bottom $right $top
    rect $contact [expr {$left + 0.165}] [expr {$bottom + 0.165}] [expr {$right - 0.165}] [expr {$top - 0.165}]
    rect viali [expr {$left + 0.165}] [expr {$bottom + 0.165}] [expr {$right - 0.165}] [expr {$top - 0.165}]
}

# vias from metal bottom up to metal top over the cut area x1 y1 x2 y2, each metal 0.1 um
# beyond it; an area smaller than a via's least (0.26, 0.28 and 0.32 um) grows about its centre
proc lift {net bottom top x1 y1 x2 y2} {
    array set least {via1 0.26 via2 0.28 via3 0.32}
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set on 0
    foreach {cut below metal} {via1 metal1 metal2 via2 metal2 metal3 via3 metal3 metal4} {
        if {$below eq $bottom} {set on 1}
        if {!$on} continue
        set half_x [expr {max(abs($x2 - $x1), $least($cut)) / 2.0}]
        set half_y [expr {max(abs($y2 - $y1), $least($cut)) / 2.0}]
        set left [expr {$cx - $half_x - 0.1}]
        set right [expr {$cx + $half_x + 0.1}]
        set lower [expr {$cy - $half_y - 0.1}]
        set upper [expr {$cy + $half_y + 0.1}]
        if {$below eq "metal1"} {
            rect metal1 $left $lower $right $upper
        } else {
            claim $below $net $left $lower $right $upper
        }
        claim $metal $net $left $lower $right $upper
        rect $cut [expr {$cx - $half_x}] [expr {$cy - $half_y}] [expr {$cx + $half_x}] [expr {$cy + $half_y}]
        if {$metal eq $top} break
    }
}
