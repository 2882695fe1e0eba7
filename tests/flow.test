# ---------------------------------------------------------------------------
# flow.test  Whole-stage checks with ngspice and OpenSTA
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib strandpi strandpi.tcl]
source [file join $here pending_check.tcl]

set corner typ_1p2V_3p3V_25C
set netFile [file join $root nets out4ma_c2p.tcl]
set ctx [strandpi::refnet::context $netFile $corner]
set grid [strandpi::refnet::grid_entry [file join $root nets ci_grid.tcl] out4ma_c2p $corner]
set scratch [file join $root build tests flow]
file delete -force $scratch
file mkdir $scratch

proc deck_options {} {
    list -header [dict get $::ctx header] -netlist [dict get $::ctx netlist]
}

proc percent {a b} {
    expr {100.0 * ($a - $b) / $b}
}

# ---------------------------------------------------------------------------
# Ladder convergence
# ---------------------------------------------------------------------------

test flow-1.1 {halving the section length moves the 5 mm far-end delay by under 0.1%} -body {
    set net [dict get $ctx net]
    set jobs {}
    foreach section {10 5} {
        set tree [strandpi::ladder::build $net [dict get $ctx tech] $corner 5000 \
            -pin_caps [dict get $ctx pin_caps] -section $section]
        lappend jobs [list $section [strandpi::deck::stage $tree 18.6 {*}[deck_options]]]
    }
    set runs [strandpi::pool::run convergence $jobs]
    lmap edge {rise fall} {
        expr {abs([percent [dict get $runs 5 delay_pad0_c2p_$edge] [dict get $runs 10 delay_pad0_c2p_$edge]]) < 0.1}
    }
} -result {1 1}

# A 50 ps step once read a 55 ps driver slew as 70 ps at this point
test flow-1.2 {the 5 ps maximum step is within 0.5 ps of a 2 ps step at 20 um} -body {
    set tree [strandpi::refnet::tree ctx 20]
    set jobs {}
    foreach step {5 2} {
        lappend jobs [list $step [strandpi::deck::stage $tree 329.4 {*}[deck_options] -step_ps $step]]
    }
    set runs [strandpi::pool::run time_step $jobs]
    set worst 0.0
    foreach name [dict keys [dict get $runs 2]] {
        set worst [expr {max($worst, 1e12 * abs([dict get $runs 5 $name] - [dict get $runs 2 $name]))}]
    }
    expr {$worst < 0.5}
} -result 1

# ---------------------------------------------------------------------------
# Reduced view against the full ladder in OpenSTA
# ---------------------------------------------------------------------------

# The reduced and the full ladder D_NET of one length, side by side
proc view_pair {length} {
    set tree [strandpi::refnet::tree ::ctx $length]
    set record [strandpi::reduce::record $tree]
    set net [dict get $::ctx net]
    set sinks [lmap sink [dict get $net sinks] {dict filter $sink key instance cell pin}]
    set stages {}
    set dnets {}
    foreach id {r l} text [list [strandpi::spef::reduced $tree $record r_] [strandpi::spef::ladder $tree l_]] {
        lappend stages [dict create id $id driver [dict get $net driver] sinks $sinks pad [dict get $net pad]]
        lappend dnets $text
    }
    set dir [file join $::scratch views_$length]
    file mkdir $dir
    set spef [file join $dir views.spef]
    set channel [open $spef w]
    puts -nonewline $channel [strandpi::spef::file_text strandpi_stages $dnets]
    close $channel
    set result [strandpi::sta::run $stages $spef $::corner 0.0186 -dir $dir]
    set worst 0.0
    foreach edge {rise fall} {
        foreach pin {drv/X ff/D pad0/c2p} {
            set reduced [dict get $result r 0.0186 $edge r_$pin arrival]
            set ladder [dict get $result l 0.0186 $edge l_$pin arrival]
            set worst [expr {max($worst, abs([percent $reduced $ladder]))}]
        }
    }
    return $worst
}

test flow-2.1 {DR-1: reduced view within 1% of the full ladder at 20 um, both edges} -body {
    expr {[view_pair 20] < 1.0}
} -result 1

test flow-2.2 {DR-1: reduced view within 1% of the full ladder at the reach, both edges} -body {
    set worst [view_pair [dict get $grid reach]]
    if {$worst >= 1.0} {
        return "worst [format %.2f $worst]%"
    }
    return ok
} -result ok

# ---------------------------------------------------------------------------
# Pi deck against the ladder it reduces
# ---------------------------------------------------------------------------

test flow-3.1 {DR-2: pi.sp within 1% of the ladder with linear sink pins at 1000 um} -body {
    set tree [strandpi::refnet::tree ctx 1000]
    set record [strandpi::reduce::record $tree]
    set runs [strandpi::pool::run dr2 [list \
        [list ladder [strandpi::deck::stage $tree 18.6 {*}[deck_options] -sinks caps]] \
        [list pi [strandpi::deck::pi $tree $record 18.6 {*}[deck_options]]]]]
    set worst 0.0
    foreach name {drv_delay_rise drv_delay_fall drv_slew_rise drv_slew_fall} {
        set worst [expr {max($worst, abs([percent [dict get $runs pi $name] [dict get $runs ladder $name]]))}]
    }
    if {$worst >= 1.0} {
        return "worst [format %.2f $worst]%"
    }
    return ok
} -result ok

