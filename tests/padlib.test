# ---------------------------------------------------------------------------
# padlib.test  pad Liberty from the project's own ngspice runs
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty netlist deck pool charlib padlib} {
    source [file join $here .. lib strandpi $stage.tcl]
}
set cases [file join $here cases padlib]

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-padlib-[pid]]
file delete -force $scratch
file mkdir $scratch
unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
strandpi::pool::configure -root [file join $scratch runs] -jobs 3

set corner typ_1p2V_3p3V_25C
set header [strandpi::deck::header $corner [file join $scratch header.sp]]
set pads   {sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadInOut16mA}

# made-up pin capacitances, pF
# halves equal to the whole swing, so a charge share leaves the values as
# they are (padlib-share-1 tests the share)
set caps {
    sg13g2_IOPadIn        {pad {rise 0.21 fall 0.23}}
    sg13g2_IOPadOut4mA    {c2p {rise 0.031 fall 0.033 rise_half 0.031 fall_half 0.033}}
    sg13g2_IOPadOut30mA   {c2p {rise 0.041 fall 0.043 rise_half 0.041 fall_half 0.043}}
    sg13g2_IOPadInOut16mA {c2p {rise 0.021 fall 0.023} c2p_en {rise 0.011 fall 0.013} pad {rise 0.25 fall 0.27}}
}

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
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

