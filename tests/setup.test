# ---------------------------------------------------------------------------
# setup.test  Flip-flop setup term against OpenSTA's own check
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib strandpi strandpi.tcl]

set corner  typ_1p2V_3p3V_25C
set cell    sg13g2_dfrbp_1
set liberty [strandpi::kit::stdcell_lib $corner]

# Data slew of the check, ps, off the table's grid; the clock slew is the
# kit entry's own
set dataSlew  300.0
set clockSlew [expr {1000.0 * [dict get [strandpi::kit::reads $cell D] clock_ns]}]

# OpenSTA's library setup time of a lone flip-flop, its data port at the
# given slew and its ideal clock at the clock slew, for one data edge, ps
proc opensta_setup {edge} {
    global liberty cell dataSlew clockSlew
    set dir [file join $::root build tests setup_$edge]
    file mkdir $dir
    set channel [open [file join $dir ff.v] w]
    puts $channel "module top (d, clk, q);\n  input d, clk;\n  output q;\n\
        $cell ff (.D(d), .CLK(clk), .RESET_B(1'b1), .Q(q), .Q_N());\nendmodule"
    close $channel
    set channel [open [file join $dir check.tcl] w]
    puts $channel [join [list \
        "read_liberty [list $liberty]" \
        "read_verilog [list [file join $dir ff.v]]" \
        "link_design top" \
        "set_cmd_units -time ps -capacitance pF" \
        "create_clock -name clk -period 10000 \[get_ports clk\]" \
        "set_clock_transition $clockSlew \[get_clocks clk\]" \
        "set_input_delay 0 -clock clk \[get_ports d\]" \
        "set_input_transition $dataSlew \[get_ports d\]" \
        "report_checks -path_delay max -${edge}_to \[get_pins ff/D\] -format full -digits 4"] \n]
    close $channel
    set log [exec sta -no_init -exit [file join $dir check.tcl] 2>@1]
    if {![regexp -line {^\s*(-?[0-9.]+)\s+\S+\s+library setup time$} $log -> value]} {
        error "no library setup time in OpenSTA's report:\n$log"
    }
    # the report gives the required time's change, which is minus the setup
    return [expr {-$value}]
}

proc lookup {edge {tableEdge ""}} {
    global liberty cell dataSlew clockSlew
    if {$tableEdge eq ""} {
        set tableEdge $edge
    }
    set table [strandpi::proof::setup_table $liberty $cell D [strandpi::kit::reads $cell D] $tableEdge]
    return [strandpi::proof::setup_ps $table $dataSlew $clockSlew]
}

test setup-opensta-1 {the setup term at an off-grid data slew is OpenSTA's, on both data edges} -body {
    lmap edge {rise fall} {
        expr {abs([lookup $edge] - [opensta_setup $edge]) < 0.01}
    }
} -result {1 1}

test setup-opensta-2 {the other edge's table or swapped axes miss OpenSTA's value by far more than the check allows} -body {
    set rise [opensta_setup rise]
    set fall [opensta_setup fall]
    lassign [strandpi::proof::setup_table $liberty $cell D [strandpi::kit::reads $cell D] rise] data clocks rows
    set swapped [strandpi::proof::setup_ps [list $clocks $data $rows] $clockSlew $dataSlew]
    list [expr {abs([lookup rise fall] - $rise) > 5}] [expr {abs([lookup fall rise] - $fall) > 5}] \
        [expr {abs($swapped - $rise) > 0.5 * $rise}]
} -result {1 1 1}

cleanupTests
