# ---------------------------------------------------------------------------
# charlib.test  buffer Liberty from the project's own ngspice runs
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty deck pool charlib} {
    source [file join $here .. lib strandpi $stage.tcl]
}
set cases [file join $here cases charlib]

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-charlib-[pid]]
file delete -force $scratch
file mkdir $scratch
unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
strandpi::pool::configure -root [file join $scratch runs] -jobs 3

set corner typ_1p2V_3p3V_25C
set cell   sg13g2_buf_4
set header [strandpi::deck::header $corner [file join $scratch header.sp]]
set tables {cell_rise rise_transition cell_fall fall_transition}

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# Results of simulate over a grid and its midpoints, every table the bilinear
# 0.1 + 0.2 s + 0.3 l + 0.4 s l, plus BUMPS {table slew load ns} where given
proc synthetic {slews loads bumps} {
    set points [strandpi::charlib::Points $slews $loads]
    foreach point [strandpi::charlib::midpoints $slews $loads] {
        lappend points [lrange $point 3 4]
    }
    set results [dict create]
    foreach point $points {
        lassign $point slew load
        foreach name $::tables {
            dict set results [strandpi::charlib::Key $slew $load] $name \
                [expr {0.1 + 0.2 * $slew + 0.3 * $load + 0.4 * $slew * $load}]
        }
    }
    foreach bump $bumps {
        lassign $bump name slew load delta
        set key [strandpi::charlib::Key $slew $load]
        dict set results $key $name [expr {[dict get $results $key $name] + $delta}]
    }
    return $results
}

# Judged midpoints of a grid with the given excess at some, zero elsewhere
proc judged {slews loads values} {
    lmap point [strandpi::charlib::midpoints $slews $loads] {
        lassign $point kind i j
        set key $kind,$i,$j
        list $point [list [expr {[dict exists $values $key] ? [dict get $values $key] : 0.0}] cell_rise 0 0]
    }
}

# One run's measures, in SI units as the pool returns them. The load
# currents rise 10 ps apart from 250 ps on the rising edge and from 2000 ps
# on the falling one.
proc measures {args} {
    set values [dict create cell_rise 1.3e-10 rise_transition 1.0e-10 cell_fall 1.1e-10 \
        fall_transition 8.0e-11 charge_rise -5.4e-15 charge_fall 5.4e-15 \
        settled_high 1.2 settled_low 1e-7]
    foreach edge {rise fall} start {250e-12 2000e-12} sign {1 -1} {
        for {set index 0} {$index < [llength $strandpi::charlib::ccs_levels]} {incr index} {
            dict set values ccs_${edge}_t$index [expr {$start + 10e-12 * $index}]
            dict set values ccs_${edge}_i$index [expr {$sign * 1e-6 * (1 + $index)}]
        }
    }
    dict merge $values $args
}

# made_up's cell with CCS vectors of 1 uA at 0 and 0.1 ns at every point
proc with_currents {result} {
    foreach edge {rise fall} sign {1 -1} {
        foreach slew [dict get $result slews] {
            foreach load [dict get $result loads] {
                dict set result ccs_$edge [strandpi::charlib::Key $slew $load] \
                    [dict create reference 0 times {0 0.1} currents [list $sign [expr {2 * $sign}]]]
            }
        }
    }
    return $result
}

