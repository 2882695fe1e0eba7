# ---------------------------------------------------------------------------
# sta.test  OpenSTA batch runner, Verilog and result parser
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi sta.tcl]
set cases [file join $here cases sta]
source [file join $cases stages.tcl]
set corner typ_1p2V_3p3V_25C
# the kit libraries only: these tests time the runner, not the project Liberty
set kit [list [strandpi::kit::stdcell_lib $corner] [strandpi::kit::io_lib $corner]]
set scratch [file join $here .. build sta tests]
file delete -force $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

proc stage_with {key value} {
    return [list [dict replace [lindex $::stages 0] $key $value]]
}

proc sink_with {index key value} {
    set stage [lindex $::stages 0]
    set sinks [dict get $stage sinks]
    lset sinks $index [dict replace [lindex $sinks $index] $key $value]
    return [list [dict replace $stage sinks $sinks]]
}

# Result text for the two stages at one slew, every value 1.0
proc good_text {} {
    set lines {}
    foreach stage $::stages {
        foreach edge {rise fall} {
            foreach pin [strandpi::sta::pins $stage] {
                lappend lines "result [dict get $stage id] 0.05 $edge $pin arrival 1.0 slew 1.0"
            }
        }
    }
    return [join $lines \n]
}

proc with_line {index line} {
    return [join [lreplace [split [good_text] \n] $index $index $line] \n]
}

# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------

