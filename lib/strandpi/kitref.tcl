# ---------------------------------------------------------------------------
# kitref.tcl  Pad Liberty against the kit's sg13g2_io tables
# ---------------------------------------------------------------------------

namespace eval strandpi::kitref {
    variable axes {input_net_transition total_output_net_capacitance}

    # allowance of one error: max(pct of the project's value, floor)
    variable pct      5.0
    variable floor_ps 2.0

    # Thresholds both files must share, with the Liberty default where a
    # file leaves one out
    variable thresholds {
        input_threshold_pct_rise      50
        input_threshold_pct_fall      50
        output_threshold_pct_rise     50
        output_threshold_pct_fall     50
        slew_lower_threshold_pct_rise 20
        slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80
        slew_upper_threshold_pct_fall 80
        slew_derate_from_library      1
    }

    # Arc types printed but kept out of the overall figures: the kit's
    # disable tables do not vary with load and repeat their delays as
    # transitions, where the project measures a move of the pad under a pull.
    variable apart {three_state_disable}
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

# Delay and slew tables mean nothing side by side when the two files measure
# at other thresholds, so a difference fails rather than being reported.
proc strandpi::kitref::Thresholds {own kit} {
    variable thresholds
    dict for {key default} $thresholds {
        set values {}
        foreach file [list $own $kit] {
            set value [strandpi::liberty::library_attribute $file $key]
            if {$value eq ""} {
                set value $default
            }
            if {![string is double -strict $value]} {
                error "$file: $key '$value' is not a number"
            }
            lappend values $value
        }
        lassign $values mine theirs
        if {$mine != $theirs} {
            error "$own: $key is $mine where $kit has $theirs, so its tables are not comparable"
        }
    }
}

# ns of one time unit and pF of one load unit
proc strandpi::kitref::Units {file} {
    set femtofarads [strandpi::liberty::unit_ff $file [strandpi::liberty::text $file]]
    return [list [strandpi::liberty::time_ns $file] [expr {$femtofarads / 1000.0}]]
}

# One table as {slews loads rows} in ns and pF
proc strandpi::kitref::Table {file units cell pin related type name} {
    variable axes
    lassign $units time load
    set table [strandpi::liberty::arc_group $file $cell $pin $related $type $name]
    if {[dict get $table variables] ne $axes} {
        error "$file:[dict get $table line]: $cell/$pin $name runs over\
            '[dict get $table variables]', not [join $axes { by }]"
    }
    return [list [lmap value [dict get $table index_1] {expr {$value * $time}}] \
        [lmap value [dict get $table index_2] {expr {$value * $load}}] \
        [lmap row [dict get $table rows] {lmap value $row {expr {$value * $time}}}]]
}

# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

# Error of the kit's value KIT against the project's OWN, both in ns, as
# {slew load own kit error_ps error_pct excess}; excess is the error over
# its allowance
proc strandpi::kitref::Point {slew load own kit} {
    variable pct
    variable floor_ps
    set error [expr {$kit - $own}]
    if {$own == 0} {
        set percent [expr {$error == 0 ? 0.0 : ($error > 0 ? Inf : -Inf)}]
    } else {
        set percent [expr {100.0 * $error / abs($own)}]
    }
    set allowance [expr {max(abs($own) * $pct / 100.0, $floor_ps / 1000.0)}]
    return [list $slew $load $own $kit [expr {1000.0 * $error}] $percent [expr {abs($error) / $allowance}]]
}

# Points of the project's table inside the kit table's index, with the
# kit's value there by bilinear lookup, and the count of the rest, which
# are never extrapolated
proc strandpi::kitref::Points {own kit} {
    lassign $own slews loads rows
    lassign $kit kitSlews kitLoads kitRows
    set points {}
    set left 0
    foreach slew $slews row $rows {
        foreach load $loads value $row {
            if {$slew < [lindex $kitSlews 0] || $slew > [lindex $kitSlews end]
                    || $load < [lindex $kitLoads 0] || $load > [lindex $kitLoads end]} {
                incr left
                continue
            }
            lappend points [Point $slew $load $value \
                [strandpi::charlib::bilinear $kitSlews $kitLoads $kitRows $slew $load]]
        }
    }
    return [list $points $left]
}

proc strandpi::kitref::median {values} {
    if {![llength $values]} {
        error "kitref: median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Point with the largest excess; the first one on a tie
proc strandpi::kitref::worst {points} {
    set found {}
    foreach point $points {
        if {![llength $found] || [lindex $point 6] > [lindex $found 6]} {
            set found $point
        }
    }
    return $found
}

# Counts, median absolute error in percent, points over their allowance
# and the worst point; median and worst are empty when nothing was compared
proc strandpi::kitref::summary {points left} {
    set summary [dict create compared [llength $points] left_out $left median_pct "" over 0 worst {}]
    if {![llength $points]} {
        return $summary
    }
    dict set summary median_pct [median [lmap point $points {expr {abs([lindex $point 5])}}]]
    dict set summary over [llength [lmap point $points {expr {[lindex $point 6] > 1.0 ? 1 : [continue]}}]]
    lassign [worst $points] slew load own kit ps percent excess
    dict set summary worst [dict create slew $slew load $load own $own kit $kit \
        error_ps $ps error_pct $percent excess $excess]
    return $summary
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Every delay and slew table of OWN against the same table of KIT. Returns
# a dict of tables (one entry an arc and table), arcs (the tables of an arc
# together) and overall, each entry a summary with cell, pin, related, type
# and table added.
proc strandpi::kitref::compare {own kit} {
    variable apart
    Thresholds $own $kit
    set ownUnits [Units $own]
    set kitUnits [Units $kit]
    set arcs [strandpi::liberty::arcs $own]
    if {![llength $arcs]} {
        error "$own: no timing arcs to compare"
    }

    set tableRows {}
    set arcRows {}
    set everything {}
    set everyLeft 0
    foreach arc $arcs {
        lassign $arc cell pin related type names
        set label [dict create cell $cell pin $pin related $related type $type]
        set arcPoints {}
        set arcLeft 0
        foreach name $names {
            set mine [Table $own $ownUnits $cell $pin $related $type $name]
            if {[catch {Table $kit $kitUnits $cell $pin $related $type $name} theirs]} {
                error "$own: $cell $type arc $related to $pin, $name, has no readable counterpart in the kit: $theirs"
            }
            lassign [Points $mine $theirs] points left
            lappend tableRows [dict merge $label [dict create table $name] [summary $points $left]]
            lappend arcPoints {*}$points
            incr arcLeft $left
        }
        set counted [expr {$type ni $apart}]
        lappend arcRows [dict merge $label [dict create table all counted $counted] [summary $arcPoints $arcLeft]]
        if {$counted} {
            lappend everything {*}$arcPoints
            incr everyLeft $arcLeft
        }
    }
    if {![llength $everything]} {
        error "$own: no point lies inside the kit's index, so nothing was compared ($everyLeft left out)"
    }
    return [dict create tables $tableRows arcs $arcRows overall [summary $everything $everyLeft]]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc strandpi::kitref::Row {entry} {
    set arc [format "%s %s>%s" [dict get $entry cell] [dict get $entry related] [dict get $entry pin]]
    set type [dict get $entry type]
    if {$type ne "combinational"} {
        append arc " [regsub {^three_state_} $type {}]"
    }
    if {[dict exists $entry counted] && ![dict get $entry counted]} {
        append arc " (apart)"
    }
    return [concat [list $arc [dict get $entry table]] [Figures $entry]]
}

proc strandpi::kitref::Figures {summary} {
    set figures [list [dict get $summary compared] [dict get $summary left_out]]
    if {![dict get $summary compared]} {
        return [concat $figures [lrepeat 7 -]]
    }
    set worst [dict get $summary worst]
    return [concat $figures [list [format %.2f [dict get $summary median_pct]] [dict get $summary over] \
        [format %+.2f [dict get $worst error_pct]] [format %+.1f [dict get $worst error_ps]] \
        [format %.2f [dict get $worst excess]] [format %g [dict get $worst slew]] \
        [format %g [dict get $worst load]]]]
}

# Text table of a comparison: a row an arc and table, a row an arc, and
# the total
proc strandpi::kitref::text {result} {
    set layout "%-42s %-16s %8s %8s %8s %5s %8s %9s %7s %8s %8s"
    set lines [list [format $layout arc table compared "left out" "median %" over \
        "worst %" "worst ps" excess "slew ns" "load pF"]]
    foreach arcEntry [dict get $result arcs] {
        foreach entry [dict get $result tables] {
            if {[dict get $entry cell] eq [dict get $arcEntry cell] && [dict get $entry pin] eq [dict get $arcEntry pin]
                    && [dict get $entry related] eq [dict get $arcEntry related]
                    && [dict get $entry type] eq [dict get $arcEntry type]} {
                lappend lines [format $layout {*}[Row $entry]]
            }
        }
        lappend lines [format $layout {*}[Row $arcEntry]]
    }
    lappend lines [format $layout overall all {*}[Figures [dict get $result overall]]]
    return [join $lines \n]
}

# The project's pad Liberty at CORNER against the kit's, printed
proc strandpi::kitref::run {corner} {
    set result [compare [strandpi::kit::own_io_lib $corner] [strandpi::kit::io_lib $corner]]
    puts [text $result]
    return $result
}