# A characterised cell as measure returns it, made up for format checks
proc made_up {name slews loads} {
    set result [dict create cell $name slews $slews loads $loads area 7.2576 \
        capacitance 0.0045 rise_capacitance 0.0046 fall_capacitance 0.0044]
    foreach table $::tables offset {0.05 0.01 0.04 0.01} {
        set rows {}
        foreach slew $slews {
            lappend rows [lmap load $loads {expr {$offset + 0.3 * $slew + 0.8 * $load}}]
        }
        dict set result $table $rows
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

# ---------------------------------------------------------------------------
# Kit index and geometry
# ---------------------------------------------------------------------------

test charlib-kit-1 {kit index of the buffer's arc, slews in ns and loads in pF} -body {
    lassign [strandpi::charlib::kit_grid $cell $corner] slews loads
    list [llength $slews] [lindex $slews 0] [lindex $slews end] \
        [llength $loads] [lindex $loads 0] [lindex $loads end]
} -result {7 0.0186 2.5074 7 0.001 1.2}

test charlib-kit-2 {a cell the kit does not have fails} -body {
    outcome {strandpi::charlib::kit_grid nokit_cell $corner}
} -match glob -result {1 {*no cell nokit_cell}}

test charlib-kit-3 {an unknown corner fails} -body {
    outcome {strandpi::charlib::kit_grid $cell nokit_1p2V_25C}
} -match glob -result {1 {unknown corner 'nokit_1p2V_25C'*}}

test charlib-kit-4 {a garbled load index fails} -body {
    outcome {strandpi::charlib::load_index [file join $cases bad_index.lib] $cell X A}
} -match glob -result {1 {*bad_index.lib: sg13g2_buf_4/X index_2 value '0.09.36' is not a number}}

test charlib-lef-1 {cell size from the kit LEF} -body {
    list [strandpi::charlib::lef_size $cell] [outcome {strandpi::charlib::lef_size nokit_cell}]
} -match glob -result {{3.84 3.78} {1 {*: no MACRO nokit_cell}}}

test charlib-grid-1 {recorded grid holds every kit point and the added ones} -body {
    lassign [strandpi::charlib::grid $cell $corner] slews loads
    lassign [strandpi::charlib::kit_grid $cell $corner] kitSlews kitLoads
    list [llength $slews] [llength $loads] \
        [llength [lmap value [concat $kitSlews $kitLoads] {
            expr {$value in [concat $slews $loads] ? [continue] : $value}}]] \
        [expr {$slews eq [lsort -real -unique $slews] && $loads eq [lsort -real -unique $loads]}]
} -result {8 10 0 1}

test charlib-grid-2 {grid of an unknown cell or corner fails before any run} -body {
    list [outcome {strandpi::charlib::grid nokit_cell $corner}] \
        [outcome {strandpi::charlib::grid $cell nokit_corner}]
} -match glob -result {{1 {*no cell nokit_cell}} {1 {unknown corner 'nokit_corner'*}}}

test charlib-grid-3 {a given grid must be two rising axes} -body {
    list [outcome {strandpi::charlib::CheckGrid {{0.1 0.2} {0.01}}}] \
        [outcome {strandpi::charlib::CheckGrid {{0.2 0.1} {0.01 0.02}}}] \
        [outcome {strandpi::charlib::CheckGrid {{0.1 0.2} {0 0.02}}}]
} -match glob -result {{1 {grid loads need at least two points*}} {1 {grid slews are not strictly increasing at 0.1}} {1 {grid loads value must be a positive number: '0'}}}

test charlib-grid-4 {buf_8 record adds loads only and no refine runs} -setup {
    rename strandpi::charlib::refine strandpi::charlib::RefineKept
    proc strandpi::charlib::refine {args} { error "refine ran: $args" }
} -body {
    lassign [strandpi::charlib::grid sg13g2_buf_8 $corner] slews loads
    lassign [strandpi::charlib::kit_grid sg13g2_buf_8 $corner] kitSlews kitLoads
    list [expr {$slews eq $kitSlews}] [llength $loads] \
        [lmap value $loads {expr {$value in $kitLoads ? [continue] : $value}}]
} -cleanup {
    rename strandpi::charlib::refine {}
    rename strandpi::charlib::RefineKept strandpi::charlib::refine
} -result {1 10 {0.02428 0.04755 0.0941}}

# ---------------------------------------------------------------------------
# Interpolation and midpoint judging
# ---------------------------------------------------------------------------

test charlib-bilinear-1 {a bilinear surface is met exactly, inside and beyond the grid} -body {
    set slews {0.1 0.2 0.4}
    set loads {0.01 0.05}
    set table [lmap s $slews {lmap l $loads {expr {1 + 2 * $s + 3 * $l + 4 * $s * $l}}}]
    lmap point {{0.15 0.02} {0.3 0.04} {0.5 0.07} {0.05 0.005}} {
        lassign $point s l
        near [strandpi::charlib::bilinear $slews $loads $table $s $l] \
            [expr {1 + 2 * $s + 3 * $l + 4 * $s * $l}]
    }
} -result {1 1 1 1}

test charlib-bilinear-2 {a curve is met by its chord between points} -body {
    set table {{0.0 0.0} {0.01 0.01} {0.04 0.04}}
    strandpi::charlib::bilinear {0.1 0.2 0.3} {0.01 0.02} $table 0.25 0.015
} -result 0.025

test charlib-excess-1 {percent allowance, at and just past the limit} -body {
    list [near [strandpi::charlib::excess 0.1025 0.1 2.5 0.001] 1.0] \
        [expr {[strandpi::charlib::excess 0.10251 0.1 2.5 0.001] > 1}] \
        [expr {[strandpi::charlib::excess 0.09749 0.1 2.5 0.001] > 1}]
} -result {1 1 1}

test charlib-excess-2 {floor allowance, either side of 1 ps} -body {
    list [expr {[strandpi::charlib::excess 0.02099 0.02 2.5 0.001] < 1}] \
        [expr {[strandpi::charlib::excess 0.02101 0.02 2.5 0.001] > 1}]
} -result {1 1}

test charlib-midpoints-1 {slew, load and centre midpoints of a 3 x 2 grid} -body {
    set points [strandpi::charlib::midpoints {0.1 0.2 0.4} {0.01 0.03}]
    list [llength $points] [lsearch -all -inline -index 0 $points centre]
} -result {9 {{centre 0 0 0.15 0.02} {centre 1 0 0.3 0.02}}}

test charlib-midpoints-2 {no four-digit point between two close values fails} -body {
    outcome {strandpi::charlib::Midpoint 1.0 1.0001}
} -result {1 {no 4-digit point between 1.0 and 1.0001}}

test charlib-judge-1 {worst table at a midpoint, in both orders} -body {
    set slews {0.1 0.2 0.3}
    set loads {0.01 0.02 0.03}
    lmap bumps {
        {{cell_rise 0.15 0.01 0.003} {fall_transition 0.15 0.01 0.005}}
        {{cell_rise 0.15 0.01 0.005} {fall_transition 0.15 0.01 0.003}}
    } {
        set judged [strandpi::charlib::judge $slews $loads [synthetic $slews $loads $bumps] 2.5 0.001]
        set item [lsearch -inline -index 0 -exact $judged {slew 0 0 0.15 0.01}]
        lassign [lindex $item 1] excess table
        list $table [format %.3f $excess] \
            [llength [lmap item $judged {expr {[lindex $item 1 0] < 1e-9 ? 1 : [continue]}}]]
    }
} -result {{fall_transition 1.443 15} {cell_rise 1.443 15}}

test charlib-blame-1 {the worse slew interval is blamed, in both orders} -body {
    set slews {0.1 0.2 0.3}
    set loads {0.01 0.02 0.03}
    lmap values {{slew,0,0 1.5 slew,1,2 2.0} {slew,0,0 2.0 slew,1,2 1.5}} {
        set blamed [strandpi::charlib::blame [judged $slews $loads $values] 3 3]
        list [dict get $blamed slew] [dict get $blamed load] [lrange [lindex [dict get $blamed top] 1] 0 2]
    }
} -result {{{1.5 2.0} {0.0 0.0} {slew 1 2}} {{2.0 1.5} {0.0 0.0} {slew 0 0}}}

test charlib-blame-2 {a centre is blamed on the axis with the worse midpoints beside it} -body {
    set slews {0.1 0.2 0.3}
    set loads {0.01 0.02 0.03}
    lmap values {{centre,0,0 3.0 slew,0,0 0.5 load,0,0 0.8} {centre,0,0 3.0 slew,0,0 0.8 load,0,0 0.5}} {
        set blamed [strandpi::charlib::blame [judged $slews $loads $values] 3 3]
        list [dict get $blamed slew] [dict get $blamed load]
    }
} -result {{{0.5 0.0} {3.0 0.0}} {{3.0 0.0} {0.5 0.0}}}

test charlib-divide-1 {the worst interval is split, in both orders, and only past the limit} -body {
    list [strandpi::charlib::divide {0.1 0.2 0.3} {1.5 2.0} 12] \
        [strandpi::charlib::divide {0.1 0.2 0.3} {2.0 1.5} 12] \
        [strandpi::charlib::divide {0.1 0.2 0.3} {1.0 0.9} 12] \
        [strandpi::charlib::divide {0.1 0.2 0.3} {1.001 0.0} 12] \
        [strandpi::charlib::divide {0.1 0.2 0.3} {1.5 2.0} 3]
} -result {{0.1 0.2 0.25 0.3} {0.1 0.15 0.2 0.3} {0.1 0.2 0.3} {0.1 0.15 0.2 0.3} {0.1 0.2 0.3}}

# ---------------------------------------------------------------------------
# Run checks
# ---------------------------------------------------------------------------

test charlib-check-1 {measures turn into ns and pF} -body {
    set values [strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures]]
    lmap name {cell_rise fall_transition rise_capacitance fall_capacitance} {
        format %.4g [dict get $values $name]
    }
} -result {0.13 0.08 0.0045 0.0045}

test charlib-check-2 {a missing or garbled measure fails} -body {
    list [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [dict remove [measures] cell_fall]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures charge_rise nan]}]
} -match glob -result {{1 {*run has no measure cell_fall}} {1 {*measure charge_rise is not a number: 'nan'}}}