# A characterised pad as measure returns it, made up for format checks.
# Table N of an arc is 0.1 N + 0.3 slew + 0.2 load, and the cell_rise of a
# pad to p2c arc 0.07 - 0.4 slew + 0.01 load, negative at slow pad slews.
proc made_up {pad {grids {}}} {
    set result [dict create pad $pad corner $::corner area 14400.0 arcs {}]
    foreach arc [strandpi::padlib::arcs $pad] {
        lassign {{0.02 0.5 2.5} {0.5 2 10}} slews loads
        if {[dict exists $grids $arc]} {
            lassign [dict get $grids $arc] slews loads
        }
        set tables [dict create slews $slews loads $loads]
        set count 0
        foreach name [strandpi::padlib::table_names $pad $arc] {
            incr count
            set rows [lmap slew $slews {
                lmap load $loads {
                    if {$arc eq "pad_p2c" && $name eq "cell_rise"} {
                        expr {0.07 - 0.4 * $slew + 0.01 * $load}
                    } else {
                        expr {0.1 * $count + 0.3 * $slew + 0.2 * $load}
                    }
                }
            }]
            dict set tables $name $rows
        }
        dict set result arcs $arc $tables
    }
    return $result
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

# Warning and error lines of Yosys reading a Liberty as cells
proc yosysRead {file} {
    set status [catch {exec yosys -p [list read_liberty -lib $file] 2>@1} output]
    set lines [lsearch -all -inline -regexp -nocase [split $output \n] {^\s*(warning|error)}]
    if {$status && ![llength $lines]} {
        lappend lines "yosys failed: $output"
    }
    return $lines
}

# One run's measures of a combinational deck, in SI units as the pool returns them
proc measures {args} {
    dict merge [dict create cell_rise -2.5e-10 rise_transition 6.0e-10 cell_fall 9.3e-10 \
        fall_transition 5.4e-10 level_before_rise 1e-6 level_before_fall 3.2999 level_settled -1e-6] $args
}

# ---------------------------------------------------------------------------
# Kit index and geometry
# ---------------------------------------------------------------------------

test padlib-kit-1 {kit index of every arc: 0.5 pF before the pad pin loads, p2c up to max_capacitance} -body {
    lmap {pad arc} {
        sg13g2_IOPadOut4mA    c2p_pad
        sg13g2_IOPadOut30mA   c2p_pad
        sg13g2_IOPadIn        pad_p2c
        sg13g2_IOPadInOut16mA c2p_en_pad
        sg13g2_IOPadInOut16mA pad_p2c
    } {
        lassign [strandpi::padlib::kit_grid $pad $arc $corner] slews loads
        list [lindex $slews 0] [lindex $slews end] [llength $slews] [lrange $loads 0 1] [lindex $loads end]
    }
} -result {{0.02 2.5 7 {0.5 1.0} 10.0} {0.02 2.5 7 {0.5 2.0} 30.0} {0.12 3.5 7 {0.024 0.048} 0.813522} {0.02 2.5 7 {0.5 1.0} 10.0} {0.12 3.5 7 {0.024 0.048} 0.815063}}

test padlib-kit-2 {an unknown pad, arc or corner fails} -body {
    list [outcome {strandpi::padlib::kit_grid nokit_pad c2p_pad $corner}] \
        [outcome {strandpi::padlib::kit_grid sg13g2_IOPadIn c2p_pad $corner}] \
        [outcome {strandpi::padlib::kit_grid sg13g2_IOPadIn pad_p2c nokit_1p2V_25C}]
} -match glob -result {{1 {padlib: pad nokit_pad is not one of *}} {1 {padlib: sg13g2_IOPadIn has no arc c2p_pad (known: pad_p2c)}} {1 {unknown corner 'nokit_1p2V_25C'*}}}

test padlib-lef-1 {pad size from the kit's sg13g2_io LEF} -body {
    list [strandpi::padlib::lef_size sg13g2_IOPadInOut16mA] [outcome {strandpi::padlib::lef_size nokit_pad}]
} -match glob -result {{80.0 180.0} {1 {*sg13g2_io.lef: no MACRO nokit_pad}}}

test padlib-grid-1 {recorded grids hold every kit point and the added ones, in order, at most 13 an axis} -body {
    lmap pad $pads {
        lmap arc [strandpi::padlib::arcs $pad] {
            lassign [strandpi::padlib::grid $pad $arc $corner] slews loads
            lassign [strandpi::padlib::kit_grid $pad $arc $corner] kitSlews kitLoads
            expr {[llength [lmap value $kitSlews {expr {$value in $slews ? [continue] : $value}}]] == 0
                && [llength [lmap value $kitLoads {expr {$value in $loads ? [continue] : $value}}]] == 0
                && $slews eq [lsort -real -unique $slews] && $loads eq [lsort -real -unique $loads]
                && [llength $slews] <= 13 && [llength $loads] <= 13}
        }
    }
} -result {1 1 1 {1 1 1}}

# ---------------------------------------------------------------------------
# Pad netlists
# ---------------------------------------------------------------------------

set netlists [file join $scratch netlists]
foreach pad $pads {
    strandpi::netlist::write $pad $corner [file join $netlists $pad.sp]
}

test padlib-ports-1 {ports of the project's pad netlists in their own order} -body {
    lmap pad $pads {strandpi::padlib::ports [file join $netlists $pad.sp] $pad}
} -result {{vss vdd iovss iovdd p2c pad} {vss vdd iovss iovdd c2p pad} {vss vdd iovss iovdd c2p pad} {vss vdd iovss iovdd p2c c2p c2p_en pad}}

test padlib-ports-2 {a garbled subcircuit line, a missing pin or no subcircuit line fails with file and line} -body {
    list [outcome {strandpi::padlib::ports [file join $cases garbled.sp] sg13g2_IOPadOut4mA}] \
        [outcome {strandpi::padlib::ports [file join $cases no_c2p_en.sp] sg13g2_IOPadInOut16mA}] \
        [outcome {strandpi::padlib::ports [file join $cases other_pad.sp] sg13g2_IOPadOut4mA}] \
        [outcome {strandpi::padlib::ports [file join $cases none.sp] sg13g2_IOPadOut4mA}]
} -match glob -result {{1 {*garbled.sp:6: .subckt sg13g2_IOPadOut4mA has a port that cannot be read: '(pad'}} {1 {*no_c2p_en.sp:6: .subckt sg13g2_IOPadInOut16mA has no port c2p_en}} {1 {*other_pad.sp:8: no .subckt line for sg13g2_IOPadOut4mA up to the end of the file or in the files it includes}} {1 {*none.sp: cannot be read}}}

test padlib-ports-2.1 {ports are found through an include, as in sign-off's cells file; a missing include fails} -body {
    set wrapper [spit [file join $scratch cells.spice] "* cells\n.include \"[file join $netlists sg13g2_IOPadOut4mA.sp]\"\n"]
    set broken [spit [file join $scratch broken.spice] "* cells\n.include \"[file join $scratch missing.sp]\"\n"]
    set looped [spit [file join $scratch looped.spice] "* cells\n.include looped.spice\n"]
    list [strandpi::padlib::ports $wrapper sg13g2_IOPadOut4mA] \
        [outcome {strandpi::padlib::ports $broken sg13g2_IOPadOut4mA}] \
        [outcome {strandpi::padlib::ports $looped sg13g2_IOPadOut4mA}]
} -match glob -result {{vss vdd iovss iovdd c2p pad} {1 {*broken.spice: included file *missing.sp cannot be read}} {1 {*looped.spice: included twice on the way to .subckt sg13g2_IOPadOut4mA}}}

test padlib-ports-3 {a subcircuit line with a port no deck connects, or one named twice, fails} -body {
    set extra [spit [file join $scratch extra.sp] ".subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad ie\n.ends\n"]
    set twice [spit [file join $scratch twice.sp] "* title\n.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c PAD pad\n.ends\n"]
    list [outcome {strandpi::padlib::ports $extra sg13g2_IOPadIn}] [outcome {strandpi::padlib::ports $twice sg13g2_IOPadIn}]
} -match glob -result {{1 {*extra.sp:1: .subckt sg13g2_IOPadIn has port ie, which no deck connects}} {1 {*twice.sp:2: .subckt sg13g2_IOPadIn names port pad twice}}}

test padlib-ports-4 {no deck is written from a netlist that lacks a pin of the arc} -body {
    outcome {strandpi::padlib::deck sg13g2_IOPadInOut16mA c2p_pad $corner 0.02 0.5 -pin_pf 0.178 -header $header \
        -netlist [file join $cases no_c2p_en.sp]}
} -match glob -result {1 {*no_c2p_en.sp:6: .subckt sg13g2_IOPadInOut16mA has no port c2p_en}}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc deckOf {pad arc args} {
    strandpi::padlib::deck $pad $arc $::corner {*}$args -header $::header -netlist [file join $::netlists $pad.sp]
}

test padlib-deck-1 {a 10/90 slew of 0.02 ns is a 25 ps ramp on c2p, with both edges and c2p_en held high} -body {
    set text [deckOf sg13g2_IOPadInOut16mA c2p_pad 0.02 0.5 -pin_pf 0.178]
    list [regexp -line {^vc2p c2p 0 pwl\(0 0 ([0-9.]+)p 0 [0-9.]+p \{[0-9.]+\*vdd\} ([0-9.]+)p \{vdd\} ([0-9.]+)p \{vdd\} [0-9.]+p \{[0-9.]+\*vdd\} ([0-9.]+)p 0\)$} $text \
            -> riseStart riseEnd fallStart fallEnd] \
        [format %.6g [expr {$riseEnd - $riseStart}]] [format %.6g [expr {$fallEnd - $fallStart}]] \
        [regexp -line {^vc2p_en c2p_en 0 \{vdd\}$} $text] \
        [regexp -line {^xpad 0 vdd 0 iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut16mA$} $text] \
        [regexp -line {^cload pad 0 0.322p$} $text] [regexp -line {^cp2c p2c 0 0.02p$} $text] \
        [regexp -all -line {^\.meas tran (cell|rise|fall)_} $text] \
        [regexp -line {^\.meas tran cell_fall trig v\(c2p\) val=\{0.5\*vdd\} td=\d+p fall=1 targ v\(pad\) val=\{0.5\*iovdd\} td=\d+p fall=1$} $text]
} -result {1 25 25 1 1 1 1 4 1}

test padlib-deck-2 {the pad to p2c arc ramps the pad pin with the driver off, at 2.5 ps} -body {
    set text [deckOf sg13g2_IOPadInOut16mA pad_p2c 0.12 0.024]
    list [regexp -line {^vpad pad 0 pwl\(0 0 ([0-9.]+)p 0 [0-9.]+p \{[0-9.]+\*iovdd\} ([0-9.]+)p \{iovdd\} } $text -> start end] \
        [format %.6g [expr {$end - $start}]] \
        [regexp -line {^vc2p_en c2p_en 0 0$} $text] [regexp -line {^vc2p c2p 0 0$} $text] \
        [regexp -line {^cload p2c 0 0.024p$} $text] [regexp -line {^\.tran 1p \S+ 0 2.5p$} $text] \
        [regexp -line {^\.meas tran rise_transition trig v\(p2c\) val=\{0.1\*vdd\} .* targ v\(p2c\) val=\{0.9\*vdd\} } $text]
} -result {1 150 1 1 1 1 1}

test padlib-deck-3 {three-state decks: c2p held, pull off from enable to disable, disable at a 10% move and its slew} -body {
    set high [deckOf sg13g2_IOPadInOut16mA c2p_en_pad 0.02 0.5 -side high -pin_pf 0.178]
    set low [deckOf sg13g2_IOPadInOut16mA c2p_en_pad 0.02 0.5 -side low -pin_pf 0.178]
    regexp -line {^vc2p_en c2p_en 0 pwl\(0 0 ([0-9.]+)p 0 [0-9.]+p \{[0-9.]+\*vdd\} [0-9.]+p \{vdd\} ([0-9.]+)p } $high -> enable disable
    list [regexp -line {^vc2p c2p 0 \{vdd\}$} $high] [regexp -line {^vc2p c2p 0 0$} $low] \
        [regexp -line "^vgpull gpull 0 pwl\\(0 0.00025 ${enable}p 0.00025 [expr {$enable + 1}]p 0 ${disable}p 0 [expr {$disable + 1}]p 0.00025\\)$" $high] \
        [regexp -line {^bpull pad 0 i=v\(gpull\)\*\(v\(pad\)-0\)$} $high] \
        [regexp -line {^bpull pad 0 i=v\(gpull\)\*\(v\(pad\)-iovdd\)$} $low] \
        [regexp -line "^\\.meas tran disable_cell_fall trig v\\(c2p_en\\) val=\\{0.5\\*vdd\\} td=${disable}p fall=1 targ v\\(pad\\) val=\\{0.9\\*iovdd\\} td=${disable}p fall=1$" $high] \
        [regexp -line {^\.meas tran disable_cell_rise .* targ v\(pad\) val=\{0.1\*iovdd\} td=\d+p rise=1$} $low] \
        [regexp -line "^\\.meas tran disable_fall_transition trig v\\(pad\\) val=\\{0.9\\*iovdd\\} td=${disable}p fall=1 targ v\\(pad\\) val=\\{0.1\\*iovdd\\} td=${disable}p fall=1$" $high] \
        [regexp -line "^\\.meas tran enable_cell_fall trig v\\(c2p_en\\) val=\\{0.5\\*vdd\\} td=${enable}p rise=1 targ v\\(pad\\) val=\\{0.5\\*iovdd\\} td=${enable}p fall=1$" $low]
} -result {1 1 1 1 1 1 1 1 1}

test padlib-deck-4 {a disable edge settles seven pull time constants, and the stop is clear of the last ramp} -body {
    set text [deckOf sg13g2_IOPadInOut16mA c2p_en_pad 2.5 10 -side high -pin_pf 0.178]
    regexp -line {^\.meas tran level_before_fall find v\(pad\) at=([0-9.]+)p$} $text -> disable
    regexp -line {^\.meas tran level_settled find v\(pad\) at=([0-9.]+)p$} $text -> settled
    regexp -line {^\.tran 1p ([0-9.]+)p 0 10p$} $text -> stop
    list [format %.6g [expr {$settled - $disable - 3125}]] [strandpi::padlib::Clear [expr {$stop - $settled + 3125}] 10]
} -result {300000 1}

# Least distance, in steps, of any gap between the PWL breakpoints of TEXT,
# or from the last to the stop, from the whole and half steps
proc clearance {text step} {
    set times {0.0}
    foreach {line points} [regexp -all -inline -line {^v\S+ \S+ 0 pwl\((.*)\)$} $text] {
        foreach {time value} $points {
            lappend times [string trimright $time p]
        }
    }
    regexp -line {^\.tran \S+ ([0-9.]+)p } $text -> stop
    set times [lsort -real -unique $times]
    lappend times $stop
    set least 1.0
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        set phase [expr {fmod(($later - $earlier) / ($step / 2.0), 1.0)}]
        set least [expr {min($least, min($phase, 1.0 - $phase) / 2.0)}]
    }
    return $least
}

test padlib-deck-6 {no gap between breakpoints of any arc, nor to the stop, lies within a tenth of a step of whole or half steps} -body {
    set least 1.0
    set count 0
    foreach {pad arc pin} {sg13g2_IOPadIn pad_p2c {} sg13g2_IOPadOut4mA c2p_pad {} sg13g2_IOPadOut30mA c2p_pad {}
                           sg13g2_IOPadInOut16mA c2p_pad 0.178 sg13g2_IOPadInOut16mA c2p_en_pad 0.178
                           sg13g2_IOPadInOut16mA pad_p2c {}} {
        lassign [strandpi::padlib::grid $pad $arc $corner] slews loads
        set step [dict get [strandpi::padlib::Arc $pad $arc] step_ps]
        set pinOption [expr {$pin eq "" ? {} : [list -pin_pf $pin]}]
        foreach slew [concat $slews {2.675 3.225 0.0573}] {
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                foreach side [strandpi::padlib::Sides $pad $arc] {
                    set sideOption [expr {$side eq "" ? {} : [list -side $side]}]
                    set text [deckOf $pad $arc $slew $load {*}$pinOption {*}$sideOption]
                    set least [expr {min($least, [clearance $text $step])}]
                    incr count
                }
            }
        }
    }
    list [expr {$least >= 0.1 - 1e-9}] [expr {$count > 100}]
} -result {1 1}

test padlib-deck-7 {gaps just inside and just past a tenth of a step, the least lengthening, a ramp split} -body {
    list [strandpi::padlib::Clear 1.0 10] [strandpi::padlib::Clear 0.99 10] [strandpi::padlib::Clear 3.99 10] \
        [strandpi::padlib::Clear 4.01 10] [strandpi::padlib::Clear 6.01 10] [strandpi::padlib::Clear 5.99 10] [strandpi::padlib::Clear 3343.75 2.5] [strandpi::padlib::Lengthen 3343.75 2.5] \
        [strandpi::padlib::Split 3343.75 0 2.5] [strandpi::padlib::Split 25 1 10] \
        [outcome {strandpi::padlib::Split 0.2 0 2.5}]
} -match glob -result {1 0 1 0 1 0 0 0.25 0.925 7.0 {1 {padlib: no point splits a ramp of 0.2 ps*}}}

test padlib-deck-5 {wrong side, slew, load or option fails} -body {
    list [outcome {deckOf sg13g2_IOPadInOut16mA c2p_en_pad 0.02 0.5 -pin_pf 0.178}] \
        [outcome {deckOf sg13g2_IOPadOut4mA c2p_pad 0.02 0.5 -side high}] \
        [outcome {deckOf sg13g2_IOPadOut4mA c2p_pad 0 0.5}] \
        [outcome {deckOf sg13g2_IOPadOut4mA c2p_pad 0.02 -1}] \
        [outcome {deckOf sg13g2_IOPadOut4mA c2p_pad 0.02 0.5 -load 1}]
} -match glob -result {{1 {padlib sg13g2_IOPadInOut16mA c2p_en_pad: -side is high or low, not ''}} {1 {padlib sg13g2_IOPadOut4mA c2p_pad: a combinational arc takes no -side}} {1 {input slew must be a positive number: '0'}} {1 {load must be a positive number: '-1'}} {1 {unknown option -load*}}}

test padlib-load-1 {an arc into the bidirectional pad pin loads its index less the pin's own capacitance} -body {
    set loads {}
    foreach {arc side} {c2p_pad "" c2p_en_pad high c2p_en_pad low} {
        set sideOption [expr {$side eq "" ? {} : [list -side $side]}]
        foreach {load pin} {0.5 0.178 1.0 0.1779 0.1779 0.1779 0.17791 0.1779} {
            set text [deckOf sg13g2_IOPadInOut16mA $arc 0.02 $load -pin_pf $pin {*}$sideOption]
            regexp -line {^cload pad 0 (\S+)p$} $text -> external
            lappend loads $external
        }
    }
    set out4ma [deckOf sg13g2_IOPadOut4mA c2p_pad 0.02 0.5]
    list [lsort -unique $loads] [llength $loads] [regexp -line {^cload pad 0 0.5p$} $out4ma]
} -result {{0 0.322 0.8221 1e-05} 12 1}

test padlib-load-2 {an index just below the pin's own capacitance, a missing or garbled one, or one on a plain output fails} -body {
    list [outcome {deckOf sg13g2_IOPadInOut16mA c2p_pad 0.02 0.17789 -pin_pf 0.1779}] \
        [outcome {deckOf sg13g2_IOPadInOut16mA c2p_en_pad 0.02 0.17789 -side low -pin_pf 0.1779}] \
        [outcome {deckOf sg13g2_IOPadInOut16mA c2p_pad 0.02 0.5}] \
        [outcome {deckOf sg13g2_IOPadInOut16mA c2p_pad 0.02 0.5 -pin_pf x}] \
        [outcome {deckOf sg13g2_IOPadInOut16mA c2p_pad 0.02 0.5 -pin_pf -0.1}] \
        [outcome {deckOf sg13g2_IOPadOut4mA c2p_pad 0.02 0.5 -pin_pf 0.04}] \
        [outcome {deckOf sg13g2_IOPadIn pad_p2c 0.12 0.024 -pin_pf 0.11}]
} -result {{1 {padlib sg13g2_IOPadInOut16mA c2p_pad: load index 0.17789 pF is below the own capacitance 0.1779 pF of the bidirectional pin pad}} {1 {padlib sg13g2_IOPadInOut16mA c2p_en_pad: load index 0.17789 pF is below the own capacitance 0.1779 pF of the bidirectional pin pad}} {1 {padlib sg13g2_IOPadInOut16mA c2p_pad: pad is bidirectional, so -pin_pf must give its own capacitance}} {1 {padlib sg13g2_IOPadInOut16mA c2p_pad: -pin_pf must be a capacitance in pF, not 'x'}} {1 {padlib sg13g2_IOPadInOut16mA c2p_pad: -pin_pf must be a capacitance in pF, not '-0.1'}} {1 {padlib sg13g2_IOPadOut4mA c2p_pad: pad is not bidirectional, so it takes no -pin_pf}} {1 {padlib sg13g2_IOPadIn pad_p2c: p2c is not bidirectional, so it takes no -pin_pf}}}

test padlib-load-3 {the own capacitance is the mean of the pin's rise and fall, only for arcs into a bidirectional pin} -body {
    set inout [strandpi::padlib::Capacitances $caps sg13g2_IOPadInOut16mA]
    list [lmap pad $pads {
            lmap arc [strandpi::padlib::arcs $pad] {
                strandpi::padlib::pin_options $pad $arc [strandpi::padlib::Capacitances $caps $pad]
            }
        }] \
        [outcome {strandpi::padlib::pin_options sg13g2_IOPadInOut16mA c2p_pad [dict remove $inout pad]}] \
        [outcome {strandpi::padlib::pin_options sg13g2_IOPadInOut16mA c2p_en_pad garbled}]
} -result {{{{}} {{}} {{}} {{-pin_pf 0.26} {-pin_pf 0.26} {}}} {1 {padlib sg13g2_IOPadInOut16mA c2p_pad: no own capacitance of the bidirectional pin pad}} {1 {padlib sg13g2_IOPadInOut16mA c2p_en_pad: no own capacitance of the bidirectional pin pad}}}

test padlib-share-1 {a charge share at 0, between and at 1, a share out of range, and a missing half} -body {
    set saved $strandpi::padlib::charge_share
    set entry {sg13g2_IOPadOut4mA {c2p {rise 0.040 fall 0.042 rise_half 0.028 fall_half 0.030}}}
    set result {}
    foreach share {0 0.5 1} {
        set strandpi::padlib::charge_share [list sg13g2_IOPadOut4mA c2p $share]
        lappend result [lmap value [dict get [strandpi::padlib::Capacitances $entry sg13g2_IOPadOut4mA] c2p] {
            format %.4f $value}]
    }
    set strandpi::padlib::charge_share {sg13g2_IOPadOut4mA c2p 1.01}
    lappend result [outcome {strandpi::padlib::Capacitances $entry sg13g2_IOPadOut4mA}]
    set strandpi::padlib::charge_share {sg13g2_IOPadOut4mA c2p 0.5}
    lappend result [outcome {strandpi::padlib::Capacitances {sg13g2_IOPadOut4mA {c2p {rise 0.04 fall 0.042}}} \
        sg13g2_IOPadOut4mA}]
} -cleanup {
    set strandpi::padlib::charge_share $saved
} -result {{0.0280 0.0300} {0.0340 0.0360} {0.0400 0.0420} {1 {padlib: charge share of sg13g2_IOPadOut4mA/c2p is not between 0 and 1: '1.01'}} {1 {padlib: capacitance of sg13g2_IOPadOut4mA/c2p has no rise_half}}}

# ---------------------------------------------------------------------------
# Run checks
# ---------------------------------------------------------------------------

set out4ma [strandpi::padlib::Arc sg13g2_IOPadOut4mA c2p_pad]
set enable [strandpi::padlib::Arc sg13g2_IOPadInOut16mA c2p_en_pad]
set supplies [strandpi::kit::corner $corner]

test padlib-check-1 {measures turn into ns, a negative delay is kept} -body {
    set values [strandpi::padlib::Check run $out4ma "" $supplies [measures]]
    lmap name {cell_rise rise_transition cell_fall fall_transition} {format %.4g [dict get $values $name]}
} -result {-0.25 0.6 0.93 0.54}

test padlib-check-2 {a missing, garbled or non-positive slew measure fails} -body {
    list [outcome {strandpi::padlib::Check run $out4ma "" $supplies [dict remove [measures] cell_fall]}] \
        [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures rise_transition nan]}] \
        [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures fall_transition 0]}] \
        [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures level_settled x]}]
} -result {{1 {run: run has no measure cell_fall}} {1 {run: measure rise_transition is not a number: 'nan'}} {1 {run: fall_transition is not positive: 0.0 ns}} {1 {run: measure level_settled is not a number: 'x'}}}

