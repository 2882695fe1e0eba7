# ---------------------------------------------------------------------------
# padhand.test  Hand decks against the written InOut16mA pad figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi strandpi.tcl]
set cases [file join $here cases padhand]

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-padhand-[pid]]
file delete -force $scratch
file mkdir $scratch
strandpi::pool::configure -root [file join $scratch runs] -jobs 3

set corner  typ_1p2V_3p3V_25C
set pad     sg13g2_IOPadInOut16mA
set build   [file normalize [file join $here .. build]]
set header  [file join $build headers $corner.sp]
set netlist [file join $build netlists $corner $pad.sp]
set liberty [strandpi::kit::own_io_lib $corner]

# Hand points, ns and pF, and the floor of the 1% allowance on times
set p2cPoint    {0.36 0.096}
set enablePoint {0.1 1.0}
set floorNs     0.001

# Supplies, V, and the share of its supply by which an output may sit off
# its rail before and after each edge
set supplies     [strandpi::kit::corner $corner]
set vdd          [dict get $supplies vdd]
set iovdd        [dict get $supplies iovdd]
set settledShare 0.002

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# ---------------------------------------------------------------------------
# Comparison, grid and readers
# ---------------------------------------------------------------------------

# Within SHARE (1%) of the hand value, or within FLOOR where that is more
proc agrees {value hand floor {share 0.01}} {
    expr {abs($value - $hand) <= max($share * abs($hand), $floor)}
}

# Both edges agree, and each Liberty edge misses the other hand edge, so
# that a swap in the Liberty fails
proc edges {libRise libFall handRise handFall floor {share 0.01}} {
    dict create \
        rise [agrees $libRise $handRise $floor $share] \
        fall [agrees $libFall $handFall $floor $share] \
        swap_fails [expr {![agrees $libRise $handFall $floor $share] && ![agrees $libFall $handRise $floor $share]}]
}

# A written file that is missing fails the test rather than skipping it
proc written {files} {
    foreach file $files {
        if {![file readable $file]} {
            error "$file: not written; tclsh bin/strandpi liberty writes it"
        }
    }
}

# Value of a Liberty table at an interior grid point
proc gridValue {file cell pin related type name slew load} {
    lassign [strandpi::liberty::arc_table $file $cell $pin $related $type $name] slews loads rows
    set who "$file: $cell/$pin $type from $related $name"
    set row [lsearch -exact -real $slews $slew]
    set column [lsearch -exact -real $loads $load]
    if {$row < 0} {
        error "$who: slew $slew ns is not in its index ($slews)"
    }
    if {$column < 0} {
        error "$who: load $load pF is not in its index ($loads)"
    }
    if {$row in [list 0 [expr {[llength $slews] - 1}]] && $column in [list 0 [expr {[llength $loads] - 1}]]} {
        error "$who: slew $slew ns, load $load pF is a corner of the grid"
    }
    return [lindex $rows $row $column]
}

# A plain attribute of a pin, outside its groups, as a number
proc pinValue {file cell pin name} {
    lassign [strandpi::liberty::pin_body $file $cell $pin] text start end

    # nested groups blanked in place, so indices still point into the file
    set own [string range $text [expr {$start + 1}] [expr {$end - 1}]]
    while {[regexp -indices {\{[^{}]*\}} $own span]} {
        lassign $span first last
        set own [string replace $own $first $last [string repeat " " [expr {$last - $first + 1}]]]
    }
    if {![regexp -indices "(?:^|\[\\s;\])$name\\s*:\\s*(\[^;\\s\]+)\\s*;" $own -> at]} {
        error "$file: $cell/$pin has no $name"
    }
    set value [string range $own {*}$at]
    if {![string is double -strict $value]} {
        set line [strandpi::liberty::line_at $text [expr {$start + 1 + [lindex $at 0]}]]
        error "$file:$line: $cell/$pin $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------------------
# Hand decks
# ---------------------------------------------------------------------------

# External load of the hand decks into the pad pin: the index of the hand
# point less the pin's own capacitance, which OpenSTA adds to it
proc padLoad {} {
    set pin [pinValue $::liberty $::pad pad capacitance]
    return [format %.6gp [expr {[lindex $::enablePoint 1] - $pin}]]
}

proc handDeck {name} {
    set file [file join $::cases $name.sp]
    if {![file readable $file]} {
        error "$file: cannot be read"
    }
    set text [slurp $file]
    if {[string first @PAD_LOAD@ $text] >= 0} {
        set text [string map [list @PAD_LOAD@ [padLoad]] $text]
    }
    set text [string map [list @HEADER@ $::header @NETLIST@ $::netlist] $text]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {@[A-Z_]+@} $line left]} {
            error "$file:$number: placeholder $left is not filled"
        }
    }
    return $text
}

