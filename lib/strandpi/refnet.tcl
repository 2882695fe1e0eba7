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

proc strandpi::refnet::SlewMidpoints {srefs} {
    if {[llength $srefs] == 1} {
        return $srefs
    }
    return [lmap a [lrange $srefs 0 end-1] b [lrange $srefs 1 end] {expr {($a + $b) / 2.0}}]
}

# The lower half of the first reference interval, where the sink pins
# outweigh the wire. COUNT lengths split it evenly in log L, each at the
# fastest reference slew and at every slew midpoint.
proc strandpi::refnet::short_end {lrefs srefs count} {
    set who strandpi::refnet::short_end
    CheckAxis $who "reference length" $lrefs 1
    CheckAxis $who "reference slew" $srefs
    if {![string is integer -strict $count] || $count < 1} {
        error "$who: count must be a positive integer, got \"$count\""
    }
    if {[llength $lrefs] < 2} {
        return {}
    }
    lassign $lrefs first next
    set half [expr {0.5 * log(double($next) / $first)}]
    set slews [lsort -real -unique [list [lindex $srefs 0] {*}[SlewMidpoints $srefs]]]
    set points {}
    for {set k 1} {$k <= $count} {incr k} {
        set length [expr {$first * exp($half * $k / ($count + 1))}]
        foreach slew $slews {
            lappend points [list $length $slew]
        }
    }
    return $points
}

# The middle of the lower half, in log L, of every reference interval after
# the first, at every slew midpoint
proc strandpi::refnet::lower_halves {lrefs srefs} {
    set who strandpi::refnet::lower_halves
    CheckAxis $who "reference length" $lrefs 1
    CheckAxis $who "reference slew" $srefs
    set points {}
    foreach a [lrange $lrefs 1 end-1] b [lrange $lrefs 2 end] {
        set length [expr {$a * pow(double($b) / $a, 0.25)}]
        foreach slew [SlewMidpoints $srefs] {
            lappend points [list $length $slew]
        }
    }
    return $points
}

# Proof points must be distinct and none may be a reference point. The
# grid file keeps six digits, so the check runs at that precision.
# POINTS with each of MORE that is not among them yet; a range end that
# falls on a midpoint already drawn is that midpoint
proc strandpi::refnet::merge_points {points more} {
    set seen {}
    foreach point $points {
        dict set seen [lmap value $point {format %.6g $value}] 1
    }
    foreach point $more {
        set key [lmap value $point {format %.6g $value}]
        if {![dict exists $seen $key]} {
            lappend points $point
            dict set seen $key 1
        }
    }
    return $points
}

# Points of NET at CORNER in the kept list FILE: lines of net, corner, L, S
# and the reason, # for comments
proc strandpi::refnet::kept_points {file net corner} {
    set who strandpi::refnet::kept_points
    if {![file readable $file]} {
        error "$who: $file not readable"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[catch {llength $line} count] || $count != 5
                || ![Finite [lindex $line 2]] || ![Finite [lindex $line 3]]
                || !([lindex $line 2] > 0) || !([lindex $line 3] > 0)} {
            error "$who: $file:$number: not net, corner, L, S and a reason: $line"
        }
        lassign $line name where length slew
        if {$name eq $net && $where eq $corner} {
            lappend points [list $length $slew]
        }
    }
    return $points
}

# POINTS less those on a reference point, which the interpolant meets exactly
proc strandpi::refnet::off_references {points lrefs srefs} {
    set references {}
    foreach point [cross $lrefs $srefs] {
        dict set references [lmap value $point {format %.6g $value}] 1
    }
    set kept {}
    foreach point $points {
        if {![dict exists $references [lmap value $point {format %.6g $value}]]} {
            lappend kept $point
        }
    }
    return $kept
}

proc strandpi::refnet::check_unseen {points lrefs srefs} {
    set who strandpi::refnet::check_unseen
    set references {}
    foreach point [cross $lrefs $srefs] {
        dict set references [lmap value $point {format %.6g $value}] 1
    }
    set seen {}
    foreach point $points {
        if {[llength $point] != 2 || ![Finite [lindex $point 0]] || ![Finite [lindex $point 1]]} {
            error "$who: point \"$point\" is not {L S}"
        }
        set key [lmap value $point {format %.6g $value}]
        if {[dict exists $references $key]} {
            error "$who: point $key is a reference point"
        }
        if {[dict exists $seen $key]} {
            error "$who: point $key appears twice"
        }
        dict set seen $key 1
    }
    return $points
}

# ---------------------------------------------------------------------------
# Net context
# ---------------------------------------------------------------------------

namespace eval strandpi::refnet {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable dense_count 48

    # the specification's bound on stage_path_pct and pad_path_pct, percent
    variable path_bound 10
}