test padlib-check-3 {the output must sit within 0.2% of its rail before and after each edge} -body {
    list [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures level_before_rise 0.00661]}] \
        [lindex [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures level_before_rise 0.00659]}] 0] \
        [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures level_before_fall 3.2933]}] \
        [lindex [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures level_before_fall 3.2935]}] 0] \
        [outcome {strandpi::padlib::Check run $out4ma "" $supplies [measures level_settled -0.0067]}]
} -result {{1 {run: pad is not at its rail (level_before_rise 0.00661 V, not 0.0 V within 0.2% of 3.3 V)}} 0 {1 {run: pad is not at its rail (level_before_fall 3.2933 V, not 3.3 V within 0.2% of 3.3 V)}} 0 {1 {run: pad is not at its rail (level_settled -0.0067 V, not 0.0 V within 0.2% of 3.3 V)}}}

test padlib-check-4 {three-state sides: rails swap with the pull, tables split between the sides} -body {
    set high [dict create enable_cell_rise 1.2e-9 enable_rise_transition 3.7e-10 disable_cell_fall 1.8e-9 \
        disable_fall_transition 8e-9 level_before_rise 0.0 level_before_fall 3.3 level_settled 0.001]
    set low [dict create enable_cell_fall 9.6e-10 enable_fall_transition 2.6e-10 disable_cell_rise 1.3e-9 \
        disable_rise_transition 8e-9 level_before_rise 3.3 level_before_fall 0.0 level_settled 3.299]
    list [dict keys [strandpi::padlib::Check run $enable high $supplies $high]] \
        [dict keys [strandpi::padlib::Check run $enable low $supplies $low]] \
        [outcome {strandpi::padlib::Check run $enable low $supplies $high}] \
        [outcome {strandpi::padlib::Check run $enable high $supplies [dict replace $high level_settled 0.1]}]
} -result {{enable_cell_rise enable_rise_transition disable_cell_fall disable_fall_transition} {enable_cell_fall enable_fall_transition disable_cell_rise disable_rise_transition} {1 {run: run has no measure enable_cell_fall}} {1 {run: pad is not at its rail (level_settled 0.1 V, not 0.0 V within 0.2% of 3.3 V)}}}