# Measures of each named deck, in one pool batch
proc runHand {names} {
    set jobs [lmap name $names {list $name [handDeck $name]}]
    return [strandpi::pool::run padhand $jobs]
}

# Measures of NAME, from s to ns
proc handTimes {runs name measures} {
    set values {}
    foreach measure $measures {
        set value [strandpi::charlib::Measured "hand deck $name" [dict get $runs $name] $measure]
        dict set values $measure [expr {1e9 * $value}]
    }
    return $values
}

# 1 when every RAIL measure of NAME sits within 0.2% of SUPPLY of its level
proc atRails {runs name rails supply} {
    foreach {measure level} $rails {
        set value [strandpi::charlib::Measured "hand deck $name" [dict get $runs $name] $measure]
        if {abs($value - $level) > $::settledShare * $supply} {
            return "$measure $value V"
        }
    }
    return 1
}

# One line of the figures: Liberty, hand deck, and their difference in %
# and in ps or fF
proc report {figure liberty hand unit} {
    puts [format "padhand %-36s Liberty %9.6f %s  hand %9.6f %s  %+7.3f%%  %+8.3f %s" $figure \
        $liberty $unit $hand $unit [expr {100.0 * ($liberty - $hand) / abs($hand)}] \
        [expr {1000.0 * ($liberty - $hand)}] [expr {$unit eq "ns" ? "ps" : "fF"}]]
}

# ---------------------------------------------------------------------------
# Comparison rule
# ---------------------------------------------------------------------------

test padhand-rule-1 {1% of the hand value, just inside and just past, above and below} -body {
    lmap value {1.0099 1.0101 0.9901 0.9899 -1.0099 -1.0101} hand {1 1 1 1 -1 -1} {
        agrees $value $hand $floorNs
    }
} -result {1 0 1 0 1 0}

test padhand-rule-2 {below 0.1 ns the allowance is 1 ps, just inside and just past, above and below} -body {
    lmap value {0.05099 0.05101 0.04901 0.04899} {agrees $value 0.05 $floorNs}
} -result {1 0 1 0}

test padhand-rule-3 {a swap fails only when each edge misses the other hand edge, in both orders} -body {
    list [edges 1.00 2.00 1.00 2.00 $floorNs] [edges 2.00 1.00 1.00 2.00 $floorNs] \
        [edges 1.000 1.005 1.000 1.005 $floorNs] [edges 1.005 1.000 1.000 1.005 $floorNs] \
        [edges 1.000 1.030 1.000 1.030 0] [edges 1.030 1.000 1.030 1.000 0]
} -result {{rise 1 fall 1 swap_fails 1} {rise 0 fall 0 swap_fails 0} {rise 1 fall 1 swap_fails 0} {rise 1 fall 1 swap_fails 0} {rise 1 fall 1 swap_fails 1} {rise 1 fall 1 swap_fails 1}}