# Header and netlist come from sign-off when it runs the bench, so every deck
# simulates the circuit that sign-off supplies; otherwise the project's own.
proc strandpi::refnet::includes {pad corner header netlist} {
    variable root
    if {$header eq "" && [info exists ::env(SIGNOFF_HEADER)]} {
        set header $::env(SIGNOFF_HEADER)
    }
    if {$header eq ""} {
        set header [file join $root build headers $corner.sp]
        strandpi::deck::header $corner $header
    }
    if {$netlist eq "" && [info exists ::env(SIGNOFF_NETLIST)]} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    if {$netlist eq ""} {
        set netlist [file join $root build netlists $corner $pad.sp]
        if {![file exists $netlist]} {
            strandpi::netlist::write $pad $corner $netlist
        }
    }
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "$file: not readable"
        }
    }
    return [list [file normalize $header] [file normalize $netlist]]
}

proc strandpi::refnet::context {netFile corner args} {
    set options [dict merge [dict create -header "" -netlist ""] $args]
    set net [strandpi::ladder::read_net $netFile]
    set pad [dict get $net pad cell]

    lassign [includes $pad $corner [dict get $options -header] [dict get $options -netlist]] header netlist
    set pins [lsort -unique [lmap sink [dict get $net sinks] {list [dict get $sink cell] [dict get $sink pin]}]]
    set pinCaps [strandpi::pincap::measure $pins $corner [file normalize $header] [file normalize $netlist]]

    # A pad driver sweeps the pad-slew index of the project's pad Liberty,
    # and OpenSTA reads that Liberty first so the port slew is its 10/90 slew.
    set padDrives [expr {[dict get $net driver cell] eq $pad}]
    set library [expr {$padDrives ? [strandpi::kit::own_io_lib $corner] : [strandpi::kit::stdcell_lib $corner]}]
    set index [strandpi::liberty::slew_index $library \
        [dict get $net driver cell] [dict get $net driver output] [dict get $net driver input]]
    set ctx [dict create net $net corner $corner header [file normalize $header] \
        netlist [file normalize $netlist] tech [strandpi::tech::read [strandpi::kit::tech_lef]] \
        slew_index $index pin_caps $pinCaps trees {}]
    if {$padDrives} {
        dict set ctx liberty [strandpi::sta::liberty_files $corner io]
    }
    return $ctx
}

proc strandpi::refnet::tree {ctxVar length {coarse 0}} {
    upvar 1 $ctxVar ctx
    set key [list $length $coarse]
    if {![dict exists $ctx trees $key]} {
        set options [list -pin_caps [dict get $ctx pin_caps]]
        if {$coarse} {
            lappend options -max_sections 20
        }
        dict set ctx trees $key [strandpi::ladder::build [dict get $ctx net] [dict get $ctx tech] \
            [dict get $ctx corner] $length {*}$options]
    }
    return [dict get $ctx trees $key]
}

proc strandpi::refnet::quantities {ctx} {
    set names {}
    foreach sink [dict get $ctx net sinks] {
        foreach edge {rise fall} {
            lappend names [string tolower "delay_[dict get $sink instance]_[dict get $sink pin]_$edge"]
            lappend names [string tolower "slew_[dict get $sink instance]_[dict get $sink pin]_$edge"]
        }
    }
    return $names
}

# Every {L S} pair of two axes, L outermost
proc strandpi::refnet::cross {lengths slews} {
    set points {}
    foreach length $lengths {
        foreach slew $slews {
            lappend points [list $length $slew]
        }
    }
    return $points
}

proc strandpi::refnet::slew_key {slew} {
    return [format %.6g $slew]
}

# ---------------------------------------------------------------------------
# Trend from OpenSTA
# ---------------------------------------------------------------------------