test padlib-check-5 {a stored run that lacks a measure fails with the point named} -body {
    set netlist [file join $netlists sg13g2_IOPadOut4mA.sp]
    set deck [strandpi::padlib::deck sg13g2_IOPadOut4mA c2p_pad $corner 0.02 1 -header $header -netlist $netlist]
    set folder [file join $scratch runs [strandpi::pool::key $deck]]
    file mkdir $folder
    spit [file join $folder measures.tcl] [join [lmap {name value} [dict remove [measures] cell_fall] {list $name $value}] \n]
    outcome {strandpi::padlib::simulate sg13g2_IOPadOut4mA c2p_pad $corner {{0.02 1}} -header $header -netlist $netlist}
} -match glob -result {1 {*sg13g2_IOPadOut4mA c2p_pad typ_1p2V_3p3V_25C at slew 0.02 ns, load 1 pF: run has no measure cell_fall}}

test padlib-judge-1 {the worst of the six three-state tables is judged, in both orders} -body {
    set slews {0.1 0.2 0.3}
    set loads {1 2 3}
    set names [strandpi::padlib::table_names sg13g2_IOPadInOut16mA c2p_en_pad]
    lmap bumps {{enable_cell_fall 0.05 disable_cell_rise 0.08} {enable_cell_fall 0.08 disable_cell_rise 0.05}} {
        set results {}
        foreach point [concat [strandpi::charlib::Points $slews $loads] \
                [lmap point [strandpi::charlib::midpoints $slews $loads] {lrange $point 3 4}]] {
            lassign $point slew load
            foreach name $names {
                set value [expr {1 + $slew + $load}]
                if {$point eq {0.15 1} && [dict exists $bumps $name]} {
                    set value [expr {$value + [dict get $bumps $name]}]
                }
                dict set results [strandpi::charlib::Key $slew $load] $name $value
            }
        }
        set judged [strandpi::charlib::judge $slews $loads $results 2.5 0.001 $names]
        lassign [lindex [lsearch -inline -index 0 -exact $judged {slew 0 0 0.15 1}] 1] excess table
        list $table [format %.3f $excess]
    }
} -result {{disable_cell_rise 1.435} {enable_cell_fall 1.435}}