test padhand-rule-4 {an output 0.2% of its supply off its rail passes, just past fails, on either side; a missing or garbled level fails} -body {
    set made [dict create deck [dict create low 0.00659 high 3.29341 past_low 0.00661 past_high 3.29339 \
        under -0.00661 garbled nan]]
    list [atRails $made deck {low 0 high 3.3} 3.3] [atRails $made deck {past_low 0} 3.3] \
        [atRails $made deck {past_high 3.3} 3.3] [atRails $made deck {under 0} 3.3] \
        [outcome {atRails $made deck {absent 0} 3.3}] [outcome {atRails $made deck {garbled 0} 3.3}]
} -result {1 {past_low 0.00661 V} {past_high 3.29339 V} {under -0.00661 V} {1 {hand deck deck: run has no measure absent}} {1 {hand deck deck: measure garbled is not a number: 'nan'}}}

# ---------------------------------------------------------------------------
# Grid points and readers
# ---------------------------------------------------------------------------

test padhand-grid-1 {each hand point is a grid point of its tables and not a corner} -body {
    written [list $liberty]
    set points {}
    foreach {pin related type point} [list \
            p2c pad combinational $p2cPoint \
            pad c2p_en three_state_enable $enablePoint \
            pad c2p_en three_state_disable $enablePoint \
            pad c2p combinational $enablePoint] {
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lassign [strandpi::liberty::arc_table $liberty $pad $pin $related $type $name] slews loads
            lassign $point slew load
            gridValue $liberty $pad $pin $related $type $name $slew $load
            lappend points [list [lsearch -exact -real $slews $slew] [llength $slews] \
                [lsearch -exact -real $loads $load] [llength $loads]]
        }
    }
    lsort -unique $points
} -result {{1 7 1 7} {2 13 2 8}}

test padhand-grid-2 {a point off the grid, on a corner, or a missing table fails} -body {
    written [list $liberty]
    list [outcome {gridValue $liberty $pad pad c2p_en three_state_enable cell_rise 0.11 1}] \
        [outcome {gridValue $liberty $pad pad c2p_en three_state_enable cell_rise 0.1 1.5}] \
        [outcome {gridValue $liberty $pad pad c2p_en three_state_enable cell_rise 2.5 0.5}] \
        [outcome {gridValue $liberty $pad pad c2p three_state_enable cell_rise 0.1 1}]
} -match glob -result {{1 {*three_state_enable from c2p_en cell_rise: slew 0.11 ns is not in its index (0.02 0.1 *)}} {1 {*load 1.5 pF is not in its index (0.5 1.0 2.0 *)}} {1 {*slew 2.5 ns, load 0.5 pF is a corner of the grid}} {1 {*no three_state_enable timing group from c2p*}}}

test padhand-grid-3 {a garbled table value or pin capacitance, or a missing Liberty, fails with file and line} -body {
    written [list $liberty]
    set text [slurp $liberty]
    set cell [string first "cell ($pad)" $text]

    # an x before the first value of the enable cell_rise table
    set enable [string first "three_state_enable" $text $cell]
    set value [expr {[string first "\"" $text [string first "values (" $text $enable]] + 1}]
    set table [spit [file join $scratch table.lib] [string replace $text $value $value "x[string index $text $value]"]]
    set tableLine [strandpi::liberty::line_at $text $value]

    # an x after the rise capacitance of c2p_en
    set pin [string first "pin (c2p_en)" $text $cell]
    set end [string first ";" $text [string first "rise_capacitance" $text $pin]]
    set capacitance [spit [file join $scratch capacitance.lib] [string replace $text $end $end "x;"]]
    set capacitanceLine [strandpi::liberty::line_at $text $end]

    list [string match "*table.lib:$tableLine:*value 'x*' is not a number" \
            [lindex [outcome {gridValue $table $pad pad c2p_en three_state_enable cell_rise 0.1 1}] 1]] \
        [string match "*capacitance.lib:$capacitanceLine: $pad/c2p_en rise_capacitance '*x' is not a number" \
            [lindex [outcome {pinValue $capacitance $pad c2p_en rise_capacitance}] 1]] \
        [outcome {pinValue $liberty $pad c2p_en rise_capacitance_max}] \
        [outcome {gridValue [file join $scratch none.lib] $pad pad c2p_en three_state_enable cell_rise 0.1 1}] \
        [outcome {written [list [file join $scratch none.lib]]}]
} -match glob -result [list 1 1 [list 1 "*: $pad/c2p_en has no rise_capacitance_max"] {1 *none.lib*} \
    {1 {*none.lib: not written; tclsh bin/strandpi liberty writes it}}]

