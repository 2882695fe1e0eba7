# ---------------------------------------------------------------------------
# net.test  strandpi net and the integrator's OpenSTA script
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root lib strandpi strandpi.tcl]
strandpi::pool::configure -simulate 0

set cases   [file join $here cases net]
set scratch [file join $root build net tests]
file delete -force $scratch
file mkdir $scratch
set corner typ_1p2V_3p3V_25C

# The sign-off case with the digests of the Liberty built here, which a
# run's report lists under inputs
set evidence [file join $scratch evidence]
file copy [file join $cases signoff] $evidence
set inputs {}
foreach library [list [strandpi::kit::own_io_lib $corner] [strandpi::kit::own_lib $corner]] {
    lappend inputs "\"[strandpi::design::Relative $library]\": \"[strandpi::design::Digest $library]\""
}
set channel [open [file join $evidence report.json]]
set text [read $channel]
close $channel
set channel [open [file join $evidence report.json] w]
puts -nonewline $channel [string map [list {"name": "strand_pi",} "\"name\": \"strand_pi\", \"inputs\": {[join $inputs {, }]},"] $text]
close $channel

# A copy of the case FILE under NAME with each {old new} of EDITS applied
proc variant {name edits {file tx_data.tcl}} {
    set channel [open [file join $::cases $file]]
    set text [read $channel]
    close $channel
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "variant $name: '$old' is not in $file"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc net {file {folder ""}} {
    if {$folder eq ""} {
        set folder $::evidence
    }
    strandpi::design::write $file -out $::scratch -signoff [list $folder]
}

# Refusal message without the file, or "written" when the view was written
proc refusal {file {folder ""}} {
    if {[catch {net $file $folder} message options]} {
        if {[dict get $options -errorcode] ne {STRANDPI REFUSED}} {
            return "error: $message"
        }
        set prefix "$file: "
        if {![string match $prefix* $message]} {
            return "no file named: $message"
        }
        return [string range $message [string length $prefix] end]
    }
    return written
}

# A copy of the sign-off case folder with EDITS applied to FILE in it
proc evidence_with {name file edits} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::evidence $folder
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "evidence_with $name: '$old' is not in $file"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Written views
# ---------------------------------------------------------------------------

test net-1.1 {the worked example is written under its own names with its report} -body {
    set result [net [file join $cases tx_data.tcl]]
    set spef [slurp [dict get $result spef]]
    set report [slurp [dict get $result report]]
    list [dict get $result form] [format %.6g [dict get $result length]] \
        [regexp {\*D_NET tx_data } $spef] [regexp {\*I u_tx_buf:X O \*D sg13g2_buf_4} $spef] \
        [regexp {\*I u_pad_tx:c2p I \*D sg13g2_IOPadOut4mA} $spef] [regexp {\*I u_tx_reg:D I} $spef] \
        [regexp {drv|pad0|ff:|out4ma_c2p:} [regsub {^[^\n]*\n} $spef ""]] \
        [regexp {\*DESIGN_FLOW "PIN_CAP NONE"} $spef] [regexp {\*C_UNIT 1 FF} $spef] \
        [regexp {trunk length L   812.5 um} $report] [regexp {written range    20 to 1736.96 um} $report] \
        [regexp {stage_path_pct +at most 10% +8.531%} $report] [regexp {pi_delay_excess +at most 1 +all nets} $report] \
        [regexp {sta_slew_excess of this net: 4.9682} $report]
} -result {ladder 812.5 1 1 1 1 0 1 1 1 1 1 1 1}

test net-1.2 {the same length under the bench's names gives the same SPEF, names apart} -body {
    set ours [slurp [dict get [net [file join $cases tx_data.tcl]] spef]]
    set bench [variant bench_names {u_tx_buf drv u_pad_tx pad0 u_tx_reg ff tx_data out4ma_c2p}]
    set theirs [slurp [dict get [net $bench] spef]]
    set strip {apply {{text} {regsub {^[^\n]*\n} $text ""}}}
    expr {[string map {u_tx_buf drv u_pad_tx pad0 u_tx_reg ff tx_data out4ma_c2p} [{*}$strip $ours]]
          eq [{*}$strip $theirs]}
} -result 1

test net-1.3 {inside the pi window the reduced D_NET is written} -body {
    set file [variant reduced {"length 802.5" "length 1500"}]
    set result [net $file]
    list [dict get $result form] [format %.6g [dict get $result length]] \
        [regexp {\*I u_tx_reg:D I} [slurp [dict get $result spef]]]
} -result {reduced 1510 1}

test net-1.4 {a p2c net reports its left-out bands under the design's names} -body {
    set result [net [file join $cases rx_data.tcl]]
    set report [slurp [dict get $result report]]
    list [dict get $result form] [format %.6g [dict get $result length]] \
        [regexp {rise path through u_rx_reg:D: slews of 0.9 to 1.5 ns at the pad pin} $report] \
        [regexp {rise path through u_rx_buf:A: slews of 0.75 to 1.5 ns at the pad pin} $report] \
        [regexp {p2c_path_pct_in +at most 10% +4.313%} $report] [regexp {wire_stage_excess_in +at most 1 +0.8738} $report] \
        [regexp {pad-pin load} $report]
} -result {reduced 100 1 1 1 1 0}

test net-1.5 {pieces and sinks in the reverse order give the same element values} -body {
    set forward [slurp [dict get [net [file join $cases tx_data.tcl]] spef]]
    set design [strandpi::design::read_design [file join $cases tx_data.tcl]]
    set lines [list "follows out4ma_c2p" "corner $corner" "net tx_data" \
        [list driver [dict get $design driver]] [list pad [dict get $design pad]] \
        [list pieces [lreverse [dict get $design pieces]]] [list sinks [lreverse [dict get $design sinks]]]]
    set file [file join $scratch reversed.tcl]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    set backward [slurp [dict get [net $file] spef]]
    set values {apply {{text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^\d+ \S+ (?:\S+ )?(\S+)$} $line -> value]} {
                lappend found $value
            }
        }
        list [regexp -inline {\*D_NET \S+ \S+} $text] [lsort -real $found]
    }}}
    list [expr {[{*}$values $forward] eq [{*}$values $backward]}] [llength [lindex [{*}$values $forward] 1]]
} -result {1 63}

