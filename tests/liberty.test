# ---------------------------------------------------------------------------
# liberty.test  Pin capacitance and slew index readers
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {liberty charlib} {
    source [file join $here .. lib strandpi $stage.tcl]
}
set small [file join $here cases liberty small.lib]
set arcs  [file join $here cases liberty arcs.lib]

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

test liberty-1.1 {mean of rise and fall capacitance, in fF} -body {
    strandpi::liberty::pin_cap_ff $small buf_a A
} -result 3.0

test liberty-1.2 {slew index of the arc into X} -body {
    strandpi::liberty::slew_index $small buf_a X A
} -result {0.01 0.1}

test liberty-2.1 {a missing cell fails} -body {
    strandpi::liberty::pin_cap_ff $small nokit_cell A
} -returnCodes error -match glob -result {*small.lib: no cell nokit_cell}

test liberty-2.2 {a missing pin fails} -body {
    strandpi::liberty::pin_cap_ff $small buf_a B
} -returnCodes error -match glob -result {*small.lib: cell buf_a has no pin B}

test liberty-2.3 {a garbled capacitance fails with its line} -body {
    strandpi::liberty::pin_cap_ff $small buf_b A
} -returnCodes error -match glob -result {*small.lib:26: buf_b/A capacitance '0.0O5' is not a number}

test liberty-2.4 {a garbled index fails} -body {
    strandpi::liberty::slew_index $small buf_b X A
} -returnCodes error -match glob -result {*buf_b/X index_1 value 'x' is not a number}

test liberty-2.5 {a missing file fails} -body {
    strandpi::liberty::pin_cap_ff [file join $here cases liberty absent.lib] buf_a A
} -returnCodes error -match glob -result {*absent.lib: Liberty not readable}

# ---------------------------------------------------------------------------
# Arc tables
# ---------------------------------------------------------------------------

test liberty-3.1 {arc table read back as index_1, index_2 and rows} -body {
    strandpi::liberty::arc_table $arcs pad_a Y A combinational cell_rise
} -result {{0.1 0.3 0.7} {1.0 2.0 5.0} {{0.11 0.17 0.29} {0.23 0.31 0.47} {0.41 0.53 0.83}}}

# Corners all differ. Hand values: at (0.2, 1.5) the mean of the four first
# corners; at (0.5, 4) u = 1/2, v = 2/3 in the last cell, so
# (0.31 + 0.53) / 6 + (0.47 + 0.83) / 3; at (0.6, 2.6) u = 3/4, v = 1/5, so
# 0.2 * 0.31 + 0.05 * 0.47 + 0.6 * 0.53 + 0.15 * 0.83.
test liberty-3.2 {read-back table interpolated off the grid, in the first and the last interval} -body {
    lassign [strandpi::liberty::arc_table $arcs pad_a Y A combinational cell_rise] slews loads rows
    lmap point {{0.2 1.5} {0.5 4.0} {0.6 2.6}} {
        format %.6f [strandpi::charlib::bilinear $slews $loads $rows {*}$point]
    }
} -result {0.205000 0.573333 0.528000}

test liberty-3.3 {index from the template, a commented table skipped} -body {
    set table [strandpi::liberty::arc_group $arcs pad_a Y A combinational cell_fall]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table rows] \
        [dict get $table template] [dict get $table variables] [dict get $table line]
} -result {{0.1 0.2} {1.0 2.0} {{0.12 0.14} {0.16 0.19}} grid_2x2 {input_net_transition total_output_net_capacitance} 50}

test liberty-3.4 {timing type picks the group, in both file orders} -body {
    list [lindex [strandpi::liberty::arc_table $arcs pad_a Y EN three_state_enable cell_rise] 2] \
        [lindex [strandpi::liberty::arc_table $arcs pad_a Y EN three_state_disable cell_rise] 2]
} -result {{{0.5 0.6} {0.7 0.8}} {{0.2 0.3} {0.4 0.5}}}