test padhand-grid-4 {the hand decks' 4 kohm pull and 10% disable level are padlib's} -body {
    list [expr {1.0 / $strandpi::padlib::pull_siemens}] $strandpi::padlib::disable_level \
        $strandpi::padlib::delay_level $strandpi::padlib::slew_levels
} -result {4000.0 0.1 0.5 {0.1 0.9}}

# ---------------------------------------------------------------------------
# Deck failures
# ---------------------------------------------------------------------------

test padhand-deck-1 {a missing deck or an unfilled placeholder fails with file and line} -body {
    set saved $cases
    set cases $scratch
    spit [file join $scratch loaded.sp] "* title\n.include @HEADER@\ncload p2c 0 @LOAD@\n.end\n"
    set result [list [outcome {handDeck absent}] [outcome {handDeck loaded}]]
    set cases $saved
    set result
} -match glob -result {{1 {*absent.sp: cannot be read}} {1 {*loaded.sp:3: placeholder @LOAD@ is not filled}}}

test padhand-deck-2 {a run whose measure never triggers fails} -body {
    outcome {runHand never}
} -match glob -result {1 {pool padhand: job never failed in *ngspice.log:*: Error: measure*hand_cell_rise*}}

# ---------------------------------------------------------------------------
# ngspice runs: one interior point of each table
# ---------------------------------------------------------------------------

set decks {p2c_off enable disable drive c2p_en_cap}
if {[catch {written [list $liberty $header $netlist]; runHand $decks} runs]} {
    set runError $runs
    set runs {}
}

# Liberty and hand values of one arc's four tables, ns
proc figures {deck pin related type point} {
    if {[info exists ::runError]} {
        error $::runError
    }
    lassign $point slew load
    set hand [handTimes $::runs $deck {hand_cell_rise hand_cell_fall hand_rise_transition hand_fall_transition}]
    set values {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set value [gridValue $::liberty $::pad $pin $related $type $name $slew $load]
        dict set values $name [list $value [dict get $hand hand_$name]]
    }
    return $values
}

# Both edges of one figure pair, printed and judged
proc pairs {deck values first second {share 0.01}} {
    lassign [dict get $values $first] libRise handRise
    lassign [dict get $values $second] libFall handFall
    report "$deck $first" $libRise $handRise ns
    report "$deck $second" $libFall $handFall ns
    edges $libRise $libFall $handRise $handFall $::floorNs $share
}

test padhand-p2c-1 {pad to p2c with the driver off: delays within 1% or 1 ps of the hand deck, swap fails} -body {
    set values [figures p2c_off p2c pad combinational $p2cPoint]
    dict merge [pairs p2c_off $values cell_rise cell_fall] [dict create rails \
        [atRails $runs p2c_off [list hand_p2c_before_rise 0 hand_p2c_before_fall $vdd hand_p2c_end 0] $vdd]]
} -result {rise 1 fall 1 swap_fails 1 rails 1}

test padhand-p2c-2 {pad to p2c with the driver off: transitions within 1% or 1 ps of the hand deck, swap fails} -body {
    set values [figures p2c_off p2c pad combinational $p2cPoint]
    pairs p2c_off $values rise_transition fall_transition
} -result {rise 1 fall 1 swap_fails 1}

test padhand-drive-1 {c2p to pad with the pin's own capacitance counted: delays within 1% of the hand deck, swap fails} -body {
    set values [figures drive pad c2p combinational $enablePoint]
    dict merge [pairs drive $values cell_rise cell_fall] [dict create rails \
        [atRails $runs drive [list hand_before_rise 0 hand_before_fall $iovdd hand_end 0] $iovdd]]
} -result {rise 1 fall 1 swap_fails 1 rails 1}

