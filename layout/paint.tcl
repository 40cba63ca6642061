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
