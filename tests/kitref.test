# ---------------------------------------------------------------------------
# kitref.test  Pad Liberty against the kit's tables
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty charlib kitref} {
    source [file join $here .. lib strandpi $stage.tcl]
}
set cases [file join $here cases kitref]
set kitLib [file join $cases kit.lib]
set ownLib [file join $cases own.lib]

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-kitref-[pid]]
file delete -force $scratch
file mkdir $scratch

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

# own.lib with MAP applied, written to a scratch file of its own name
proc variant {name map} {
    set channel [open $::ownLib]
    set text [read $channel]
    close $channel
    set file [file join $::scratch $name.lib]
    set channel [open $file w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $file
}

# Figures of a summary, rounded for comparison
proc rounded {summary} {
    set figures [list [dict get $summary compared] [dict get $summary left_out]]
    if {![dict get $summary compared]} {
        return [concat $figures [list [dict get $summary median_pct] [dict get $summary worst]]]
    }
    set worst [dict get $summary worst]
    concat $figures [list [format %.4f [dict get $summary median_pct]] [dict get $summary over] \
        [format %.4f [dict get $worst error_pct]] [format %.2f [dict get $worst error_ps]] \
        [format %.4f [dict get $worst excess]] [format %g [dict get $worst slew]] [format %g [dict get $worst load]]]
}

proc entry {result kind table} {
    lsearch -inline -index end [lmap item [dict get $result $kind] {
        list {*}[rounded $item] [dict get $item cell] [dict get $item table]
    }] $table
}

# ---------------------------------------------------------------------------
# Allowance, median and worst
# ---------------------------------------------------------------------------

test kitref-point-1 {5% allowance, at and just past it, both signs} -body {
    lmap kitValue {1.05 1.0501 0.95 0.9499} {
        format %.4f [lindex [strandpi::kitref::Point 0.1 1.0 1.0 $kitValue] 6]
    }
} -result {1.0000 1.0020 1.0000 1.0020}

test kitref-point-2 {2 ps floor, at and just past it} -body {
    lmap kitValue {0.012 0.01201 0.008 0.00799} {
        format %.4f [lindex [strandpi::kitref::Point 0.1 1.0 0.010 $kitValue] 6]
    }
} -result {1.0000 1.0050 1.0000 1.0050}

test kitref-point-3 {a negative value gets its allowance from its size; percent keeps the sign of the error} -body {
    lassign [strandpi::kitref::Point 0.1 1.0 -0.1 -0.094] slew load own kitValue ps percent excess
    list [format %.1f $ps] [format %.2f $percent] [format %.2f $excess]
} -result {6.0 6.00 1.20}

test kitref-median-1 {median of an odd count, unequal values in both orders} -body {
    list [strandpi::kitref::median {5.0 1.0 3.0}] [strandpi::kitref::median {3.0 1.0 5.0}] \
        [strandpi::kitref::median {1.0 5.0 3.0}] [strandpi::kitref::median {7.0}]
} -result {3.0 3.0 3.0 7.0}

test kitref-median-2 {median of an even count, unequal values in both orders} -body {
    list [strandpi::kitref::median {4.0 1.0 3.0 2.0}] [strandpi::kitref::median {1.0 2.0 3.0 4.0}] \
        [strandpi::kitref::median {2.0 9.0}] [strandpi::kitref::median {9.0 2.0}]
} -result {2.5 2.5 5.5 5.5}

test kitref-median-3 {median of nothing fails} -body {
    outcome {strandpi::kitref::median {}}
} -result {1 {kitref: median of no values}}

# The 1.5 ps error is 15% but under the 2 ps floor; the 60 ps one is 6%
# and over its allowance, so the second is the worst whatever the order.
test kitref-worst-1 {worst by excess, not by percent, in both orders} -body {
    set small [strandpi::kitref::Point 0.1 1.0 0.010 0.0115]
    set large [strandpi::kitref::Point 0.2 2.0 1.0 1.06]
    lmap points [list [list $small $large] [list $large $small]] {
        set summary [strandpi::kitref::summary $points 0]
        list [dict get $summary worst slew] [format %.1f [dict get $summary worst error_ps]] \
            [format %.1f [dict get $summary median_pct]] [dict get $summary over]
    }
} -result {{0.2 60.0 10.5 1} {0.2 60.0 10.5 1}}

test kitref-worst-2 {worst of two unequal excesses, in both orders; the first on a tie} -body {
    set low  [strandpi::kitref::Point 0.1 1.0 1.0 1.08]
    set high [strandpi::kitref::Point 0.3 3.0 1.0 1.10]
    set same [strandpi::kitref::Point 0.5 5.0 1.0 1.10]
    list [lindex [strandpi::kitref::worst [list $low $high]] 0] \
        [lindex [strandpi::kitref::worst [list $high $low]] 0] \
        [lindex [strandpi::kitref::worst [list $high $same]] 0] \
        [lindex [strandpi::kitref::worst [list $same $high]] 0]
} -result {0.3 0.3 0.3 0.5}

test kitref-summary-1 {nothing compared: counts only, no median or worst} -body {
    strandpi::kitref::summary {} 4
} -result {compared 0 left_out 4 median_pct {} over 0 worst {}}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

# own.lib against kit.lib, worked by hand. The kit's tables are planes, so
# bilinear lookup is exact at every point. cell_rise: row 0.05 ns and column
# 0.5 pF lie outside, errors in % from (0.1, 1) row by row are
# 0 +10 -4 / -4 0 +12 / +7.69 -6.25 +6.67, median 6.25, worst +150 ps at
# (0.6, 3) with excess 0.15 / 0.0625. rise_transition: 4 pF lies outside,
# errors 0 0 -10 / +9.375 0 +4.76, median 2.38, worst -100 ps (excess 2.0).
# cell_fall lies outside altogether. fall_transition: -1 ps on 11 ps is
# -9.09% but under the 2 ps floor; median (0 + 3.23) / 2.
test kitref-compare-1 {each table of an arc against the kit, worked by hand} -body {
    set result [strandpi::kitref::compare $ownLib $kitLib]
    lmap table {cell_rise rise_transition cell_fall fall_transition} {
        lrange [entry $result tables $table] 0 end-2
    }
} -result {{9 7 6.2500 5 12.0000 150.00 2.4000 0.6 3} {6 2 2.3810 2 -10.0000 -100.00 2.0000 0.1 3} {0 4 {} {}} {4 0 1.6129 0 -9.0909 -1.00 0.5000 0.1 1}}

# The arc of padx holds 19 points, 7 of them without error; sorted, the
# tenth is 4%. pady's one error is 20 ps on 380 ps. Over all 23 points the
# twelfth is 4% again.
test kitref-compare-2 {each arc and all arcs together} -body {
    set result [strandpi::kitref::compare $ownLib $kitLib]
    list {*}[lmap item [dict get $result arcs] {list [dict get $item cell] {*}[rounded $item]}] \
        [rounded [dict get $result overall]]
} -result {{padx 19 13 4.0000 7 12.0000 150.00 2.4000 0.6 3} {pady 4 0 0.0000 1 5.2632 20.00 1.0526 0.2 0.1} {23 13 4.0000 8 12.0000 150.00 2.4000 0.6 3}}

test kitref-compare-3 {a file in ps and fF gives the figures of one in ns and pF} -body {
    set result [strandpi::kitref::compare [file join $cases own_ps.lib] $kitLib]
    rounded [dict get $result overall]
} -result {4 0 0.0000 1 5.2632 20.00 1.0526 0.2 0.1}

test kitref-compare-4 {every point outside the kit's index fails} -body {
    outcome {strandpi::kitref::compare [file join $cases outside.lib] $kitLib}
} -match glob -result {1 {*outside.lib: no point lies inside the kit's index, so nothing was compared (4 left out)}}

test kitref-compare-5 {an arc the kit does not have fails} -body {
    set file [variant extra_arc [list {related_pin : "pad";} "related_pin : \"pad\";\n        timing_type : three_state_enable;"]]
    outcome {strandpi::kitref::compare $file $kitLib}
} -match glob -result {1 {*extra_arc.lib: pady three_state_enable arc pad to p2c, cell_rise, has no readable counterpart in the kit: *kit.lib:*: pady/p2c has no three_state_enable timing group from pad}}

test kitref-compare-5.1 {a disable arc is compared and printed, and kept out of the overall figures} -body {
    set file [variant disable [list "    pin (p2c) \{\n      direction : output;\n      function : \"pad\";\n      timing () \{" \
        "    pin (p2c) \{\n      direction : output;\n      function : \"pad\";\n      timing () \{\n        related_pin : \"pad\";\n        timing_type : three_state_disable;\n        cell_rise (grid_2x2) \{\n          index_1 (\"0.2, 2.0\");\n          index_2 (\"0.01, 0.1\");\n          values (\"1.4, 1.6\", \"1.8, 2.0\");\n        \}\n      \}\n      timing () \{"]]
    set result [strandpi::kitref::compare $file $kitLib]
    list [lmap item [dict get $result arcs] {list [dict get $item cell] [dict get $item type] [dict get $item counted] \
            [format %.1f [dict get $item median_pct]]}] \
        [rounded [dict get $result overall]] \
        [string match "*pady pad>p2c disable (apart)*" [strandpi::kitref::text $result]]
} -result {{{padx combinational 1 4.0} {pady three_state_disable 0 50.0} {pady combinational 1 0.0}} {23 13 4.0000 8 12.0000 150.00 2.4000 0.6 3} 1}

test kitref-compare-6 {other slew thresholds or table axes fail} -body {
    set thresholds [variant thresholds {{slew_upper_threshold_pct_fall : 90} {slew_upper_threshold_pct_fall : 80}}]
    set axes [variant axes {{variable_1 : input_net_transition;} {variable_1 : total_output_net_capacitance;}
        {variable_2 : total_output_net_capacitance;} {variable_2 : input_net_transition;}}]
    list [outcome {strandpi::kitref::compare $thresholds $kitLib}] [outcome {strandpi::kitref::compare $axes $kitLib}]
} -match glob -result {{1 {*thresholds.lib: slew_upper_threshold_pct_fall is 80 where *kit.lib has 90, so its tables are not comparable}} {1 {*axes.lib:*: padx/pad cell_rise runs over 'total_output_net_capacitance input_net_transition', not input_net_transition by total_output_net_capacitance}}}

test kitref-compare-7 {a garbled value or a missing file fails} -body {
    set garbled [variant garbled {{"1.3, 1.3, 1.6, 1.5"} {"1.3, 1.3, l.6, 1.5"}}]
    list [outcome {strandpi::kitref::compare $garbled $kitLib}] \
        [outcome {strandpi::kitref::compare [file join $cases absent.lib] $kitLib}]
} -match glob -result {{1 {*garbled.lib:*: padx/pad cell_rise values value 'l.6' is not a number}} {1 {*absent.lib: Liberty not readable}}}

test kitref-text-1 {text: a row an arc and table, a row an arc, and the total} -body {
    set lines [split [strandpi::kitref::text [strandpi::kitref::compare $ownLib $kitLib]] \n]
    list [llength $lines] [lrange [lindex $lines 3] 0 end] [lrange [lindex $lines end] 0 end]
} -result {9 {padx c2p>pad cell_fall 0 4 - - - - - - -} {overall all 23 13 4.00 8 +12.00 +150.0 2.40 0.6 3}}

test kitref-run-1 {an unknown corner fails} -body {
    outcome {strandpi::kitref::run nokit_1p2V_25C}
} -match glob -result {1 {unknown corner 'nokit_1p2V_25C'*}}

file delete -force $scratch
cleanupTests
