# ---------------------------------------------------------------------------
# reduce.test  Moments, pi and Elmore against hand calculation
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty tech ladder reduce} {
    source [file join $here .. lib strandpi $stage.tcl]
}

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

# ---------------------------------------------------------------------------
# Critical sink
# ---------------------------------------------------------------------------

test reduce-2.1 {the later of two unequal sink delays, later one second} -body {
    strandpi::reduce::critical_sink {ff_D 41.2 buf_A 41.3}
} -result buf_A

test reduce-2.2 {the later of two unequal sink delays, later one first} -body {
    strandpi::reduce::critical_sink {buf_A 41.3 ff_D 41.2}
} -result buf_A

test reduce-2.3 {negative delays: the one nearer zero is later} -body {
    list [strandpi::reduce::critical_sink {a -810.5 b -810.4}] [strandpi::reduce::critical_sink {b -810.4 a -810.5}]
} -result {b b}

test reduce-2.4 {a tie goes to the first named} -body {
    strandpi::reduce::critical_sink {a 5.0 b 5.0}
} -result a

test reduce-2.5 {no sinks fail} -body {
    strandpi::reduce::critical_sink {}
} -returnCodes error -result {strandpi::reduce::critical_sink: no sink delays}

test reduce-2.6 {a garbled delay fails} -body {
    strandpi::reduce::critical_sink {a 5.0 b NaN}
} -returnCodes error -result {strandpi::reduce::critical_sink: delay of b 'NaN' is not a finite number}

test reduce-2.7 {the shipped net's critical sink at 1000 um is the pad, from the record} -body {
    set tree [strandpi::ladder::build [strandpi::ladder::read_net [file join $here .. nets out4ma_c2p.tcl]] \
        [strandpi::tech::read [strandpi::kit::tech_lef]] typ_1p2V_3p3V_25C 1000 \
        -pin_caps {sg13g2_IOPadOut4mA {c2p 40.366} sg13g2_dfrbp_1 {D 1.720}}]
    strandpi::reduce::critical_sink [dict get [strandpi::reduce::record $tree] elmore]
} -result pad0_c2p

cleanupTests
