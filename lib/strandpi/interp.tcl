# ---------------------------------------------------------------------------
# interp.tcl  monotone cubic table lookup over length and slew
# ---------------------------------------------------------------------------

namespace eval strandpi::interp {
    namespace export pchip table at
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

proc strandpi::interp::Finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {double($value)}} number]} { return 0 }
    return [expr {abs($number) < Inf}]
}

proc strandpi::interp::CheckAxis {who name values} {
    if {[llength $values] < 1} {
        error "$who: $name axis is empty"
    }
    set previous {}
    foreach value $values {
        if {![Finite $value]} {
            error "$who: $name value \"$value\" is not a finite number"
        }
        if {$previous ne {} && !($value > $previous)} {
            error "$who: $name axis not strictly increasing at $value"
        }
        set previous $value
    }
}

# ---------------------------------------------------------------------------
# Monotone cubic Hermite, Fritsch and Carlson 1980
# ---------------------------------------------------------------------------

# Slopes at the knots
proc strandpi::interp::Slopes {xs ys} {
    set count [llength $xs]
    set steps {}
    set secants {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set h [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        lappend steps $h
        lappend secants [expr {([lindex $ys $i+1] - [lindex $ys $i]) / double($h)}]
    }

    # three-point start, zero at a local extremum
    set slopes [list [lindex $secants 0]]
    for {set i 1} {$i < $count - 1} {incr i} {
        set left  [lindex $secants $i-1]
        set right [lindex $secants $i]
        if {$left * $right <= 0} {
            lappend slopes 0.0
        } else {
            set hl [lindex $steps $i-1]
            set hr [lindex $steps $i]
            lappend slopes [expr {($hr * $left + $hl * $right) / ($hl + $hr)}]
        }
    }
    lappend slopes [lindex $secants end]

    # Clip each interval into the circle of radius 3. Slopes only shrink, so
    # intervals already clipped stay monotone.
    for {set i 0} {$i < $count - 1} {incr i} {
        set secant [lindex $secants $i]
        if {$secant == 0} {
            lset slopes $i 0.0
            lset slopes $i+1 0.0
            continue
        }
        set alpha [expr {[lindex $slopes $i] / $secant}]
        set beta  [expr {[lindex $slopes $i+1] / $secant}]
        set radius [expr {$alpha * $alpha + $beta * $beta}]
        if {$radius > 9.0} {
            set tau [expr {3.0 / sqrt($radius)}]
            lset slopes $i   [expr {$tau * $alpha * $secant}]
            lset slopes $i+1 [expr {$tau * $beta * $secant}]
        }
    }
    return $slopes
}

# Evaluate on a knot interval
proc strandpi::interp::Hermite {xs ys slopes x} {
    set last [expr {[llength $xs] - 1}]
    set k 0
    while {$k < $last - 1 && $x >= [lindex $xs $k+1]} { incr k }

    set x0 [lindex $xs $k]
    set x1 [lindex $xs $k+1]
    if {$x == $x0} { return [expr {double([lindex $ys $k])}] }
    if {$x == $x1} { return [expr {double([lindex $ys $k+1])}] }

    set h [expr {double($x1 - $x0)}]
    set t [expr {($x - $x0) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {
        (2*$t3 - 3*$t2 + 1) * [lindex $ys $k]
        + ($t3 - 2*$t2 + $t) * $h * [lindex $slopes $k]
        + (-2*$t3 + 3*$t2) * [lindex $ys $k+1]
        + ($t3 - $t2) * $h * [lindex $slopes $k+1]
    }]
}

proc strandpi::interp::pchip {xs ys x} {
    set who strandpi::interp::pchip
    CheckAxis $who x $xs
    if {[llength $xs] < 2} {
        error "$who: need at least 2 points, got [llength $xs]"
    }
    if {[llength $ys] != [llength $xs]} {
        error "$who: [llength $xs] x values but [llength $ys] y values"
    }
    foreach y $ys {
        if {![Finite $y]} { error "$who: y value \"$y\" is not a finite number" }
    }
    if {![Finite $x]} { error "$who: query \"$x\" is not a finite number" }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$who: query $x outside \[[lindex $xs 0], [lindex $xs end]\]"
    }
    return [Hermite $xs $ys [Slopes $xs $ys] $x]
}

# ---------------------------------------------------------------------------
# Length by slew table
# ---------------------------------------------------------------------------

proc strandpi::interp::table {lengths slews values} {
    set who strandpi::interp::table
    CheckAxis $who length $lengths
    CheckAxis $who slew $slews
    if {[llength $lengths] < 2} {
        error "$who: need at least 2 lengths, got [llength $lengths]"
    }
    if {!([lindex $lengths 0] > 0)} {
        error "$who: lengths must be positive, first is [lindex $lengths 0]"
    }
    if {[llength $values] != [llength $lengths]} {
        error "$who: [llength $lengths] lengths but [llength $values] rows"
    }
    set row 0
    foreach line $values {
        if {[catch {llength $line} width] || $width != [llength $slews]} {
            error "$who: row $row does not hold [llength $slews] values"
        }
        foreach value $line {
            if {![Finite $value]} {
                error "$who: row $row value \"$value\" is not a finite number"
            }
        }
        incr row
    }
    return [dict create lengths $lengths slews $slews values $values]
}

proc strandpi::interp::at {table length slew} {
    set who strandpi::interp::at
    if {[catch {dict get $table lengths} lengths]
            || [catch {dict get $table slews} slews]
            || [catch {dict get $table values} values]} {
        error "$who: not a table"
    }
    if {[catch {table $lengths $slews $values} message]} {
        error "$who: bad table: $message"
    }
    if {![Finite $length] || ![Finite $slew]} {
        error "$who: query ($length, $slew) is not numeric"
    }

    if {$length < [lindex $lengths 0] || $length > [lindex $lengths end]} {
        error "$who: length $length outside \[[lindex $lengths 0], [lindex $lengths end]\]"
    }
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        error "$who: slew $slew outside \[[lindex $slews 0], [lindex $slews end]\]"
    }

    # log length, clamped against rounding at the grid ends
    set logs {}
    foreach value $lengths { lappend logs [expr {log($value)}] }
    set x [expr {log($length)}]
    if {$length == [lindex $lengths 0]}   { set x [lindex $logs 0] }
    if {$length == [lindex $lengths end]} { set x [lindex $logs end] }

    # bracketing slew columns
    set last [expr {[llength $slews] - 1}]
    set k [lsearch -exact -real $slews $slew]
    if {$k >= 0} {
        set columns [list $k]
    } else {
        set k 0
        while {$k < $last - 1 && $slew >= [lindex $slews $k+1]} { incr k }
        set columns [list $k [expr {$k + 1}]]
    }

    set results {}
    foreach column $columns {
        set ys [lmap line $values { lindex $line $column }]
        lappend results [Hermite $logs $ys [Slopes $logs $ys] $x]
    }
    if {[llength $columns] == 1} {
        return [lindex $results 0]
    }

    # linear in slew
    set s0 [lindex $slews $k]
    set s1 [lindex $slews $k+1]
    set w [expr {($slew - $s0) / double($s1 - $s0)}]
    lassign $results v0 v1
    return [expr {(1.0 - $w) * $v0 + $w * $v1}]
}
