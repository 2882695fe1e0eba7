# ---------------------------------------------------------------------------
# refnet.test  reference and proof point selection
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib strandpi refnet.tcl]

proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($e - $a) > 1e-9 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch approx approxMatch

# Curve whose second divided difference at point i is d2(i), built on the
# log or linear axis coordinate
proc integrate {xs d2 {logaxis 1}} {
    set us [lmap x $xs { expr {$logaxis ? log($x) : double($x)} }]
    set ys {0.0 1.0}
    for {set i 1} {$i < [llength $xs] - 1} {incr i} {
        set h0 [expr {[lindex $us $i] - [lindex $us $i-1]}]
        set h1 [expr {[lindex $us $i+1] - [lindex $us $i]}]
        set slope [expr {([lindex $ys $i] - [lindex $ys $i-1]) / $h0}]
        lappend ys [expr {[lindex $ys $i] + $h1 * ($slope + [lindex $d2 $i] * ($h0 + $h1) / 2.0)}]
    }
    return $ys
}

# 17 lengths, a quarter decade apart
set decade [strandpi::refnet::loglengths 1 1e4 17]

# ---------------------------------------------------------------------------
# loglengths
# ---------------------------------------------------------------------------

test loglengths-1 {decade grid with exact ends} -body {
    strandpi::refnet::loglengths 1 1000 4
} -result {1 10.0 100.0 1000}

test loglengths-2 {constant ratio} -body {
    set lengths [strandpi::refnet::loglengths 2 5000 9]
    set ratios {}
    foreach a [lrange $lengths 0 end-1] b [lrange $lengths 1 end] {
        lappend ratios [format %.6f [expr {$b / $a}]]
    }
    list [lindex $lengths 0] [lindex $lengths end] [lsort -unique $ratios]
} -result {2 5000 2.659148}

test loglengths-3 {one point fails} -body {
    strandpi::refnet::loglengths 1 10 1
} -returnCodes error -match glob -result {*at least 2*}

test loglengths-4 {zero minimum fails} -body {
    strandpi::refnet::loglengths 0 10 3
} -returnCodes error -match glob -result {*0 < min < max*}

test loglengths-5 {reversed bounds fail} -body {
    strandpi::refnet::loglengths 10 1 3
} -returnCodes error -match glob -result {*0 < min < max*}

# ---------------------------------------------------------------------------
# pick_axis
# ---------------------------------------------------------------------------

test pick-1 {larger peak first in the axis} -body {
    set y [integrate $decade {0 1 1 1 5 1 1 1 1 1 1 1 3 1 1 1 0}]
    strandpi::refnet::pick_axis $decade [list $y] 3
} -result {1 10.0 1e4}

test pick-2 {larger peak last in the axis} -body {
    set y [integrate $decade {0 1 1 1 3 1 1 1 1 1 1 1 5 1 1 1 0}]
    strandpi::refnet::pick_axis $decade [list $y] 3
} -result {1 1000.0 1e4}

test pick-3 {both peaks in either order} -body {
    set a [integrate $decade {0 1 1 1 5 1 1 1 1 1 1 1 3 1 1 1 0}]
    set b [integrate $decade {0 1 1 1 3 1 1 1 1 1 1 1 5 1 1 1 0}]
    list [strandpi::refnet::pick_axis $decade [list $a] 4] \
         [strandpi::refnet::pick_axis $decade [list $b] 4]
} -result {{1 10.0 1000.0 1e4} {1 10.0 1000.0 1e4}}

# Max over curves: one curve peaking at 5 beats two peaking at 3.5, which
# a sum (7 against 8) would reverse.
test pick-4 {magnitude is the max over curves, in any curve order} -body {
    set a [integrate $decade {0 1 1 1 5 1 1 1 1 1 1 1 1 1 1 1 0}]
    set b [integrate $decade {0 1 1 1 1 1 1 1 1 1 1 1 3.5 1 1 1 0}]
    list [strandpi::refnet::pick_axis $decade [list $a $b $b] 3] \
         [strandpi::refnet::pick_axis $decade [list $b $b $a] 3]
} -result {{1 10.0 1e4} {1 10.0 1e4}}

test pick-5 {single inflection on a grid point} -body {
    set centre [expr {log(100.0)}]
    set y [lmap x $decade { expr {(log($x) - $centre) ** 3} }]
    strandpi::refnet::pick_axis $decade [list $y] 3
} -result {1 100.0 1e4}

test pick-6 {single inflection between grid points takes the nearer} -body {
    set centre [expr {log(100.0) + 0.3 * log(10 ** 0.25)}]
    set y [lmap x $decade { expr {tanh(2.0 * (log($x) - $centre))} }]
    strandpi::refnet::pick_axis $decade [list $y] 3
} -result {1 100.0 1e4}

test pick-7 {straight line keeps the ends only} -body {
    set y [lmap x $decade { expr {3.0 + 2.0 * log($x)} }]
    strandpi::refnet::pick_axis $decade [list $y] 10
} -result {1 1e4}

test pick-8 {ends stay against a peak next to them} -body {
    set fine [strandpi::refnet::loglengths 1 1e4 41]
    set d2 [lrepeat 41 1.0]
    lset d2 1 50.0
    lset d2 39 40.0
    set y [integrate $fine $d2]
    strandpi::refnet::pick_axis $fine [list $y] 10
} -result {1 1e4}

test pick-9 {limit 2 gives the ends} -body {
    set y [integrate $decade {0 1 1 1 5 1 1 1 1 1 1 1 3 1 1 1 0}]
    strandpi::refnet::pick_axis $decade [list $y] 2
} -result {1 1e4}

