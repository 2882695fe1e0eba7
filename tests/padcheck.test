# ---------------------------------------------------------------------------
# padcheck.test  Own checks of the bidirectional pad's Liberty
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi strandpi.tcl]
set cases [file join $here cases padcheck]

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-padcheck-[pid]]
file delete -force $scratch
file mkdir $scratch
unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
strandpi::pool::configure -jobs 3

set corner  typ_1p2V_3p3V_25C
set liberty [strandpi::kit::own_io_lib $corner]

# supplies as a context holds them, for the run checks
set supplies {vdd 1.2 iovdd 3.3}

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

proc within {value} {
    expr {$value <= 1.0}
}

# ---------------------------------------------------------------------------
# Comparisons
# ---------------------------------------------------------------------------

test padcheck-excess-1 {5% of the ngspice value, just inside and just past, above and below} -body {
    lmap table {1.0499 1.0501 0.9501 0.9499} {within [strandpi::padcheck::excess $table 1.0]}
} -result {1 0 1 0}

test padcheck-excess-2 {below 40 ps the allowance is 2 ps, also for a negative delay} -body {
    lmap table {0.0219 0.0221 -0.0119 -0.0079} ngspice {0.02 0.02 -0.01 -0.01} {
        within [strandpi::padcheck::excess $table $ngspice]
    }
} -result {1 0 1 0}

test padcheck-excess-3 {a missing table value or measure fails} -body {
    set run {cell_rise 5e-11 rise_transition 3e-10 cell_fall 9e-10 p2c_before_fall 1.2 p2c_before_rise 0 p2c_after 1.2}
    list [outcome {strandpi::padcheck::excess "" 1.0}] [outcome {strandpi::padcheck::excess 1.0 nan}] \
        [outcome {strandpi::padcheck::checked $supplies receiver - receiver $run}]
} -result {{1 {table value is not a number: ''}} {1 {ngspice value is not a number: 'nan'}} {1 {receiver: run has no measure fall_transition}}}

test padcheck-cap-1 {a factor of 1.35 either way, just inside and just past} -body {
    lmap written {0.013499 0.013501 0.01 0.01} ngspice {0.01 0.01 0.013499 0.013501} {
        expr {[strandpi::padcheck::cap_ratio $written $ngspice] <= 1.35}
    }
} -result {1 0 1 0}

test padcheck-cap-2 {a missing or empty capacitance or charge fails} -body {
    list [outcome {strandpi::padcheck::cap_ratio 0.027 ""}] [outcome {strandpi::padcheck::cap_ratio 0.027 0}] \
        [outcome {strandpi::padcheck::checked $supplies charge - charge {q_rise -3.2e-14}}] \
        [outcome {strandpi::padcheck::checked $supplies charge - charge {q_rise 3.2e-14 q_fall 3.3e-14}}]
} -result {{1 {ngspice capacitance is not a number: ''}} {1 {capacitance must be positive: written 0.027 pF, ngspice 0.0 pF}} {1 {charge: run has no measure q_fall}} {1 {charge: q_rise draws no charge into c2p_en (-3.2e-14 C)}}}

test padcheck-cap-3 {1% of the same edge's charge, just inside and just past, above and below, and swapped edges} -body {
    list [lmap written {0.010099 0.010101 0.009901 0.009899} {
            expr {[strandpi::padcheck::cap_pct $written 0.01] <= 1.0}
        }] \
        [expr {[strandpi::padcheck::cap_pct 0.027507 0.026691] <= 1.0}] \
        [expr {[strandpi::padcheck::cap_pct 0.026708 0.027508] <= 1.0}] \
        [outcome {strandpi::padcheck::cap_pct 0.027 ""}]
} -result {{1 0 1 0} 0 0 {1 {ngspice capacitance is not a number: ''}}}

test padcheck-chain-1 {10% of the ngspice delay, just inside and just past, above and below} -body {
    lmap sta {1.0999 1.1001 0.9001 0.8999} {
        expr {abs([strandpi::padcheck::chain_error $sta 1.0]) <= 10.0}
    }
} -result {1 0 1 0}

test padcheck-chain-2 {a missing arrival or chain measure fails} -body {
    set run {chain_rise 1.6e-9 p2c_before_fall 1.2 pad_before_fall 3.3 p2c_before_rise 0 pad_before_rise 0
             p2c_after 1.2 pad_after 3.3}
    list [outcome {strandpi::padcheck::chain_error "" 1.6}] \
        [outcome {strandpi::padcheck::checked $supplies chain - chain $run}]
} -result {{1 {OpenSTA arrival is not a number: ''}} {1 {chain: run has no measure chain_fall}}}

test padcheck-chain-3 {the OpenSTA report gives both arrivals and the c2p slew; a lost path, a turned edge or a warning fails} -body {
    set text [slurp [file join $cases chain_report.txt]]
    set fall [string first "chain fall" $text]
    list [strandpi::padcheck::chain_parse $text chain.log] \
        [outcome {strandpi::padcheck::chain_parse [string range $text 0 $fall-1] short.log}] \
        [outcome {strandpi::padcheck::chain_parse [string map {"v io/pad" "^ io/pad"} $text] turned.log}] \
        [outcome {strandpi::padcheck::chain_parse "Warning: made up\n$text" warned.log}]
} -result {{rise {arrival 1.612452 c2p_slew 0.25} fall {arrival 2.191735 c2p_slew 0.25}} {1 {short.log: no fall path from c2p to p2c}} {1 {turned.log: the fall path reaches io/pad on a rise edge}} {1 {warned.log:1: Warning: made up}}}

