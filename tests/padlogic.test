# ---------------------------------------------------------------------------
# padlogic.test  Bidirectional pad released, pulled and driven
# ---------------------------------------------------------------------------
# Sign-off's logic check pulls the released pad pin of sg13g2_IOPadInOut16mA
# for about 1.4 time constants of the pin (3.52 uS for 72 ns with the kit's
# Liberty), which does not charge it to within 10% of a rail. This test
# holds a 3.52 uS pull for 1 us a phase instead.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit deck netlist pool} {
    source [file join $here .. lib strandpi $stage.tcl]
}

set corner typ_1p2V_3p3V_25C
set pad    sg13g2_IOPadInOut16mA
set build  [file normalize [file join $here .. build]]

proc released_deck {corner pad} {
    global here build
    set header [file join $build headers $corner.sp]
    strandpi::deck::header $corner $header
    set netlist [file join $build netlists $corner $pad.sp]
    if {![file exists $netlist]} {
        strandpi::netlist::write $pad $corner $netlist
    }
    set channel [open [file join $here cases padlogic released.sp]]
    set text [read $channel]
    close $channel

    # phases of 1 us, edges of 1 ns, levels read 10 ns before each phase ends
    set values [list @HEADER@ $header @NETLIST@ $netlist @STOP@ 4100n]
    foreach name {T0 T1 T2 T3} start {100 1100 2100 3100} {
        lappend values @$name@ ${start}n @${name}R@ [expr {$start + 1}]n
    }
    foreach name {E0 E1 E2 E3} end {1090 2090 3090 4090} {
        lappend values @$name@ ${end}n
    }
    return [string map $values $text]
}

test padlogic-1 {the released pad follows the pull to each rail, and the driven pad holds against it} -body {
    set levels [dict get [strandpi::pool::run padlogic [list [list released [released_deck $corner $pad]]]] released]
    set values [strandpi::kit::corner $corner]
    set vdd [dict get $values vdd]
    set iovdd [dict get $values iovdd]
    set misses {}
    foreach {phase pad_level} {released_up 1 released_down 0 driven_high 1 driven_low 0} {
        foreach {pin supply} [list pad $iovdd p2c $vdd] {
            set value [dict get $levels ${pin}_$phase]
            if {abs($value - $pad_level * $supply) > 0.1 * $supply} {
                lappend misses "$pin $phase [format %.3f $value] V"
            }
        }
    }
    set misses
} -result {}

cleanupTests
