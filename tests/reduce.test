# ---------------------------------------------------------------------------
# reduce.test  Moments, pi and Elmore against hand calculation
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi reduce.tcl]

# Uniform line of total R and C in N pi sections, open at the far end
proc line_tree {ohm ff sections {sinkCap 0}} {
    set order w0
    set parent {}
    set cap [dict create w0 0.0]
    set r [expr {double($ohm) / $sections}]
    set c [expr {double($ff) / $sections}]
    for {set k 1} {$k <= $sections} {incr k} {
        lappend order w$k
        dict set parent w$k [list w[expr {$k - 1}] $r]
        dict set cap w[expr {$k - 1}] [expr {[dict get $cap w[expr {$k - 1}]] + $c / 2}]
        dict set cap w$k [expr {$c / 2}]
    }
    set sinks {}
    if {$sinkCap > 0} {
        set sinks [list [dict create name far_A node w$sections pin_cap_ff $sinkCap]]
    }
    dict create net line corner typ length 0 root w0 order $order parent $parent cap $cap sinks $sinks
}

proc near {value expected {relative 1e-4}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

test reduce-1.1 {open uniform line gives C/6, 12R/25, 5C/6} -body {
    set record [strandpi::reduce::record [line_tree 1000 600 400]]
    list [near [dict get $record c_near] 100.0] [near [dict get $record r_pi] 480.0] \
        [near [dict get $record c_far] 500.0]
} -result {1 1 1}

test reduce-1.2 {open uniform line moments: C, -RC^2/3, 2R^2C^3/15} -body {
    set record [strandpi::reduce::record [line_tree 1000 600 400]]
    list [near [dict get $record y1] 600.0] [near [dict get $record y2] [expr {-1000 * 600.0**2 / 3}]] \
        [near [dict get $record y3] [expr {2 * 1000.0**2 * 600.0**3 / 15}]]
} -result {1 1 1}

test reduce-1.3 {single RC: Elmore = RC and the pi is the RC itself} -body {
    set record [strandpi::reduce::record [line_tree 1000 0 1 50]]
    list [dict get $record elmore] [near [dict get $record r_pi] 1000.0] \
        [near [dict get $record c_far] 50.0] [expr {abs([dict get $record c_near]) < 1e-9}]
} -result {{far_A 50.0} 1 1 1}

test reduce-1.4 {Elmore at the end of a loaded line: R (C/2 + Cpin)} -body {
    set record [strandpi::reduce::record [line_tree 1000 600 400 40]]
    near [dict get $record elmore far_A] [expr {1e-3 * 1000 * (300 + 40)}]
} -result 1

test reduce-1.5 {pin capacitance is part of the pi} -body {
    set record [strandpi::reduce::record [line_tree 1000 600 400 40]]
    near [expr {[dict get $record c_near] + [dict get $record c_far]}] 640.0 1e-9
} -result 1

test reduce-1.6 {no resistance leaves all capacitance near} -body {
    set record [strandpi::reduce::record [line_tree 0 600 4]]
    list [dict get $record c_near] [dict get $record r_pi] [dict get $record c_far]
} -result {600.0 0.0 0.0}

cleanupTests
