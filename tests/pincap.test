# ---------------------------------------------------------------------------
# pincap.test  Sink and pad pin capacitance from ngspice charge
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi strandpi.tcl]

set corner typ_1p2V_3p3V_25C
set cases [file join $here cases pincap]
set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-pincap-[pid]]
file delete -force $scratch
strandpi::pool::configure -jobs 3 -root [file join $scratch runs]
set header [strandpi::deck::header $corner [file join $scratch header.sp]]

# project pad netlists, written where missing
set netlists {}
foreach pad {sg13g2_IOPadOut4mA sg13g2_IOPadOut30mA sg13g2_IOPadInOut16mA sg13g2_IOPadIn} {
    set file [file normalize [file join $here .. build netlists $corner $pad.sp]]
    if {![file exists $file]} {
        strandpi::netlist::write $pad $corner $file
    }
    dict set netlists $pad $file
}
set inout [dict get $netlists sg13g2_IOPadInOut16mA]

# Values of a pad_pins answer that miss the expected fF by more than TOLERANCE
proc within {caps expected tolerance} {
    set misses {}
    dict for {pad pins} $expected {
        dict for {pin values} $pins {
            dict for {key ff} $values {
                set pf [dict get $caps $pad $pin $key]
                if {abs($pf * 1e3 / $ff - 1) > $tolerance} {
                    lappend misses [format "%s/%s %s %.4f fF, not %g" $pad $pin $key [expr {$pf * 1e3}] $ff]
                }
            }
        }
    }
    return $misses
}