# Results of a curved arc, 1 + slew^2 + load in every table NAMES
proc curved {names points} {
    set results {}
    foreach point $points {
        lassign $point slew load
        foreach name $names {
            dict set results [strandpi::charlib::Key $slew $load] $name [expr {1.0 + $slew * $slew + $load}]
        }
    }
    return $results
}

test padlib-grow-1 {charlib's grid engine splits the curved axis until the margin is met, or stops at the most points} -body {
    set names {cell_rise disable_cell_fall}
    set met [strandpi::charlib::grow test {{0.0 1.0 2.0} {1.0 2.0}} [list curved $names] $names 2.5 0.001 12]
    set capped [strandpi::charlib::grow test {{0.0 1.0 2.0} {1.0 2.0}} [list curved $names] $names 2.5 0.001 4]
    list [dict get $met added_slews] [dict get $met added_loads] [dict get $met met] \
        [dict get $capped slews] [dict get $capped met] [dict get $capped worst table]
} -result {{0.25 0.5 1.5} {} 1 {0.0 0.5 1.0 2.0} 0 cell_rise}

# ---------------------------------------------------------------------------
# Liberty text
# ---------------------------------------------------------------------------

proc padText {{grids {}}} {
    strandpi::padlib::liberty_text [lmap pad $::pads {
        made_up $pad [expr {[dict exists $grids $pad] ? [dict get $grids $pad] : {}}]
    }] $::corner $::caps
}