test padhand-drive-2 {c2p to pad with the pin's own capacitance counted: transitions within 1% of the hand deck, swap fails} -body {
    set values [figures drive pad c2p combinational $enablePoint]
    pairs drive $values rise_transition fall_transition
} -result {rise 1 fall 1 swap_fails 1}

test padhand-drive-3 {the hand decks load the pad with the index less the pin's own capacitance} -body {
    written [list $liberty]
    set pin [pinValue $liberty $pad pad capacitance]
    set text [handDeck drive]
    regexp -line {^cpad pad 0 (\S+)p$} $text -> load
    list [expr {abs($load + $pin - [lindex $enablePoint 1]) < 1e-5}] [expr {$pin > 0.1 && $pin < 0.3}] \
        [regexp -all -line {^cpad_(high|low) pad_\1 0 } [handDeck enable]]
} -result {1 1 2}

test padhand-enable-1 {three_state_enable: delays within 1% of the hand deck, swap fails} -body {
    set values [figures enable pad c2p_en three_state_enable $enablePoint]
    dict merge [pairs enable $values cell_rise cell_fall] [dict create rails [atRails $runs enable \
        [list hand_high_before 0 hand_high_end $iovdd hand_low_before $iovdd hand_low_end 0] $iovdd]]
} -result {rise 1 fall 1 swap_fails 1 rails 1}

test padhand-enable-2 {three_state_enable: transitions within 1% of the hand deck, swap fails} -body {
    set values [figures enable pad c2p_en three_state_enable $enablePoint]
    pairs enable $values rise_transition fall_transition
} -result {rise 1 fall 1 swap_fails 1}

test padhand-disable-1 {three_state_disable: 10% moves under the pull within 1% of the hand deck, swap fails} -body {
    set values [figures disable pad c2p_en three_state_disable $enablePoint]
    dict merge [pairs disable $values cell_rise cell_fall] [dict create rails \
        [atRails $runs disable [list hand_high_before $iovdd hand_low_before 0] $iovdd]]
} -result {rise 1 fall 1 swap_fails 1 rails 1}

# The disable group holds the enable transitions of the same point, so its
# transitions are judged against the hand enable deck.
test padhand-disable-2 {three_state_disable: transitions within 1% of the hand enable deck, swap fails} -body {
    set enable [figures enable pad c2p_en three_state_enable $enablePoint]
    set values {}
    foreach name {rise_transition fall_transition} {
        dict set values $name [list [gridValue $liberty $pad pad c2p_en three_state_disable $name {*}$enablePoint] \
            [lindex [dict get $enable $name] 1]]
    }
    pairs disable $values rise_transition fall_transition
} -result {rise 1 fall 1 swap_fails 1}

test padhand-cap-1 {c2p_en rise and fall capacitance within 1% of the hand deck, swap fails} -body {
    if {[info exists runError]} {
        error $runError
    }
    set charges {}
    foreach name {hand_q_before_rise hand_q_before_fall hand_q_end} {
        dict set charges $name [strandpi::charlib::Measured "hand deck c2p_en_cap" \
            [dict get $runs c2p_en_cap] $name]
    }
    set handRise [expr {([dict get $charges hand_q_before_fall] - [dict get $charges hand_q_before_rise]) / $vdd / 1000.0}]
    set handFall [expr {([dict get $charges hand_q_before_fall] - [dict get $charges hand_q_end]) / $vdd / 1000.0}]
    set libRise [pinValue $liberty $pad c2p_en rise_capacitance]
    set libFall [pinValue $liberty $pad c2p_en fall_capacitance]
    report "c2p_en_cap rise_capacitance" $libRise $handRise pF
    report "c2p_en_cap fall_capacitance" $libFall $handFall pF
    edges $libRise $libFall $handRise $handFall 0
} -result {rise 1 fall 1 swap_fails 1}

file delete -force $scratch
cleanupTests
