# ---------------------------------------------------------------------------
# readers.test  OpenSTA and Yosys on the written Liberty files
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty charlib} {
    source [file join $here .. lib strandpi $stage.tcl]
}
set cases [file join $here cases readers]

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-readers-[pid]]
file delete -force $scratch
file mkdir $scratch

set corner    typ_1p2V_3p3V_25C
set padLib    [strandpi::kit::own_io_lib $corner]
set bufferLib [strandpi::kit::own_lib $corner]
set kitLib    [strandpi::kit::stdcell_lib $corner]
set kitIoLib  [strandpi::kit::io_lib $corner]

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

# A written Liberty that is missing fails the test rather than skipping it
proc written {files} {
    foreach file $files {
        if {![file readable $file]} {
            error "$file: not written; tests/run builds it before the unit tests"
        }
    }
}

# Warning and Error lines of OpenSTA reading each file and nothing else
proc staRead {files} {
    set script [file join $::scratch read.tcl]
    set channel [open $script w]
    foreach file $files {
        puts $channel [list read_liberty $file]
    }
    close $channel
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {^\s*(Warning|Error)}]
    if {$status && ![llength $lines]} {
        lappend lines "sta failed: $output"
    }
    return $lines
}

# Yosys reads LIBERTIES as black boxes, the kit's stdcell Liberty last and
# without replacing a cell already read, so the project's own buffer is the
# one instantiated. Flip-flops go to sg13g2_dfrbp_1: the kit also holds
# sg13g2_dfrbpq_1, which dfflibmap would take for its smaller area.
# Returns the warning and error lines, and the cell types of the netlist
# with their counts.
proc yosysMap {liberties design {mapFlops 1}} {
    set netlist [file join $::scratch mapped.v]
    file delete $netlist
    set lines {}
    foreach file $liberties {
        lappend lines [list read_liberty -lib $file]
    }
    lappend lines [list read_liberty -lib -nooverwrite $::kitLib] \
        [list read_verilog $design] \
        "synth -top top"
    if {$mapFlops} {
        lappend lines [list dfflibmap -liberty $::kitLib -dont_use sg13g2_dfrbpq_*]
    }
    lappend lines [list abc -liberty $::kitLib] \
        "opt_clean" \
        "hierarchy -check -top top" \
        "check -assert" \
        "stat" \
        [list write_verilog -noexpr -noattr $netlist]
    set script [file join $::scratch map.ys]
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    set status [catch {exec yosys -s $script 2>@1} output]
    set problems [lsearch -all -inline -regexp -nocase [split $output \n] {^\s*(warning|error)}]
    if {$status && ![llength $problems]} {
        lappend problems "yosys failed: [lrange [split $output \n] end-5 end]"
    }
    if {$status} {
        return [list $problems {}]
    }

    # Cell types of the written netlist, where -noexpr keeps internal cells
    # as instances. The count must match stat's, so an instance the pattern
    # misses shows.
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set counts [dict create]
    foreach {match type} [regexp -all -inline -line {^\s*(\\?\S+)\s+\S+\s*(?:/\*[^*]*\*/\s*)?\($} $text] {
        dict incr counts [string trimleft $type \\]
    }
    set total [tcl::mathop::+ 0 {*}[dict values $counts]]
    if {![regexp -line {^\s*(\d+) cells$} $output -> stated] || $stated != $total} {
        lappend problems "netlist holds $total cells, stat reports [expr {[info exists stated] ? $stated : "none"}]"
    }
    return [list $problems [lsort -stride 2 -index 0 $counts]]
}

# Types of COUNTS that are internal or in none of LIBERTIES
proc unmapped {counts liberties} {
    set known {}
    foreach file $liberties {
        lappend known {*}[strandpi::liberty::cells $file]
    }
    lmap type [dict keys $counts] {
        expr {[string match {$*} $type] || $type ni $known ? $type : [continue]}
    }
}

# ---------------------------------------------------------------------------
# The checks themselves
# ---------------------------------------------------------------------------

test readers-check-1 {a written Liberty that is missing fails} -body {
    outcome {written [list [file join $scratch strand_pi_sg13g2_io_nokit.lib]]}
} -match glob -result {1 {*strand_pi_sg13g2_io_nokit.lib: not written; tests/run builds it before the unit tests}}

test readers-check-2 {OpenSTA on a cut Liberty gives an Error line} -body {
    set channel [open $kitIoLib]
    set text [read $channel]
    close $channel
    set cut [file join $scratch cut.lib]
    set channel [open $cut w]
    puts -nonewline $channel [string range $text 0 end-400]
    close $channel
    expr {[llength [staRead [list $cut]]] > 0}
} -result 1

test readers-check-3 {flip-flops left to Yosys and a cell no library holds are found} -body {
    set design [file join $scratch unknown.v]
    set channel [open $design w]
    puts $channel "module top (input a, output x);\n    nokit_cell held (.A(a), .X(x));\nendmodule"
    close $channel
    lassign [yosysMap [list $kitIoLib] [file join $cases top.v] 0] problems counts
    list $problems [unmapped $counts [list $kitIoLib $kitLib]] \
        [expr {[llength [lindex [yosysMap [list $kitIoLib] $design] 0]] > 0}]
} -result {{} {{$_DFF_PN0_}} 1}

# ---------------------------------------------------------------------------
# Written libraries
# ---------------------------------------------------------------------------

test readers-sta-1 {OpenSTA reads the pad and buffer Liberty, with the kit's stdcell Liberty, cleanly} -body {
    written [list $padLib $bufferLib]
    staRead [list $padLib $bufferLib $kitLib]
} -result {}

test readers-yosys-1 {Yosys maps pad to flip-flop and flip-flops through both buffers to pads, all cells mapped} -body {
    written [list $padLib $bufferLib]
    lassign [yosysMap [list $padLib $bufferLib] [file join $cases top.v]] problems counts
    list $problems [unmapped $counts [list $padLib $bufferLib $kitLib]] $counts
} -result {{} {} {sg13g2_IOPadIn 1 sg13g2_IOPadOut30mA 1 sg13g2_IOPadOut4mA 1 sg13g2_buf_4 1 sg13g2_buf_8 1 sg13g2_dfrbp_1 2}}

# OpenSTA keeps the largest slew of all arcs into a pin, so a three-state
# group with the pull's slow swing would become the pad slew of every path.
test readers-sta-2 {the bidirectional pad's slew on the c2p path stays at its driven tables} -body {
    written [list $padLib]
    set verilog [file join $scratch inout.v]
    set channel [open $verilog w]
    puts $channel "module top (c2p, c2p_en, pad, p2c);
  input c2p, c2p_en;
  inout pad;
  output p2c;
  sg13g2_IOPadInOut16mA u1 (.c2p(c2p), .c2p_en(c2p_en), .pad(pad), .p2c(p2c));
endmodule"
    close $channel
    set script [file join $scratch slew.tcl]
    set channel [open $script w]
    puts $channel [join [list [list read_liberty $padLib] [list read_verilog $verilog] "link_design top" \
        "set_input_transition 0.1 \[get_ports {c2p c2p_en}\]" "set_load -pin_load 4.0 \[get_ports pad\]" \
        "sta::find_timing" \
        "foreach edge {rise fall} {puts \"slew \$edge \[get_property \[get_pins u1/pad\] slew_max_\$edge\]\"}"] \n]
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]

    # the load is the pin load and the pad pin's own capacitance
    regexp {pin \(pad\)[^\}]*?\scapacitance : ([^;]+);} \
        [string range [strandpi::liberty::text $padLib] [string first "cell (sg13g2_IOPadInOut16mA)" \
            [strandpi::liberty::text $padLib]] end] -> padCap
    set load [expr {4.0 + $padCap}]
    set result {}
    foreach edge {rise fall} {
        if {![regexp "slew $edge (\\S+)" $output -> slew]} {
            error "no $edge slew in: $output"
        }
        set driven [dict create]
        foreach {type related} {combinational c2p three_state_enable c2p_en} {
            lassign [strandpi::liberty::arc_table $padLib sg13g2_IOPadInOut16mA pad $related $type \
                ${edge}_transition] slews loads rows
            dict set driven $type [strandpi::charlib::bilinear $slews $loads $rows 0.1 $load]
        }
        set expected [tcl::mathfunc::max {*}[dict values $driven]]
        lappend result $edge [expr {abs($slew - $expected) <= 1e-3 * $expected}] \
            [expr {$slew < 1.2 * [dict get $driven combinational]}]
    }
    set result
} -result {rise 1 1 fall 1 1}

file delete -force $scratch
cleanupTests