test charlib-check-3 {wrong charge sign, negative slew or an unsettled output fails} -body {
    list [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures charge_rise 5.4e-15]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures rise_transition -1e-12]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures settled_high 1.1975]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures settled_low 0.0025]}]
} -match glob -result {{1 {*input charge has the wrong sign*}} {1 {*rise_transition is not positive*}} {1 {*output did not settle*}} {1 {*output did not settle*}}}

test charlib-check-5 {load currents turn into uA at ns from the input's 50% crossing} -body {
    set values [strandpi::charlib::Check $cell $corner {0.12 0.1} 1.2 [measures]]
    set rise [dict get $values ccs_rise]
    set fall [dict get $values ccs_fall]
    set fallStart [dict get [strandpi::charlib::edges 200.0 0.1] fall_start]
    list [dict get $rise reference] [format %.4f [lindex [dict get $rise times] 0]] \
        [format %.4f [lindex [dict get $fall times] 0]] [format %.4f [expr {(2000 - $fallStart - 100) / 1000.0}]] \
        [format %.4g [lindex [dict get $rise currents] end]] [format %.4g [lindex [dict get $fall currents] 0]]
} -result {0 0.0500 -0.2000 -0.2000 27 -1}

test charlib-check-6 {a load current of the wrong sign, out of order, missing or garbled fails} -body {
    list [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures ccs_rise_i3 -1e-6]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures ccs_fall_i0 1e-9]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures ccs_rise_t4 260e-12]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [dict remove [measures] ccs_fall_t26]}] \
        [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures ccs_rise_i2 abc]}]
} -match glob -result {{1 {*rise load current at level 3 has the wrong sign (-1.0 uA)}} {1 {*fall load current at level 0 has the wrong sign*}} {1 {*rise load current times do not increase at level 4*}} {1 {*run has no measure ccs_fall_t26}} {1 {*measure ccs_rise_i2 is not a number: 'abc'}}}