test net-1.6 {the first sign-off folder that judged the net is taken} -body {
    set result [net [file join $cases tx_data.tcl] [file join $scratch no_such_run]]
} -returnCodes error -match glob -result {*no sign-off run has judged*}

test net-1.7 {a folder without a report is passed over for the next} -body {
    set result [strandpi::design::write [file join $cases tx_data.tcl] -out $scratch \
        -signoff [list [file join $scratch no_such_run] $evidence]]
    regexp {from signoff run signoff/strand_pi.toml \(build/net/tests/evidence/report.json,} \
        [slurp [dict get $result report]]
} -result 1

test net-1.8 {names of a flattened netlist are written escaped, a bus bit as it is} -body {
    set spef [slurp [dict get [net [file join $cases flat_tx.tcl]] spef]]
    list [regexp -line {^\*D_NET gpio_out\[3\] } $spef] [regexp -line {^\*I u_io\\\.u_tx_buf:X O } $spef] \
        [regexp -line {^\*I u_io\\\.u_pad\\\[3\\\]\\\.pad:c2p I } $spef] [regexp -line {^\*I gen\\\[2\\\]\\\.u_reg:D I } $spef]
} -result {1 1 1 1}

test nets-all-1 {every shipped net of a pad and none of the ci_ files} -body {
    list [lmap file [strandpi::proof::all_nets sg13g2_IOPadInOut16mA] {file tail $file}] \
        [lmap file [strandpi::proof::all_nets sg13g2_IOPadIn] {file tail $file}]
} -result {{inout16ma_c2p.tcl inout16ma_c2p_en.tcl inout16ma_p2c.tcl} in_p2c.tcl}

# ---------------------------------------------------------------------------
# Written range
# ---------------------------------------------------------------------------

# out4ma_c2p is written from 20 to 1736.96074138 um; the varying piece is
# L-10
test net-2.1 {just inside the short end is written} -body {
    refusal [variant short_in {"length 802.5" "length 10"}]
} -result written

test net-2.2 {just outside the short end is refused with the range} -body {
    refusal [variant short_out {"length 802.5" "length 9.99"}]
} -result {pieces: piece 4 makes the trunk length L 19.99 um, outside the written range of out4ma_c2p at typ_1p2V_3p3V_25C, 20 to 1736.96 um}

test net-2.3 {just inside the long end is written} -body {
    refusal [variant long_in {"length 802.5" "length 1726.96"}]
} -result written

test net-2.4 {just outside the long end is refused} -body {
    refusal [variant long_out {"length 802.5" "length 1726.97"}]
} -match glob -result {pieces: piece 4 makes the trunk length L 1736.97 um, outside the written range*}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

test net-3.1 {missing field} -body {
    refusal [variant no_corner {"corner   typ_1p2V_3p3V_25C" ""}]
} -result {corner: missing}

test net-3.2 {unknown field} -body {
    refusal [variant colour {"corner   typ_1p2V_3p3V_25C" "corner typ_1p2V_3p3V_25C colour red"}]
} -result {colour: unknown field (the fields are follows, corner, net, driver, pad, pieces, sinks)}

test net-3.3 {garbled file} -body {
    refusal [variant garbled {"net      tx_data" "net      tx_data stray"}]
} -result {file: not a Tcl dict of fields and values}

test net-3.4 {missing file} -body {
    refusal [file join $scratch none.tcl]
} -result {file: not readable}

test net-3.5 {unknown shipped net} -body {
    refusal [variant follows {"follows  out4ma_c2p" "follows  out8ma_c2p"}]
} -match glob -result {follows: 'out8ma_c2p' is not a shipped net (nets: in_p2c, *, out4ma_c2p)}

test net-3.6 {corner of no kit} -body {
    refusal [variant nokit {"corner   typ_1p2V_3p3V_25C" "corner   nokit_1p2V"}]
} -match glob -result {corner: 'nokit_1p2V' is not a corner of the ihp-sg13g2 kit (corners: typ_1p2V_3p3V_25C, *)}

test net-3.7 {corner that sign-off does not judge} -body {
    refusal [variant slow {"corner   typ_1p2V_3p3V_25C" "corner   slow_1p08V_3p0V_125C"}]
} -result {corner: sign-off does not judge slow_1p08V_3p0V_125C (it judges typ_1p2V_3p3V_25C), so no view is written}

test net-3.7.1 {the judged corners and rows come from both files of the release's include list} -body {
    set names [lmap block [strandpi::design::config_blocks signoff/strand_pi_release.toml spec] {dict get $block name}]
    list [expr {"pad_slew_excess" in $names}] [expr {"p2c_path_pct_inout16ma" in $names}] \
        [strandpi::design::judged_corners]
} -result {1 1 typ_1p2V_3p3V_25C}

test net-3.8 {driver cell} -body {
    refusal [variant driver {"cell sg13g2_buf_4" "cell sg13g2_buf_8"}]
} -result {driver: cell is sg13g2_buf_8, and out4ma_c2p's driver has sg13g2_buf_4}

test net-3.9 {sink cell} -body {
    refusal [variant sink_cell {"cell sg13g2_dfrbp_1     pin D" "cell sg13g2_buf_1 pin A" u_tx_reg:D u_tx_reg:A}]
} -result {sinks: u_tx_reg is sg13g2_buf_1 pin A, which is no sink of out4ma_c2p (sg13g2_IOPadOut4mA pin c2p, sg13g2_dfrbp_1 pin D)}

test net-3.10 {sink pin} -body {
    refusal [variant sink_pin {"sg13g2_dfrbp_1     pin D" "sg13g2_dfrbp_1 pin RESET_B" u_tx_reg:D u_tx_reg:RESET_B}]
} -result {sinks: u_tx_reg is sg13g2_dfrbp_1 pin RESET_B, which is no sink of out4ma_c2p (sg13g2_IOPadOut4mA pin c2p, sg13g2_dfrbp_1 pin D)}

test net-3.11 {a sink left out} -body {
    refusal [variant one_sink [list "    \{instance u_tx_reg cell sg13g2_dfrbp_1     pin D\}\n" ""]]
} -result {sinks: no sink is sg13g2_dfrbp_1 pin D, which out4ma_c2p has}

test net-3.12 {layer} -body {
    refusal [variant layer {"u_pad_tx:c2p layer Metal3" "u_pad_tx:c2p layer Metal4"}]
} -result {pieces: piece 4 (tx_tap to u_pad_tx:c2p): is Metal4 0.20 um wide, and out4ma_c2p has Metal3 0.20 um wide there (its piece 4, tap to pad0:c2p)}

test net-3.13 {width} -body {
    refusal [variant width {"reg_m3     layer Metal3 width 0.20" "reg_m3     layer Metal3 width 0.30"}]
} -result {pieces: piece 5 (tx_tap to reg_m3): is Metal3 0.30 um wide, and out4ma_c2p has Metal3 0.20 um wide there (its piece 5, tap to ff_m3)}

test net-3.14 {via count} -body {
    refusal [variant cuts {"tx_v1      via Via1 cuts 2" "tx_v1      via Via1 cuts 1"}]
} -result {pieces: piece 1 (u_tx_buf:X to tx_v1): is Via1 with 1 cuts, and out4ma_c2p has Via1 with 2 cuts there (its piece 1, drv:X to drv_m2)}

test net-3.15 {branch shape: the flip-flop branch leaves at the driver} -body {
    refusal [variant branch {"from tx_tap     to reg_m3" "from tx_v2      to reg_m3"}]
} -result {pieces: u_tx_reg:D is reached through 5 pieces, and out4ma_c2p reaches ff:D through 6}

test net-3.16 {branch shape: a stub that reaches no sink} -body {
    refusal [variant stub [list "    \{from reg_m3" "    \{from tx_tap to stub layer Metal3 width 0.20 length 5\}\n    \{from reg_m3"]]
} -result {pieces: piece 6 (tx_tap to stub): leads to no sink, and every piece of out4ma_c2p does}

test net-3.17 {a fixed length differs} -body {
    refusal [variant fixed {"reg_m3     layer Metal3 width 0.20 length 50" "reg_m3     layer Metal3 width 0.20 length 60"}]
} -result {pieces: piece 5 (tx_tap to reg_m3): is 60 um long, and out4ma_c2p fixes it at 50 um (only the pieces of length L or L-N follow the trunk)}

test net-3.18 {pad instance that the net does not reach} -body {
    refusal [variant pad [list "pad      \{instance u_pad_tx" "pad      \{instance u_pad_rx"]]
} -result {pad: instance is u_pad_rx, and the net reaches sg13g2_IOPadOut4mA through u_pad_tx}

test net-3.19 {a hierarchical name} -body {
    refusal [variant name {"net      tx_data" "net      u_core/tx_data"}]
} -result {net: 'u_core/tx_data' is not a flat name (letters, digits, _, . and $, with [N] indices)}

test net-3.20 {a piece with a missing key} -body {
    refusal [variant piece_key [list "tx_tap     layer Metal3 width 0.20 length 10" "tx_tap     layer Metal3 length 10"]]
} -result {pieces: piece 3: no 'width'}

test net-3.21 {a net that is not a tree} -body {
    refusal [variant loop [list "    \{from reg_m3" "    \{from tx_v1 to tx_tap via Via2 cuts 2\}\n    \{from reg_m3"]]
} -result {pieces: node tx_tap is the end of piece 3 and of piece 6, so the net is not a tree}

test net-3.23 {pad cell} -body {
    refusal [variant pad_cell [list "pad      \{instance u_pad_tx cell sg13g2_IOPadOut4mA" "pad      \{instance u_pad_tx cell sg13g2_IOPadOut30mA"]]
} -result {pad: cell is sg13g2_IOPadOut30mA, and out4ma_c2p's pad has sg13g2_IOPadOut4mA}

test net-3.24 {driver pin} -body {
    refusal [variant driver_pin {"input A output X" "input B output X"}]
} -result {driver: input is B, and out4ma_c2p's driver has A}

test net-3.25 {a fixed length 0.0009 um off is written, 0.0011 um off refused} -body {
    list [refusal [variant fixed_in {"reg_m3     layer Metal3 width 0.20 length 50" "reg_m3     layer Metal3 width 0.20 length 50.0009"}]] \
        [refusal [variant fixed_out {"reg_m3     layer Metal3 width 0.20 length 50" "reg_m3     layer Metal3 width 0.20 length 50.0011"}]]
} -result {written {pieces: piece 5 (tx_tap to reg_m3): is 50.0011 um long, and out4ma_c2p fixes it at 50 um (only the pieces of length L or L-N follow the trunk)}}

test net-3.26 {a width 0.0009 um off is written, 0.0011 um off refused} -body {
    list [refusal [variant width_in {"reg_m3     layer Metal3 width 0.20" "reg_m3     layer Metal3 width 0.2009"}]] \
        [refusal [variant width_out {"reg_m3     layer Metal3 width 0.20" "reg_m3     layer Metal3 width 0.2011"}]]
} -result {written {pieces: piece 5 (tx_tap to reg_m3): is Metal3 0.2011 um wide, and out4ma_c2p has Metal3 0.20 um wide there (its piece 5, tap to ff_m3)}}

test net-3.22 {an old output of the same name is removed on a refusal} -body {
    set file [variant stale {"cell sg13g2_buf_4" "cell sg13g2_buf_8"}]
    foreach suffix {spef txt} {
        set channel [open [file join $scratch stale.$suffix] w]
        puts $channel old
        close $channel
    }
    list [refusal $file] [file exists [file join $scratch stale.spef]] [file exists [file join $scratch stale.txt]]
} -result {{driver: cell is sg13g2_buf_8, and out4ma_c2p's driver has sg13g2_buf_4} 0 0}

# ---------------------------------------------------------------------------
# Sign-off evidence
# ---------------------------------------------------------------------------

test net-4.1 {no sign-off run} -body {
    refusal [file join $cases tx_data.tcl] [file join $scratch no_signoff]
} -match glob -result {follows: no sign-off run has judged out4ma_c2p at typ_1p2V_3p3V_25C: */no_signoff/report.json (none)}

test net-4.2 {a failed row} -body {
    set folder [evidence_with failed_row report.json {
        "\"name\": \"stage_path_pct\",\n     \"status\": \"pass\"" "\"name\": \"stage_path_pct\",\n     \"status\": \"fail\""}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {follows: */report.json: row stage_path_pct is fail}

test net-4.3 {a failed verdict} -body {
    set folder [evidence_with failed_verdict report.json {{"verdict": "OPEN"} {"verdict": "FAIL"}}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {follows: */report.json: sign-off's verdict is FAIL}

test net-4.4 {a run that judged another written range} -body {
    set folder [evidence_with other_range spec/out4ma/typ_1p2V_3p3V_25C/command.log {
        "written 20 to 1737 um" "written 20 to 1544 um"}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {follows: */command.log: sign-off judged out4ma_c2p with pi window 1373 to 3125 um and written range 20 to 1544 um, and nets/ci_grid.tcl now gives 1373 3125 and 20 1737; run sign-off again}

test net-4.5 {a bench that did not judge the net} -body {
    set folder [evidence_with other_net spec/out4ma/typ_1p2V_3p3V_25C/command.log {"net out4ma_c2p:" "net out4ma_c3p:"}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {follows: no sign-off run has judged out4ma_c2p at *(bench out4ma did not judge out4ma_c2p)}

test net-4.6 {garbled report fails} -body {
    set folder [evidence_with garbled_report report.json {{"verdict": "OPEN",} {"verdict": OPEN,}}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {error: */report.json: not JSON*}

test net-4.7 {a report without its spec check fails} -body {
    set folder [evidence_with no_spec report.json {{"spec":} {"other":}}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {error: */report.json: no spec check}

test net-4.8 {a row's figure missing from the bench log fails} -body {
    set folder [evidence_with no_figure spec/out4ma/typ_1p2V_3p3V_25C/command.log {"pi_delay_excess = " "pi_delay_excesss = "}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {error: */command.log: no figure pi_delay_excess for row pi_delay_excess}

test net-4.9 {a Liberty that differs from the one the run read} -body {
    set folder [evidence_with other_liberty report.json [list [strandpi::design::Digest [strandpi::kit::own_lib $corner]] \
        [string repeat 0 64]]]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {follows: */strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C.lib differs from the file that the run of */report.json judged; run sign-off again}

test net-4.10 {a report that lists no Liberty} -body {
    set folder [evidence_with no_liberty report.json [list {"inputs":} {"unlisted":}]]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {follows: */report.json: the run read no build/lib/typ_1p2V_3p3V_25C/strand_pi_sg13g2_io_typ_1p2V_3p3V_25C.lib}

test net-4.11 {the latest of two runs is taken, in either order} -body {
    set old [evidence_with older report.json [list {"verdict": "OPEN"} {"verdict": "PASS"}]]
    set new [evidence_with newer report.json {}]
    file mtime [file join $old report.json] [expr {[clock seconds] - 3600}]
    set taken {}
    foreach folders [list [list $old $new] [list $new $old]] {
        set result [strandpi::design::write [file join $cases tx_data.tcl] -out $scratch -signoff $folders]
        lappend taken [regexp {verdict OPEN} [slurp [dict get $result report]]]
    }
    set taken
} -result {1 1}

test net-4.12 {a needed figure of the net missing from the bench log} -body {
    set folder [evidence_with no_pad_slew spec/out4ma/typ_1p2V_3p3V_25C/command.log {"pad_slew_excess_out4ma_c2p = " "pad_slew_excess_out4ma_c3p = "}]
    refusal [file join $cases tx_data.tcl] $folder
} -match glob -result {follows: */command.log: no pad_slew_excess of out4ma_c2p}

# ---------------------------------------------------------------------------
# OpenSTA with the integrator's script
# ---------------------------------------------------------------------------

# Arrivals in ps at PINS, both edges, of a design read through SCRIPT_TEXT
proc arrivals {name text pins} {
    set script [file join $::scratch $name.tcl]
    set lines [list $text "set_cmd_units -time ps" "set_input_transition 100 \[all_inputs\]" \
        "set_load -pin_load 0.5 \[get_ports pad_tx\]" "sta::find_timing"]
    foreach pin $pins {
        foreach edge {rise fall} {
            set object [expr {[string match */* $pin] ? "get_pins $pin" : "get_ports $pin"}]
            lappend lines "puts \"arrival $pin $edge \[get_property \[$object\] arrival_max_$edge\]\""
        }
    }
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    set status [catch {exec sta -no_init -exit $script 2>@1} output]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^arrival (\S+) (\S+) (\S+)$} $line -> pin edge value]} {
            dict set values "$pin $edge" $value
        }
    }
    return [list $status $values $output]
}

proc design_script {view {verilog ""} {extra ""}} {
    if {$verilog eq ""} {
        set verilog [file join $::cases chip.v]
    }
    return [join [list "cd [list $::root]" "read_verilog [list $verilog]" \
        "set strand_pi_corner $::corner" "set strand_pi_top chip" "set strand_pi_extra_liberty [list $extra]" \
        "set strand_pi_views [list [list $view]]" "source sta/read_views.tcl"] \n]
}

# Largest difference in ps between two arrival sets, pin by pin as PAIRS
proc largest {ours theirs pairs} {
    set worst 0.0
    foreach {pin other} $pairs {
        foreach edge {rise fall} {
            set worst [expr {max($worst, abs([dict get $ours "$pin $edge"] - [dict get $theirs "$other $edge"]))}]
        }
    }
    return $worst
}

test net-5.1 {new names give the arrivals of the shipped view at a reference length} -body {
    set length 536.525046458
    set file [variant reference [list "length 802.5" "length [expr {$length - 10}]"]]
    set ours [arrivals ours [design_script [dict get [net $file] spef]] \
        {u_tx_buf/X u_pad_tx/c2p u_tx_reg/D u_pad_tx/pad}]

    # the bench's own view of that length, under the bench's names
    set views [glob [file join $root build views $corner out4ma_c2p_${corner}_537um_*.spef]]
    set verilog [file join $scratch bench.v]
    set channel [open $verilog w]
    puts $channel [string map {u_tx_buf drv u_pad_tx pad0 u_tx_reg ff tx_data out4ma_c2p} [slurp [file join $cases chip.v]]]
    close $channel
    set libraries [strandpi::sta::liberty_files $corner]
    set text [join [list {*}[lmap library $libraries {list read_liberty $library}] \
        "read_verilog [list $verilog]" "link_design chip" "read_spef [list [lindex $views 0]]" \
        "set_delay_calculator dmp_ceff_elmore"] \n]
    set theirs [arrivals theirs $text {drv/X pad0/c2p ff/D pad0/pad}]

    set worst 0.0
    set count 0
    foreach {pin edge} {u_tx_buf/X drv/X u_pad_tx/c2p pad0/c2p u_tx_reg/D ff/D u_pad_tx/pad pad0/pad} {
        foreach sense {rise fall} {
            set a [dict get [lindex $ours 1] "$pin $sense"]
            set b [dict get [lindex $theirs 1] "$edge $sense"]
            set worst [expr {max($worst, abs($a - $b))}]
            incr count
        }
    }
    list [lindex $ours 0] [lindex $theirs 0] $count [expr {$worst < 0.01}] \
        [expr {[dict get [lindex $ours 1] "u_pad_tx/pad rise"] > 500}]
} -result {0 0 8 1 1}

test net-5.2 {a view whose net name misses the design fails the script} -body {
    set file [variant misnamed {"net      tx_data" "net      tx_dat"}]
    set result [arrivals misnamed [design_script [dict get [net $file] spef]] {u_tx_reg/D}]
    list [lindex $result 0] [dict size [lindex $result 1]] \
        [regexp {strand-pi: read_spef \S+: Warning 1650: \S+ line \d+, net tx_dat not found} [lindex $result 2]]
} -result {1 0 1}

test net-5.3 {a view of another corner fails the script} -body {
    set view [file join $scratch other_corner.spef]
    set text [slurp [dict get [net [file join $cases tx_data.tcl]] spef]]
    set channel [open $view w]
    puts -nonewline $channel [string map {"corner typ_1p2V_3p3V_25C" "corner fast_1p65V_3p6V_m40C"} $text]
    close $channel
    set result [arrivals other_corner [design_script $view] {u_tx_reg/D}]
    list [lindex $result 0] [regexp {is a view at fast_1p65V_3p6V_m40C, and strand_pi_corner is typ_1p2V_3p3V_25C} \
        [lindex $result 2]]
} -result {1 1}

test net-5.4 {a design linked before the script fails it} -body {
    set view [dict get [net [file join $cases tx_data.tcl]] spef]
    set text [string map [list "set strand_pi_corner" "read_liberty [list [strandpi::kit::stdcell_lib $corner]]\nlink_design chip\nset strand_pi_corner"] \
        [design_script $view]]
    set result [arrivals linked $text {u_tx_reg/D}]
    list [lindex $result 0] [regexp {a design is linked already} [lindex $result 2]]
} -result {1 1}

test net-5.5 {a missing setting fails the script} -body {
    set text [string map [list "set strand_pi_top chip" ""] [design_script [file join $scratch none.spef]]]
    set result [arrivals unset $text {u_tx_reg/D}]
    list [lindex $result 0] [regexp {set strand_pi_top before sourcing} [lindex $result 2]]
} -result {1 1}

test net-5.6 {a flattened netlist's names give the arrivals of the plain names} -body {
    set pins {u_tx_buf/X u_pad_tx/c2p u_tx_reg/D u_pad_tx/pad}
    set plain [arrivals plain [design_script [dict get [net [file join $cases tx_data.tcl]] spef]] $pins]
    set flat [arrivals flat [design_script [dict get [net [file join $cases flat_tx.tcl]] spef] \
        [file join $cases flat.v]] {{u_io.u_tx_buf/X} {u_io.u_pad\[3\].pad/c2p} {gen\[2\].u_reg/D} {u_io.u_pad\[3\].pad/pad}}]
    list [lindex $plain 0] [lindex $flat 0] [dict size [lindex $flat 1]] [expr {[largest [lindex $plain 1] [lindex $flat 1] \
        {u_tx_buf/X u_io.u_tx_buf/X u_pad_tx/c2p u_io.u_pad[3].pad/c2p u_tx_reg/D gen[2].u_reg/D
         u_pad_tx/pad u_io.u_pad[3].pad/pad}] < 0.01}]
} -result {0 0 8 1}

test net-5.7 {a sink of the design that the view leaves out fails the script} -body {
    set verilog [file join $scratch extra_sink.v]
    set channel [open $verilog w]
    puts $channel [string map {"  sg13g2_dfrbp_1     u_tx_reg" "  sg13g2_dfrbp_1 u_tx_reg2 (.D(tx_data), .CLK(clk), .RESET_B(rst_n), .Q(), .Q_N());\n  sg13g2_dfrbp_1     u_tx_reg"} \
        [slurp [file join $cases chip.v]]]
    close $channel
    set result [arrivals extra_sink [design_script [dict get [net [file join $cases tx_data.tcl]] spef] $verilog] {u_tx_reg/D}]
    list [lindex $result 0] [regexp {the net driven by u_tx_buf/X reaches u_tx_reg2/D, which \S+ leaves out} [lindex $result 2]]
} -result {1 1}

test net-5.8 {a library read before the script fails it, and one named as extra is read} -body {
    set view [dict get [net [file join $cases tx_data.tcl]] spef]
    set early [string map [list "set strand_pi_corner" "read_liberty [list [file join $cases macro.lib]]\nset strand_pi_corner"] \
        [design_script $view]]
    set failed [arrivals early $early {u_tx_reg/D}]
    set plain [arrivals plain_extra [design_script $view] {u_tx_reg/D u_pad_tx/pad}]
    set extra [arrivals extra [design_script $view "" [file join $cases macro.lib]] {u_tx_reg/D u_pad_tx/pad}]
    list [lindex $failed 0] [regexp {a library is read already} [lindex $failed 2]] [lindex $extra 0] \
        [expr {[largest [lindex $plain 1] [lindex $extra 1] {u_tx_reg/D u_tx_reg/D u_pad_tx/pad u_pad_tx/pad}] < 0.01}]
} -result {1 1 0 1}

test net-5.9 {reading the views again after another SPEF restores their arrivals} -body {
    set view [dict get [net [file join $cases tx_data.tcl]] spef]
    set other [file join $scratch chip_other.spef]
    set text [slurp $view]
    regexp {^(.*?)\*D_NET} [regsub {^[^\n]*\n} $text ""] -> header
    set channel [open $other w]
    puts $channel "$header*D_NET tx_data 30\n\n*CONN\n*I u_tx_buf:X O *D sg13g2_buf_4\n*I u_pad_tx:c2p I *D sg13g2_IOPadOut4mA\n*I u_tx_reg:D I *D sg13g2_dfrbp_1\n\n*CAP\n1 tx_data:1 30\n\n*RES\n1 u_tx_buf:X tx_data:1 10\n2 tx_data:1 u_pad_tx:c2p 2000\n3 tx_data:1 u_tx_reg:D 2000\n*END\n"
    close $channel
    set script [join [list [design_script $view] "set_cmd_units -time ps" "set_input_transition 100 \[all_inputs\]" \
        "sta::find_timing" "puts \"first \[get_property \[get_pins u_tx_reg/D\] arrival_max_rise\]\"" \
        "read_spef [list $other]" "sta::find_timing" "puts \"other \[get_property \[get_pins u_tx_reg/D\] arrival_max_rise\]\"" \
        "strand_pi::read_views" "sta::find_timing" "puts \"again \[get_property \[get_pins u_tx_reg/D\] arrival_max_rise\]\""] \n]
    set file [file join $scratch reread.tcl]
    set channel [open $file w]
    puts $channel $script
    close $channel
    set output [exec sta -no_init -exit $file 2>@1]
    regexp {first (\S+)} $output -> first
    regexp {other (\S+)} $output -> other
    regexp {again (\S+)} $output -> again
    list [expr {abs($other - $first) > 5}] [expr {abs($again - $first) < 0.01}]
} -result {1 1}

cleanupTests