# Peaks at 10 and at the point after the dip, 1.49, 1.5 and 1.51 apart
foreach {case next result} {
    10 14.9 {1 10 200}
    11 15   {1 10 15 200}
    12 15.1 {1 10 15.1 200}
} {
    test pick-$case "log axis peaks a factor [expr {$next / 10.0}] apart" -body {
        set xs [list 1 3 10 12 $next 50 200]
        strandpi::refnet::pick_axis $xs [list [integrate $xs {0 1 9 1 5 1 0}]] 10
    } -result $result
}

test pick-13 {conflict keeps the larger peak, here the later one} -body {
    set xs {1 3 10 12 14.9 50 200}
    strandpi::refnet::pick_axis $xs [list [integrate $xs {0 1 5 1 9 1 0}]] 10
} -result {1 14.9 200}

foreach {case next result} {
    14 89   {10 60 400}
    15 90   {10 60 90 400}
    16 90.5 {10 60 90.5 400}
} {
    test pick-$case "slew axis peaks a factor [format %.4f [expr {$next / 60.0}]] apart" -body {
        set xs [list 10 30 60 75 $next 200 400]
        strandpi::refnet::pick_axis $xs [list [integrate $xs {0 1 9 1 5 1 0} 0]] 10 -log 0
    } -result $result
}

test pick-17 {sign change beats a larger peak in conflict} -body {
    set xs {1 3 10 12 14 50 200}
    strandpi::refnet::pick_axis $xs [list [integrate $xs {0 -2 0 3 9 3 0}]] 10
} -result {1 3 10 200}

test pick-18 {limit respected, largest peaks kept} -body {
    set d2 {0 1 4 1 6 1 5 1 8 1 7 1 3 1 2 1 0}
    set y [integrate $decade $d2]
    list [strandpi::refnet::pick_axis $decade [list $y] 4] \
         [strandpi::refnet::pick_axis $decade [list $y] 5] \
         [llength [strandpi::refnet::pick_axis $decade [list $y] 20]]
} -result {{1 100.0 316.227766017 1e4} {1 10.0 100.0 316.227766017 1e4} 9}

test pick-19 {ratio option widens the spacing} -body {
    set d2 {0 1 4 1 6 1 5 1 8 1 7 1 3 1 2 1 0}
    set y [integrate $decade $d2]
    strandpi::refnet::pick_axis $decade [list $y] 20 -ratio 5
} -result {1 10.0 100.0 1000.0 1e4}

test pick-20 {non-numeric curve value fails} -body {
    strandpi::refnet::pick_axis {1 2 3} {{1 x 3}} 3
} -returnCodes error -match glob -result {*not a finite number*}

test pick-21 {curve length mismatch fails} -body {
    strandpi::refnet::pick_axis {1 2 3} {{1 2 3} {1 2}} 3
} -returnCodes error -match glob -result {*curve 1 has 2 values*}

test pick-22 {non-numeric axis fails} -body {
    strandpi::refnet::pick_axis {1 2a 3} {{1 2 3}} 3
} -returnCodes error -match glob -result {*not a finite number*}

test pick-23 {axis not increasing fails} -body {
    strandpi::refnet::pick_axis {1 3 2} {{1 2 3}} 3
} -returnCodes error -match glob -result {*strictly increasing*}

test pick-24 {limit below 2 fails} -body {
    strandpi::refnet::pick_axis {1 2 3} {{1 2 3}} 1
} -returnCodes error -match glob -result {*limit*}

test pick-25 {no curves fails} -body {
    strandpi::refnet::pick_axis {1 2 3} {} 3
} -returnCodes error -match glob -result {*no curves*}

test pick-26 {bad option fails} -body {
    strandpi::refnet::pick_axis {1 2 3} {{1 2 3}} 3 -log 2
} -returnCodes error -match glob -result {*-log takes 0 or 1*}

test pick-27 {zero on the axis fails} -body {
    strandpi::refnet::pick_axis {0 2 3} {{1 2 3}} 3 -log 0
} -returnCodes error -match glob -result {*not positive*}

test pick-28 {two axis points give both ends} -body {
    strandpi::refnet::pick_axis {1 10} {{0.0 1.0}} 4
} -result {1 10}

# pick-15's curve in seconds rather than ps, and on an axis in ps rather
# than ns. The floor scales with the values over the squared spacing, so
# the bends stay above it in both.
test pick-29 {picks follow the shape, whatever the units of the values and of a linear axis} -body {
    set xs {10 30 60 75 90 200 400}
    set y [integrate $xs {0 1 9 1 5 1 0} 0]
    list [strandpi::refnet::pick_axis $xs [list [lmap value $y {expr {$value * 1e-12}}]] 10 -log 0] \
        [strandpi::refnet::pick_axis [lmap x $xs {expr {$x * 1000}}] [list $y] 10 -log 0]
} -result {{10 60 90 400} {10000 60000 90000 400000}}

# ---------------------------------------------------------------------------
# unseen
# ---------------------------------------------------------------------------

set lrefs {10 100 1000 5000}
set srefs {20 100 400}

test unseen-1 {midpoints first, then the draws} -body {
    set points [strandpi::refnet::unseen $lrefs $srefs 7 5 1 1e4 0 1000]
    concat [llength $points] {*}[lrange $points 0 1]
} -match approx -result {11 31.6227766017 60.0 31.6227766017 250.0}

test unseen-2 {same seed, same points} -body {
    expr {[strandpi::refnet::unseen $lrefs $srefs 7 20 1 1e4 0 1000]
          eq [strandpi::refnet::unseen $lrefs $srefs 7 20 1 1e4 0 1000]}
} -result 1

