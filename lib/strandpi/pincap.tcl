# ---------------------------------------------------------------------------
# pincap.tcl  Sink pin capacitance from ngspice charge
# ---------------------------------------------------------------------------

namespace eval strandpi::pincap {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # ramp and settling, ps
    variable ramp_ps   200
    variable start_ps  100
    variable settle_ps 3000
    variable step_ps   20

    # sink cells: instance line with the pin on node "pin"
    variable cells {
        sg13g2_dfrbp_1     {D   {xdut q qn 0 pin vdd vdd 0 sg13g2_dfrbp_1}}
        sg13g2_buf_1       {A   {xdut x pin vdd 0 sg13g2_buf_1}}
        sg13g2_buf_4       {A   {xdut x pin vdd 0 sg13g2_buf_4}}
        sg13g2_buf_8       {A   {xdut x pin vdd 0 sg13g2_buf_8}}
        sg13g2_IOPadOut4mA {c2p {xdut 0 vdd 0 iovdd pin pad sg13g2_IOPadOut4mA
                                 cpad pad 0 0.5p}}
    }
}

proc strandpi::pincap::deck {cell pin corner header netlist} {
    variable root
    variable cells
    variable ramp_ps
    variable start_ps
    variable settle_ps
    variable step_ps
    if {![dict exists $cells $cell] || [lindex [dict get $cells $cell] 0] ne $pin} {
        error "no pin capacitance deck for $cell/$pin"
    }
    strandpi::kit::corner $corner

    set riseEnd [expr {$start_ps + $ramp_ps}]
    set fallStart [expr {$riseEnd + $settle_ps}]
    set fallEnd [expr {$fallStart + $ramp_ps}]
    set stop [expr {$fallEnd + $settle_ps}]
    set instance [join [lmap line [split [lindex [dict get $cells $cell] 1] \n] {string trim $line}] \n]
    set values [list @CELL@ $cell @PIN@ $pin @CORNER@ $corner @HEADER@ $header \
        @STDCELL@ [strandpi::kit::stdcell_spice] @NETLIST@ $netlist \
        @DELMIN@ [format %gp [expr {$step_ps * 1e-11}]] \
        @RISE_START@ ${start_ps}p @RISE_END@ ${riseEnd}p @FALL_START@ ${fallStart}p @FALL_END@ ${fallEnd}p \
        @RISE_FROM@ [expr {$start_ps / 2}]p @FALL_FROM@ [expr {$riseEnd + $settle_ps / 2}]p \
        @INSTANCE@ $instance @TSTEP@ 1p @TSTOP@ ${stop}p @TMAX@ ${step_ps}p]

    set channel [open [file join $root decks pincap.sp]]
    set text [string map $values [read $channel]]
    close $channel
    return $text
}

# Mean of the rising and falling charge over the core swing, in fF. The
# falling window starts while the pin sits at vdd, so leakage inside it is
# a few ps x nA and stays far below 0.01 fF.
proc strandpi::pincap::measure {pins corner header netlist} {
    set jobs {}
    foreach pin $pins {
        lassign $pin cell name
        lappend jobs [list "$cell/$name" [deck $cell $name $corner $header $netlist]]
    }
    set results [strandpi::pool::run pincap $jobs]
    set vdd [dict get [strandpi::kit::corner $corner] vdd]
    set caps {}
    foreach pin $pins {
        lassign $pin cell name
        set measures [dict get $results "$cell/$name"]
        set rise [expr {abs([dict get $measures q_rise]) / $vdd * 1e15}]
        set fall [expr {abs([dict get $measures q_fall]) / $vdd * 1e15}]
        dict set caps $cell $name [expr {($rise + $fall) / 2.0}]
    }
    return $caps
}