test verilog-1 {two stages give ports, nets and instances by id} -body {
    set text [strandpi::sta::verilog $stages]
    set found {}
    foreach line {
        "module strandpi_stages (s0_a, s0_pad, s1_a);"
        "  inout  s0_pad;"
        "  sg13g2_buf_4 s0_drv (.A(s0_a), .X(s0_net));"
        "  sg13g2_dfrbp_1 s0_ff (.D(s0_net), .CLK(1'b0), .RESET_B(1'b1), .Q(), .Q_N());"
        "  sg13g2_IOPadOut4mA s0_pad0 (.c2p(s0_net), .pad(s0_pad));"
        "  sg13g2_buf_8 s1_buf (.A(s1_net), .X());"
    } {
        lappend found [expr {[lsearch -exact [split $text \n] $line] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1}

test verilog-2 {pad input driver feeds its pad pin from the stage port} -body {
    set stage [dict create id p0 driver {instance in cell sg13g2_IOPadIn input pad output p2c} \
                   sinks {{instance ff cell sg13g2_dfrbp_1 pin D}}]
    lindex [split [strandpi::sta::verilog [list $stage]] \n] 4
} -result {  sg13g2_IOPadIn p0_in (.pad(p0_a), .p2c(p0_net));}

test verilog-3 {unknown cell fails} -body {
    outcome {strandpi::sta::verilog [sink_with 0 cell sg13g2_dfrbp_2]}
} -match glob -result {1 {cell sg13g2_dfrbp_2 is not supported*}}

test verilog-4 {a flip-flop output is no sink pin} -body {
    outcome {strandpi::sta::verilog [sink_with 0 pin Q]}
} -result {1 {stage s0: sg13g2_dfrbp_1 pin Q cannot be a sink}}

test verilog-5 {a driver pin pair the cell lacks fails} -body {
    outcome {strandpi::sta::verilog [stage_with driver {instance drv cell sg13g2_buf_4 input X output A}]}
} -result {1 {stage s0: sg13g2_buf_4 cannot drive from X to A}}

test verilog-6 {a pad output cell cannot drive} -body {
    outcome {strandpi::sta::verilog [stage_with driver {instance drv cell sg13g2_IOPadOut4mA input c2p output pad}]}
} -result {1 {stage s0: sg13g2_IOPadOut4mA cannot drive from c2p to pad}}

test verilog-7 {the same instance twice in a stage fails} -body {
    outcome {strandpi::sta::verilog [sink_with 1 instance ff]}
} -match glob -result {1 {stage s0: instance s0_ff appears twice}}

test verilog-8 {names made twice across stages fail} -body {
    set one [dict create id s0 driver {instance x_drv cell sg13g2_buf_1 input A output X} \
                 sinks {{instance ff cell sg13g2_dfrbp_1 pin D}}]
    set two [dict create id s0_x driver {instance drv cell sg13g2_buf_1 input A output X} \
                 sinks {{instance ff cell sg13g2_dfrbp_1 pin D}}]
    outcome {strandpi::sta::verilog [list $one $two]}
} -result {1 {name s0_x_drv is made by stage s0 and stage s0_x}}

test verilog-9 {a stage id that is no identifier fails} -body {
    outcome {strandpi::sta::verilog [stage_with id s0/a]}
} -result {1 {stage id 's0/a' is not a plain Verilog identifier}}

test verilog-10 {a second pad sink fails} -body {
    set stage [lindex $stages 0]
    dict lappend stage sinks {instance pad1 cell sg13g2_IOPadOut4mA pin c2p}
    outcome {strandpi::sta::verilog [list $stage]}
} -result {1 {stage s0 has more than one pad sink}}

test verilog-11 {a pad sink without a pad entry fails} -body {
    outcome {strandpi::sta::verilog [list [dict remove [lindex $stages 0] pad]]}
} -result {1 {stage s0 has a pad sink but no pad entry}}

test verilog-12 {a pad entry without a pad sink fails} -body {
    outcome {strandpi::sta::verilog [list [dict replace [lindex $stages 1] pad {cell sg13g2_IOPadOut4mA pin c2p load_pf 0.5}]]}
} -result {1 {stage s1 has a pad entry but no pad sink or pad driver}}

test verilog-13 {pad load just below zero fails, zero passes} -body {
    set below [outcome {strandpi::sta::verilog [stage_with pad {cell sg13g2_IOPadOut4mA pin c2p load_pf -0.001}]}]
    set zero [lindex [outcome {strandpi::sta::verilog [stage_with pad {cell sg13g2_IOPadOut4mA pin c2p load_pf 0}]}] 0]
    list $below $zero
} -result {{1 {stage s0: pad load_pf '-0.001' is not a non-negative number}} 0}

test verilog-14 {a stage without sinks or a driver key fails} -body {
    list [outcome {strandpi::sta::verilog [stage_with sinks {}]}] \
         [outcome {strandpi::sta::verilog [list [dict remove [lindex $stages 0] driver]]}]
} -result {{1 {stage s0 has no sinks}} {1 {stage has no driver}}}

test verilog-15 {a pad stage reports its pad pin last and names the pad arc, a plain stage has none} -body {
    lmap stage $stages {
        set entry [strandpi::sta::expand $stage]
        list [dict get $entry pins] [dict get $entry sinks] [dict get $entry pad_arc]
    }
} -result {{{s0_drv/X s0_ff/D s0_pad0/c2p s0_pad0/pad} {s0_ff/D s0_pad0/c2p} {s0_pad0/c2p s0_pad0/pad}} {{s1_drv/X s1_ff/D s1_buf/A} {s1_ff/D s1_buf/A} {}}}

# ---------------------------------------------------------------------------
# Reading arcs of the sinks
# ---------------------------------------------------------------------------

test reads-1 {a buffer input reads through X, a flip-flop data pin through setup, a pad pin through nothing} -body {
    list [strandpi::kit::reads sg13g2_buf_1 A] [strandpi::kit::reads sg13g2_dfrbp_1 D] \
        [strandpi::kit::reads sg13g2_IOPadOut4mA c2p]
} -result {{kind arc to X load_pf 0.0234} {kind setup related CLK type setup_rising clock_ns 0.0186} {}}

test reads-2 {an unknown cell fails} -body {
    outcome {strandpi::kit::reads nokit_buf A}
} -match glob -result {1 {cell nokit_buf is not supported (known: *)}}

# Stage s0 with a buffer sink between the flip-flop and the pad
set buffered [dict replace [lindex $stages 0] sinks {
    {instance ff   cell sg13g2_dfrbp_1     pin D}
    {instance buf  cell sg13g2_buf_1       pin A}
    {instance pad0 cell sg13g2_IOPadOut4mA pin c2p}
}]

test verilog-16 {a buffer sink drives an output port of its own from X} -body {
    set lines [split [strandpi::sta::verilog [list $buffered]] \n]
    lmap line {
        "module strandpi_stages (s0_a, s0_pad, s0_buf_x);"
        "  output s0_buf_x;"
        "  sg13g2_buf_1 s0_buf (.A(s0_net), .X(s0_buf_x));"
    } {
        expr {[lsearch -exact $lines $line] >= 0}
    }
} -result {1 1 1}

test verilog-17 {the read output comes after the sink pins and before the pad pin} -body {
    set entry [strandpi::sta::expand $buffered]
    list [dict get $entry pins] [dict get $entry reads]
} -result {{s0_drv/X s0_ff/D s0_buf/A s0_pad0/c2p s0_buf/X s0_pad0/pad} {{s0_buf/A s0_buf/X s0_buf_x 0.0234}}}

test verilog-18 {a read port named like an instance fails, in one stage or across two} -body {
    set driver {instance drv cell sg13g2_buf_4 input A output X}
    set clash [dict create id s0 driver $driver sinks {
        {instance buf   cell sg13g2_buf_1   pin A}
        {instance buf_x cell sg13g2_dfrbp_1 pin D}
    }]
    set one [dict create id s0 driver $driver sinks {{instance buf cell sg13g2_buf_1 pin A}}]
    set two [dict create id s0_buf driver $driver sinks {{instance x cell sg13g2_dfrbp_1 pin D}}]
    list [outcome {strandpi::sta::verilog [list $clash]}] [outcome {strandpi::sta::verilog [list $one $two]}]
} -result {{1 {name s0_buf_x is made by stage s0 and stage s0}} {1 {name s0_buf_x is made by stage s0 and stage s0_buf}}}

# ---------------------------------------------------------------------------
# Input slews
# ---------------------------------------------------------------------------

test slews-1 {slew just below zero fails, zero passes} -body {
    list [outcome {strandpi::sta::check_slews {0.05 -0.001}}] [outcome {strandpi::sta::check_slews {0 0.05}}]
} -result {{1 {input slew '-0.001' ns is not a non-negative number}} {0 {}}}

test slews-2 {equal slews written two ways fail, in both orders} -body {
    list [outcome {strandpi::sta::check_slews {0.1 0.10}}] [outcome {strandpi::sta::check_slews {0.10 0.1}}]
} -result {{1 {input slew 0.10 ns is given twice (0.1)}} {1 {input slew 0.1 ns is given twice (0.10)}}}

test slews-3 {a slew that is no number or no slew at all fails} -body {
    list [outcome {strandpi::sta::check_slews {0.05 fast}}] [outcome {strandpi::sta::check_slews {}}]
} -result {{1 {input slew 'fast' ns is not a non-negative number}} {1 {no input slews}}}

# ---------------------------------------------------------------------------
# Parser on text
# ---------------------------------------------------------------------------

test parse-1 {complete text parses} -body {
    set result [strandpi::sta::parse [good_text] $stages 0.05]
    list [dict get $result s1 0.05 fall s1_buf/A] [llength [dict keys [dict get $result s0 0.05 rise]]]
} -result {{arrival 1.0 slew 1.0} 4}

test parse-2 {garbled number fails quoting the line} -body {
    outcome {strandpi::sta::parse [with_line 1 "result s0 0.05 rise s0_ff/D arrival 12x.4 slew 1.0"] $stages 0.05}
} -result {1 {sta output:2: unparsable result line: result s0 0.05 rise s0_ff/D arrival 12x.4 slew 1.0}}

test parse-3 {missing field fails} -body {
    outcome {strandpi::sta::parse [with_line 1 "result s0 0.05 rise s0_ff/D arrival 1.0"] $stages 0.05}
} -result {1 {sta output:2: unparsable result line: result s0 0.05 rise s0_ff/D arrival 1.0}}

test parse-4 {missing line fails} -body {
    outcome {strandpi::sta::parse [with_line 2 ""] $stages 0.05}
} -result {1 {sta output: no result line for stage s0 slew 0.05 rise pin s0_pad0/c2p}}

test parse-5 {repeated line fails} -body {
    outcome {strandpi::sta::parse [with_line 2 "result s0 0.05 rise s0_drv/X arrival 1.0 slew 1.0"] $stages 0.05}
} -result {1 {sta output:3: repeated result line: result s0 0.05 rise s0_drv/X arrival 1.0 slew 1.0}}

test parse-6 {line for an unrequested slew or pin fails} -body {
    list [outcome {strandpi::sta::parse "[good_text]\nresult s0 0.06 rise s0_ff/D arrival 1.0 slew 1.0" $stages 0.05}] \
         [outcome {strandpi::sta::parse "[good_text]\nresult s0 0.05 rise s0_ff/Q arrival 1.0 slew 1.0" $stages 0.05}]
} -result {{1 {sta output:15: result line for nothing requested: result s0 0.06 rise s0_ff/D arrival 1.0 slew 1.0}} {1 {sta output:15: result line for nothing requested: result s0 0.05 rise s0_ff/Q arrival 1.0 slew 1.0}}}

test parse-7 {warning or error line anywhere fails quoting it} -body {
    list [outcome {strandpi::sta::parse "Warning 1647: x.spef line 19, pin s0_ff:DX not found.\n[good_text]" $stages 0.05 x.log}] \
         [outcome {strandpi::sta::parse "[good_text]\nError: cannot read file y.spef." $stages 0.05 x.log}]
} -result {{1 {x.log:1: Warning 1647: x.spef line 19, pin s0_ff:DX not found.}} {1 {x.log:15: Error: cannot read file y.spef.}}}

test parse-8 {arrival just inside 1e9 ps passes, OpenSTA's unset value fails} -body {
    set inside [lindex [outcome {strandpi::sta::parse [with_line 0 "result s0 0.05 rise s0_drv/X arrival 999999999.0 slew 1.0"] $stages 0.05}] 0]
    set unset [outcome {strandpi::sta::parse [with_line 0 "result s0 0.05 rise s0_drv/X arrival -1e30 slew 1.0"] $stages 0.05}]
    list $inside $unset
} -result {0 {1 {sta output:1: unparsable result line: result s0 0.05 rise s0_drv/X arrival -1e30 slew 1.0}}}

test parse-9 {negative slew fails, zero passes} -body {
    set zero [lindex [outcome {strandpi::sta::parse [with_line 0 "result s0 0.05 rise s0_drv/X arrival 1.0 slew 0.0"] $stages 0.05}] 0]
    set negative [outcome {strandpi::sta::parse [with_line 0 "result s0 0.05 rise s0_drv/X arrival 1.0 slew -0.001"] $stages 0.05}]
    list $zero $negative
} -result {0 {1 {sta output:1: unparsable result line: result s0 0.05 rise s0_drv/X arrival 1.0 slew -0.001}}}

test parse-13 {a missing pad pin arrival fails, on either edge} -body {
    set lines [split [good_text] \n]
    list [outcome {strandpi::sta::parse [join [lsearch -all -inline -not -exact $lines \
            "result s0 0.05 rise s0_pad0/pad arrival 1.0 slew 1.0"] \n] $stages 0.05}] \
         [outcome {strandpi::sta::parse [join [lsearch -all -inline -not -exact $lines \
            "result s0 0.05 fall s0_pad0/pad arrival 1.0 slew 1.0"] \n] $stages 0.05}]
} -result {{1 {sta output: no result line for stage s0 slew 0.05 rise pin s0_pad0/pad}} {1 {sta output: no result line for stage s0 slew 0.05 fall pin s0_pad0/pad}}}

test parse-14 {a garbled pad pin line fails quoting it} -body {
    list [outcome {strandpi::sta::parse [with_line 3 "result s0 0.05 rise s0_pad0/pad arrival 1.0e slew 1.0"] $stages 0.05}] \
         [outcome {strandpi::sta::parse [with_line 3 "result s0 0.05 rise s0_pad0/pad arrival 1.0 slew"] $stages 0.05}]
} -result {{1 {sta output:4: unparsable result line: result s0 0.05 rise s0_pad0/pad arrival 1.0e slew 1.0}} {1 {sta output:4: unparsable result line: result s0 0.05 rise s0_pad0/pad arrival 1.0 slew}}}

test parse-10 {empty output fails} -body {
    outcome {strandpi::sta::parse "" $stages 0.05}
} -result {1 {sta output: no result line for stage s0 slew 0.05 rise pin s0_drv/X}}

test parse-11 {a doubled space or an extra field fails} -body {
    list [outcome {strandpi::sta::parse [with_line 1 "result s0 0.05 rise  s0_ff/D arrival 1.0 slew 1.0"] $stages 0.05}] \
         [outcome {strandpi::sta::parse [with_line 1 "result s0 0.05 rise s0_ff/D arrival 1.0 slew 1.0 ps"] $stages 0.05}]
} -result {{1 {sta output:2: unparsable result line: result s0 0.05 rise  s0_ff/D arrival 1.0 slew 1.0}} {1 {sta output:2: unparsable result line: result s0 0.05 rise s0_ff/D arrival 1.0 slew 1.0 ps}}}

test parse-12 {nan, inf and hex values fail} -body {
    lmap word {nan inf 0x10} {
        lindex [outcome {strandpi::sta::parse [with_line 0 "result s0 0.05 rise s0_drv/X arrival $word slew 1.0"] $stages 0.05}] 1
    }
} -result {{sta output:1: unparsable result line: result s0 0.05 rise s0_drv/X arrival nan slew 1.0} {sta output:1: unparsable result line: result s0 0.05 rise s0_drv/X arrival inf slew 1.0} {sta output:1: unparsable result line: result s0 0.05 rise s0_drv/X arrival 0x10 slew 1.0}}

# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

test run-1 {two stages and two slews in one run give every value} -body {
    set dir [file join $scratch ladder]
    set ladder [strandpi::sta::run $stages [case ladder.spef] $corner {0.0186 0.1} -liberty $::kit -dir $dir]
    set count 0
    set behind 0
    foreach stage $stages {
        set id [dict get $stage id]
        set pins [strandpi::sta::pins $stage]
        foreach slew {0.0186 0.1} {
            foreach edge {rise fall} {
                set driver [dict get $ladder $id $slew $edge [lindex $pins 0] arrival]
                foreach pin $pins {
                    incr count
                    if {$pin ne [lindex $pins 0] && [dict get $ladder $id $slew $edge $pin arrival] <= $driver} {
                        incr behind
                    }
                }
            }
        }
    }
    list $count $behind [file exists [file join $dir sta.log]]
} -result {28 0 1}

test run-1.1 {the pad pin arrives after the c2p pin on both edges at both slews} -body {
    set later {}
    foreach slew {0.0186 0.1} {
        foreach edge {rise fall} {
            lappend later [expr {[dict get $ladder s0 $slew $edge s0_pad0/pad arrival] \
                > [dict get $ladder s0 $slew $edge s0_pad0/c2p arrival]}]
        }
    }
    set later
} -result {1 1 1 1}

test run-2 {a slew timed second gives the values it gives alone} -body {
    set alone [strandpi::sta::run $stages [case ladder.spef] $corner 0.1 -liberty $::kit -dir [file join $scratch alone]]
    expr {[dict get $alone s0 0.1] eq [dict get $ladder s0 0.1] && [dict get $alone s1 0.1] eq [dict get $ladder s1 0.1]}
} -result 1

test run-3 {driver delay with the reduced view exceeds that with no wire} -body {
    set reduced [strandpi::sta::run $stages [case reduced.spef] $corner {0.0186 0.1} -liberty $::kit -dir [file join $scratch reduced]]
    set bare [strandpi::sta::run $stages [case nowire.spef] $corner {0.0186 0.1} -liberty $::kit -dir [file join $scratch nowire]]
    set larger {}
    foreach id {s0 s1} pin {s0_drv/X s1_drv/X} {
        foreach slew {0.0186 0.1} {
            foreach edge {rise fall} {
                lappend larger [expr {[dict get $reduced $id $slew $edge $pin arrival] > [dict get $bare $id $slew $edge $pin arrival]}]
            }
        }
    }
    set larger
} -result {1 1 1 1 1 1 1 1}

# OpenSTA rescales a slew crossing from a 20/80 to a 10/90 library as a ramp
test run-4 {with no wire the c2p slew is the driver slew times 80/60} -body {
    set ratios {}
    foreach edge {rise fall} {
        set driver [dict get $bare s0 0.1 $edge s0_drv/X slew]
        lappend ratios [format %.4f [expr {[dict get $bare s0 0.1 $edge s0_pad0/c2p slew] / $driver}]] \
                       [format %.4f [expr {[dict get $bare s0 0.1 $edge s0_ff/D slew] / $driver}]]
    }
    set ratios
} -result {1.3333 1.0000 1.3333 1.0000}

test run-5 {a SPEF naming a missing pin fails on the warning} -body {
    outcome {strandpi::sta::run $stages [case badpin.spef] $corner 0.1 -liberty $::kit -dir [file join $scratch badpin]}
} -match glob -result {1 *sta.log:*: Warning 1647: *badpin.spef line *, pin s0_ff:DX not found.*}

test run-6 {a missing SPEF file fails} -body {
    outcome {strandpi::sta::run $stages [case absent.spef] $corner 0.1 -liberty $::kit -dir [file join $scratch absent]}
} -match glob -result {1 *sta.log: sta exited with status 1 (*sta.log:*: Error: cannot read file *absent.spef.)*}

test run-7 {a SPEF without one of the stage nets fails} -body {
    set dir [file join $scratch partial]
    file mkdir $dir
    set channel [open [case reduced.spef]]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir s0_only.spef] w]
    puts -nonewline $channel [string range $text 0 [string first "*D_NET s1_net" $text]-1]
    close $channel
    outcome {strandpi::sta::run $stages [file join $dir s0_only.spef] $corner 0.1 -liberty $::kit -dir $dir}
} -match glob -result {1 *sta.log: sta exited with status 1 (*: Error: net of s1_drv/X is not fully annotated by the SPEF)*}

test run-8 {unknown corner fails} -body {
    outcome {strandpi::sta::run $stages [case ladder.spef] nokit 0.1 -liberty $::kit -dir [file join $scratch nokit]}
} -match glob -result {1 {unknown corner 'nokit'*}}

test run-9 {stray arguments fail} -body {
    outcome {strandpi::sta::run $stages [case ladder.spef] $corner 0.1 -liberty $::kit -directory x}
} -result {1 {usage: run STAGES SPEF_FILE CORNER SLEWS_NS ?-dir DIR? ?-liberty FILES? ?-calculator NAME?}}

# A stand-in sta on PATH shows how an exit status, a crash and a missing
# program are reported.
proc with_fake_sta {body} {
    set bin [file join $::scratch fake_bin]
    file delete -force $bin
    file mkdir $bin
    if {$body ne ""} {
        set channel [open [file join $bin sta] w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes [file join $bin sta] -permissions 0755
    }
    set saved $::env(PATH)
    set ::env(PATH) $bin
    set result [outcome {strandpi::sta::run $::stages [case ladder.spef] $::corner 0.1 -liberty $::kit -dir [file join $::scratch fake]}]
    set ::env(PATH) $saved
    return $result
}

test run-10 {non-zero exit without a warning fails} -body {
    with_fake_sta "echo result s0 0.1 rise s0_drv/X arrival 1.0 slew 1.0\nexit 3"
} -match glob -result {1 *sta.log: sta exited with status 3*}

test run-11 {a crash fails} -body {
    with_fake_sta {kill -SEGV $$}
} -match glob -result {1 *sta.log: sta was killed by SIGSEGV*}

test run-12 {a clean exit with no result lines fails} -body {
    with_fake_sta {exit 0}
} -match glob -result {1 *sta.log: no result line for stage s0 slew 0.1 rise pin s0_drv/X*}

test run-13 {no sta on PATH fails} -body {
    with_fake_sta ""
} -match glob -result {1 *sta.log: sta did not run: couldn't execute "sta"*}

test run-14 {without -dir a fresh folder under build/sta keeps the log} -body {
    set before [glob -nocomplain -directory $strandpi::sta::build run_*]
    strandpi::sta::run $stages [case ladder.spef] $corner 0.1 -liberty $::kit
    set made [glob -nocomplain -directory $strandpi::sta::build run_*]
    set fresh [lmap dir $made {expr {$dir in $before ? [continue] : $dir}}]
    list [llength $fresh] [file exists [file join [lindex $fresh 0] sta.log]]
} -cleanup {
    foreach dir [lmap dir [glob -nocomplain -directory $strandpi::sta::build run_*] {expr {$dir in $before ? [continue] : $dir}}] {
        file delete -force $dir
    }
} -result {1 1}

test run-15 {a SPEF net the stages lack fails on the warning} -body {
    outcome {strandpi::sta::run [lrange $stages 1 1] [case ladder.spef] $corner 0.1 -liberty $::kit -dir [file join $scratch extra]}
} -match glob -result {1 *sta.log:*: Warning 1650: *ladder.spef line *, net s0_net not found.*}

# Every calculator hands a slew into a library with other thresholds as a
# ramp, so none takes the pad pin's 10/90 slew from its own waveform.
test run-16 {every delay calculator scales the c2p slew by exactly 80/60 with no wire} -body {
    set ratios {}
    foreach calculator {arnoldi ccs_ceff dmp_ceff_elmore lumped_cap prima} {
        set bare [strandpi::sta::run $stages [case nowire.spef] $corner 0.1 -liberty $::kit \
            -calculator $calculator -dir [file join $scratch nowire_$calculator]]
        foreach edge {rise fall} {
            lappend ratios [format %.4f [expr {[dict get $bare s0 0.1 $edge s0_pad0/c2p slew] \
                / [dict get $bare s0 0.1 $edge s0_drv/X slew]}]]
        }
    }
    lsort -unique $ratios
} -result 1.3333

# dmp_ceff_two_pole gives -INF at the sinks of a net whose resistors are 0
test run-16.1 {the -INF of dmp_ceff_two_pole on a wire of no resistance fails} -body {
    outcome {strandpi::sta::run $stages [case nowire.spef] $corner 0.1 -liberty $::kit \
        -calculator dmp_ceff_two_pole -dir [file join $scratch nowire_two_pole]}
} -match glob -result {1 {*sta.log:*: unparsable result line: result s0 0.1 rise s0_ff/D arrival -INF slew -INF}}

# Receiver capacitance, in the pin or in the receiver's own timing group,
# against a library without it and one with a larger pin capacitance
proc receiver_run {name text} {
    set file [file join $::scratch receiver_$name.lib]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    set ::env(LIB) $file
    set status [catch {exec sta -no_init -exit [case receiver/run.tcl] 2>@1} output]
    unset ::env(LIB)
    set lines [split $output \n]
    if {$status || [llength [lsearch -all -regexp $lines {^\s*(Warning|Error)}]]} {
        error "sta on $name: $output"
    }
    set results [lsearch -all -inline -regexp $lines {^result }]
    if {[llength $results] != 24} {
        error "sta on $name: [llength $results] result lines, not 24"
    }
    return $results
}

test run-19 {no calculator uses receiver capacitance, in the pin or in the timing group} -body {
    set channel [open [case receiver/receiver.lib]]
    set base [read $channel]
    close $channel
    set groups {
        receiver_capacitance1_rise (receiver_2) { values ("0.002, 0.002"); }
        receiver_capacitance1_fall (receiver_2) { values ("0.002, 0.002"); }
        receiver_capacitance2_rise (receiver_2) { values ("0.03, 0.03"); }
        receiver_capacitance2_fall (receiver_2) { values ("0.03, 0.03"); }
    }
    set receiverPin "capacitance : 0.010;\n$groups"
    set atPin [string map [list "capacitance : 0.010;" $receiverPin] $base]
    set receiverArc [string range $base [string first "cell (RCV)" $base] end]
    set inTiming [string range $base 0 [string first "cell (RCV)" $base]-1][string map \
        [list "timing_type : combinational;" "timing_type : combinational;\n$groups"] $receiverArc]
    set larger [string map {"capacitance : 0.010;" "capacitance : 0.030;"} $base]
    set none [receiver_run none $base]
    list [expr {[receiver_run pin $atPin] eq $none}] [expr {[receiver_run timing $inTiming] eq $none}] \
        [expr {[receiver_run larger $larger] ne $none}] [regexp -all {receiver_capacitance} $inTiming]
} -result {1 1 1 4}

test run-17 {an unknown delay calculator fails} -body {
    outcome {strandpi::sta::run $stages [case ladder.spef] $corner 0.1 -liberty $::kit -calculator nocalc \
        -dir [file join $scratch nocalc]}
} -match glob -result {1 *sta.log: sta exited with status 1 (*: Error: delay calculator 'nocalc' is not one of *)*}

test run-18 {the calculator reaches OpenSTA and dmp_ceff_elmore is the default} -body {
    set lumped [strandpi::sta::run $stages [case ladder.spef] $corner 0.1 -liberty $::kit -calculator lumped_cap \
        -dir [file join $scratch lumped]]
    set dmp [strandpi::sta::run $stages [case ladder.spef] $corner 0.1 -liberty $::kit -calculator dmp_ceff_elmore \
        -dir [file join $scratch dmp]]
    set channel [open [file join $scratch ladder stages_input.tcl]]
    set input [read $channel]
    close $channel
    list [expr {[dict get $lumped s1 0.1 rise s1_drv/X arrival] != [dict get $dmp s1 0.1 rise s1_drv/X arrival]}] \
         [expr {[dict get $dmp s1 0.1] eq [dict get $ladder s1 0.1]}] \
         [regexp -line {^set calculator\s+dmp_ceff_elmore$} $input]
} -result {1 1 1}

# The project's Liberty is read last; a copy of it with every table value
# doubled must double the driver delay, which shows its tables are used.
proc doubled_copy {from to} {
    set channel [open $from]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    foreach line $lines {
        if {[regexp {^(\s*)"([0-9., e+-]+)"(.*)$} $line -> lead values tail]
                && ![string match *index* $line]} {
            set scaled [lmap value [split $values ,] {format %.6g [expr {2 * [string trim $value]}]}]
            set line "$lead\"[join $scaled {, }]\"$tail"
        }
        lappend out $line
    }
    set channel [open $to w]
    puts $channel [join $out \n]
    close $channel
}

test run-20 {an inverting pad arc fails} -body {
    outcome {strandpi::sta::run $stages [case nowire.spef] $corner 0.1 \
        -liberty [list [strandpi::kit::stdcell_lib $corner] [case inverting_pad.lib]] -dir [file join $scratch inverting]}
} -match glob -result {1 *sta.log: sta exited with status 1 (*: Error: stage s0: arc s0_pad0/c2p to s0_pad0/pad is negative_unate)*}

# One stage, a buffer driving a buffer sink with no wire between them. The
# SPEF is written here because the repository ignores *.spef files.
set bufferStage [dict create id s0 driver {instance drv cell sg13g2_buf_4 input A output X} \
    sinks {{instance buf cell sg13g2_buf_1 pin A}}]
set channel [open [case nowire.spef]]
set text [read $channel]
close $channel
file mkdir $scratch
set bufferSpef [file join $scratch buffer.spef]
set channel [open $bufferSpef w]
puts -nonewline $channel [string range $text 0 [string first "*D_NET" $text]-1]
puts -nonewline $channel [join [list "*D_NET s0_net 0" "" "*CONN" \
    "*I s0_drv:X O *D sg13g2_buf_4" "*I s0_buf:A I *D sg13g2_buf_1" "" \
    "*RES" "1 s0_drv:X s0_buf:A 0" "*END" ""] \n]
close $channel

# 0.0234 pF is a point of the kit's load index, so the X slew is the
# table's own column at the A slew
test run-21 {the read port carries 0.0234 pF, so the X slew is the kit table's at the A slew} -body {
    source [file join $here .. lib strandpi liberty.tcl]
    source [file join $here .. lib strandpi charlib.tcl]
    set timing [strandpi::sta::run [list $bufferStage] $bufferSpef $corner 0.1 \
        -liberty [list [strandpi::kit::stdcell_lib $corner]] -dir [file join $scratch buffer]]
    lmap edge {rise fall} {
        lassign [strandpi::liberty::arc_table [strandpi::kit::stdcell_lib $corner] sg13g2_buf_1 X A \
            combinational ${edge}_transition] slews loads rows
        set input [expr {[dict get $timing s0 0.1 $edge s0_buf/A slew] / 1000.0}]
        set table [expr {1000.0 * [strandpi::charlib::bilinear $slews $loads $rows $input 0.0234]}]
        expr {abs([dict get $timing s0 0.1 $edge s0_buf/X slew] - $table) < 0.01
              && [dict get $timing s0 0.1 $edge s0_buf/X arrival] > [dict get $timing s0 0.1 $edge s0_buf/A arrival]}
    }
} -result {1 1}

test run-22 {an inverting reading arc fails} -body {
    outcome {strandpi::sta::run [list $bufferStage] $bufferSpef $corner 0.1 \
        -liberty [case inverting_buffer.lib] -dir [file join $scratch inverting_buffer]}
} -match glob -result {1 *sta.log: sta exited with status 1 (*: Error: stage s0: arc s0_buf/A to s0_buf/X is negative_unate)*}

# The project root moves to a scratch folder, where the project's Liberty
# files are made one at a time.
test liberty-1 {the project's pad Liberty is read in place of the kit's, and a missing one fails} -body {
    set saved $strandpi::kit::project
    set strandpi::kit::project [file join $scratch project]
    set folder [file join $scratch project build lib $corner]
    file mkdir $folder
    close [open [file join $folder strand_pi_sg13g2_stdcell_$corner.lib] w]
    set missing [outcome {strandpi::sta::liberty_files $corner}]
    close [open [file join $folder strand_pi_sg13g2_io_$corner.lib] w]
    set files [strandpi::sta::liberty_files $corner]
    set strandpi::kit::project $saved
    list [string map [list $scratch SCRATCH] $missing] \
        [lmap file $files {file tail $file}] [expr {[strandpi::kit::io_lib $corner] in $files}]
} -cleanup {
    set strandpi::kit::project $saved
} -result [list {1 {SCRATCH/project/build/lib/typ_1p2V_3p3V_25C/strand_pi_sg13g2_io_typ_1p2V_3p3V_25C.lib: Liberty file not readable}} \
    [list [file tail [strandpi::kit::stdcell_lib typ_1p2V_3p3V_25C]] strand_pi_sg13g2_io_typ_1p2V_3p3V_25C.lib \
        strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C.lib] 0]

test liberty-2 {a pad-driven stage reads the pad Liberty first, every other stage the stdcell one} -body {
    list [lmap file [strandpi::sta::liberty_files $corner io] {file tail $file}] \
        [file tail [lindex [strandpi::sta::liberty_files $corner] 0]] \
        [outcome {strandpi::sta::liberty_files $corner nokit}]
} -result [list [list strand_pi_sg13g2_io_typ_1p2V_3p3V_25C.lib [file tail [strandpi::kit::stdcell_lib typ_1p2V_3p3V_25C]] \
    strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C.lib] [file tail [strandpi::kit::stdcell_lib typ_1p2V_3p3V_25C]] \
    {1 {first library is stdcell or io, not 'nokit'}}]

test run-own-1 {the last library read times the driver} -body {
    set own [strandpi::kit::own_lib $corner]
    if {![file readable $own]} {
        error "$own: not written; tests/run builds it before the unit tests"
    }
    set copy [file join $scratch doubled.lib]
    doubled_copy $own $copy
    set one [strandpi::sta::run $stages [case nowire.spef] $corner 0.0186 -liberty [list {*}$::kit $own] -dir [file join $scratch own1]]
    set two [strandpi::sta::run $stages [case nowire.spef] $corner 0.0186 -liberty [list {*}$::kit $copy] -dir [file join $scratch own2]]
    set ratio [expr {[dict get $two s0 0.0186 rise s0_drv/X arrival] / [dict get $one s0 0.0186 rise s0_drv/X arrival]}]
    expr {$ratio > 1.9 && $ratio < 2.1}
} -result 1

cleanupTests