test unseen-3 {another seed, other draws, same midpoints} -body {
    set a [strandpi::refnet::unseen $lrefs $srefs 7 20 1 1e4 0 1000]
    set b [strandpi::refnet::unseen $lrefs $srefs 8 20 1 1e4 0 1000]
    list [expr {[lrange $a 0 5] eq [lrange $b 0 5]}] [expr {[lrange $a 6 end] ne [lrange $b 6 end]}]
} -result {1 1}

# First draw for seed 1, pinned so a change of generator shows up. The same
# sums done in Python integers give 70.21313130275186 and 60.75259543069765.
test unseen-4 {generator pinned} -body {
    lindex [strandpi::refnet::unseen {10 1000} {20 100} 1 1 1 1e4 0 1000] end
} -match approx -result {70.2131313028 60.7525954307}

test unseen-5 {no point equals a reference, all inside the span} -body {
    set bad 0
    foreach point [strandpi::refnet::unseen $lrefs $srefs 3 400 1 1e4 0 1000] {
        lassign $point l s
        if {$l in $lrefs && $s in $srefs} { incr bad }
        if {[lsearch -exact -real $lrefs $l] >= 0 && [lsearch -exact -real $srefs $s] >= 0} { incr bad }
        if {$l < 10 || $l > 5000 || $s < 20 || $s > 400} { incr bad }
    }
    set bad
} -result 0

test unseen-6 {draws keep inside narrower bounds} -body {
    set bad 0
    foreach point [lrange [strandpi::refnet::unseen $lrefs $srefs 3 200 50 300 30 60] 6 end] {
        lassign $point l s
        if {$l < 50 || $l > 300 || $s < 30 || $s > 60} { incr bad }
    }
    set bad
} -result 0

test unseen-7 {single slew reference} -body {
    set points [strandpi::refnet::unseen {10 100 1000} {50} 5 3 1 1e4 0 1000]
    list [llength $points] [lsort -unique -real [lmap p $points { expr {double([lindex $p 1])} }]]
} -result {5 50.0}

test unseen-8 {every draw on a reference fails} -body {
    strandpi::refnet::unseen {10 100} {50} 5 1 10 10 0 1000
} -returnCodes error -match glob -result {*landed on reference points*}

test unseen-9 {bounds off the grid fail} -body {
    strandpi::refnet::unseen $lrefs $srefs 5 1 6000 9000 0 1000
} -returnCodes error -match glob -result {*miss the reference grid*}

test unseen-10 {garbled reference fails} -body {
    strandpi::refnet::unseen {10 1oo} $srefs 5 1 1 1e4 0 1000
} -returnCodes error -match glob -result {*not a finite number*}

test unseen-11 {garbled seed fails} -body {
    strandpi::refnet::unseen $lrefs $srefs seven 1 1 1e4 0 1000
} -returnCodes error -match glob -result {*seed*}

# ---------------------------------------------------------------------------
# Pi window and gap filling
# ---------------------------------------------------------------------------

set windowLengths {10 20 40 80 160 320 640}

test window-1 {the longest passing run wins, bracketed by the failing lengths} -body {
    set figures [dict create 10 1.2 20 0.5 40 0.9 80 1.01 160 0.3 320 0.99 640 0.8]
    strandpi::refnet::pi_window $windowLengths $figures
} -result {low 160 reach 640 last_fail 80 first_fail {}}

test window-2 {the same runs in the other order} -body {
    set figures [dict create 10 0.3 20 0.99 40 0.8 80 1.01 160 0.5 320 0.9 640 1.2]
    strandpi::refnet::pi_window $windowLengths $figures
} -result {low 10 reach 40 last_fail {} first_fail 80}

test window-3 {a figure just past 1 ends a run, exactly 1 does not} -body {
    set figures [dict create 10 1.0 20 1.0 40 1.0001 80 0.2 160 1.5 320 1.5 640 1.5]
    strandpi::refnet::pi_window $windowLengths $figures
} -result {low 10 reach 20 last_fail {} first_fail 40}

test window-4 {no passing length gives an empty window} -body {
    set figures [dict create 10 2 20 2 40 2 80 2 160 2 320 2 640 2]
    strandpi::refnet::pi_window $windowLengths $figures
} -result {low {} reach {} last_fail {} first_fail {}}

test ends-1 {one length inside each end of the range, at the fastest slew and every slew midpoint} -body {
    lmap point [strandpi::refnet::range_ends {20 400 100 900 1600 2500} {0.1 0.3 0.5} 225 2000] {
        lmap value $point {format %.4g $value}
    }
} -result {{300 0.1} {300 0.2} {300 0.4} {1789 0.1} {1789 0.2} {1789 0.4}}

test ends-2 {the known lengths in either order give the same points} -body {
    string equal [strandpi::refnet::range_ends {2500 1600 900 100 400 20} {0.1 0.3 0.5} 225 2000] \
        [strandpi::refnet::range_ends {20 400 100 900 1600 2500} {0.1 0.3 0.5} 225 2000]
} -result 1

test ends-3 {an empty range fails, and a garbled end fails} -body {
    list [catch {strandpi::refnet::range_ends {20 400} {0.1 0.3} 500 500} a] $a \
        [catch {strandpi::refnet::range_ends {20 400} {0.1 0.3} x 900} c] $c
} -result {1 {strandpi::refnet::range_ends: empty range 500 to 500} 1 {strandpi::refnet::range_ends: range end "x" is not a positive number}}

test ends-4 {with no known length inside, the points sit inside each end of the range's log middle} -body {
    lmap point [strandpi::refnet::range_ends {20 400} {0.1 0.3} 400 900] {
        lmap value $point {format %.4g $value}
    }
} -result {{489.9 0.1} {489.9 0.2} {734.8 0.1} {734.8 0.2}}