test liberty-3.5 {every timing group with its tables, and the cells} -body {
    list [strandpi::liberty::arcs $arcs] [strandpi::liberty::cells $arcs]
} -result {{{pad_a Y A combinational {cell_rise cell_fall}} {pad_a Y EN three_state_enable cell_rise} {pad_a Y EN three_state_disable cell_rise} {pad_b Y A combinational cell_rise} {pad_b Y A combinational cell_rise} {pad_c Y A combinational {cell_rise rise_transition cell_fall fall_transition}} {pad_d Y A combinational cell_rise}} {pad_a pad_b pad_c pad_d}}

test liberty-3.6 {time unit in ns} -body {
    strandpi::liberty::time_ns $arcs
} -result 1.0

test liberty-4.1 {a missing cell, pin, group or table fails with its line} -body {
    list [outcome {strandpi::liberty::arc_table $arcs nokit_cell Y A combinational cell_rise}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_a Z A combinational cell_rise}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_a Y B combinational cell_rise}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_a Y A three_state_enable cell_rise}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_a Y A combinational rise_transition}]
} -match glob -result {{1 {*arcs.lib:3: library has no cell nokit_cell}} {1 {*arcs.lib:18: cell pad_a has no pin Z}} {1 {*arcs.lib:27: pad_a/Y has no combinational timing group from B}} {1 {*arcs.lib:27: pad_a/Y has no three_state_enable timing group from A}} {1 {*arcs.lib:37: pad_a/Y timing group from A has no rise_transition}}}

test liberty-4.2 {two matching groups fail, a group without timing_type being combinational} -body {
    outcome {strandpi::liberty::arc_table $arcs pad_b Y A combinational cell_rise}
} -match glob -result {1 {*arcs.lib:90: pad_b/Y has more than one combinational timing group from A (lines 82 and 90)}}

test liberty-4.3 {a garbled value, a short row, a falling index, an extra row or no index fails with its line} -body {
    list [outcome {strandpi::liberty::arc_table $arcs pad_c Y A combinational cell_rise}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_c Y A combinational rise_transition}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_c Y A combinational cell_fall}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_c Y A combinational fall_transition}] \
        [outcome {strandpi::liberty::arc_table $arcs pad_d Y A combinational cell_rise}]
} -match glob -result {{1 {*arcs.lib:115: pad_c/Y cell_rise values value 'O.4' is not a number}} {1 {*arcs.lib:117: pad_c/Y rise_transition values are not 2 x 2}} {1 {*arcs.lib:122: pad_c/Y cell_fall index_1 does not increase at 0.1}} {1 {*arcs.lib:127: pad_c/Y fall_transition values are not 2 x 2}} {1 {*arcs.lib:140: pad_d/Y cell_rise has no index_1}}}

test liberty-4.4 {a cut file or a missing file fails} -body {
    list [outcome {strandpi::liberty::arc_table [file join $here cases liberty cut.lib] pad_a Y A combinational cell_rise}] \
        [outcome {strandpi::liberty::arc_table [file join $here cases liberty absent.lib] pad_a Y A combinational cell_rise}]
} -match glob -result {{1 {*cut.lib:1: library group is not closed}} {1 {*absent.lib: Liberty not readable}}}

test liberty-4.5 {a file rewritten after a read is read again} -body {
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set file [file join $tmp strandpi-liberty-[pid].lib]
    set channel [open $arcs]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    set before [lindex [strandpi::liberty::arc_table $file pad_a Y A combinational cell_rise] 2 0]
    set channel [open $file w]
    puts -nonewline $channel [string map {{"0.11, 0.17, 0.29"} {"0.12, 0.17, 0.29"}} $text]
    close $channel
    set after [lindex [strandpi::liberty::arc_table $file pad_a Y A combinational cell_rise] 2 0]
    file delete $file
    list $before $after
} -result {{0.11 0.17 0.29} {0.12 0.17 0.29}}

test liberty-4.6 {Inf, NaN, hexadecimal, an overflow or an empty entry is not a number} -body {
    lmap value {Inf NaN 0x10 1e400 {}} {
        outcome {strandpi::liberty::numbers "list" "0.1, $value"}
    }
} -result {{1 {list value 'Inf' is not a number}} {1 {list value 'NaN' is not a number}} {1 {list value '0x10' is not a number}} {1 {list value '1e400' is not a number}} {1 {list value '' is not a number}}}

cleanupTests
