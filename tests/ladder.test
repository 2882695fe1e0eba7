# ---------------------------------------------------------------------------
# ladder.test  Net files and ladder sections
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty tech ladder reduce} {
    source [file join $here .. lib strandpi $stage.tcl]
}
set nets [file join $here cases nets]
set shipped [file join $here .. nets out4ma_c2p.tcl]
set tech [strandpi::tech::read [strandpi::kit::tech_lef]]
set corner typ_1p2V_3p3V_25C
# sink pin capacitances in fF, as strandpi::pincap measures them at this corner
set pins {sg13g2_IOPadOut4mA {c2p 40.366} sg13g2_dfrbp_1 {D 1.720}}

test ladder-1.1 {shipped net: sections, wire totals and pin loads at 1000 um} -body {
    set tree [strandpi::ladder::build [strandpi::ladder::read_net $shipped] $tech $corner 1000 -pin_caps $pins]
    lassign [strandpi::ladder::wire_totals $tree] ohm ff
    # vias 4 x 10 ohm, Metal3 1050 um x 0.515 ohm/um and 0.092 fF/um
    list [llength [dict get $tree order]] [format %.3f $ohm] [format %.3f $ff] \
        [lmap sink [dict get $tree sinks] {dict get $sink name}]
} -result {113 580.750 96.600 {pad0_c2p ff_D}}

test ladder-1.2 {short pieces keep four sections} -body {
    set tree [strandpi::ladder::build [strandpi::ladder::read_net [file join $nets c2p_only.tcl]] $tech $corner 20 -pin_caps $pins]
    llength [dict get $tree order]
} -result 5

test ladder-1.3 {a coarse ladder stops at its section limit} -body {
    set tree [strandpi::ladder::build [strandpi::ladder::read_net [file join $nets c2p_only.tcl]] $tech $corner 5000 -pin_caps $pins -max_sections 20]
    lassign [strandpi::ladder::wire_totals $tree] ohm ff
    list [llength [dict get $tree order]] [format %.2f $ohm] [format %.2f $ff]
} -result {21 2575.00 460.00}

test ladder-1.4 {pieces that scale with L} -body {
    strandpi::ladder::scaled [strandpi::ladder::read_net $shipped]
} -result {tap-pad0:c2p}

test ladder-1.5 {sink pins carry the measured capacitance} -body {
    set tree [strandpi::ladder::build [strandpi::ladder::read_net $shipped] $tech $corner 100 -pin_caps $pins]
    lmap sink [dict get $tree sinks] {dict get $sink pin_cap_ff}
} -result {40.366 1.720}

test ladder-2.1 {length below the net's range fails} -body {
    strandpi::ladder::build [strandpi::ladder::read_net $shipped] $tech $corner 19.9 -pin_caps $pins
} -returnCodes error -match glob -result {*length 19.9 um is outside 20 5000}

test ladder-2.2 {a node reached twice fails} -body {
    strandpi::ladder::build [strandpi::ladder::read_net [file join $nets not_a_tree.tcl]] $tech $corner 100 -pin_caps $pins
} -returnCodes error -match glob -result {*node a is reached twice*}

test ladder-2.3 {missing pieces fail} -body {
    strandpi::ladder::read_net [file join $nets no_pieces.tcl]
} -returnCodes error -match glob -result {*no_pieces.tcl: no 'pieces'}

test ladder-2.4 {garbled net file fails} -body {
    strandpi::ladder::read_net [file join $nets garbled.tcl]
} -returnCodes error -match glob -result {*garbled.tcl: not a Tcl dict*}

test ladder-2.5 {garbled length fails} -body {
    strandpi::ladder::read_net [file join $nets bad_length.tcl]
} -returnCodes error -match glob -result {*piece 1 length '2L' is not a number, L or L-N}

test ladder-2.6 {a sink pin with no measured capacitance fails} -body {
    strandpi::ladder::build [strandpi::ladder::read_net $shipped] $tech $corner 100 \
        -pin_caps {sg13g2_dfrbp_1 {D 1.720}}
} -returnCodes error -match glob -result {*no measured capacitance for sink pin sg13g2_IOPadOut4mA/c2p}