# No known length inside, so the log middle is sqrt(0.5 x 2) = 1 um
test ends-5 {range ends below 1 um are taken, a zero end fails} -body {
    list [lmap point [strandpi::refnet::range_ends {} {0.1 0.3} 0.5 2] {
            lmap value $point {format %.4g $value}
        }] \
        [catch {strandpi::refnet::range_ends {} {0.1 0.3} 0 2} message] $message
} -result {{{0.7071 0.1} {0.7071 0.2} {1.414 0.1} {1.414 0.2}} 1 {strandpi::refnet::range_ends: range end "0" is not a positive number}}

test fill-1 {the widest gap takes the point nearest its middle} -body {
    strandpi::refnet::fill_axis {1 2 4 8 16 32 64} {1 4 64} 4
} -result {1 4 16 64}

test fill-2 {a point just inside the ratio is refused, one at it is taken} -body {
    list [strandpi::refnet::fill_axis {1 1.49 2.2} {1 2.2} 3] [strandpi::refnet::fill_axis {1 1.5 2.25} {1 2.25} 3]
} -result {{1 2.2} {1 1.5 2.25}}

test fill-3 {the limit is kept} -body {
    strandpi::refnet::fill_axis {1 2 4 8 16 32 64} {1 64} 3
} -result {1 8 64}

# ---------------------------------------------------------------------------
# Short end and lower halves
# ---------------------------------------------------------------------------

set gridLengths {20 477.056701087 763.220455081 1221.04031182 1953.48464939 3125.28770627 5000}
set gridSlews {0.0186 0.174 0.6408 2.5074}

test short-1 {three lengths split the lower half of the first interval, at the fastest slew and the midpoints} -body {
    set points [strandpi::refnet::short_end $gridLengths $gridSlews 3]
    set lengths [lsort -real -unique [lmap point $points {lindex $point 0}]]
    set slews [lsort -real -unique [lmap point $points {lindex $point 1}]]
    set half [expr {sqrt(20 * 477.056701087)}]
    list [llength $points] [lmap length $lengths {format %.4f $length}] $slews \
        [format %.4f [expr {log([lindex $lengths 0] / 20.0) / log($half / 20.0)}]] \
        [format %.4f [expr {log($half / [lindex $lengths end]) / log($half / 20.0)}]]
} -result {12 {29.7319 44.1993 65.7064} {0.0186 0.0963 0.4074 1.5741} 0.2500 0.2500}

test short-2 {one reference length gives none, a bad count or reference fails} -body {
    list [strandpi::refnet::short_end {20} $gridSlews 3] \
        [catch {strandpi::refnet::short_end $gridLengths $gridSlews 0} message] $message \
        [catch {strandpi::refnet::short_end {20 4x7} $gridSlews 2} message] $message
} -result {{} 1 {strandpi::refnet::short_end: count must be a positive integer, got "0"} 1 {strandpi::refnet::short_end: reference length value "4x7" is not a finite number}}

test short-3 {a single reference slew is the only slew} -body {
    lindex [strandpi::refnet::short_end {10 1000} {0.05} 1] 0
} -match approx -result {31.6227766017 0.05}

test lower-1 {the middle of the lower half of every interval after the first, at the slew midpoints} -body {
    set points [strandpi::refnet::lower_halves $gridLengths $gridSlews]
    set lengths [lsort -real -unique [lmap point $points {lindex $point 0}]]
    list [llength $points] [lmap length $lengths {format %.2f $length}] \
        [lsort -real -unique [lmap point $points {lindex $point 1}]]
} -result {15 {536.53 858.36 1373.25 2197.00 3514.88} {0.0963 0.4074 1.5741}}

test lower-2 {two reference lengths leave no interval after the first} -body {
    strandpi::refnet::lower_halves {20 5000} $gridSlews
} -result {}

test check-1 {a reference point at six digits fails, one just off it passes} -body {
    list [catch {strandpi::refnet::check_unseen {{97.7 0.1} {477.0567 0.174}} $gridLengths $gridSlews} message] $message \
        [llength [strandpi::refnet::check_unseen {{97.7 0.1} {477.06 0.174} {477.0567 0.1741}} $gridLengths $gridSlews]]
} -result {1 {strandpi::refnet::check_unseen: point 477.057 0.174 is a reference point} 3}

test check-2 {a point twice fails, whichever comes first; a garbled point fails} -body {
    list [catch {strandpi::refnet::check_unseen {{97.7 0.1} {50 0.2} {97.70001 0.1}} $gridLengths $gridSlews} one] $one \
        [catch {strandpi::refnet::check_unseen {{97.70001 0.1} {50 0.2} {97.7 0.1}} $gridLengths $gridSlews} two] $two \
        [catch {strandpi::refnet::check_unseen {{97.7 0.1} {50}} $gridLengths $gridSlews} three] $three
} -result {1 {strandpi::refnet::check_unseen: point 97.7 0.1 appears twice} 1 {strandpi::refnet::check_unseen: point 97.7 0.1 appears twice} 1 {strandpi::refnet::check_unseen: point "50" is not {L S}}}

