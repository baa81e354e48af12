# Layout geometry on the 5 nm grid

namespace eval geometry {
    namespace export grid um rect
}

# Snap a length in um to the grid
proc geometry::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Length as Magic reads it
proc geometry::um {value} {
    return [format %.3fum [grid $value]]
}

# Paint a rectangle given by two corners in either order
proc geometry::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
