# ---------------------------------------------------------------------------
# ladder.test  Net files and ladder sections
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty tech ladder} {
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
    strandpi::ladder::build [strandpi::ladder::read_net [file join $nets unknown_pin.tcl]] $tech $corner 100 -pin_caps $pins
} -returnCodes error -match glob -result {*no measured capacitance for sink pin sg13g2_IOPadOut4mA/c2q}

test ladder-2.7 {missing net file fails} -body {
    strandpi::ladder::read_net [file join $nets absent.tcl]
} -returnCodes error -match glob -result {*absent.tcl: net file not readable}

test ladder-2.8 {unknown corner fails} -body {
    strandpi::ladder::build [strandpi::ladder::read_net $shipped] $tech nokit_corner 100 -pin_caps $pins
} -returnCodes error -match glob -result {unknown corner 'nokit_corner'*}

test ladder-2.9 {a piece that vanishes inside the length range fails at read} -body {
    strandpi::ladder::read_net [file join $nets short_piece.tcl]
} -returnCodes error -match glob -result {*piece 2 length 'L-50' is -30 um at L = 20 um}

cleanupTests