test frozen-1 {the frozen proof points of every net are those the generator makes from its frozen grid} -body {
    set grid [strandpi::refnet::read_grid [file join [file dirname [info script]] .. nets ci_grid.tcl]]
    set counts {}
    dict for {net corners} $grid {
        set entry [strandpi::refnet::grid_entry [file join [file dirname [info script]] .. nets ci_grid.tcl] \
            $net typ_1p2V_3p3V_25C]
        set lengths [dict get $entry lengths]
        set slews [dict get $entry slews]
        set made [concat [strandpi::refnet::unseen $lengths $slews [dict get $entry seed] 6 20 5000 \
            [lindex $slews 0] [lindex $slews end]] \
            [strandpi::refnet::short_end $lengths $slews 3] [strandpi::refnet::lower_halves $lengths $slews]]
        if {[dict get $entry path_low] ne ""} {
            set known [concat $lengths [lmap point $made {lindex $point 0}]]
            set made [strandpi::refnet::merge_points $made [strandpi::refnet::range_ends $known $slews \
                [dict get $entry path_low] [expr {min([dict get $entry path_high], [dict get $entry reach])}]]]
        }
        set kept [strandpi::refnet::kept_points [file join [file dirname [info script]] .. nets ci_kept.tcl] \
            $net typ_1p2V_3p3V_25C]
        set made [strandpi::refnet::merge_points $made [strandpi::refnet::off_references $kept $lengths $slews]]
        set same [expr {[llength $made] == [llength [dict get $entry unseen]]}]
        foreach point $made frozen [dict get $entry unseen] {
            if {[lmap value $point {format %.6g $value}] ne [lmap value $frozen {format %.6g $value}]} {
                set same 0
            }
        }
        lappend counts $net [llength [dict get $entry unseen]] $same
    }
    set counts
} -result {out4ma_c2p 83 1 in_p2c 75 1 inout16ma_c2p 75 1 inout16ma_c2p_en 75 1 out30ma_c2p 84 1 inout16ma_p2c 75 1}

# ---------------------------------------------------------------------------
# Interpolant: ratio or difference
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. lib strandpi interp.tcl]

# 3 x 3 grid whose corners all differ; trend T, ngspice S
proc corrected {trendShift} {
    set lengths {100 300 900}
    set slews {0.1 0.5 1.0}
    set trend {}
    set sim {}
    foreach length $lengths i {0 1 2} {
        foreach slew $slews j {0 1 2} {
            set t [expr {10.0 + 7.0 * $i + 3.0 * $j * $j + $trendShift}]
            dict set trend [list $length $slew] q $t
            dict set sim [list $length $slew] q [expr {$t * 1.1 + $i + 2.0 * $j}]
        }
    }
    return [list $lengths $slews $trend $sim]
}

test interpolant-1 {a positive trend takes the ratio, and the grid points come back exactly} -body {
    lassign [corrected 0.0] lengths slews trend sim
    set tables [strandpi::refnet::interpolant q $lengths $slews $trend $sim]
    list [dict get $tables q mode] \
        [expr {abs([strandpi::refnet::predict $tables q [dict get $trend {300 0.5} q] 300 0.5] \
            - [dict get $sim {300 0.5} q]) < 1e-9}]
} -result {ratio 1}

test interpolant-2 {one trend at or below zero takes the difference, and the grid points come back} -body {
    lassign [corrected -10.0] lengths slews trend sim
    set tables [strandpi::refnet::interpolant q $lengths $slews $trend $sim]
    list [dict get $tables q mode] \
        [expr {abs([strandpi::refnet::predict $tables q [dict get $trend {100 0.1} q] 100 0.1] \
            - [dict get $sim {100 0.1} q]) < 1e-9}]
} -result {difference 1}

test interpolant-3 {off the grid in both axes and in the last interval, the difference is added} -body {
    lassign [corrected -10.0] lengths slews trend sim
    set tables [strandpi::refnet::interpolant q $lengths $slews $trend $sim]
    set correction [strandpi::interp::at [dict get $tables q table] 600 0.75]
    list [expr {[strandpi::refnet::predict $tables q 5.0 600 0.75] - $correction}]
} -match approx -result {5.0}

test interpolant-4 {off the grid with a ratio, the trend is scaled} -body {
    lassign [corrected 0.0] lengths slews trend sim
    set tables [strandpi::refnet::interpolant q $lengths $slews $trend $sim]
    set correction [strandpi::interp::at [dict get $tables q table] 600 0.75]
    list [expr {[strandpi::refnet::predict $tables q 5.0 600 0.75] / $correction}]
} -match approx -result {5.0}

# A p2c delay through zero: ngspice +9.04 ps at 0.6 ns and -129.47 ps at
# 1.2 ns, -57.05 ps at 0.9 ns, with the trend 4 ps low everywhere. The ratio
# (1.794 and 0.970) would give -84.4 ps at 0.9 ns; the difference gives it back.
test interpolant-5 {a delay through zero is interpolated by difference} -body {
    set lengths {100 300}
    set slews {0.6 1.2}
    set trend {}
    set sim {}
    foreach length $lengths {
        foreach slew $slews value {9.04 -129.47} {
            dict set sim [list $length $slew] q $value
            dict set trend [list $length $slew] q [expr {$value - 4.0}]
        }
    }
    set tables [strandpi::refnet::interpolant q $lengths $slews $trend $sim]
    list [dict get $tables q mode] [format %.2f [strandpi::refnet::predict $tables q -61.05 300 0.9]]
} -result {difference -57.05}

# ---------------------------------------------------------------------------
# Wide reference intervals
# ---------------------------------------------------------------------------

test split-1 {an interval just past the factor is split at the point nearest its log middle} -body {
    set xs {20 40 63 100 160 201 400}
    list [strandpi::refnet::split_gaps $xs {20 201} 10] [strandpi::refnet::split_gaps $xs {20 200 400} 10]
} -result {{20 63 201} {20 200 400}}

test split-2 {the widest interval goes first, and splitting repeats until none is wider} -body {
    strandpi::refnet::split_gaps {1 2 3 5 8 13 21 34 55 89 144 233 377 610 987} {1 987} 4
} -result {1 2 5 13 34 89 233 610 987}