test ladder-2.10 {a pin that is no sink of its cell fails with file and line} -body {
    strandpi::ladder::read_net [file join $nets unknown_pin.tcl]
} -returnCodes error -match glob -result {*unknown_pin.tcl:9: sg13g2_IOPadOut4mA pin c2q is not an input that can be a sink}

test ladder-2.11 {a driver pin that is not an output fails with file and line} -body {
    strandpi::ladder::read_net [file join $nets driver_backwards.tcl]
} -returnCodes error -match glob -result {*driver_backwards.tcl:7: sg13g2_buf_4 pin A is not an output driven from X}

test ladder-2.12 {a sink that is the driver fails with file and line} -body {
    strandpi::ladder::read_net [file join $nets sink_is_driver.tcl]
} -returnCodes error -match glob -result {*sink_is_driver.tcl:18: sink drv/A is the driver}

test ladder-2.13 {a pad driver must drive from the pad's own pin} -body {
    set file [file join [makeDirectory ladder_p2c] wrong_pin.tcl]
    set channel [open $file w]
    puts $channel [string map {"pad      {cell sg13g2_IOPadIn pin p2c}" "pad      {cell sg13g2_IOPadIn pin pad}"} \
        [read [set in [open [file join $here .. nets in_p2c.tcl]]]]]
    close $in
    close $channel
    strandpi::ladder::read_net $file
} -returnCodes error -match glob -result {*wrong_pin.tcl:11: the pad drives the net from p2c, not pad}

test ladder-2.7 {missing net file fails} -body {
    strandpi::ladder::read_net [file join $nets absent.tcl]
} -returnCodes error -match glob -result {*absent.tcl: net file not readable}

test ladder-2.8 {unknown corner fails} -body {
    strandpi::ladder::build [strandpi::ladder::read_net $shipped] $tech nokit_corner 100 -pin_caps $pins
} -returnCodes error -match glob -result {unknown corner 'nokit_corner'*}

test ladder-2.9 {a piece that vanishes inside the length range fails at read} -body {
    strandpi::ladder::read_net [file join $nets short_piece.tcl]
} -returnCodes error -match glob -result {*piece 2 length 'L-50' is -30 um at L = 20 um}

# ---------------------------------------------------------------------------
# p2c net by hand
# ---------------------------------------------------------------------------

# in_p2c at 1000 um, Metal3 at 0.515 ohm/um and 0.0920 fF/um, Via1 and Via2
# of 2 cuts at 10 ohm each, D 1.720 fF and A 2.798 fF:
#   pad to tap, 10 um     5.15 ohm   0.92 fF
#   tap to buf, 50 um    25.75 ohm   4.60 fF
#   tap to ff, 990 um   509.85 ohm  91.08 fF
#   beyond the tap       4.60 + 2.798 + 91.08 + 1.720 = 100.198 fF
#   ff_D  5.15 x (0.46 + 100.198) + 509.85 x (45.54 + 1.720) + 20 x 1.720 = 24648.3 ohm fF
#   buf_A 5.15 x (0.46 + 100.198) + 25.75 x (2.30 + 2.798) + 20 x 2.798 = 705.62 ohm fF
test ladder-3.1 {Elmore of the p2c trunk at 1000 um against the hand calculation} -body {
    set tree [strandpi::ladder::build [strandpi::ladder::read_net [file join $here .. nets in_p2c.tcl]] \
        $tech $corner 1000 -pin_caps {sg13g2_dfrbp_1 {D 1.720} sg13g2_buf_1 {A 2.798}}]
    set elmore [dict get [strandpi::reduce::record $tree] elmore]
    list [format %.4f [dict get $elmore ff_D]] [format %.5f [dict get $elmore buf_A]] \
        [strandpi::reduce::critical_sink $elmore]
} -result {24.6483 0.70562 ff_D}

cleanupTests
