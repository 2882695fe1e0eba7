# ---------------------------------------------------------------------------
# interp.test  monotone cubic table lookup
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib strandpi interp.tcl]

# numeric list match to 1e-9
proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($e - $a) > 1e-9 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch approx approxMatch

# Four lengths by three slews, every value distinct and not separable
set lengths {10 100 1000 10000}
set slews   {10 100 300}
set rows {
    { 5  9 14}
    { 8 13 20}
    {20 27 36}
    {70 80 95}
}
set grid [strandpi::interp::table $lengths $slews $rows]

# ---------------------------------------------------------------------------
# pchip
# ---------------------------------------------------------------------------

test pchip-1 {two points are linear} -body {
    strandpi::interp::pchip {1 3} {10 20} 2.5
} -match approx -result 17.5

test pchip-2 {knots reproduced} -body {
    lmap x {1 2 4 7} { strandpi::interp::pchip {1 2 4 7} {3 -1 6 6.5} $x }
} -result {3.0 -1.0 6.0 6.5}

test pchip-3 {below the first point fails} -body {
    strandpi::interp::pchip {1 2 3} {1 2 3} 0.999
} -returnCodes error -match glob -result {*outside*}

test pchip-4 {above the last point fails} -body {
    strandpi::interp::pchip {1 2 3} {1 2 3} 3.001
} -returnCodes error -match glob -result {*outside*}

test pchip-5 {one point fails} -body {
    strandpi::interp::pchip {1} {1} 1
} -returnCodes error -match glob -result {*at least 2*}

test pchip-6 {x not increasing fails} -body {
    strandpi::interp::pchip {1 3 3} {1 2 3} 2
} -returnCodes error -match glob -result {*strictly increasing*}

test pchip-7 {non-numeric y fails} -body {
    strandpi::interp::pchip {1 2 3} {1 two 3} 2
} -returnCodes error -match glob -result {*not a finite number*}

test pchip-8 {count mismatch fails} -body {
    strandpi::interp::pchip {1 2 3} {1 2} 2
} -returnCodes error -match glob -result {*2 y values*}

# Step data, where the cubic through four points leaves [0, 1]
proc lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} { set term [expr {$term * ($x - $xj) / double($xi - $xj)}] }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