test split-3 {an interval with no point that keeps both neighbours 1.5 apart stays as it is} -body {
    strandpi::refnet::split_gaps {1 1.2 11 11.5} {1 11.5} 10
} -result {1 11.5}

test split-4 {the shipped grids: out30ma_c2p gains a length between 20 and 477 um} -body {
    set dense [strandpi::refnet::loglengths 20 5000 48]
    strandpi::refnet::split_gaps $dense {20 477.056701087 763.220455081 1221.04031182 1953.48464939 3125.28770627 5000} 10
} -result {20 92.1064402804 477.056701087 763.220455081 1221.04031182 1953.48464939 3125.28770627 5000}

test zero-1 {delays through zero, in either order, and a zero itself count as crossing} -body {
    list [strandpi::refnet::crosses_zero {61.0 -810.5}] [strandpi::refnet::crosses_zero {-810.5 61.0}] \
        [strandpi::refnet::crosses_zero {0.0 40.0}] [strandpi::refnet::crosses_zero {0.01 40.0}] \
        [strandpi::refnet::crosses_zero {-0.01 -40.0}]
} -result {1 1 1 0 0}

test zero-2 {no delays, or a garbled one, fail} -body {
    list [catch {strandpi::refnet::crosses_zero {}} a] $a [catch {strandpi::refnet::crosses_zero {1.0 x}} b] $b
} -result {1 {strandpi::refnet::crosses_zero: no delays} 1 {strandpi::refnet::crosses_zero: delay "x" is not a finite number}}

# ---------------------------------------------------------------------------
# Band of slews around a path's zero crossing
# ---------------------------------------------------------------------------

set sixSlews {0.1 0.2 0.4 0.8 1.6 3.2}

# Outcome of zero_band on the six slews with a 10 % bound
proc band_of {delays figures} {
    list [catch {strandpi::refnet::zero_band $::sixSlews $delays $figures 10} result] $result
}

test band-1 {no miss and no sign change give no band, and a figure at exactly 10 % is no miss} -body {
    list [band_of {10 20 30 40 50 60} {1 2 3 4 5 6}] [band_of {10 20 30 40 50 60} {1 10 3 4 5 6}]
} -result {{0 {}} {0 {}}}

test band-2 {a sign change between two passing slews gives that interval} -body {
    band_of {-20 -5 10 30 50 60} {1 2 3 4 5 6}
} -result {0 {0.2 0.4}}

test band-3 {misses around a sign change widen the band to the passing slews on either side} -body {
    band_of {-30 -20 -1 2 30 60} {2 3 40 30 1 1}
} -result {0 {0.2 1.6}}

test band-4 {a miss at the last slew carries the band to the end of the index} -body {
    band_of {-30 -20 -10 -2 3 60} {2 3 4 5 40 12}
} -result {0 {0.8 3.2}}

test band-5 {a miss just past 10 % where the delay keeps its sign fails, with the run's greatest miss in either order} -body {
    list [band_of {10 20 30 40 50 60} {1 2 10.01 4 5 6}] \
        [band_of {-10 5 20 30 40 50} {1 1 1 12 11 1}] [band_of {-10 5 20 30 40 50} {1 1 1 11 12 1}]
} -result {{1 {misses 10.01% of its delay between 0.2 and 0.8 ns, where the delay keeps its sign}} {1 {misses 12% of its delay between 0.4 and 3.2 ns, where the delay keeps its sign}} {1 {misses 12% of its delay between 0.4 and 3.2 ns, where the delay keeps its sign}}}

test band-6 {two sign changes apart give the hull of both intervals} -body {
    band_of {30 10 -5 -20 5 20} {1 1 1 1 1 1}
} -result {0 {0.2 1.6}}

test band-worst-1 {the largest scanned miss in ps inside the band, in both orders} -body {
    set slews {0.1 0.2 0.3 0.4}
    list [strandpi::refnet::band_worst $slews {{50 2} {20 30} {-10 70} {-40 1}} {0.2 0.4}] \
        [strandpi::refnet::band_worst $slews {{50 2} {20 70} {-10 30} {-40 1}} {0.2 0.4}] \
        [strandpi::refnet::band_worst $slews {{50 90} {20 30} {-10 70} {-40 1}} {0.2 0.3}]
} -result {{pct 70 ps 7.0 slew 0.3} {pct 70 ps 14.0 slew 0.2} {pct 70 ps 7.0 slew 0.3}}

test band-worst-2 {a band with no scanned slew, a short list or a garbled value fails} -body {
    lmap call {
        {strandpi::refnet::band_worst {0.1 0.2} {{5 1} {4 1}} {0.12 0.18}}
        {strandpi::refnet::band_worst {0.1 0.2} {{5 1}} {0.1 0.2}}
        {strandpi::refnet::band_worst {0.1 0.2} {{5 1} {4 x}} {0.1 0.2}}
    } {
        list [catch $call result] $result
    }
} -result {{1 {strandpi::refnet::band_worst: no scanned slew inside the band 0.12 0.18}} {1 {strandpi::refnet::band_worst: 1 delay and error pairs for 2 slews}} {1 {strandpi::refnet::band_worst: "x" is not a finite number}}}