test padcheck-worst-1 {the worst of unequal values, in both orders} -body {
    list [strandpi::padcheck::worst {first 0.3 second 0.7}] [strandpi::padcheck::worst {second 0.7 first 0.3}] \
        [outcome {strandpi::padcheck::worst {first 0.3 second {}}}]
} -result {{second 0.7} {second 0.7} {1 {value of second is not a number: ''}}}

# ---------------------------------------------------------------------------
# Tables and points
# ---------------------------------------------------------------------------

# Corners 1, 4, 6 and 20 all differ
set slews {1 2 4}
set loads {10 20 40}
set rows  {{1 2 4} {3 5 9} {6 11 20}}

test padcheck-lookup-1 {bilinear off the grid in both axes, in the last interval, on the grid and at the far corner} -body {
    lmap point {{1.5 15} {1.25 35} {3 30} {2 20} {4 40}} {
        strandpi::padcheck::lookup $slews $loads $rows {*}$point
    }
} -result {2.75 4.625 11.25 5.0 20.0}

test padcheck-lookup-2 {a point outside the index fails} -body {
    list [outcome {strandpi::padcheck::lookup $slews $loads $rows 0.5 15}] \
        [outcome {strandpi::padcheck::lookup $slews $loads $rows 1.5 41}]
} -result {{1 {slew: 0.5 lies outside the index 1 to 4}} {1 {load: 41 lies outside the index 10 to 40}}}

test padcheck-points-1 {an inner grid point and the 4-digit midpoint below it; two points an axis fail} -body {
    list [strandpi::padcheck::points {0.02 0.1 0.17 0.33 0.64 1.26 2.5} {0.5 1 2 3 4 7 10}] \
        [strandpi::padcheck::points {0.12 0.24 0.36 0.48 0.6 0.75 0.9 1.2} {0.024 0.048 0.096 0.144 0.192 0.24}] \
        [outcome {strandpi::padcheck::points {0.1 0.2} {1 2 3}}]
} -result {{grid {0.33 3} between {0.25 2.5}} {grid {0.6 0.144} between {0.54 0.12}} {1 {the slew index needs three points for an inner grid point: '0.1 0.2'}}}

test padcheck-table-1 {the written Liberty's levels; a missing group or uneven levels fail} -body {
    set text [slurp $liberty]
    set uneven [spit [file join $scratch uneven.lib] \
        [string map {"slew_lower_threshold_pct_fall : 10;" "slew_lower_threshold_pct_fall : 20;"} $text]]
    list [strandpi::padcheck::thresholds $liberty] \
        [outcome {strandpi::padcheck::table $liberty pad c2p three_state_enable cell_rise}] \
        [outcome {strandpi::padcheck::thresholds $uneven}]
} -match glob -result {{delay 0.5 low 0.1 high 0.9} {1 {*sg13g2_IOPadInOut16mA/pad has no three_state_enable timing group from c2p}} {1 {*uneven.lib: slew_lower_threshold_pct_rise, slew_lower_threshold_pct_fall differ (10.0, 20.0)}}}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Times of every PWL breakpoint after 0 and the stop, in steps
proc phases {deck} {
    regexp -line {^\.tran \S+ (\S+)p 0 (\S+)p$} $deck -> stop step
    set times [list $stop]
    foreach {- points} [regexp -all -inline -line {pwl\(([^)]*)\)} $deck] {
        foreach {time level} $points {
            if {$time ne "0"} {
                lappend times [string trimright $time p]
            }
        }
    }
    lsort -unique [lmap time $times {format %.3f [expr {fmod($time / $step, 1.0)}]}]
}

test padcheck-deck-1 {breakpoints and stops 0.37 of a step past the grid; the pad load is the index less the pin's own} -body {
    set ctx [strandpi::padcheck::context $corner]
    set enable [strandpi::padcheck::enable_deck $ctx high 0.25 2.5]
    regexp -line {^cpad pad 0 (\S+)p$} $enable -> external
    list [phases $enable] [phases [strandpi::padcheck::disable_deck $ctx low 0.02 0.5]] \
        [phases [strandpi::padcheck::receiver_deck $ctx 0.825 0.168]] \
        [phases [strandpi::padcheck::chain_deck $ctx 0.25 2.5 0.05]] [phases [strandpi::padcheck::charge_deck $ctx]] \
        [expr {abs($external + [dict get $ctx pin_pf] - 2.5) < 1e-9}]
} -result {0.370 0.370 0.370 0.370 0.370 1}

# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

test padcheck-run-1 {pad to p2c with the driver off at the table's inner grid point, each table within max(5%, 2 ps)} -body {
    set ctx [strandpi::padcheck::context $corner]
    lassign [strandpi::padcheck::table $liberty p2c pad combinational cell_rise] slews loads
    lassign [dict get [strandpi::padcheck::points $slews $loads] grid] slew load
    set runs [strandpi::pool::run padcheck [list [list receiver \
        [strandpi::padcheck::receiver_deck $ctx $slew $load]]]]
    set measured [strandpi::padcheck::checked $ctx receiver - receiver [dict get $runs receiver]]
    lmap name {cell_rise rise_transition cell_fall fall_transition} {
        lassign [strandpi::padcheck::table $liberty p2c pad combinational $name] slews loads values
        within [strandpi::padcheck::excess [strandpi::padcheck::lookup $slews $loads $values $slew $load] \
            [dict get $measured $name]]
    }
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