test charlib-check-4 {an output within 0.2% of the rails has settled} -body {
    lmap change {{settled_high 1.1977} {settled_low 0.0023} {settled_low -0.0023}} {
        lindex [outcome {strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 [measures {*}$change]}] 0
    }
} -result {0 0 0}

# 6.0 fC and 4.8 fC over 1.2 V are 0.005 pF and 0.004 pF
test charlib-check-7 {each edge's pin capacitance comes from its own charge} -body {
    set values [strandpi::charlib::Check $cell $corner {0.1 0.1} 1.2 \
        [measures charge_rise -6.0e-15 charge_fall 4.8e-15]]
    lmap name {rise_capacitance fall_capacitance} {format %.4g [dict get $values $name]}
} -result {0.005 0.004}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test charlib-deck-1 {deck includes, ramp, load and measures} -body {
    set text [strandpi::charlib::deck $cell $corner 0.06 0.0936 -header $header]
    list [expr {[string first ".include $header" $text] >= 0}] \
        [expr {[string first ".include [strandpi::kit::stdcell_spice]" $text] >= 0}] \
        [regexp {va a 0 pwl\(0 0 100p 0 200p \{vdd\} } $text] \
        [regexp -line {^vload x load 0$} $text] \
        [regexp -line {^cload load 0 0.0936p$} $text] \
        [llength [regexp -all -inline -line {^\.meas tran} $text]] \
        [regexp {@[A-Z_]+@} $text]
} -result {1 1 1 1 1 116 0}

test charlib-deck-5 {load current sampled at the first and last level of both edges} -body {
    set text [strandpi::charlib::deck $cell $corner 0.06 0.0936 -header $header]
    list [regexp -line {^\.meas tran ccs_rise_i0 find i\(vload\) when v\(x\)=\{0.005\*vdd\} td=100p rise=1$} $text] \
        [regexp -line {^\.meas tran ccs_fall_t26 when v\(x\)=\{0.005\*vdd\} td=\S+p fall=1$} $text] \
        [regexp -line {^\.meas tran ccs_fall_i0 find i\(vload\) when v\(x\)=\{0.995\*vdd\} td=\S+p fall=1$} $text]
} -result {1 1 1}

test charlib-deck-2 {sign-off header and netlist are taken from the environment} -body {
    set netlist [file join $scratch signoff_netlist.sp]
    set channel [open $netlist w]
    puts $channel "* empty"
    close $channel
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set text [strandpi::charlib::deck $cell $corner 0.06 0.0936]
    list [expr {[string first ".include $header" $text] >= 0}] \
        [expr {[string first ".include $netlist" $text] >= 0}]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {1 1}

test charlib-deck-3 {bad slew, load, option, header or cell fails} -body {
    list [outcome {strandpi::charlib::deck $cell $corner 0 0.0936 -header $header}] \
        [outcome {strandpi::charlib::deck $cell $corner 0.06 abc -header $header}] \
        [outcome {strandpi::charlib::deck $cell $corner 0.06 0.0936 -load 1}] \
        [outcome {strandpi::charlib::deck $cell $corner 0.06 0.0936 -header [file join $scratch none.sp]}] \
        [outcome {strandpi::charlib::deck sg13g2_inv_1 $corner 0.06 0.0936 -header $header}] \
        [outcome {strandpi::charlib::deck nokit_cell $corner 0.06 0.0936 -header $header}]
} -match glob -result {{1 {input slew must be a positive number: '0'}} {1 {load must be a positive number: 'abc'}} {1 {unknown option -load*}} {1 {*none.sp: cannot be read}} {1 {*sg13g2_inv_1 has ports 'Y A VDD VSS', not the buffer's X A VDD VSS}} {1 {*: no subcircuit nokit_cell}}}

test charlib-deck-4 {stop time sits off the whole and half maximum steps} -body {
    set text [strandpi::charlib::deck $cell $corner 0.06 0.0936 -header $header]
    regexp -line {^\.tran 1p ([0-9.]+)p 0 1p$} $text -> stop
    format %.6f [expr {$stop - floor($stop)}]
} -result 0.370000

# ---------------------------------------------------------------------------
# Liberty text
# ---------------------------------------------------------------------------

test charlib-text-1 {two cells on two grids: templates, header and pins} -body {
    set text [strandpi::charlib::liberty_text [list \
        [made_up sg13g2_buf_4 {0.02 0.1} {0.001 0.1}] \
        [made_up sg13g2_buf_1 {0.02 0.1} {0.001 0.05 0.1}]] $corner]
    list [string match "/\* generated by strandpi::charlib::write *" $text] \
        [regexp -all {lu_table_template \((delay_2x2|delay_2x3)\)} $text] \
        [regexp {library \(strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C\)} $text] \
        [regexp {operating_conditions \(typ_1p2V_3p3V_25C\) \{\s*process : 1;\s*temperature : 25;\s*voltage : 1.2;} $text] \
        [regexp -all {max_capacitance : 0.1;} $text] \
        [regexp -all {cell_rise \(delay_2x3\)} $text]
} -result {1 2 1 1 2 1}

test charlib-text-2 {a result missing a table, or a cell named twice, fails} -body {
    set cell4 [made_up sg13g2_buf_4 {0.02 0.1} {0.001 0.1}]
    list [outcome {strandpi::charlib::liberty_text [list [dict remove $cell4 cell_fall]] $corner}] \
        [outcome {strandpi::charlib::liberty_text [list $cell4 $cell4] $corner}] \
        [outcome {strandpi::charlib::liberty_text {} $corner}]
} -result {{1 {charlib: a characterised cell has no cell_fall}} {1 {charlib: a cell is named twice in sg13g2_buf_4 sg13g2_buf_4}} {1 {charlib: no cells to write}}}

test charlib-text-3 {OpenSTA and Yosys read the text cleanly; a cut file fails} -body {
    set file [file join $scratch made_up.lib]
    set text [strandpi::charlib::liberty_text [list \
        [made_up sg13g2_buf_4 {0.02 0.1} {0.001 0.1}] \
        [made_up sg13g2_buf_1 {0.02 0.1} {0.001 0.05 0.1}]] $corner]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    set cut [file join $scratch cut.lib]
    set channel [open $cut w]
    puts -nonewline $channel [string range $text 0 end-400]
    close $channel
    list [staRead [list $file [strandpi::kit::io_lib $corner]]] [yosysRead $file] \
        [expr {[llength [staRead [list $cut]]] > 0}] [expr {[llength [yosysRead $cut]] > 0}]
} -result {{} {} 1 1}

# buf_4 is 3.84 x 3.78 um in the kit LEF and buf_8 6.24 x 3.78 um, so
# 14.5152 um2 and 23.5872 um2
test charlib-text-4 {the written area is the LEF width times height of each cell} -setup {
    rename strandpi::charlib::measure strandpi::charlib::MeasureKept
    proc strandpi::charlib::measure {cell corner args} {
        made_up $cell {0.02 0.1} {0.001 0.1}
    }
} -body {
    set file [file join $scratch area.lib]
    strandpi::charlib::write {sg13g2_buf_4 sg13g2_buf_8} $corner $file
    set channel [open $file]
    set text [read $channel]
    close $channel
    lmap {line area} [regexp -all -inline -line {^\s*area : ([^;]+);} $text] {set area}
} -cleanup {
    rename strandpi::charlib::measure {}
    rename strandpi::charlib::MeasureKept strandpi::charlib::measure
} -result {14.5152 23.5872}

test charlib-ccs-1 {CCS text: voltage map, template and one vector a point and edge, only when asked} -body {
    set cell4 [with_currents [made_up sg13g2_buf_4 {0.02 0.1} {0.001 0.05 0.1}]]
    set plain [strandpi::charlib::liberty_text [list $cell4] $corner]
    set ccs [strandpi::charlib::liberty_text [list $cell4] $corner -ccs 1 -library strand_pi_link]
    list [regexp -all {vector \(ccs_current\)} $plain] [regexp -all {voltage_map} $plain] \
        [regexp -all {vector \(ccs_current\)} $ccs] [regexp {voltage_map \(VDD, 1.2\);} $ccs] \
        [regexp {output_current_template \(ccs_current\) \{\s*variable_1 : input_net_transition;\s*variable_2 : total_output_net_capacitance;\s*variable_3 : time;} $ccs] \
        [regexp {library \(strand_pi_link\)} $ccs]
} -result {0 0 12 1 1 1}

test charlib-ccs-2 {CCS text without currents, a bad -ccs or a bad library name fails} -body {
    set cell4 [made_up sg13g2_buf_4 {0.02 0.1} {0.001 0.1}]
    list [outcome {strandpi::charlib::liberty_text [list $cell4] $corner -ccs 1}] \
        [outcome {strandpi::charlib::liberty_text [list $cell4] $corner -ccs yes}] \
        [outcome {strandpi::charlib::liberty_text [list $cell4] $corner -library {strand pi}}]
} -result {{1 {charlib: sg13g2_buf_4 has no rise load currents for its CCS tables}} {1 {charlib: -ccs is 0 or 1, not 'yes'}} {1 {charlib: library name 'strand pi' is not a plain identifier}}}

test charlib-ccs-3 {OpenSTA and Yosys read the CCS text cleanly; a vector read back} -body {
    set file [file join $scratch made_up_ccs.lib]
    set channel [open $file w]
    puts -nonewline $channel [strandpi::charlib::liberty_text \
        [list [with_currents [made_up sg13g2_buf_4 {0.02 0.1} {0.001 0.1}]]] $corner -ccs 1]
    close $channel
    list [staRead [list $file]] [yosysRead $file] \
        [strandpi::charlib::ccs_vector $file sg13g2_buf_4 fall 0.1 0.001]
} -result {{} {} {reference 0.0 times {0.0 0.1} currents {-1.0 -2.0}}}

test charlib-ccs-4 {reading a vector back: absent point, absent group, garbled or short vector fail} -body {
    set file [file join $scratch made_up_ccs.lib]
    set channel [open $file]
    set text [read $channel]
    close $channel
    set garbled [file join $scratch garbled_ccs.lib]
    set channel [open $garbled w]
    puts -nonewline $channel [string map {{values ("-1, -2")} {values ("-1, x")}} $text]
    close $channel
    set short [file join $scratch short_ccs.lib]
    set channel [open $short w]
    puts -nonewline $channel [string map {{values ("1, 2")} {values ("1")}} $text]
    close $channel
    list [outcome {strandpi::charlib::ccs_vector $file sg13g2_buf_4 rise 0.05 0.001}] \
        [outcome {strandpi::charlib::ccs_vector [file join $cases bad_index.lib] sg13g2_buf_4 rise 0.1 0.1}] \
        [outcome {strandpi::charlib::ccs_vector $garbled sg13g2_buf_4 fall 0.1 0.1}] \
        [outcome {strandpi::charlib::ccs_vector $short sg13g2_buf_4 rise 0.1 0.1}]
} -match glob -result {{1 {*: sg13g2_buf_4 rise has no vector at slew 0.05 ns, load 0.001 pF}} {1 {*: sg13g2_buf_4/X has no output_current_rise}} {1 {*: sg13g2_buf_4 fall vector values value 'x' is not a number}} {1 {*: sg13g2_buf_4 rise vector has 2 times and 1 values}}}

test charlib-ccs-5 {charge by the trapezoid rule and its error against C times the swing, both signs} -body {
    # 0.99 V over 0.1 pF is 99 fC; a triangle of 1980 uA peak over 0.1 ns holds it
    set rise [dict create times {0 0.05 0.1} currents {0 1980 0}]
    set fall [dict create times {0 0.05 0.1} currents {0 -1980 0}]
    list [strandpi::charlib::ccs_charge $rise] \
        [format %.4f [strandpi::charlib::ccs_charge_error $rise rise 0.1 1.0]] \
        [format %.4f [strandpi::charlib::ccs_charge_error $fall fall 0.1 1.0]] \
        [format %.4f [strandpi::charlib::ccs_charge_error $fall rise 0.1 1.0]] \
        [outcome {strandpi::charlib::ccs_charge [dict create times {0} currents {1}]}] \
        [outcome {strandpi::charlib::ccs_charge_error $rise up 0.1 1.0}]
} -result {99.0 0.0000 0.0000 -2.0000 {1 {charlib: a CCS vector needs two or more times, each with a current}} {1 {charlib: edge must be rise or fall: 'up'}}}

test charlib-table-1 {reading a table back: short row and missing table fail} -body {
    list [outcome {strandpi::charlib::table [file join $cases bad_index.lib] $cell cell_fall}] \
        [outcome {strandpi::charlib::table [file join $cases bad_index.lib] $cell rise_transition}]
} -match glob -result {{1 {*bad_index.lib:*: sg13g2_buf_4 cell_fall values are not 2 x 2}} {1 {*: sg13g2_buf_4/X has no rise_transition table}}}

# ---------------------------------------------------------------------------
# ngspice runs: nine decks in all
# ---------------------------------------------------------------------------

set lastSlews {1.885 2.5074}
set lastLoads {0.72 1.2}
set written [file join $scratch lib $corner strand_pi_sg13g2_stdcell_$corner.lib]

test charlib-run-1 {the last grid interval written, read by OpenSTA with the pads and by Yosys} -body {
    strandpi::charlib::write [list $cell] $corner $written -header $header \
        -grid [list $lastSlews $lastLoads]
    list [staRead [list $written [strandpi::kit::io_lib $corner]]] [yosysRead $written]
} -result {{} {}}

# Hand integration of one written CCS point: the load current over each
# edge carries the charge of the load capacitor over the sampled levels
test charlib-run-1.1 {CCS point at the last grid corner holds C times the swing within 2%, both edges} -body {
    set ccs [file join $scratch lib $corner ccs.lib]
    strandpi::charlib::write [list $cell] $corner $ccs -ccs 1 -header $header \
        -grid [list $lastSlews $lastLoads]
    set vdd [dict get [strandpi::kit::corner $corner] vdd]
    set errors {}
    foreach edge {rise fall} {
        set vector [strandpi::charlib::ccs_vector $ccs $cell $edge 1.885 0.72]
        set error [strandpi::charlib::ccs_charge_error $vector $edge 0.72 $vdd]
        puts [format "CCS hand integration %s at 1.885 ns, 0.72 pF: %.2f fC against %.2f fC (%.3f%%)" $edge \
            [strandpi::charlib::ccs_charge $vector] [expr {($edge eq "rise" ? 1 : -1) * 720 * 0.99 * $vdd}] \
            [expr {100 * $error}]]
        lappend errors [expr {abs($error) <= 0.02}]
    }

    # the rise table taken for the fall, and the fall for the rise
    foreach edge {rise fall} other {fall rise} {
        set vector [strandpi::charlib::ccs_vector $ccs $cell $other 1.885 0.72]
        lappend errors [expr {abs([strandpi::charlib::ccs_charge_error $vector $edge 0.72 $vdd]) <= 0.02}]
    }
    list $errors [staRead [list $ccs [strandpi::kit::io_lib $corner]]] [yosysRead $ccs]
} -result {{1 1 0 0} {} {}}

test charlib-run-2 {Yosys maps a pass-through design onto the written buffer} -body {
    set mapped [file join $scratch mapped.v]
    exec env -C $cases yosys -q -p "read_liberty -lib $written; script map.ys; write_verilog -noattr $mapped" 2>@1
    set channel [open $mapped]
    set text [read $channel]
    close $channel
    regexp -all -line {^\s*sg13g2_buf_4 \S+ \(} $text
} -result 3

test charlib-run-3 {off the grid in both axes, in the last interval, within 5% or 2 ps} -body {
    set point {2.2 0.95}
    set direct [dict get [strandpi::charlib::simulate $cell $corner [list $point] -header $header] \
        [strandpi::charlib::Key {*}$point]]
    lmap name $tables {
        lassign [strandpi::charlib::table $written $cell $name] slews loads rows
        set model [strandpi::charlib::bilinear $slews $loads $rows {*}$point]
        set reference [dict get $direct $name]
        puts [format "off-grid %s %s: table %.2f ps, ngspice %.2f ps, %.2f%%" $point $name \
            [expr {1000 * $model}] [expr {1000 * $reference}] [expr {100 * ($model - $reference) / $reference}]]
        expr {[strandpi::charlib::excess $model $reference 5.0 0.002] <= 1.0}
    }
} -result {1 1 1 1}

test charlib-run-4 {hand check at a grid point: second deck within 1%, below the kit by 0 to 25%} -body {
    set point {0.0186 0.0936}
    set key [strandpi::charlib::Key {*}$point]
    set first [dict get [strandpi::charlib::simulate $cell $corner [list $point] -header $header] $key]
    set second [dict get [strandpi::charlib::simulate $cell $corner [list $point] -header $header \
        -step_ps 0.5] $key]
    set kit [strandpi::kit::stdcell_lib $corner]
    lmap name $tables {
        lassign [strandpi::charlib::table $kit $cell $name] slews loads rows
        set shipped [lindex $rows [lsearch -real $slews 0.0186] [lsearch -real $loads 0.0936]]
        set value [dict get $first $name]
        puts [format "hand check %s: %.2f ps, second deck %.2f ps, kit table %.2f ps (%.1f%%)" $name \
            [expr {1000 * $value}] [expr {1000 * [dict get $second $name]}] [expr {1000 * $shipped}] \
            [expr {100 * ($value - $shipped) / $shipped}]]
        list [expr {abs($value - [dict get $second $name]) <= 0.01 * $value}] \
            [expr {$value <= $shipped && $value >= 0.75 * $shipped}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test charlib-run-5 {a sign-off netlist's own buffer is the one simulated} -body {
    set point {0.0186 0.0936}
    set key [strandpi::charlib::Key {*}$point]
    set netlist [file join $scratch buf_4_as_buf_8.sp]
    set channel [open $netlist w]
    puts $channel [join {
        "* sg13g2_buf_4 that is the kit's sg13g2_buf_8"
        ".subckt sg13g2_buf_4 X A VDD VSS"
        "xbuf X A VDD VSS sg13g2_buf_8"
        ".ends"
    } \n]
    close $channel
    set plain [dict get [strandpi::charlib::simulate $cell $corner [list $point] -header $header] $key]
    set swapped [dict get [strandpi::charlib::simulate $cell $corner [list $point] -header $header \
        -netlist $netlist] $key]
    set eight [dict get [strandpi::charlib::simulate sg13g2_buf_8 $corner [list $point] -header $header] $key]
    list [near [dict get $swapped cell_rise] [dict get $eight cell_rise] 1e-3] \
        [expr {abs([dict get $swapped cell_rise] - [dict get $plain cell_rise]) > 0.05 * [dict get $plain cell_rise]}]
} -result {1 1}

test charlib-run-6 {a stored run that lacks a measure fails} -body {
    set point {0.0186 0.001}
    set deck [strandpi::charlib::deck $cell $corner {*}$point -header $header]
    set folder [file join $scratch runs [strandpi::pool::key $deck]]
    file mkdir $folder
    set channel [open [file join $folder measures.tcl] w]
    dict for {name value} [dict remove [measures] cell_fall] {
        puts $channel [list $name $value]
    }
    close $channel
    outcome {strandpi::charlib::simulate $cell $corner [list $point] -header $header}
} -match glob -result {1 {*at slew 0.0186 ns, load 0.001 pF: run has no measure cell_fall}}

file delete -force $scratch
cleanupTests