test band-7 {lists of another length, a garbled value or slews out of order fail} -body {
    list [band_of {10 20 30 40 50} {1 2 3 4 5 6}] [band_of {10 20 30 40 50 60} {1 2 3 4 5}] \
        [band_of {10 20 3O 40 50 60} {1 2 3 4 5 6}] [band_of {10 20 30 40 50 60} {1 2 3 4 5 Inf}] \
        [list [catch {strandpi::refnet::zero_band {0.1 0.4 0.2} {1 2 3} {1 2 3} 10} result] $result] \
        [list [catch {strandpi::refnet::zero_band {0.1 0.2} {1 2} {1 2} ten} result] $result]
} -result {{1 {strandpi::refnet::zero_band: 5 delays and 6 figures for 6 slews}} {1 {strandpi::refnet::zero_band: 6 delays and 5 figures for 6 slews}} {1 {strandpi::refnet::zero_band: "3O" is not a finite number}} {1 {strandpi::refnet::zero_band: "Inf" is not a finite number}} {1 {strandpi::refnet::zero_band: slew not strictly increasing at 0.2}} {1 {strandpi::refnet::zero_band: "ten" is not a finite number}}}

# ---------------------------------------------------------------------------
# Trend views and the frozen grid
# ---------------------------------------------------------------------------

foreach stage {kit reduce spef sta} {
    source [file join [file dirname [file normalize [info script]]] .. lib strandpi $stage.tcl]
}
set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-refnet-[pid]]
file delete -force $scratch
file mkdir $scratch

set chainNet [dict create net chain driver {instance drv cell sg13g2_buf_4 input A output X} \
    sinks {{instance ff cell sg13g2_dfrbp_1 pin D}} pad {} lengths {10 1000}]

# SECTIONS equal RC sections, 100 ohm and 10 fF in all, from drv/X to ff/D
proc chain {length sections} {
    set order w0
    set parent {}
    set cap {w0 0.0}
    for {set k 1} {$k <= $sections} {incr k} {
        lappend order w$k
        dict set parent w$k [list w[expr {$k - 1}] [expr {100.0 / $sections}]]
        dict set cap w$k [expr {10.0 / $sections}]
    }
    dict create net chain corner typ_1p2V_3p3V_25C length $length root w0 order $order \
        parent $parent cap $cap driver [dict get $::chainNet driver] \
        sinks [list [dict create name ff_D node w$sections instance ff pin D cell sg13g2_dfrbp_1 pin_cap_ff 1.7]]
}

# OpenSTA stand-in: 10 ps and 20 ps at every pin of every stage
proc fixed_timing {stages spef corner slews args} {
    set result {}
    foreach stage $stages {
        set id [dict get $stage id]
        foreach slew $slews {
            foreach edge {rise fall} {
                foreach pin {drv/X ff/D} {
                    dict set result $id $slew $edge ${id}_$pin {arrival 10.0 slew 20.0}
                }
            }
        }
    }
    return $result
}

# The fine tree has 5 sections and the coarse one 2, so the resistor count
# of the written D_NET tells them apart.
test trend-1 {outside the pi's window the coarse ladder is written and timed} -setup {
    rename strandpi::refnet::tree strandpi::refnet::tree_kept
    proc strandpi::refnet::tree {ctxVar length {coarse 0}} {
        chain $length [expr {$coarse ? 2 : 5}]
    }
    rename strandpi::sta::run strandpi::sta::run_kept
    interp alias {} strandpi::sta::run {} fixed_timing
    set rootKept $strandpi::refnet::root
    set strandpi::refnet::root $scratch
} -body {
    set ctx [dict create net $chainNet corner typ_1p2V_3p3V_25C]
    set trend [strandpi::refnet::trend ctx {{100 0.1}} {200 1000} coarse]
    set channel [open [file join $scratch build sta chain_typ_1p2V_3p3V_25C_coarse views.spef]]
    set text [read $channel]
    close $channel
    list [dict get $trend views] [regexp -all -line {^\d+ s1_\S+ s1_\S+ \S+$} $text] \
        [dict get $trend values {100 0.1} delay_ff_d_rise]
} -cleanup {
    set strandpi::refnet::root $rootKept
    interp alias {} strandpi::sta::run {}
    rename strandpi::sta::run_kept strandpi::sta::run
    rename strandpi::refnet::tree {}
    rename strandpi::refnet::tree_kept strandpi::refnet::tree
} -result {{100 ladder} 2 10.0}

# The first draw of seed 1 lies 0.509407 of the way along the slew span
# (unseen-4 puts it at 60.7526 between 20 and 100), so over the index 0.1
# to 0.9 ns it is 0.1 + 0.8 x 0.509407 = 0.507526 ns. Its length is that of
# unseen-4, because the span is again 10 to 1000 um. 13 points in all: one
# midpoint, six draws, three short-end lengths at 0.1 and 0.5 ns.
test freeze-1 {the frozen draws span the whole slew index} -setup {
    foreach name {context pick_grid scan_pi scan_paths} {
        rename strandpi::refnet::$name strandpi::refnet::${name}_kept
    }
    proc strandpi::refnet::context {netFile corner args} {
        dict create net $::chainNet corner $corner slew_index {0.1 0.5 0.9}
    }
    proc strandpi::refnet::pick_grid {ctxVar} {
        list {10 1000} {0.1 0.9}
    }
    proc strandpi::refnet::scan_pi {ctxVar} {
        dict create lengths {10 1000} figures {10 0.5 1000 0.5} low 10 reach 1000 last_fail {} first_fail {}
    }
    proc strandpi::refnet::scan_paths {ctxVar scan} {
        dict create lengths {10 1000} figures {10 20.0 1000 20.0} bands {10 {} 1000 {}} from_pad 0 \
            path_low {} path_high {} path_below {} path_above {}
    }
} -body {
    set file [file join $scratch ci_grid.tcl]
    strandpi::refnet::freeze $file chain.tcl typ_1p2V_3p3V_25C "freeze chain"
    set unseen [dict get [strandpi::refnet::grid_entry $file chain typ_1p2V_3p3V_25C] unseen]
    list [llength $unseen] [lindex $unseen 0] [lindex $unseen 1]
} -cleanup {
    foreach name {context pick_grid scan_pi scan_paths} {
        rename strandpi::refnet::$name {}
        rename strandpi::refnet::${name}_kept strandpi::refnet::$name
    }
} -match glob -output "grid chain.tcl typ_1p2V_3p3V_25C: lengths 10 1000 slews 0.1 0.9\n*" \
    -result {13 {100 0.5} {70.2131 0.507526}}

