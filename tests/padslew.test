# ---------------------------------------------------------------------------
# padslew.test  Pad pin slew figure at one point, by hand
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib strandpi strandpi.tcl]

set corner  typ_1p2V_3p3V_25C
set pad     sg13g2_IOPadInOut16mA
set netFile [file join $root nets inout16ma_c2p.tcl]
set liberty [strandpi::kit::own_io_lib $corner]

# External pad load of stage.sp, pF
set padLoad 0.5

# Share within which the hand values must agree
set handShare  0.01
set secondShare 0.05

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

proc agrees {value hand share} {
    expr {abs($value - $hand) <= $share * abs($hand)}
}

# A plain attribute of a pin, outside its groups, as a number
proc pinNumber {file cell pin name} {
    set value [strandpi::padlib::PinAttribute $file $cell $pin $name]
    if {![string is double -strict $value]} {
        error "$file: $cell/$pin $name '$value' is not a number"
    }
    return $value
}

# The pad's c2p to pad transition in ps, interpolated by hand at a c2p slew
# in ps and the total pad net capacitance in pF
proc tableSlew {edge c2pSlew load} {
    lassign [strandpi::liberty::arc_table $::liberty $::pad pad c2p combinational ${edge}_transition] \
        slews loads rows
    return [expr {1000.0 * [strandpi::charlib::bilinear $slews $loads $rows [expr {$c2pSlew / 1000.0}] $load]}]
}

# ---------------------------------------------------------------------------
# One unseen point of the written range
# ---------------------------------------------------------------------------

set ctx [strandpi::refnet::context $netFile $corner]
set entry [strandpi::refnet::grid_entry [file join $root nets ci_grid.tcl] inout16ma_c2p $corner]
set top [expr {min([dict get $entry path_high], [dict get $entry reach])}]
set point {}
foreach candidate [dict get $entry unseen] {
    if {[lindex $candidate 0] >= [dict get $entry path_low] && [lindex $candidate 0] <= $top} {
        set point $candidate
        break
    }
}
set window [list [dict get $entry low] [dict get $entry reach]]
if {[catch {
    set trend [strandpi::refnet::trend ctx [list $point] $window padslew]
    set stage [strandpi::refnet::simulate ctx [list $point] stage padslew]
} runError]} {
    set trend {}
    set stage {}
}

proc values {} {
    if {[info exists ::runError] && $::runError ne "" && ![dict size $::trend]} {
        error $::runError
    }
    list [dict get $::trend values $::point] [dict get $::stage $::point]
}

test padslew-1 {OpenSTA's pad pin slew is the table at its own c2p slew and the load with the pin's own capacitance, both edges} -body {
    lassign [values] model -
    set pin [pinNumber $liberty $pad pad capacitance]
    set result {}
    foreach edge {rise fall} other {fall rise} {
        set c2p [dict get $model slew_pad0_c2p_$edge]
        set total [tableSlew $edge $c2p [expr {$padLoad + $pin}]]
        set external [tableSlew $edge $c2p $padLoad]
        set swapped [tableSlew $other $c2p [expr {$padLoad + $pin}]]
        set sta [dict get $model slew_pad0_pad_$edge]
        puts [format "padslew %s OpenSTA %.2f ps, table at %.4f pF %.2f ps, at %.1f pF %.2f ps" \
            $edge $sta [expr {$padLoad + $pin}] $total $padLoad $external]
        lappend result $edge [agrees $sta $total $handShare] [agrees $sta $external $handShare] \
            [agrees $sta $swapped $handShare] [agrees $sta [expr {2.0 * $total}] $handShare]
    }
    set result
} -result {rise 1 0 0 0 fall 1 0 0 0}

test padslew-2 {stage.sp's pad pin slew agrees with the pad's own table at the c2p slew that ngspice measured, and misses the other edge} -body {
    lassign [values] - reference
    set pin [pinNumber $liberty $pad pad capacitance]
    set result {}
    foreach edge {rise fall} other {fall rise} {
        set c2p [dict get $reference slew_pad0_c2p_$edge]
        set table [tableSlew $edge $c2p [expr {$padLoad + $pin}]]
        set swapped [tableSlew $other $c2p [expr {$padLoad + $pin}]]
        set measured [dict get $reference slew_pad0_pad_$edge]
        puts [format "padslew %s stage.sp %.2f ps, table at the measured c2p slew %.2f ps" $edge $measured $table]
        lappend result $edge [agrees $measured $table $secondShare] [agrees $measured $swapped $secondShare]
    }
    set result
} -result {rise 1 0 fall 1 0}

test padslew-3 {the figure at that point is the larger edge error over max(5%, 2 ps), worked by hand} -body {
    lassign [values] model reference
    set hand 0.0
    foreach edge {rise fall} {
        set m [dict get $model slew_pad0_pad_$edge]
        set r [dict get $reference slew_pad0_pad_$edge]
        set hand [expr {max($hand, abs($m - $r) / max(0.05 * abs($r), 2.0))}]
    }
    set views [dict create [lindex $point 0] [dict get $trend views [lindex $point 0]]]
    set items [strandpi::proof::pad_items inout16ma_c2p [list $point] $views \
        [dict create $point $model] [dict create $point $reference] {pad0_pad} slew]
    set figure [dict get [strandpi::proof::worst $items] figure]
    list [llength $items] [expr {abs($figure - $hand) < 1e-9}] [expr {$figure < 1}]
} -result {2 1 1}

test padslew-4 {a point with no pad pin slew on either side fails} -body {
    lassign [values] model reference
    set views [dict create [lindex $point 0] ladder]
    list [outcome {strandpi::proof::pad_items inout16ma_c2p [list $point] $views \
            [dict create $point [dict remove $model slew_pad0_pad_fall]] [dict create $point $reference] \
            {pad0_pad} slew}] \
        [outcome {strandpi::proof::pad_items inout16ma_c2p [list $point] $views \
            [dict create $point $model] [dict create $point [dict remove $reference slew_pad0_pad_rise]] \
            {pad0_pad} slew}]
} -match glob -result {{1 {inout16ma_c2p: no model slew_pad0_pad_fall at L=*}} {1 {inout16ma_c2p: no reference slew_pad0_pad_rise at L=*}}}

cleanupTests