test pchip-9 {plain cubic overshoots the step data} -body {
    set low 0.0
    set high 1.0
    for {set i 0} {$i <= 300} {incr i} {
        set x [expr {2.0 + $i / 100.0}]
        set y [lagrange {2 3 4 5} {0 0 1 1} $x]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    expr {$low < -0.01 && $high > 1.01}
} -result 1

test pchip-10 {monotone data stays monotone and bounded} -body {
    set xs {1 2 3 4 5 6}
    set ys {0 0 0 1 1 1}
    set previous -Inf
    set bad 0
    for {set i 0} {$i <= 500} {incr i} {
        set y [strandpi::interp::pchip $xs $ys [expr {1.0 + $i / 100.0}]]
        if {$y < $previous || $y < 0 || $y > 1} { incr bad }
        set previous $y
    }
    set bad
} -result 0

test pchip-11 {steep rise stays below the next knot} -body {
    set xs {0 1 2 3}
    set ys {0 0.1 10 10.2}
    set previous -Inf
    set bad 0
    for {set i 0} {$i <= 300} {incr i} {
        set y [strandpi::interp::pchip $xs $ys [expr {$i / 100.0}]]
        if {$y < $previous || $y > 10.2} { incr bad }
        set previous $y
    }
    set bad
} -result 0

test pchip-12 {local maximum on uneven spacing is not exceeded} -body {
    set top 0.0
    for {set i 0} {$i <= 300} {incr i} {
        set top [expr {max($top, [strandpi::interp::pchip {0 1 3} {0 1 0} [expr {$i / 100.0}]])}]
    }
    set top
} -result 1.0

# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------

test table-1 {well formed table} -body {
    dict get $grid slews
} -result {10 100 300}

test table-2 {row count mismatch fails} -body {
    strandpi::interp::table {10 100 1000} {10 100} {{1 2} {3 4}}
} -returnCodes error -match glob -result {*3 lengths but 2 rows*}

test table-3 {short row fails} -body {
    strandpi::interp::table {10 100} {10 100} {{1 2} {3}}
} -returnCodes error -match glob -result {*row 1*}

test table-4 {non-numeric value fails} -body {
    strandpi::interp::table {10 100} {10 100} {{1 2} {3 x4}}
} -returnCodes error -match glob -result {*not a finite number*}

test table-5 {NaN value fails} -body {
    strandpi::interp::table {10 100} {10 100} {{1 2} {3 NaN}}
} -returnCodes error -match glob -result {*not a finite number*}

test table-6 {zero length fails} -body {
    strandpi::interp::table {0 100} {10} {{1} {3}}
} -returnCodes error -match glob -result {*positive*}

test table-7 {slews not increasing fails} -body {
    strandpi::interp::table {10 100} {100 10} {{1 2} {3 4}}
} -returnCodes error -match glob -result {*strictly increasing*}

test table-8 {one length fails} -body {
    strandpi::interp::table {10} {10 100} {{1 2}}
} -returnCodes error -match glob -result {*at least 2 lengths*}

test table-9 {unbalanced row text fails} -body {
    strandpi::interp::table {10 100} {10 100} [list {1 2} "3 \{4"]
} -returnCodes error -match glob -result {*row 1*}

# ---------------------------------------------------------------------------
# at
# ---------------------------------------------------------------------------

test at-1 {exact at every grid point} -body {
    set out {}
    foreach length $lengths row $rows {
        foreach slew $slews value $row {
            lappend out [expr {[strandpi::interp::at $grid $length $slew] == $value}]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# Hand values. Slopes in log10(L): secants 3 12 50 on the first column,
# knot slopes 3 and 7.5 on the first interval, Hermite at t = 0.5.
test at-2 {log midpoint of the first interval on a grid slew} -body {
    strandpi::interp::at $grid [expr {sqrt(1000.0)}] 10
} -match approx -result 5.9375

test at-3 {off the grid in both axes} -body {
    strandpi::interp::at $grid [expr {sqrt(1000.0)}] 55
} -match approx -result 8.15625

test at-4 {last interval of both axes} -body {
    strandpi::interp::at $grid [expr {sqrt(1e7)}] 200
} -match approx -result 56.9375

test at-5 {upper length edge between slews} -body {
    strandpi::interp::at $grid 10000 200
} -match approx -result 87.5

test at-6 {upper slew edge between lengths} -body {
    strandpi::interp::at $grid [expr {sqrt(1e7)}] 300
} -match approx -result 62.8125

test at-7 {upper corner} -body {
    strandpi::interp::at $grid 10000 300
} -result 95.0

test at-18 {quarter of the way along the slew interval} -body {
    strandpi::interp::at $grid [expr {sqrt(1000.0)}] 32.5
} -match approx -result 7.046875

# knot slopes 7.5 and 31 on the middle interval of the first column
test at-19 {middle length interval} -body {
    strandpi::interp::at $grid [expr {sqrt(1e5)}] 10
} -match approx -result 11.0625

test at-8 {length just below the grid fails} -body {
    strandpi::interp::at $grid 9.999 100
} -returnCodes error -match glob -result {*length 9.999 outside*}

test at-9 {length just above the grid fails} -body {
    strandpi::interp::at $grid 10000.01 100
} -returnCodes error -match glob -result {*length 10000.01 outside*}

test at-10 {slew just below the grid fails} -body {
    strandpi::interp::at $grid 100 9.99
} -returnCodes error -match glob -result {*slew 9.99 outside*}

test at-11 {slew just above the grid fails} -body {
    strandpi::interp::at $grid 100 300.01
} -returnCodes error -match glob -result {*slew 300.01 outside*}

# Linear in log10(L) on unevenly spaced lengths, so the cubic must collapse
# to the line: 1 + 4 log10(L) at slew 20, 2 + 6 log10(L) at slew 80.
test at-12 {linear in log length reproduced} -body {
    set line {}
    foreach length {1 3 100 1000} {
        set u [expr {log10($length)}]
        lappend line [list [expr {1 + 4*$u}] [expr {2 + 6*$u}]]
    }
    set table [strandpi::interp::table {1 3 100 1000} {20 80} $line]
    list [strandpi::interp::at $table 200 50] [expr {1.5 + 5 * log10(200)}] \
         [strandpi::interp::at $table 2 20] [expr {1 + 4 * log10(2)}]
} -match approx -result [list 13.0051499783 13.0051499783 2.2041199827 2.2041199827]

test at-13 {one slew needs that slew} -body {
    set table [strandpi::interp::table {1 10} {50} {{2} {4}}]
    list [strandpi::interp::at $table [expr {sqrt(10.0)}] 50] \
         [catch {strandpi::interp::at $table 5 50.001}]
} -match approx -result {3.0 1}

test at-14 {monotone between knots in both axes} -body {
    set bad 0
    foreach slew {10 40 100 170 300} {
        set previous -Inf
        for {set i 0} {$i <= 120} {incr i} {
            set length [expr {10 * 10 ** ($i / 40.0)}]
            if {$length > 10000} { set length 10000 }
            set value [strandpi::interp::at $grid $length $slew]
            if {$value < $previous} { incr bad }
            set previous $value
        }
    }
    set bad
} -result 0

test at-15 {garbled table dict fails} -body {
    strandpi::interp::at {lengths {10 100} slews {10}} 50 10
} -returnCodes error -match glob -result {*not a table*}

test at-16 {edited table with a short row fails} -body {
    set broken $grid
    dict set broken values {{5 9 14} {8 13} {20 27 36} {70 80 95}}
    strandpi::interp::at $broken 100 100
} -returnCodes error -match glob -result {*bad table*row 1*}

test at-17 {non-numeric query fails} -body {
    strandpi::interp::at $grid 100um 100
} -returnCodes error -match glob -result {*not numeric*}

cleanupTests
