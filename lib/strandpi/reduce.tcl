# ---------------------------------------------------------------------------
# reduce.tcl  Elmore delays, admittance moments and the pi model
# ---------------------------------------------------------------------------

namespace eval strandpi::reduce {}

# Node capacitance seen by the moments: wire plus sink pin
proc strandpi::reduce::loaded_caps {tree} {
    set total [dict get $tree cap]
    foreach sink [dict get $tree sinks] {
        set node [dict get $sink node]
        dict set total $node [expr {[dict get $total $node] + [dict get $sink pin_cap_ff]}]
    }
    return $total
}

proc strandpi::reduce::record {tree} {
    set order [dict get $tree order]
    set parent [dict get $tree parent]
    set cap [loaded_caps $tree]
    set reverse [lreverse $order]

    # downstream capacitance
    set down $cap
    foreach node $reverse {
        if {[dict exists $parent $node]} {
            set up [lindex [dict get $parent $node] 0]
            dict set down $up [expr {[dict get $down $up] + [dict get $down $node]}]
        }
    }

    # Elmore delay, ohm fF
    set elmore [dict create [dict get $tree root] 0.0]
    foreach node $order {
        if {[dict exists $parent $node]} {
            lassign [dict get $parent $node] up ohm
            dict set elmore $node [expr {[dict get $elmore $up] + $ohm * [dict get $down $node]}]
        }
    }

    # second voltage moment through the subtree sums of C x Elmore
    set weighted [dict create]
    foreach node $order {
        dict set weighted $node [expr {[dict get $cap $node] * [dict get $elmore $node]}]
    }
    foreach node $reverse {
        if {[dict exists $parent $node]} {
            set up [lindex [dict get $parent $node] 0]
            dict set weighted $up [expr {[dict get $weighted $up] + [dict get $weighted $node]}]
        }
    }
    set second [dict create [dict get $tree root] 0.0]
    foreach node $order {
        if {[dict exists $parent $node]} {
            lassign [dict get $parent $node] up ohm
            dict set second $node [expr {[dict get $second $up] + $ohm * [dict get $weighted $node]}]
        }
    }

    set y1 0.0
    set y2 0.0
    set y3 0.0
    foreach node $order {
        set c [dict get $cap $node]
        set y1 [expr {$y1 + $c}]
        set y2 [expr {$y2 - $c * [dict get $elmore $node]}]
        set y3 [expr {$y3 + $c * [dict get $second $node]}]
    }

    # O'Brien and Savarino pi
    if {$y2 == 0.0 || $y3 == 0.0} {
        set cFar 0.0
        set rPi 0.0
    } else {
        set cFar [expr {$y2 * $y2 / $y3}]
        set rPi [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    }
    set cNear [expr {$y1 - $cFar}]

    set sinks {}
    set pins {}
    foreach sink [dict get $tree sinks] {
        set name [dict get $sink name]
        dict set sinks $name [expr {1e-3 * [dict get $elmore [dict get $sink node]]}]
        dict set pins $name [dict get $sink pin_cap_ff]
    }
    return [dict create net [dict get $tree net] corner [dict get $tree corner] \
        length [dict get $tree length] y1 $y1 y2 $y2 y3 $y3 \
        c_near $cNear r_pi $rPi c_far $cFar elmore $sinks pin_cap $pins]
}

# The sink with the latest delay, from a dict of sink name and delay; the
# first named wins a tie
proc strandpi::reduce::critical_sink {delays} {
    set who strandpi::reduce::critical_sink
    if {[catch {dict size $delays} count] || $count == 0} {
        error "$who: no sink delays"
    }
    set critical ""
    dict for {name delay} $delays {
        if {![string is double -strict $delay] || $delay != $delay || abs($delay) == Inf} {
            error "$who: delay of $name '$delay' is not a finite number"
        }
        if {$critical eq "" || $delay > $latest} {
            set critical $name
            set latest $delay
        }
    }
    return $critical
}