# Second simulation: with no wire the pi deck is the driver into one lumped
# capacitor, which the stage deck with linear pins must give as well.
test flow-3.2 {pi.sp and stage.sp agree on a lumped load, each edge on its own} -body {
    set tree [dict create net lumped corner $corner length 0 \
        driver {instance drv cell sg13g2_buf_4 input A output X kind cell} root w0 \
        order {w0 w1} parent {w1 {w0 0.001}} cap {w0 0.0 w1 0.0} \
        sinks [list [dict create name ff_D instance ff cell sg13g2_dfrbp_1 pin D node w1 pin_cap_ff 50.0 kind cell]] \
        pad [dict get $ctx net pad]]
    set record [dict create c_near 0.0 r_pi 0.001 c_far 50.0]
    set runs [strandpi::pool::run lumped [list \
        [list stage [strandpi::deck::stage $tree 100 {*}[deck_options] -sinks caps]] \
        [list pi [strandpi::deck::pi $tree $record 100 {*}[deck_options]]]]]
    lmap name {drv_delay_rise drv_delay_fall drv_slew_rise drv_slew_fall} {
        expr {abs([percent [dict get $runs pi $name] [dict get $runs stage $name]]) < 0.5}
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Frozen grid
# ---------------------------------------------------------------------------

test flow-4.1 {DR-5: the pi passes at the frozen reach and fails at the next dense length} -body {
    set index [dict get $ctx slew_index]
    set figures {}
    foreach length [list [dict get $grid reach] [dict get $grid first_fail]] {
        set points [lmap slew [list [lindex $index 0] [lindex $index end]] {list $length $slew}]
        set stage [strandpi::refnet::simulate ctx $points stage bracket]
        set pi [strandpi::refnet::simulate ctx $points pi bracket_pi]
        lappend figures [expr {[dict get [strandpi::proof::worst [strandpi::refnet::pi_items $stage $pi $points]] figure] <= 1.0}]
    }
    set figures
} -result {1 0}

test flow-4.2 {DR-7: the clean trend still picks the frozen grid} -body {
    lassign [strandpi::refnet::pick_grid ctx] lengths slews
    list [expr {$lengths eq [dict get $grid lengths]}] [expr {$slews eq [dict get $grid slews]}]
} -result {1 1}

test flow-4.3 {DR-12: views are written for the sign-off corners only} -body {
    set judged [strandpi::kit::signoff_corners [file join $root signoff strand_pi.toml]]
    set gridCorners [dict keys [dict get [strandpi::refnet::read_grid [file join $root nets ci_grid.tcl]] out4ma_c2p]]
    list [expr {[lsort $judged] eq [lsort $gridCorners]}] \
        [catch {strandpi::proof::net $netFile typ_1p5V_3p3V_25C} message] $message
} -result {1 1 {corner typ_1p5V_3p3V_25C is not judged by sign-off (typ_1p2V_3p3V_25C), so no view is written for it}}

# ---------------------------------------------------------------------------
# Pin capacitance
# ---------------------------------------------------------------------------

# The shipped Liberty serves only as a range here: a factor of 2 or a swapped
# sign would leave it.
test flow-5.1 {measured pin capacitance lies within 15% of the shipped pin's} -body {
    set caps [dict get $ctx pin_caps]
    lmap {cell pin} {sg13g2_IOPadOut4mA c2p sg13g2_dfrbp_1 D} {
        set shipped [strandpi::liberty::pin_cap_ff [strandpi::kit::lib_of $cell $corner] $cell $pin]
        expr {abs([dict get $caps $cell $pin] / $shipped - 1) < 0.15}
    }
} -result {1 1}

test flow-5.2 {a pin with no capacitance deck fails} -body {
    strandpi::pincap::deck sg13g2_nokit_cell A $corner [dict get $ctx header] [dict get $ctx netlist]
} -returnCodes error -result {no pin capacitance deck for sg13g2_nokit_cell/A}

# ---------------------------------------------------------------------------
# Written views
# ---------------------------------------------------------------------------

test flow-6.1 {OpenSTA reads every written view with no warning or error} -body {
    set folder [file join $scratch written]
    set files [strandpi::proof::write_views $netFile $corner $folder]
    set verilog [file join $folder out4ma_c2p.v]
    set channel [open $verilog w]
    puts $channel "module out4ma_c2p (a, pad);
  input a;
  inout pad;
  wire out4ma_c2p;
  sg13g2_buf_4 drv (.A(a), .X(out4ma_c2p));
  sg13g2_dfrbp_1 ff (.D(out4ma_c2p), .CLK(1'b0), .RESET_B(1'b1), .Q(), .Q_N());
  sg13g2_IOPadOut4mA pad0 (.c2p(out4ma_c2p), .pad(pad));
endmodule"
    close $channel
    set problems {}
    foreach file $files {
        set script [file join $folder read.tcl]
        set channel [open $script w]
        foreach library [strandpi::sta::liberty_files $corner] {
            puts $channel [list read_liberty $library]
        }
        puts $channel [list read_verilog $verilog]
        puts $channel "link_design out4ma_c2p"
        puts $channel [list read_spef $file]
        puts $channel "report_parasitic_annotation -report_unannotated"
        close $channel
        set status [catch {exec sta -no_init -exit $script 2>@1} output]
        if {$status || [regexp -line {^(Warning|Error).*$} $output line]} {
            lappend problems "[file tail $file]: [expr {$status ? $output : $line}]"
        }
        if {![regexp {Found \d+ unannotated drivers} $output] || [regexp -line {^\s+drv/X$} $output]} {
            lappend problems "[file tail $file]: drv/X is not annotated"
        }
    }
    # one view at each reference length of the written range
    set expected 0
    foreach length [dict get $grid lengths] {
        if {$length >= [dict get $grid path_low]
                && $length <= min([dict get $grid path_high], [dict get $grid reach])} {
            incr expected
        }
    }
    list [expr {[llength $files] == $expected}] $expected $problems
} -result {1 5 {}}

cleanupTests