proc table {caps} {
    set lines {}
    dict for {pad pins} $caps {
        dict for {pin values} $pins {
            lappend lines [format "  %-22s %-7s %9.5f %9.5f %9.5f %9.5f" $pad $pin \
                {*}[lmap key {rise fall rise_half fall_half} {dict get $values $key}]]
        }
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Hand checks
# ---------------------------------------------------------------------------

test pincap-1.1 {linear capacitors on every table pin, both edges and halves} -body {
    set linear [file join $cases linear.sp]
    set caps [strandpi::pincap::pad_pins $corner $header [dict create \
        sg13g2_IOPadOut4mA $linear sg13g2_IOPadOut30mA $linear \
        sg13g2_IOPadInOut16mA $linear sg13g2_IOPadIn $linear]]
    set expected {}
    foreach {pad pin ff} {
        sg13g2_IOPadOut4mA c2p 40  sg13g2_IOPadOut30mA c2p 25  sg13g2_IOPadInOut16mA c2p 30
        sg13g2_IOPadInOut16mA c2p_en 12  sg13g2_IOPadInOut16mA pad 180  sg13g2_IOPadIn pad 110
    } {
        dict set expected $pad $pin [dict create rise $ff fall $ff rise_half $ff fall_half $ff]
    }
    within $caps $expected 0.005
} -output "pool pincap: hits 0 misses 6 failures 0 wall * s\n" -match glob -result {}

# The rising and falling values differ by 25%, so a swapped assignment
# misses by that much.
test pincap-1.2 {a capacitor stepped between the edges keeps the edges apart} -body {
    set caps [strandpi::pincap::pad_pins $corner $header \
        [dict create sg13g2_IOPadOut4mA [file join $cases kicked.sp]]]
    within $caps {sg13g2_IOPadOut4mA {c2p {rise 40 fall 50 rise_half 50 fall_half 50}}} 0.005
} -output "pool pincap: hits 0 misses 1 failures 0 wall * s\n" -match glob -result {}

# ---------------------------------------------------------------------------
# Pad netlists
# ---------------------------------------------------------------------------

set offCaps [strandpi::pincap::pad_pins $corner $header $netlists]
set onCaps [strandpi::pincap::pad_pins $corner $header $netlists -driver on]
set longCaps [strandpi::pincap::pad_pins $corner $header $netlists -settle_ps 6000]
set longOnCaps [strandpi::pincap::pad_pins $corner $header \
    [dict create sg13g2_IOPadInOut16mA $inout] -driver on -settle_ps 6000]
set fineCaps [strandpi::pincap::pad_pins $corner $header $netlists -step_ps 2.5]

# Measured at typ_1p2V_3p3V_25C: 0.1779 pF on both edges with the driver
# off, and 15.73 pF rising, -0.530 pF falling with it on.
test pincap-2.1 {the bidirectional pad pin with its driver on is no capacitance} -body {
    set off [dict get $offCaps sg13g2_IOPadInOut16mA pad]
    set on [dict get $onCaps sg13g2_IOPadInOut16mA pad]
    list [expr {[dict get $on rise] > 10 * [dict get $off rise]}] \
        [expr {[dict get $off fall] > 0}] [expr {[dict get $on fall] < 0}]
} -result {1 1 1}

test pincap-2.2 {only the bidirectional pad pin depends on the driver option} -body {
    set changed {}
    dict for {pad pins} $offCaps {
        dict for {pin values} $pins {
            if {$values ne [dict get $onCaps $pad $pin]} {
                lappend changed $pad/$pin
            }
        }
    }
    set changed
} -result {sg13g2_IOPadInOut16mA/pad}

# Values of CAPS that differ from those of OTHER by 0.5% or more
proc moved {caps other} {
    set moved {}
    dict for {pad pins} $caps {
        dict for {pin values} $pins {
            dict for {key value} $values {
                set changed [dict get $other $pad $pin $key]
                if {abs($changed / $value - 1) >= 0.005} {
                    lappend moved [format "%s/%s %s %.5f to %.5f pF" $pad $pin $key $value $changed]
                }
            }
        }
    }
    return $moved
}

test pincap-3.1 {doubling the settling time moves no driver-off value by 0.5%} -body {
    moved $offCaps $longCaps
} -result {}

# With the driver on the ramp source feeds the driver's current for the
# whole settling time, 15.73 pF at 3 ns and 30.29 pF at 6 ns.
test pincap-3.2 {with the driver on the rising charge grows with the settling time} -body {
    set short [dict get $onCaps sg13g2_IOPadInOut16mA pad rise]
    set long [dict get $longOnCaps sg13g2_IOPadInOut16mA pad rise]
    expr {$long > 1.5 * $short}
} -result 1

test pincap-3.3 {halving the step moves no driver-off value by 0.5%} -body {
    moved $offCaps $fineCaps
} -result {}

# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

test pincap-4.1 {a pin that is not in the table fails} -body {
    strandpi::pincap::pad_deck sg13g2_IOPadIn p2c $corner $header [dict get $netlists sg13g2_IOPadIn]
} -returnCodes error -result {no pad pin capacitance row for sg13g2_IOPadIn/p2c}

test pincap-4.2 {a pad that is not in the table fails} -body {
    strandpi::pincap::pad_pins $corner $header [dict create sg13g2_IOPadVdd [file join $cases linear.sp]]
} -returnCodes error -result {no pad pin capacitance row for sg13g2_IOPadVdd}

test pincap-4.3 {a pad netlist that lacks a pin fails with file and line} -body {
    set file [file join $cases no_c2p_en.sp]
    strandpi::pincap::pad_pins $corner $header [dict create sg13g2_IOPadInOut16mA $file]
} -returnCodes error -result "[file join $cases no_c2p_en.sp]:5: subcircuit sg13g2_IOPadInOut16mA has no port c2p_en"

test pincap-4.4 {a port with no state in the row fails with file and line} -body {
    strandpi::pincap::pad_deck sg13g2_IOPadOut4mA c2p $corner $header [file join $cases extra_port.sp]
} -returnCodes error -result "[file join $cases extra_port.sp]:5: port ie of sg13g2_IOPadOut4mA has no state in the row of c2p"

test pincap-4.5 {a garbled netlist fails with file and line} -body {
    strandpi::pincap::pad_deck sg13g2_IOPadOut4mA c2p $corner $header [file join $cases garbled.sp]
} -returnCodes error -result "[file join $cases garbled.sp]:7: .subckt inside sg13g2_IOPadOut4mA"

test pincap-4.6 {a netlist without the pad's subcircuit fails} -body {
    strandpi::pincap::pad_deck sg13g2_IOPadIn pad $corner $header [file join $cases kicked.sp]
} -returnCodes error -result "[file join $cases kicked.sp]: no subcircuit sg13g2_IOPadIn"

test pincap-4.7 {a missing netlist fails} -body {
    strandpi::pincap::pad_deck sg13g2_IOPadIn pad $corner $header [file join $cases absent.sp]
} -returnCodes error -result "[file join $cases absent.sp]: cannot be read"

test pincap-4.8 {options outside their range fail} -body {
    set linear [file join $cases linear.sp]
    lmap arguments {{-driver half} {-settle_ps 0} {-step_ps x} {-ramp_ps 100} {-driver}} {
        catch {strandpi::pincap::pad_deck sg13g2_IOPadIn pad $corner $header $linear {*}$arguments} message
        set message
    }
} -result {{-driver is off or on, not 'half'} {-settle_ps must be a number above 0: '0'} {-step_ps must be a number above 0: 'x'} {unknown option -ramp_ps (known: -driver -settle_ps -step_ps)} {option -driver has no value}}

test pincap-4.9 {an empty or odd netlist map fails} -body {
    lmap map [list {} [list sg13g2_IOPadIn]] {
        catch {strandpi::pincap::pad_pins $corner $header $map} message
        set message
    }
} -result {{netlists must map one or more pads to their netlist files: ''} {netlists must map one or more pads to their netlist files: 'sg13g2_IOPadIn'}}

test pincap-4.10 {an unknown corner fails} -body {
    strandpi::pincap::pad_deck sg13g2_IOPadIn pad nokit_corner $header [dict get $netlists sg13g2_IOPadIn]
} -returnCodes error -match glob -result {unknown corner 'nokit_corner'*}

test pincap-4.11 {a row whose load is no number fails} -setup {
    set saved $strandpi::pincap::pads
    set strandpi::pincap::pads {sg13g2_IOPadOut4mA c2p vdd {pad 0.5pF}}
} -body {
    strandpi::pincap::pad_deck sg13g2_IOPadOut4mA c2p $corner $header [file join $cases linear.sp]
} -cleanup {
    set strandpi::pincap::pads $saved
} -returnCodes error -result {row of sg13g2_IOPadOut4mA/c2p: state '0.5pF' of pad is not low, high or a load in pF}

# ---------------------------------------------------------------------------
# Sink pins
# ---------------------------------------------------------------------------

test pincap-5.1 {the sink pin measure at its 5 ps step} -body {
    set caps [strandpi::pincap::measure {{sg13g2_IOPadOut4mA c2p} {sg13g2_dfrbp_1 D}} $corner \
        $header [dict get $netlists sg13g2_IOPadOut4mA]]
    list [format %.2f [dict get $caps sg13g2_IOPadOut4mA c2p]] [format %.2f [dict get $caps sg13g2_dfrbp_1 D]]
} -output "pool pincap: hits 0 misses 2 failures 0 wall * s\n" -match glob -result {40.37 1.72}

puts "pad pin capacitance at $corner, pF: rise, fall, rise and fall to 50%"
puts "driver off, 3 ns settling:\n[table $offCaps]"
puts "driver off, 6 ns settling:\n[table $longCaps]"
puts "driver off, 2.5 ps step:\n[table $fineCaps]"
puts "driver on, 3 ns settling:\n[table [dict create sg13g2_IOPadInOut16mA [dict get $onCaps sg13g2_IOPadInOut16mA]]]"
puts "driver on, 6 ns settling:\n[table $longOnCaps]"

file delete -force $scratch
cleanupTests