# POINTS are {L S} pairs, L in um and S in ns. Returns {L S} -> quantity -> ps,
# and view -> L -> reduced or ladder. WINDOW {low reach} bounds where the
# reduced view may serve; the trend itself uses it wherever it exists.
proc strandpi::refnet::trend {ctxVar points {window {0 Inf}} {label trend}} {
    variable root
    upvar 1 $ctxVar ctx
    set lengths [lsort -real -unique [lmap point $points {lindex $point 0}]]
    set slews [lsort -real -unique [lmap point $points {lindex $point 1}]]
    set net [dict get $ctx net]

    set stages {}
    set dnets {}
    set views {}
    set index 0
    foreach length $lengths {
        set id s[incr index]
        set fine [tree ctx $length]
        set record [strandpi::reduce::record $fine]
        lassign [strandpi::spef::view $fine [tree ctx $length 1] $record ${id}_ $window] kind text
        dict set views $length $kind
        lappend dnets $text
        set sinks [lmap sink [dict get $net sinks] {dict create instance [dict get $sink instance] \
            cell [dict get $sink cell] pin [dict get $sink pin]}]
        lappend stages [dict create id $id driver [dict get $net driver] sinks $sinks pad [dict get $net pad]]
        dict set ids $length $id
    }

    set dir [file join $root build sta [dict get $net net]_[dict get $ctx corner]_$label]
    file mkdir $dir
    set spef [file join $dir views.spef]
    set channel [open $spef w]
    puts -nonewline $channel [strandpi::spef::file_text strandpi_stages $dnets]
    close $channel
    set options [list -dir $dir]
    foreach key {calculator liberty} {
        if {[dict exists $ctx $key]} {
            lappend options -$key [dict get $ctx $key]
        }
    }
    set result [strandpi::sta::run $stages $spef [dict get $ctx corner] \
        [lmap slew $slews {slew_key $slew}] {*}$options]

    set driver "[dict get $net driver instance]/[dict get $net driver output]"
    set values {}
    foreach point $points {
        lassign $point length slew
        set id [dict get $ids $length]
        set timing [dict get $result $id [slew_key $slew]]
        foreach edge {rise fall} {
            set at [dict get $timing $edge ${id}_$driver]
            dict set values $point drv_delay_$edge [dict get $at arrival]
            dict set values $point drv_slew_$edge [dict get $at slew]
            foreach sink [dict get $net sinks] {
                set name [string tolower "[dict get $sink instance]_[dict get $sink pin]"]
                set at [dict get $timing $edge "${id}_[dict get $sink instance]/[dict get $sink pin]"]
                dict set values $point delay_${name}_$edge [dict get $at arrival]
                dict set values $point slew_${name}_$edge [dict get $at slew]

                # the output of the sink's reading arc
                set read [strandpi::kit::reads [dict get $sink cell] [dict get $sink pin]]
                if {[llength $read] && [dict get $read kind] eq "arc"} {
                    set at [dict get $timing $edge "${id}_[dict get $sink instance]/[dict get $read to]"]
                    dict set values $point [string tolower "delay_[dict get $sink instance]_[dict get $read to]_$edge"] \
                        [dict get $at arrival]
                }

                # the pad cell's own pad pin, at the end of the whole path
                set padPin [strandpi::kit::pad_pin [dict get $sink cell] [dict get $sink pin]]
                if {$padPin ne ""} {
                    set padName [string tolower "[dict get $sink instance]_$padPin"]
                    set at [dict get $timing $edge "${id}_[dict get $sink instance]/$padPin"]
                    dict set values $point delay_${padName}_$edge [dict get $at arrival]
                    dict set values $point slew_${padName}_$edge [dict get $at slew]
                }
            }
        }
    }
    return [dict create values $values views $views]
}

# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