test widen-1 {the interval widest in S takes the index point nearest its middle, in either order of widths} -body {
    list [strandpi::refnet::widen_linear {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.0186 0.0966 0.6408 2.5074}] \
        [strandpi::refnet::widen_linear {0.1 0.5 1.0 1.2 3.0} {0.1 1.0 3.0}] \
        [strandpi::refnet::widen_linear {0.1 0.2 1.0 2.6 3.0} {0.1 1.0 3.0}] \
        [strandpi::refnet::widen_linear {0.1 1.0 3.0} {0.1 1.0 3.0}] \
        [strandpi::refnet::widen_linear {0.1 1.0 2.5 3.0} {0.1 2.5 3.0}]
} -result {{0.0186 0.0966 0.6408 1.263 2.5074} {0.1 1.0 1.2 3.0} {0.1 1.0 2.6 3.0} {0.1 1.0 3.0} {0.1 1.0 2.5 3.0}}

test kept-1 {kept points of one net and corner; a garbled line or a missing file fails} -body {
    set file [file join [file dirname [info script]] .. build kept_test.tcl]
    set channel [open $file w]
    puts $channel "# kept\nnet_a typ 100 0.5 {why}\nnet_b typ 200 0.6 {why}\n\nnet_a slow 300 0.7 {why}\nnet_a typ 400 0.8 {why}"
    close $channel
    set bad [file join [file dirname [info script]] .. build kept_bad.tcl]
    set channel [open $bad w]
    puts $channel "net_a typ 100 fast {why}"
    close $channel
    list [strandpi::refnet::kept_points $file net_a typ] [strandpi::refnet::kept_points $file net_c typ] \
        [catch {strandpi::refnet::kept_points $bad net_a typ} message] [string match "*kept_bad.tcl:1: not net*" $message] \
        [catch {strandpi::refnet::kept_points [file join [file dirname [info script]] none.tcl] net_a typ}]
} -cleanup {
    file delete $file $bad
} -result {{{100 0.5} {400 0.8}} {} 1 1 1}

test kept-2 {a kept point on a reference point is dropped, one beside it kept} -body {
    strandpi::refnet::off_references {{1221.04031182 1.263} {1544.44 1.5741}} {20 1221.04031182 1953.48464939} {0.0186 1.263 2.5074}
} -result {{1544.44 1.5741}}

test merge-1 {a range end on a point already drawn is kept once, in either order} -body {
    list [strandpi::refnet::merge_points {{1373.25124778 0.0576} {42.92 0.3687}} {{1373.25 0.0576} {1500 0.0186}}] \
        [strandpi::refnet::merge_points {{1500 0.0186}} {{1373.25 0.0576} {1500.0000001 0.0186} {1373.25124778 0.0576}}]
} -result {{{1373.25124778 0.0576} {42.92 0.3687} {1500 0.0186}} {{1500 0.0186} {1373.25 0.0576}}}

test freeze-2 {a pad-driven net writes its band at every scanned length and reads it back} -setup {
    foreach name {context pick_grid scan_pi scan_paths} {
        rename strandpi::refnet::$name strandpi::refnet::${name}_kept
    }
    proc strandpi::refnet::context {netFile corner args} {
        dict create net $::chainNet corner $corner slew_index {0.1 0.5 0.9}
    }
    proc strandpi::refnet::pick_grid {ctxVar} {
        list {10 1000} {0.1 0.9}
    }
    proc strandpi::refnet::scan_pi {ctxVar} {
        dict create lengths {10 1000} figures {10 0.5 1000 0.5} low 10 reach 1000 last_fail {} first_fail {}
    }
    proc strandpi::refnet::scan_paths {ctxVar scan} {
        dict create lengths {10 1000} from_pad 1 bands {10 {path_ff_d_rise {0.1 0.5}} 1000 {}} \
            figures {10 {wire 0.5 band {path_ff_d_rise {0.1 0.5}} away {}
                         inside {pct 40.0 ps 4.0 slew 0.5 quantity path_ff_d_rise}}
                     1000 {wire 0.25 band {} away {} inside {}}} \
            path_low 10 path_high 1000 path_below {} path_above {}
    }
} -body {
    set file [file join $scratch ci_grid_band.tcl]
    strandpi::refnet::freeze $file chain.tcl typ_1p2V_3p3V_25C "freeze chain"
    dict merge {} [dict get [strandpi::refnet::grid_entry $file chain typ_1p2V_3p3V_25C] band]
} -cleanup {
    foreach name {context pick_grid scan_pi scan_paths} {
        rename strandpi::refnet::$name {}
        rename strandpi::refnet::${name}_kept strandpi::refnet::$name
    }
} -match glob -output "*path figure at     10.0 um: wire stage 0.500, band path_ff_d_rise 0.1 to 0.5 ns, worst inside 40.0% (4.00 ps, path_ff_d_rise, 0.5 ns)\npath figure at   1000.0 um: wire stage 0.250, band none\nband worst in the written range: 40.0% (4.00 ps), path_ff_d_rise at 10.0 um and 0.5 ns\n" \
    -result {10 {path_ff_d_rise {0.1 0.5}} 1000 {}}

file delete -force $scratch

cleanupTests
