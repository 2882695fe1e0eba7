# ---------------------------------------------------------------------------
# refnet.tcl  reference point and proof point selection
# ---------------------------------------------------------------------------

namespace eval strandpi::refnet {
    namespace export loglengths pick_axis unseen
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

proc strandpi::refnet::Finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {double($value)}} number]} { return 0 }
    return [expr {abs($number) < Inf}]
}

proc strandpi::refnet::CheckAxis {who name values {positive 0}} {
    if {[llength $values] < 1} {
        error "$who: $name list is empty"
    }
    set previous {}
    foreach value $values {
        if {![Finite $value]} {
            error "$who: $name value \"$value\" is not a finite number"
        }
        if {$positive && !($value > 0)} {
            error "$who: $name value $value is not positive"
        }
        if {$previous ne {} && !($value > $previous)} {
            error "$who: $name not strictly increasing at $value"
        }
        set previous $value
    }
}

proc strandpi::refnet::Same {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# ---------------------------------------------------------------------------
# Length grid
# ---------------------------------------------------------------------------

proc strandpi::refnet::loglengths {min max count} {
    set who strandpi::refnet::loglengths
    if {![Finite $min] || ![Finite $max] || !($min > 0) || !($max > $min)} {
        error "$who: need 0 < min < max, got $min and $max"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "$who: count must be an integer of at least 2, got \"$count\""
    }
    set lengths [list $min]
    set span [expr {log(double($max) / $min)}]
    for {set i 1} {$i < $count - 1} {incr i} {
        set length [expr {$min * exp($span * $i / ($count - 1))}]

        # 12 digits, so a decade grid lands on 10 and 100 rather than 100.00000000000004
        lappend lengths [expr {double([format %.12g $length])}]
    }
    lappend lengths $max
    CheckAxis $who length $lengths 1
    return $lengths
}

# ---------------------------------------------------------------------------
# Reference points on one axis
# ---------------------------------------------------------------------------

proc strandpi::refnet::pick_axis {xs curves limit args} {
    set who strandpi::refnet::pick_axis

    # options
    set logaxis 1
    set ratio 1.5
    if {[llength $args] % 2} {
        error "$who: options come in pairs: $args"
    }
    foreach {option value} $args {
        switch -exact -- $option {
            -log {
                if {$value ni {0 1}} { error "$who: -log takes 0 or 1, got \"$value\"" }
                set logaxis $value
            }
            -ratio {
                if {![Finite $value] || $value < 1} {
                    error "$who: -ratio must be a number of at least 1, got \"$value\""
                }
                set ratio $value
            }
            default { error "$who: unknown option \"$option\"" }
        }
    }

    # inputs
    CheckAxis $who axis $xs 1
    set count [llength $xs]
    if {$count < 2} {
        error "$who: need at least 2 axis points, got $count"
    }
    if {![string is integer -strict $limit] || $limit < 2} {
        error "$who: limit must be an integer of at least 2, got \"$limit\""
    }
    if {[llength $curves] < 1} {
        error "$who: no curves"
    }
    set index 0
    foreach curve $curves {
        if {[llength $curve] != $count} {
            error "$who: curve $index has [llength $curve] values for $count axis points"
        }
        foreach value $curve {
            if {![Finite $value]} {
                error "$who: curve $index value \"$value\" is not a finite number"
            }
        }
        incr index
    }

    # axis coordinate
    set us {}
    foreach x $xs {
        lappend us [expr {$logaxis ? log($x) : double($x)}]
    }
    set hmin Inf
    for {set i 0} {$i < $count - 1} {incr i} {
        set hmin [expr {min($hmin, [lindex $us $i+1] - [lindex $us $i])}]
    }

    # Second divided differences. Values below a floor far above rounding
    # noise count as zero, so a straight curve does not produce a spray of
    # false sign changes. The magnitude at a point is the max over curves,
    # not the sum, because the proof judges the worst point and the curve
    # that bends hardest sets the error there. A sum would let several
    # mildly bent curves outvote it.
    set magnitude [lrepeat $count 0.0]
    set changes {}
    foreach curve $curves {
        set top 0.0
        foreach y $curve { set top [expr {max($top, abs($y))}] }
        set floor [expr {1e-9 * $top / ($hmin * $hmin)}]

        set second [lrepeat $count 0.0]
        for {set i 1} {$i < $count - 1} {incr i} {
            set u0 [lindex $us $i-1]
            set u1 [lindex $us $i]
            set u2 [lindex $us $i+1]
            set y0 [lindex $curve $i-1]
            set y1 [lindex $curve $i]
            set y2 [lindex $curve $i+1]
            set d [expr {2.0 * (($y2 - $y1) / ($u2 - $u1) - ($y1 - $y0) / ($u1 - $u0))
                         / ($u2 - $u0)}]
            if {abs($d) <= $floor} { set d 0.0 }
            lset second $i $d
            lset magnitude $i [expr {max([lindex $magnitude $i], abs($d))}]
        }

        # sign changes, taking the point nearer the zero crossing
        set previous -1
        for {set i 1} {$i < $count - 1} {incr i} {
            set d [lindex $second $i]
            if {$d == 0} { continue }
            if {$previous >= 0 && $d * [lindex $second $previous] < 0} {
                if {$i - $previous > 1} {
                    set point [expr {($previous + $i) / 2}]
                } elseif {abs($d) < abs([lindex $second $previous])} {
                    set point $i
                } else {
                    set point $previous
                }
                if {$point ni $changes} { lappend changes $point }
            }
            set previous $i
        }
    }

    # Peaks of the largest magnitude over the curves. A run of values equal
    # to 1e-6 is one peak, placed at its middle, when both sides are lower.
    # The tolerance keeps rounding ripple on a flat stretch from posing as
    # a row of peaks.
    set peaks {}
    set first 1
    while {$first < $count - 1} {
        set m [lindex $magnitude $first]
        set last $first
        while {$last < $count - 2 && [Same [lindex $magnitude $last+1] $m]} { incr last }
        set left  [expr {$first == 1 ? 0.0 : [lindex $magnitude $first-1]}]
        set right [expr {$last == $count - 2 ? 0.0 : [lindex $magnitude $last+1]}]
        if {$m > 0 && $m > $left && ![Same $m $left] && $m > $right && ![Same $m $right]} {
            set point [expr {($first + $last) / 2}]
            if {$point ni $changes} { lappend peaks $point }
        }
        set first [expr {$last + 1}]
    }

    # priority order, largest magnitude first within a class
    set ranked {}
    foreach group [list $changes $peaks] {
        set pairs [lmap i $group { list $i [lindex $magnitude $i] }]
        set pairs [lsort -integer -index 0 $pairs]
        set pairs [lsort -real -decreasing -index 1 $pairs]
        lappend ranked {*}[lmap pair $pairs { lindex $pair 0 }]
    }

    # Greedy merge against the kept points. A factor of exactly the ratio
    # passes, and the 1e-9 slack absorbs rounding in generated grids.
    set kept [list 0 [expr {$count - 1}]]
    set tolerance [expr {$ratio * (1.0 - 1e-9)}]
    foreach candidate $ranked {
        if {[llength $kept] >= $limit} { break }
        set x [lindex $xs $candidate]
        set clear 1
        foreach k $kept {
            set other [lindex $xs $k]
            if {max($x, $other) / double(min($x, $other)) < $tolerance} {
                set clear 0
                break
            }
        }
        if {$clear} { lappend kept $candidate }
    }

    return [lmap k [lsort -integer $kept] { lindex $xs $k }]
}

# ---------------------------------------------------------------------------
# Proof points
# ---------------------------------------------------------------------------

# 64-bit linear congruential generator (Knuth MMIX constants). Tcl integers
# are exact at any size, so the sequence is the same on every machine.
proc strandpi::refnet::Draw {stateVar} {
    upvar 1 $stateVar state
    set state [expr {(6364136223846793005 * $state + 1442695040888963407)
                     % 18446744073709551616}]
    return [expr {($state >> 11) / 9007199254740992.0}]
}

proc strandpi::refnet::unseen {lrefs srefs seed count lmin lmax smin smax} {
    set who strandpi::refnet::unseen
    CheckAxis $who "reference length" $lrefs 1
    CheckAxis $who "reference slew" $srefs
    if {![string is entier -strict $seed]} {
        error "$who: seed must be an integer, got \"$seed\""
    }
    if {![string is integer -strict $count] || $count < 0} {
        error "$who: count must be a non-negative integer, got \"$count\""
    }
    foreach value [list $lmin $lmax $smin $smax] {
        if {![Finite $value]} { error "$who: bound \"$value\" is not a finite number" }
    }
    if {!($lmin > 0) || $lmax < $lmin || $smax < $smin} {
        error "$who: bad bounds L \[$lmin, $lmax\] S \[$smin, $smax\]"
    }

    # midpoints, or the single reference on an axis that has one
    set lmids {}
    foreach a [lrange $lrefs 0 end-1] b [lrange $lrefs 1 end] {
        lappend lmids [expr {sqrt(double($a) * $b)}]
    }
    set smids {}
    foreach a [lrange $srefs 0 end-1] b [lrange $srefs 1 end] {
        lappend smids [expr {($a + $b) / 2.0}]
    }
    set points {}
    if {[llength $lmids] || [llength $smids]} {
        if {![llength $lmids]} { set lmids $lrefs }
        if {![llength $smids]} { set smids $srefs }
        foreach l $lmids {
            foreach s $smids { lappend points [list $l $s] }
        }
    }

    # draw span, inside both the bounds and the reference grid
    set llo [expr {max(double($lmin), [lindex $lrefs 0])}]
    set lhi [expr {min(double($lmax), [lindex $lrefs end])}]
    set slo [expr {max(double($smin), [lindex $srefs 0])}]
    set shi [expr {min(double($smax), [lindex $srefs end])}]
    if {$count > 0 && ($llo > $lhi || $slo > $shi)} {
        error "$who: bounds L \[$lmin, $lmax\] S \[$smin, $smax\] miss the reference grid"
    }

    # random draws, redrawn when one lands on a reference point
    set state [expr {$seed % 18446744073709551616}]
    set tries 1000
    for {set n 0} {$n < $count} {incr n} {
        for {set try 0} {$try < $tries} {incr try} {
            set u [Draw state]
            set v [Draw state]
            set l [expr {exp(log($llo) + $u * (log($lhi) - log($llo)))}]
            set l [expr {min(max($l, $llo), $lhi)}]
            set s [expr {min(max($slo + $v * ($shi - $slo), $slo), $shi)}]
            if {[lsearch -exact -real $lrefs $l] < 0 || [lsearch -exact -real $srefs $s] < 0} {
                break
            }
        }
        if {$try == $tries} {
            error "$who: $tries draws in a row landed on reference points"
        }
        lappend points [list $l $s]
    }
    return $points
}