# KIND stage runs stage.sp on the full ladder, KIND pi runs pi.sp on the
# reduction record of that ladder; ARGS go to the stage deck. Returns
# {L S} -> measure -> ps.
proc strandpi::refnet::simulate {ctxVar points kind label args} {
    upvar 1 $ctxVar ctx
    set jobs {}
    foreach point $points {
        lassign $point length slew
        set fine [tree ctx $length]
        set slewPs [expr {$slew * 1000.0}]
        set options [list -header [dict get $ctx header] -netlist [dict get $ctx netlist]]
        if {$kind eq "stage"} {
            set text [strandpi::deck::stage $fine $slewPs {*}$options {*}$args]
        } elseif {$kind eq "pi"} {
            set text [strandpi::deck::pi $fine [strandpi::reduce::record $fine] $slewPs {*}$options]
        } else {
            error "unknown deck kind '$kind'"
        }
        lappend jobs [list $point $text]
    }
    set measured [strandpi::pool::run $label $jobs]
    set values {}
    foreach point $points {
        if {![dict exists $measured $point]} {
            error "no measures for $kind deck at L = [lindex $point 0] um, S = [lindex $point 1] ns"
        }
        dict for {name value} [dict get $measured $point] {
            dict set values $point $name [expr {$value * 1e12}]
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# Interpolant
# ---------------------------------------------------------------------------

# Ratio of ngspice to trend at every reference, for each quantity. A
# quantity whose trend is not positive at every reference (a p2c delay,
# which crosses zero as the pad slew grows) takes the difference instead,
# because the ratio has a pole where the trend crosses zero.
proc strandpi::refnet::interpolant {quantities lengths slews trendValues simValues} {
    set tables {}
    foreach name $quantities {
        set mode ratio
        foreach length $lengths {
            foreach slew $slews {
                if {!([dict get $trendValues [list $length $slew] $name] > 0)} {
                    set mode difference
                }
            }
        }
        set rows {}
        foreach length $lengths {
            set row {}
            foreach slew $slews {
                set point [list $length $slew]
                set trend [dict get $trendValues $point $name]
                set sim [dict get $simValues $point $name]
                lappend row [expr {$mode eq "ratio" ? $sim / double($trend) : $sim - $trend}]
            }
            lappend rows $row
        }
        dict set tables $name [dict create mode $mode table [strandpi::interp::table $lengths $slews $rows]]
    }
    return $tables
}

proc strandpi::refnet::predict {tables name trend length slew} {
    set correction [strandpi::interp::at [dict get $tables $name table] $length $slew]
    if {[dict get $tables $name mode] eq "ratio"} {
        return [expr {$trend * $correction}]
    }
    return [expr {$trend + $correction}]
}

# ---------------------------------------------------------------------------
# Reference grid and the pi's reach
# ---------------------------------------------------------------------------

proc strandpi::refnet::dense_lengths {ctx} {
    variable dense_count
    lassign [dict get $ctx net lengths] least most
    return [strandpi::refnet::loglengths $least $most $dense_count]
}

# Lengths and slews at the trend's inflection points
proc strandpi::refnet::pick_grid {ctxVar} {
    upvar 1 $ctxVar ctx
    set lengths [dense_lengths $ctx]
    set slews [dict get $ctx slew_index]
    set values [dict get [trend ctx [cross $lengths $slews] {0 Inf} dense] values]
    set names {}
    foreach name [quantities $ctx] {
        if {[string match delay_* $name]} {
            lappend names $name
        }
    }

    set alongLength {}
    foreach slew $slews {
        foreach name $names {
            lappend alongLength [lmap length $lengths {dict get $values [list $length $slew] $name}]
        }
    }
    set alongSlew {}
    foreach length $lengths {
        foreach name $names {
            lappend alongSlew [lmap slew $slews {dict get $values [list $length $slew] $name}]
        }
    }
    set lengthPicks [split_gaps $lengths [fill_axis $lengths [pick_axis $lengths $alongLength 7 -log 1] 7] 10]
    set slewPicks [widen_linear $slews [fill_axis $slews [pick_axis $slews $alongSlew 4 -log 0] 4]]
    return [list $lengthPicks $slewPicks]
}

# The interpolant is linear in S, and with four slews out30ma_c2p missed
# interp_excess (1.12, sink slew at 1.574 ns) in its widest interval once the
# c2p capacitance changed. The interval widest in S therefore takes the axis
# point nearest its middle, if it holds one.
proc strandpi::refnet::widen_linear {xs picked} {
    set picked [lsort -real $picked]
    set widest {}
    foreach a [lrange $picked 0 end-1] b [lrange $picked 1 end] {
        if {![llength $widest] || $b - $a > [lindex $widest 1] - [lindex $widest 0]} {
            set widest [list $a $b]
        }
    }
    if {![llength $widest]} {
        return $picked
    }
    lassign $widest a b
    set middle [expr {($a + $b) / 2.0}]
    set best {}
    foreach x $xs {
        if {$x > $a && $x < $b && (![llength $best] || abs($x - $middle) < abs($best - $middle))} {
            set best $x
        }
    }
    if {[llength $best]} {
        lappend picked $best
    }
    return [lsort -real $picked]
}

# Adds to PICKED the axis point nearest the log middle of the widest of
# GAPS ({a b} pairs) that has one keeping both new neighbours RATIO apart;
# returns the empty list when no gap has such a point
proc strandpi::refnet::SplitWidest {xs picked gaps ratio} {
    foreach gap [lsort -real -decreasing -index 0 [lmap gap $gaps {
            lassign $gap a b
            list [expr {double($b) / $a}] $a $b
        }]] {
        lassign $gap width a b
        set middle [expr {sqrt(double($a) * $b)}]
        set best {}
        foreach x $xs {
            if {double($x) / $a >= $ratio - 1e-9 && double($b) / $x >= $ratio - 1e-9
                && (![llength $best] || abs(log($x / $middle)) < abs(log($best / $middle)))} {
                set best $x
            }
        }
        if {[llength $best]} {
            return [lsort -real [list {*}$picked $best]]
        }
    }
    return {}
}

# Where the trend shows fewer bends than the limit allows, the widest gap in
# log X takes the axis point nearest its middle, as long as both new
# neighbours stay RATIO apart, until the limit is reached.
proc strandpi::refnet::fill_axis {xs picked limit {ratio 1.5}} {
    set picked [lsort -real $picked]
    while {[llength $picked] < $limit} {
        set gaps [lmap a [lrange $picked 0 end-1] b [lrange $picked 1 end] {list $a $b}]
        set more [SplitWidest $xs $picked $gaps $ratio]
        if {![llength $more]} break
        set picked $more
    }
    return $picked
}

# The trend's bends miss where the ngspice correction bends, at the short
# end where the sink pins outweigh the wire: out30ma_c2p picked 20 and 477 um
# and missed interp_excess at 97.7 um (1.23). Every reference interval wider
# than FACTOR therefore takes the axis point nearest its log middle, as long
# as both new neighbours stay RATIO apart, past the pick limit if need be.
proc strandpi::refnet::split_gaps {xs picked factor {ratio 1.5}} {
    set picked [lsort -real $picked]
    while 1 {
        set gaps {}
        foreach a [lrange $picked 0 end-1] b [lrange $picked 1 end] {
            if {double($b) / $a > $factor * (1.0 + 1e-9)} {
                lappend gaps [list $a $b]
            }
        }
        set more [SplitWidest $xs $picked $gaps $ratio]
        if {![llength $more]} {
            return $picked
        }
        set picked $more
    }
}

# Driver output delay and slew, both edges, pi.sp against stage.sp
proc strandpi::refnet::pi_items {stageValues piValues points} {
    set items {}
    foreach point $points {
        foreach edge {rise fall} {
            foreach what {delay slew} {
                set name drv_${what}_$edge
                lappend items [dict create name "$name L=[lindex $point 0] S=[lindex $point 1]" \
                    model [dict get $piValues $point $name] reference [dict get $stageValues $point $name]]
            }
        }
    }
    return $items
}

# The pi is run against the full ladder at every dense length and at both
# end slews of the index. It misses at short lengths as well as long ones,
# because the pad's c2p pin draws much of its charge after its own 50%
# point, which no lumped capacitance holds for delay and slew at once. The
# pi serves the longest run of passing lengths, from low to reach; the
# lengths just outside it (last_fail below, first_fail above) bracket it.
# The pi at both end slews of every dense length. A pad's receiver delay
# passes zero between the end slews, where 2 ps is the whole allowance, so a
# net driven through it is scanned at every slew of its index: in_p2c held at
# both end slews up to 5000 um and missed (1.10) at 3515 um and 1.14 ns.
proc strandpi::refnet::scan_pi {ctxVar} {
    upvar 1 $ctxVar ctx
    set lengths [dense_lengths $ctx]
    set index [dict get $ctx slew_index]
    set slews [expr {[strandpi::proof::from_pad $ctx] ? $index : [list [lindex $index 0] [lindex $index end]]}]
    set points [cross $lengths $slews]
    set stage [simulate ctx $points stage scan]
    set pi [simulate ctx $points pi scan_pi]

    set figures {}
    foreach length $lengths {
        set items [pi_items $stage $pi [lmap slew $slews {list $length $slew}]]
        dict set figures $length [dict get [strandpi::proof::worst $items] figure]
    }
    return [dict create lengths $lengths figures $figures {*}[pi_window $lengths $figures]]
}

# Stage and pad paths through the view that would be written at each dense
# length up to the reach, against the scan's stage runs, each path run on
# through the reading arc of its sink. Views are written only over the
# longest run of lengths that holds the path bound. At short lengths OpenSTA
# takes the c2p pin as a linear capacitance of its whole-swing charge and is
# slow by about 10 ps at the fastest input slew. At long lengths the pad's
# table, made with a straight input ramp, misses the c2p waveform's slow
# tail.
#
# A net driven through the pad's receiver is scanned at every slew of the
# pad-slew index, because its paths pass through zero delay inside it. A
# length holds when the wire stage (driver pin to each sink pin) holds
# max(5%, 2 ps) at every slew and every path misses 10% only in a band
# around its zero crossing; the band at each length is kept for the bench.
proc strandpi::refnet::scan_paths {ctxVar scan} {
    upvar 1 $ctxVar ctx
    variable path_bound
    set reach [dict get $scan reach]
    set lengths {}
    foreach length [dict get $scan lengths] {
        if {$length <= $reach} {
            lappend lengths $length
        }
    }
    set index [dict get $ctx slew_index]
    set fromPad [strandpi::proof::from_pad $ctx]
    set slews [expr {$fromPad ? $index : [list [lindex $index 0] [lindex $index end]]}]

    set points [cross $lengths $slews]
    set stage [simulate ctx $points stage scan]
    set trend [trend ctx $points [list [dict get $scan low] $reach] paths]
    set model [dict get $trend values]
    set views [dict get $trend views]
    set readings [strandpi::proof::readings $ctx]
    set pads [strandpi::proof::pad_pins $ctx]

    set figures {}
    set shares {}
    set bands {}
    foreach length $lengths {
        set here [lmap slew $slews {list $length $slew}]
        set items [concat [strandpi::proof::path_items scan $here $views $readings $model $stage] \
            [strandpi::proof::pad_items scan $here $views $model $stage $pads delay]]

        # each path's ngspice delays and errors along the slews, by quantity
        set series {}
        set unjudged ""
        foreach item $items {
            lassign [dict get $item name] - quantity
            if {[dict exists $item unjudged]} {
                set unjudged "$quantity, not judged: [dict get $item unjudged]"
                continue
            }
            dict lappend series $quantity [list [dict get $item reference] \
                [strandpi::proof::path_pct [dict get $item model] [dict get $item reference]]]
        }
        if {!$fromPad} {
            # A path whose ngspice delay changes sign between two scanned
            # slews passes zero delay between them, where no nonzero error
            # is within 10% of it.
            set worst 0.0
            dict for {quantity pairs} $series {
                foreach pair $pairs {
                    set worst [expr {max($worst, [lindex $pair 1])}]
                }
                if {[crosses_zero [lmap pair $pairs {lindex $pair 0}]]} {
                    set worst Inf
                }
            }
            if {$unjudged ne ""} {
                set worst Inf
            }
            dict set figures $length $worst
            dict set shares $length [expr {$worst / $path_bound}]
            continue
        }

        set wire [strandpi::proof::worst [strandpi::proof::wire_items scan $here $views \
            [strandpi::proof::sink_pins $ctx] $model $stage]]
        set band {}
        set away $unjudged
        set inside {}
        dict for {quantity pairs} $series {
            if {$away ne ""} {
                break
            }
            if {[catch {zero_band $slews [lmap pair $pairs {lindex $pair 0}] \
                    [lmap pair $pairs {lindex $pair 1}] $path_bound} range options]} {
                if {![string match "misses *where the delay keeps its sign" $range]} {
                    return -options $options $range
                }
                set away "$quantity: $range"
                break
            }
            if {![llength $range]} {
                continue
            }
            dict set band $quantity $range
            set worst [band_worst $slews $pairs $range]
            if {![llength $inside] || [dict get $worst ps] > [dict get $inside ps]} {
                set inside [dict merge $worst [dict create quantity $quantity]]
            }
        }
        dict set bands $length $band
        dict set figures $length [dict create wire [dict get $wire figure] band $band away $away inside $inside]
        dict set shares $length [expr {$away ne "" ? Inf : [dict get $wire figure]}]
    }

    # With no length that holds, the net is written nowhere and the window
    # and its failing ends stay empty.
    set window [pi_window $lengths $shares]
    return [dict create lengths $lengths figures $figures bands $bands from_pad $fromPad \
        path_low [dict get $window low] path_high [dict get $window reach] \
        path_below [dict get $window last_fail] path_above [dict get $window first_fail]]
}

# The scanned error inside a path's band RANGE that is largest in ps, from
# its {delay pct} PAIRS along SLEWS, as pct, ps and slew; the first slew
# wins a tie
proc strandpi::refnet::band_worst {slews pairs range} {
    set who strandpi::refnet::band_worst
    if {[llength $pairs] != [llength $slews]} {
        error "$who: [llength $pairs] delay and error pairs for [llength $slews] slews"
    }
    set worst {}
    foreach slew $slews pair $pairs {
        lassign $pair delay pct
        foreach value [list $slew $delay $pct] {
            if {![Finite $value]} {
                error "$who: \"$value\" is not a finite number"
            }
        }
        set ps [expr {$pct * abs($delay) / 100.0}]
        if {$slew >= [lindex $range 0] && $slew <= [lindex $range 1]
                && (![llength $worst] || $ps > [dict get $worst ps])} {
            set worst [dict create pct $pct ps $ps slew $slew]
        }
    }
    if {![llength $worst]} {
        error "$who: no scanned slew inside the band $range"
    }
    return $worst
}

# The band of slews around a path's zero crossing in which it misses its
# bound. SLEWS rise; DELAYS are the path's ngspice delays and FIGURES its
# errors in percent at each. Every interval between two neighbouring slews
# that has a miss at either end, or a sign change of the delay inside it,
# is in the band, and the band is the hull of them all. Returns {} when no
# interval is, {low high} otherwise, and fails when a run of such intervals
# holds no sign change, because that miss lies away from zero delay.
proc strandpi::refnet::zero_band {slews delays figures bound} {
    set who strandpi::refnet::zero_band
    CheckAxis $who slew $slews
    set count [llength $slews]
    if {[llength $delays] != $count || [llength $figures] != $count} {
        error "$who: [llength $delays] delays and [llength $figures] figures for $count slews"
    }
    foreach value [concat $delays $figures [list $bound]] {
        if {![Finite $value]} {
            error "$who: \"$value\" is not a finite number"
        }
    }
    set runs {}
    set start -1
    for {set k 0} {$k < $count} {incr k} {
        set bad 0
        set crosses 0
        if {$k < $count - 1} {
            set crosses [expr {[lindex $delays $k] * [lindex $delays $k+1] <= 0}]
            set bad [expr {$crosses || [lindex $figures $k] > $bound || [lindex $figures $k+1] > $bound}]
        }
        if {$bad && $start < 0} {
            set start $k
            set zero 0
        }
        if {$bad} {
            set zero [expr {$zero || $crosses}]
        } elseif {$start >= 0} {
            lappend runs [list $start $k $zero]
            set start -1
        }
    }
    if {![llength $runs]} {
        return {}
    }
    foreach run $runs {
        lassign $run from to zero
        if {!$zero} {
            error [format "misses %.4g%% of its delay between %.4g and %.4g ns, where the delay keeps its sign" \
                [tcl::mathfunc::max {*}[lrange $figures $from $to]] [lindex $slews $from] [lindex $slews $to]]
        }
    }
    return [list [lindex $slews [lindex $runs 0 0]] [lindex $slews [lindex $runs end 1]]]
}

# True when a list of delays holds both signs, or a zero
proc strandpi::refnet::crosses_zero {delays} {
    if {![llength $delays]} {
        error "strandpi::refnet::crosses_zero: no delays"
    }
    foreach delay $delays {
        if {![Finite $delay]} {
            error "strandpi::refnet::crosses_zero: delay \"$delay\" is not a finite number"
        }
    }
    set least [tcl::mathfunc::min {*}$delays]
    set most [tcl::mathfunc::max {*}$delays]
    return [expr {$least <= 0 && $most >= 0}]
}

# Longest run of lengths whose figure is at most 1; the first such run wins a tie
proc strandpi::refnet::pi_window {lengths figures} {
    set best {}
    set start -1
    set count [llength $lengths]
    for {set k 0} {$k <= $count} {incr k} {
        set passes [expr {$k < $count && [dict get $figures [lindex $lengths $k]] <= 1.0}]
        if {$passes && $start < 0} {
            set start $k
        } elseif {!$passes && $start >= 0} {
            if {![llength $best] || $k - $start > [lindex $best 1] - [lindex $best 0]} {
                set best [list $start $k]
            }
            set start -1
        }
    }
    if {![llength $best]} {
        return [dict create low {} reach {} last_fail {} first_fail {}]
    }
    lassign $best first end
    return [dict create low [lindex $lengths $first] reach [lindex $lengths [expr {$end - 1}]] \
        last_fail [expr {$first > 0 ? [lindex $lengths [expr {$first - 1}]] : {}}] \
        first_fail [expr {$end < $count ? [lindex $lengths $end] : {}}]]
}

# ---------------------------------------------------------------------------
# Frozen CI grid
# ---------------------------------------------------------------------------

proc strandpi::refnet::read_grid {file} {
    if {![file readable $file]} {
        error "$file: grid file not readable"
    }
    set channel [open $file]
    set body [regsub -all -line {^\s*#.*$} [read $channel] ""]
    close $channel
    if {[catch {dict size $body}]} {
        error "$file: not a Tcl dict"
    }
    return $body
}

proc strandpi::refnet::grid_entry {file net corner} {
    set grid [read_grid $file]
    if {![dict exists $grid $net $corner]} {
        error "$file: no frozen grid for $net at $corner"
    }
    set entry [dict get $grid $net $corner]
    foreach key {lengths slews unseen low reach path_low path_high band seed} {
        if {![dict exists $entry $key]} {
            error "$file: grid of $net at $corner has no $key"
        }
    }
    return $entry
}

# Picks the grid and the reach from the clean trend and ngspice, and writes
# them into FILE under the net and corner, keeping the other entries.
# Points inside both ends of the written range LOW to HIGH: the log-middle
# between each end and the nearest known length inside the range, at the
# fastest reference slew and at every slew midpoint
proc strandpi::refnet::range_ends {known srefs low high} {
    set who strandpi::refnet::range_ends
    CheckAxis $who "reference slew" $srefs
    foreach value [list $low $high] {
        if {![Finite $value] || !($value > 0)} {
            error "$who: range end \"$value\" is not a positive number"
        }
    }
    if {!($high > $low)} {
        error "$who: empty range $low to $high"
    }
    set inside {}
    foreach length $known {
        if {$length > $low && $length < $high} {
            lappend inside $length
        }
    }
    if {![llength $inside]} {
        set inside [list [expr {sqrt(double($low) * $high)}]]
    }
    set inside [lsort -real $inside]
    set slews [lsort -real -unique [list [lindex $srefs 0] {*}[SlewMidpoints $srefs]]]
    set points {}
    foreach length [list [expr {sqrt($low * [lindex $inside 0])}] [expr {sqrt($high * [lindex $inside end])}]] {
        foreach slew $slews {
            lappend points [list $length $slew]
        }
    }
    return $points
}

proc strandpi::refnet::freeze {file netFile corner command} {
    set ctx [context $netFile $corner]
    lassign [pick_grid ctx] lengths slews
    set scan [scan_pi ctx]
    if {[dict get $scan reach] eq ""} {
        error "the pi meets the bound at no dense length of [dict get $ctx net net] at $corner"
    }
    set paths [scan_paths ctx $scan]
    set seed 1
    lassign [dict get $ctx net lengths] least most
    set index [dict get $ctx slew_index]
    set unseen [concat \
        [unseen $lengths $slews $seed 6 $least $most [lindex $index 0] [lindex $index end]] \
        [short_end $lengths $slews 3] [lower_halves $lengths $slews]]
    if {[dict get $paths path_low] ne ""} {
        set top [expr {min([dict get $paths path_high], [dict get $scan reach])}]
        set known [concat $lengths [lmap point $unseen {lindex $point 0}]]
        set unseen [merge_points $unseen [range_ends $known $slews [dict get $paths path_low] $top]]
    }
    variable root
    set kept [kept_points [file join $root nets ci_kept.tcl] [dict get $ctx net net] $corner]
    set unseen [merge_points $unseen [off_references $kept $lengths $slews]]
    set unseen [check_unseen $unseen $lengths $slews]

    set grid {}
    if {[file exists $file]} {
        set grid [read_grid $file]
    }
    dict set grid [dict get $ctx net net] $corner [dict create lengths $lengths slews $slews \
        unseen $unseen low [dict get $scan low] reach [dict get $scan reach] \
        last_fail [dict get $scan last_fail] first_fail [dict get $scan first_fail] \
        path_low [dict get $paths path_low] path_high [dict get $paths path_high] \
        path_below [dict get $paths path_below] path_above [dict get $paths path_above] \
        band [dict get $paths bands] seed $seed]

    set lines [list \
        "# ---------------------------------------------------------------------------" \
        "# ci_grid.tcl  Frozen reference grid, proof points and pi reach" \
        "# ---------------------------------------------------------------------------" \
        "# Generated file. Each entry was written by strandpi::refnet::freeze, the last by:" \
        "#   $command" \
        "# Lengths in um, slews in ns. The pi met max(5%, 2 ps) on driver delay and slew" \
        "# at both end slews from low to reach; last_fail and first_fail bracket that" \
        "# window, and an empty value means the end of the length range. Stage and pad" \
        "# paths held 10% at both end slews from path_low to path_high, and missed at" \
        "# path_below and path_above; a path whose delay changes sign between the end" \
        "# slews fails. A net driven through its pad's receiver is scanned at every" \
        "# slew of the pad-slew index instead: a length holds when the wire stage holds" \
        "# max(5%, 2 ps) at every slew and each path misses 10% only around its zero" \
        "# crossing, and band gives at each scanned length the slews {low high} in ns" \
        "# of each path between which it missed, left out of the claim." \
        "# Views are written from path_low up to the lesser of path_high" \
        "# and reach, and nowhere when path_low is empty. The unseen points are the" \
        "# midpoints, six draws" \
        "# with the seed, three short-end lengths in the lower half of the first" \
        "# interval, the middle of the lower half of every other interval, and one" \
        "# length inside each end of the written range." \
        ""]
    dict for {net corners} $grid {
        lappend lines "$net \{"
        dict for {name entry} $corners {
            lappend lines "    $name \{"
            dict for {key value} $entry {
                if {$key eq "unseen"} {
                    lappend lines "        unseen \{"
                    foreach point $value {
                        lappend lines "            \{[format %.6g [lindex $point 0]] [format %.6g [lindex $point 1]]\}"
                    }
                    lappend lines "        \}"
                } elseif {$key eq "band" && [llength $value]} {
                    lappend lines "        band \{"
                    dict for {length range} $value {
                        lappend lines "            [format %-16s $length] [list $range]"
                    }
                    lappend lines "        \}"
                } else {
                    lappend lines [format "        %-10s %s" $key [list $value]]
                }
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    puts "grid $netFile $corner: lengths $lengths slews $slews"
    puts "pi window [dict get $scan low] to [dict get $scan reach] um, failing at [dict get $scan last_fail] and [dict get $scan first_fail] um"
    dict for {length figure} [dict get $scan figures] {
        puts [format "pi figure at %8.1f um: %.3f" $length $figure]
    }
    if {[dict get $paths path_low] eq ""} {
        puts "path window: no dense length holds $strandpi::refnet::path_bound%, so the net is written nowhere"
    } else {
        puts "path window [dict get $paths path_low] to [dict get $paths path_high] um, failing at\
            [dict get $paths path_below] and [dict get $paths path_above] um"
    }
    dict for {length figure} [dict get $paths figures] {
        if {[dict get $paths from_pad]} {
            set bands [lmap {quantity range} [dict get $figure band] {
                string cat "$quantity [lindex $range 0] to [lindex $range 1] ns"
            }]
            set inside [dict get $figure inside]
            puts [format "path figure at %8.1f um: wire stage %.3f, band %s%s%s" $length [dict get $figure wire] \
                [expr {[llength $bands] ? [join $bands {, }] : "none"}] \
                [expr {[llength $inside] ? [format ", worst inside %.1f%% (%.2f ps, %s, %s ns)" \
                    [dict get $inside pct] [dict get $inside ps] [dict get $inside quantity] \
                    [dict get $inside slew]] : ""}] \
                [expr {[dict get $figure away] ne "" ? ", missing away from zero delay: [dict get $figure away]" : ""}]]
        } elseif {$figure == Inf} {
            puts [format "path figure at %8.1f um: the path crosses zero delay inside the slew index" $length]
        } else {
            puts [format "path figure at %8.1f um: %.2f%%" $length $figure]
        }
    }

    # the largest scanned miss in ps inside the bands of the written range
    if {[dict get $paths from_pad] && [dict get $paths path_low] ne ""} {
        set worst {}
        dict for {length figure} [dict get $paths figures] {
            set inside [dict get $figure inside]
            if {$length >= [dict get $paths path_low] && $length <= [dict get $paths path_high]
                    && [llength $inside] && (![llength $worst] || [dict get $inside ps] > [dict get $worst ps])} {
                set worst [dict merge $inside [dict create length $length]]
            }
        }
        if {[llength $worst]} {
            puts [format "band worst in the written range: %.1f%% (%.2f ps), %s at %.1f um and %s ns" \
                [dict get $worst pct] [dict get $worst ps] [dict get $worst quantity] \
                [dict get $worst length] [dict get $worst slew]]
        }
    }
}