proc padFile {name {grids {}}} {
    spit [file join $::scratch $name] [padText $grids]
}

test padlib-text-1 {header: generator, units, thresholds, corner, voltage maps and level groups} -body {
    set text [padText]
    list [string match "/\* generated by strandpi::padlib::write *" $text] \
        [regexp {library \(strand_pi_sg13g2_io_typ_1p2V_3p3V_25C\)} $text] \
        [regexp {time_unit : "1ns";\s*voltage_unit : "1V";} $text] \
        [regexp {pulling_resistance_unit : "1kohm";} $text] \
        [regexp -all {slew_lower_threshold_pct_(rise|fall) : 10;} $text] \
        [regexp -all {slew_upper_threshold_pct_(rise|fall) : 90;} $text] \
        [regexp -all {(input|output)_threshold_pct_(rise|fall) : 50;} $text] \
        [regexp {operating_conditions \(typ_1p2V_3p3V_25C\) \{\s*process : 1;\s*temperature : 25;\s*voltage : 1.2;} $text] \
        [regexp -all {voltage_map \((vdd, 1.2|vss, 0|iovdd, 3.3|iovss, 0)\);} $text] \
        [regexp {input_voltage \(pad\) \{\s*vih : 3.3;\s*vil : 0;\s*vimax : 3.3;\s*vimin : 0;} $text] \
        [regexp {output_voltage \(core\) \{\s*voh : 1.2;\s*vol : 0;\s*vomax : 1.2;\s*vomin : 0;} $text] \
        [regexp {comment : "[^"]*0.25 mS pull} $text]
} -result {1 1 1 1 2 2 4 1 4 1 1 1}

test padlib-text-2 {pins: directions, three_state, when, capacitance and limits} -body {
    set file [padFile pins.lib {sg13g2_IOPadInOut16mA {c2p_pad {{0.02 2.5} {0.5 10}} c2p_en_pad {{0.02 1.5} {0.5 7}}}}]
    set text [slurp $file]
    set inout [string range $text [string first "cell (sg13g2_IOPadInOut16mA)" $text] end]
    list [regexp {pin \(pad\) \{\s*direction : inout;\s*is_pad : true;\s*function : "c2p";\s*three_state : "!c2p_en";\s*input_voltage : pad;\s*output_voltage : pad;\s*related_power_pin : iovdd;\s*related_ground_pin : iovss;\s*capacitance : 0.26;\s*rise_capacitance : 0.25;\s*fall_capacitance : 0.27;\s*max_transition : 2.5;\s*max_capacitance : 7;} $inout] \
        [regexp {pin \(c2p_en\) \{\s*direction : input;\s*input_voltage : core;\s*related_power_pin : vdd;\s*related_ground_pin : vss;\s*capacitance : 0.012;\s*rise_capacitance : 0.011;\s*fall_capacitance : 0.013;\s*max_transition : 1.5;} $inout] \
        [regexp {pin \(p2c\) \{\s*direction : output;\s*function : "pad";\s*output_voltage : core;\s*related_power_pin : vdd;\s*related_ground_pin : vss;\s*max_capacitance : 10;\s*timing \(\) \{\s*related_pin : "pad";\s*timing_sense : positive_unate;\s*timing_type : combinational;\s*when : "!c2p_en";} $inout] \
        [regexp {cell \(sg13g2_IOPadOut4mA\) \{\s*area : 14400;\s*pad_cell : true;\s*dont_touch : true;\s*dont_use : true;} $text] \
        [regexp -all {pg_pin \((vdd|vss|iovdd|iovss)\)} $text] \
        [lsort [lmap arc [strandpi::liberty::arcs $file] {lrange $arc 0 3}]]
} -result {1 1 1 1 16 {{sg13g2_IOPadIn p2c pad combinational} {sg13g2_IOPadInOut16mA p2c pad combinational} {sg13g2_IOPadInOut16mA pad c2p combinational} {sg13g2_IOPadInOut16mA pad c2p_en three_state_disable} {sg13g2_IOPadInOut16mA pad c2p_en three_state_enable} {sg13g2_IOPadOut30mA pad c2p combinational} {sg13g2_IOPadOut4mA pad c2p combinational}}}

test padlib-text-2.1 {the pad pin's max_capacitance is the lesser last load of its arcs, in both orders} -body {
    lmap grids {
        {c2p_pad {{0.02 2.5} {0.5 10}} c2p_en_pad {{0.02 2.5} {0.5 7}}}
        {c2p_pad {{0.02 2.5} {0.5 7}} c2p_en_pad {{0.02 2.5} {0.5 10}}}
    } {
        set text [padText [list sg13g2_IOPadInOut16mA $grids]]
        set inout [string range $text [string first "cell (sg13g2_IOPadInOut16mA)" $text] end]
        regexp {pin \(pad\) \{[^\}]*?max_capacitance : ([^;]+);} $inout -> most
        set most
    }
} -result {7 7}

# OpenSTA 3.1.0 warns on a disable arc without transition tables, so the
# enable transitions of the same point are written there.
test padlib-text-3 {the enable and disable arcs both carry delay and transition tables} -body {
    set file [padFile tables.lib]
    lmap arc [strandpi::liberty::arcs $file] {
        expr {[lindex $arc 2] eq "c2p_en" ? [list [lindex $arc 3] [lindex $arc 4]] : [continue]}
    }
} -result {{three_state_enable {cell_rise rise_transition cell_fall fall_transition}} {three_state_disable {cell_rise rise_transition cell_fall fall_transition}}}

test padlib-text-3.1 {the disable transitions are the enable transitions, edge by edge} -body {
    set file [padFile tables.lib]
    lmap name {rise_transition fall_transition} {
        expr {[strandpi::liberty::arc_table $file sg13g2_IOPadInOut16mA pad c2p_en three_state_disable $name]
              eq [strandpi::liberty::arc_table $file sg13g2_IOPadInOut16mA pad c2p_en three_state_enable $name]}
    }
} -result {1 1}

test padlib-text-4 {negative delays are written as they are} -body {
    set text [padText]
    set start [string first "cell (sg13g2_IOPadIn)" $text]
    set body [string range $text $start [string first "rise_transition" $text $start]]
    regexp {values \( \\\s*"([^"]*)", \\\s*"([^"]*)", \\\s*"([^"]*)"} $body -> first second third
    list $first $third
} -result {{0.067, 0.082, 0.162} {-0.925, -0.91, -0.83}}

test padlib-text-5 {a pad with a missing capacitance entry fails, and so does a pad named twice} -body {
    set noEnable [dict replace $caps sg13g2_IOPadInOut16mA [dict remove [dict get $caps sg13g2_IOPadInOut16mA] c2p_en]]
    list [outcome {strandpi::padlib::liberty_text [list [made_up sg13g2_IOPadInOut16mA]] $corner \
            [dict remove $caps sg13g2_IOPadInOut16mA]}] \
        [outcome {strandpi::padlib::liberty_text [list [made_up sg13g2_IOPadInOut16mA]] $corner $noEnable}] \
        [outcome {strandpi::padlib::liberty_text [list [made_up sg13g2_IOPadIn]] $corner \
            {sg13g2_IOPadIn {pad {rise 0.2}}}}] \
        [outcome {strandpi::padlib::liberty_text [list [made_up sg13g2_IOPadIn] [made_up sg13g2_IOPadIn]] $corner $caps}]
} -result {{1 {padlib: no capacitance for sg13g2_IOPadInOut16mA/c2p}} {1 {padlib: no capacitance for sg13g2_IOPadInOut16mA/c2p_en}} {1 {padlib: capacitance of sg13g2_IOPadIn/pad has no fall}} {1 {padlib: a pad is named twice in sg13g2_IOPadIn sg13g2_IOPadIn}}}

test padlib-text-6 {write fails on a missing capacitance entry before any run, and writes no file} -body {
    set file [file join $scratch nocap.lib]
    list [outcome {strandpi::padlib::write {sg13g2_IOPadOut4mA sg13g2_IOPadIn} $corner $file \
            -capacitance [dict remove $caps sg13g2_IOPadIn]}] [file exists $file]
} -result {{1 {padlib: no capacitance for sg13g2_IOPadIn/pad}} 0}

test padlib-text-7 {OpenSTA reads the text with the kit's sg13g2_stdcell Liberty, and Yosys reads it; a cut file fails} -body {
    set file [padFile all.lib]
    set cut [spit [file join $scratch cut.lib] [string range [slurp $file] 0 end-600]]
    list [staRead [list [strandpi::kit::stdcell_lib $corner] $file]] [yosysRead $file] \
        [expr {[llength [staRead [list $cut]]] > 0}] [expr {[llength [yosysRead $cut]] > 0}]
} -result {{} {} 1 1}

test padlib-read-1 {a table whose corners all differ, read back and interpolated off the grid and in the last interval} -body {
    set inout [made_up sg13g2_IOPadInOut16mA]
    dict set inout arcs c2p_en_pad disable_cell_fall {{0.71 1.02 2.9} {0.88 1.21 3.15} {1.52 1.93 4.4}}
    set file [spit [file join $scratch read.lib] [strandpi::padlib::liberty_text \
        [list [made_up sg13g2_IOPadIn] $inout] $corner $caps]]
    lassign [strandpi::liberty::arc_table $file sg13g2_IOPadInOut16mA pad c2p_en three_state_disable cell_fall] \
        slews loads rows
    lassign [strandpi::liberty::arc_table $file sg13g2_IOPadIn p2c pad combinational cell_rise] - - p2cRows

    # by hand: 0.3 ns, 1 pF is 7/12 of the way along the first slew interval
    # and 1/3 along the first load interval, 1.9 ns, 6 pF 0.7 and 0.5 along
    # the last ones
    list $slews $loads \
        [format %.6f [strandpi::charlib::bilinear $slews $loads $rows 0.3 1.0]] \
        [format %.6f [strandpi::charlib::bilinear $slews $loads $rows 1.9 6.0]] \
        [lindex $p2cRows end]
} -result {{0.02 0.5 2.5} {0.5 2.0 10.0} 0.916389 2.869500 {-0.925 -0.91 -0.83}}

# ---------------------------------------------------------------------------
# ngspice runs: one small point each
# ---------------------------------------------------------------------------

test padlib-run-1 {hand check: c2p to pad delays of Out4mA within 1% of a hand deck, edges apart by more} -body {
    set netlist [file join $netlists sg13g2_IOPadOut4mA.sp]
    set padlib [dict get [strandpi::padlib::simulate sg13g2_IOPadOut4mA c2p_pad $corner {{0.02 0.5}} \
        -header $header -netlist $netlist] {0.02 0.5}]
    set hand [string map [list @HEADER@ $header @NETLIST@ $netlist] [slurp [file join $cases out4ma_hand.sp]]]
    set byHand [dict get [strandpi::pool::run padlib_hand [list [list hand $hand]]] hand]
    set rise [expr {1e9 * [dict get $byHand hand_rise]}]
    set fall [expr {1e9 * [dict get $byHand hand_fall]}]
    puts [format "hand check Out4mA 0.02 ns 0.5 pF: rise %.2f ps against %.2f ps by hand, fall %.2f ps against %.2f ps" \
        [expr {1000 * [dict get $padlib cell_rise]}] [expr {1000 * $rise}] \
        [expr {1000 * [dict get $padlib cell_fall]}] [expr {1000 * $fall}]]
    list [expr {abs([dict get $padlib cell_rise] - $rise) <= 0.01 * $rise}] \
        [expr {abs([dict get $padlib cell_fall] - $fall) <= 0.01 * $fall}] \
        [expr {abs($rise - $fall) > 0.01 * max($rise, $fall)}]
} -result {1 1 1}

test padlib-run-2 {halving the step moves no measure by more than max(0.5%, 0.5 ps)} -body {
    set netlist [file join $netlists sg13g2_IOPadOut4mA.sp]
    set first [dict get [strandpi::padlib::simulate sg13g2_IOPadOut4mA c2p_pad $corner {{0.02 0.5}} \
        -header $header -netlist $netlist] {0.02 0.5}]
    set halved [dict get [strandpi::padlib::simulate sg13g2_IOPadOut4mA c2p_pad $corner {{0.02 0.5}} \
        -header $header -netlist $netlist -step_ps 5] {0.02 0.5}]
    dict map {name value} $first {
        set other [dict get $halved $name]
        expr {abs($value - $other) <= max(0.005 * abs($other), 0.0005)}
    }
} -result {cell_rise 1 rise_transition 1 cell_fall 1 fall_transition 1}

test padlib-run-3 {a disable arc whose pad never leaves its rail fails, and no file is written} -body {
    set file [file join $scratch stuck $corner strand_pi_sg13g2_io_$corner.lib]
    set grid {{0.02 0.1} {0.5 1}}
    set p2cGrid {{0.12 0.24} {0.024 0.048}}
    set result [outcome {strandpi::padlib::write {sg13g2_IOPadInOut16mA} $corner $file -capacitance $caps \
        -header $header -netlist [file join $cases stuck_inout16ma.sp] \
        -grids [list sg13g2_IOPadInOut16mA [list c2p_pad $grid c2p_en_pad $grid pad_p2c $p2cGrid]]}]
    list [lindex $result 0] [string match "*c2p high failed*disable_cell_fall*" [lindex $result 1]] \
        [string match "*c2p low failed*disable_cell_rise*" [lindex $result 1]] [file exists $file]
} -result {1 1 1 0}

file delete -force $scratch
cleanupTests
