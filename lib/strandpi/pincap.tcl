# ---------------------------------------------------------------------------
# pincap.tcl  Sink and pad pin capacitance from ngspice charge
# ---------------------------------------------------------------------------

namespace eval strandpi::pincap {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # ramp and settling, ps
    variable ramp_ps   200
    variable start_ps  100
    variable settle_ps 3000
    variable step_ps   5

    # pad-pin load of a pad cell that is a sink, pF
    variable sink_pad_pf 0.5

    # pad input pins: swing, and every other signal pin low, high or loaded (pF)
    variable pads {
        sg13g2_IOPadOut4mA     c2p     vdd    {pad 0.5}
        sg13g2_IOPadOut30mA    c2p     vdd    {pad 0.5}
        sg13g2_IOPadInOut16mA  c2p     vdd    {c2p_en high  pad 0.5     p2c 0.02}
        sg13g2_IOPadInOut16mA  c2p_en  vdd    {c2p low      pad 0.5     p2c 0.02}
        sg13g2_IOPadIn         pad     iovdd  {p2c 0.02}
        sg13g2_IOPadInOut16mA  pad     iovdd  {c2p_en low   c2p low     p2c 0.02}
    }

    # The bidirectional pad pin is measured with its driver off. Turned on,
    # the driver holds the pad low against the ramp source, so the charge
    # grows with the settling time and is no capacitance.
    variable driver_on {
        sg13g2_IOPadInOut16mA  {pad    {c2p_en high  c2p low     p2c 0.02}}
    }

    variable supplies {vss 0 iovss 0 vdd vdd iovdd iovdd}

    # Sink and pad decks step at 5 ps at most. At a 20 ps step the rising
    # charge of sg13g2_IOPadOut4mA/c2p came out 3.8% lower than at 1 ps.
    variable pad_step_ps 5
}

# ---------------------------------------------------------------------------
# Sink pins
# ---------------------------------------------------------------------------

proc strandpi::pincap::deck {cell pin corner header netlist} {
    variable ramp_ps
    variable settle_ps
    variable step_ps
    variable sink_pad_pf
    if {[catch {strandpi::kit::cell $cell} roles] || $pin ni [dict get $roles sinks]} {
        error "no pin capacitance deck for $cell/$pin"
    }
    strandpi::kit::corner $corner
    set times [Times $ramp_ps $settle_ps]

    set measures [list \
        [Integral q_rise [expr {[dict get $times rise_start] / 2}] [dict get $times fall_start]] \
        [Integral q_fall [expr {[dict get $times rise_end] + $settle_ps / 2}] [dict get $times stop]]]
    set pins [dict create $pin pin]
    set ties [lindex [strandpi::kit::role $cell $pin] 0]
    set lines {}
    if {[dict get $roles pad] ne ""} {
        dict set pins [dict get $roles pad] pad
        lappend lines "cpad pad 0 [format %g $sink_pad_pf]p"
        if {[strandpi::kit::pad_pin $cell $pin] eq ""} {
            lappend lines [strandpi::deck::Pull dut pad]
        }
    }
    set instance [join [list [strandpi::deck::Instance dut $cell $pins $ties] \
        {*}[strandpi::deck::SideLoads dut $cell $pins $ties] {*}$lines] \n]
    return [Render $cell $pin "" $corner $header $netlist [Ramp $times vdd 0] $instance $measures \
        [dict get $times stop] $step_ps]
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

# ---------------------------------------------------------------------------
# Pad pins
# ---------------------------------------------------------------------------

proc strandpi::pincap::pad_row {pad pin driver} {
    variable pads
    variable driver_on
    if {$driver ni {off on}} {
        error "-driver is off or on, not '$driver'"
    }
    foreach {rowPad rowPin swing others} $pads {
        if {$rowPad eq $pad && $rowPin eq $pin} {
            if {$driver eq "on" && [dict exists $driver_on $pad $pin]} {
                set others [dict get $driver_on $pad $pin]
            }
            return [list $swing $others]
        }
    }
    error "no pad pin capacitance row for $pad/$pin"
}

# Node of every port of the pad's subcircuit, in port order
proc strandpi::pincap::PadNodes {pad pin others netlist} {
    variable supplies
    set subcircuits [strandpi::netlist::subcircuits $netlist 1]
    if {![dict exists $subcircuits $pad]} {
        error "$netlist: no subcircuit $pad"
    }
    set line [dict get $subcircuits $pad line]
    set ports [lmap port [dict get $subcircuits $pad ports] {string tolower $port}]

    foreach name [concat [dict keys $supplies] $pin [dict keys $others]] {
        if {$name ni $ports} {
            error "$netlist:$line: subcircuit $pad has no port $name"
        }
    }
    set nodes {}
    set loads {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend nodes [dict get $supplies $port]
        } elseif {$port eq $pin} {
            lappend nodes pin
        } elseif {![dict exists $others $port]} {
            error "$netlist:$line: port $port of $pad has no state in the row of $pin"
        } else {
            set state [dict get $others $port]
            switch -- $state {
                low     { lappend nodes 0 }
                high    { lappend nodes vdd }
                default {
                    if {![string is double -strict $state] || $state < 0} {
                        error "row of $pad/$pin: state '$state' of $port is not low, high or a load in pF"
                    }
                    lappend nodes $port
                    lappend loads "cload_$port $port 0 [format %g $state]p"
                }
            }
        }
    }
    return [join [concat [list "xdut [join $nodes] $pad"] $loads] \n]
}

proc strandpi::pincap::pad_deck {pad pin corner header netlist args} {
    variable ramp_ps
    variable settle_ps
    variable pad_step_ps
    variable driver_on
    set options [strandpi::deck::Options [dict create -driver off -settle_ps $settle_ps -step_ps $pad_step_ps] $args]
    foreach key {-settle_ps -step_ps} {
        set value [dict get $options $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$key must be a number above 0: '$value'"
        }
    }
    set settle [dict get $options -settle_ps]
    set step [dict get $options -step_ps]
    set driver [dict get $options -driver]
    lassign [pad_row $pad $pin $driver] swing others
    strandpi::kit::corner $corner

    # The charge is read off a 1 F integrator of the source current, which
    # the run integrates as it does the pin's own capacitors. An integ
    # measure sums the current samples by the trapezoid rule, which differs
    # from the run at the first step of each ramp and lost 1% of a half
    # swing on a linear capacitor. The integrator does not start at zero in
    # spite of the .ic (about 22 fC at 50 ps on c2p_en), so only differences
    # of its samples are used.
    set times [Times $ramp_ps $settle]
    set marks [dict create \
        start      [expr {[dict get $times rise_start] / 2}] \
        rise_mid   [expr {([dict get $times rise_start] + [dict get $times rise_end]) / 2.0}] \
        fall_start [dict get $times fall_start] \
        fall_mid   [expr {([dict get $times fall_start] + [dict get $times fall_end]) / 2.0}] \
        stop       [dict get $times stop]]
    set measures {
        "fcharge 0 charge vpin 1"
        "ccharge charge 0 1"
        "rcharge charge 0 1e18"
        ".ic v(charge)=0"
    }
    dict for {mark time} $marks {
        lappend measures ".meas tran q_$mark find v(charge) at=[format %.10gp $time]"
    }

    set state ""
    if {[dict exists $driver_on $pad $pin]} {
        set state " (driver $driver)"
    }
    return [Render $pad $pin $state $corner $header $netlist [Ramp $times $swing 1] \
        [PadNodes $pad $pin $others $netlist] $measures [dict get $times stop] $step]
}

# Capacitance of every table pin of the pads in NETLISTS (pad -> netlist
# file), in pF: pad -> pin -> {rise fall rise_half fall_half}. The halves
# take the charge up to the 50% point of the ramp over half the swing.
proc strandpi::pincap::pad_pins {corner header netlists args} {
    variable pads
    if {[llength $netlists] % 2 || ![dict size $netlists]} {
        error "netlists must map one or more pads to their netlist files: '$netlists'"
    }
    set values [strandpi::kit::corner $corner]

    set jobs {}
    set swings {}
    dict for {pad netlist} $netlists {
        set found 0
        foreach {rowPad pin swing others} $pads {
            if {$rowPad ne $pad} continue
            lappend jobs [list $pad/$pin [pad_deck $pad $pin $corner $header $netlist {*}$args]]
            dict set swings $pad/$pin [dict get $values $swing]
            set found 1
        }
        if {!$found} {
            error "no pad pin capacitance row for $pad"
        }
    }
    set results [strandpi::pool::run pincap $jobs]

    # charge drawn from the source is negative on the rise
    set caps {}
    foreach job $jobs {
        set id [lindex $job 0]
        lassign [split $id /] pad pin
        set swing [dict get $swings $id]
        set q [dict get $results $id]
        dict set caps $pad $pin [dict create \
            rise      [expr {([dict get $q q_start] - [dict get $q q_fall_start]) / $swing * 1e12}] \
            fall      [expr {([dict get $q q_stop] - [dict get $q q_fall_start]) / $swing * 1e12}] \
            rise_half [expr {([dict get $q q_start] - [dict get $q q_rise_mid]) / (0.5 * $swing) * 1e12}] \
            fall_half [expr {([dict get $q q_fall_mid] - [dict get $q q_fall_start]) / (0.5 * $swing) * 1e12}]]
    }
    return $caps
}

# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

# Edge times in ps: a rising ramp, settling, a falling ramp, settling
proc strandpi::pincap::Times {ramp settle} {
    variable start_ps
    set riseEnd [expr {$start_ps + $ramp}]
    set fallStart [expr {$riseEnd + $settle}]
    set fallEnd [expr {$fallStart + $ramp}]
    return [dict create rise_start $start_ps rise_end $riseEnd fall_start $fallStart \
        fall_end $fallEnd stop [expr {$fallEnd + $settle}]]
}

# PWL points of the pin source, with the midpoints of the ramps where the
# halves end, so that the run takes a time point there
proc strandpi::pincap::Ramp {times swing midpoints} {
    set points [list 0 0 [dict get $times rise_start] 0]
    if {$midpoints} {
        lappend points [expr {([dict get $times rise_start] + [dict get $times rise_end]) / 2.0}] "{$swing/2}"
    }
    lappend points [dict get $times rise_end] "{$swing}" [dict get $times fall_start] "{$swing}"
    if {$midpoints} {
        lappend points [expr {([dict get $times fall_start] + [dict get $times fall_end]) / 2.0}] "{$swing/2}"
    }
    lappend points [dict get $times fall_end] 0
    return [join [lmap {time level} $points {
        string cat [expr {$time == 0 ? 0 : [format %.10gp $time]}] " " $level
    }]]
}

proc strandpi::pincap::Integral {name from to} {
    return ".meas tran $name integ i(vpin) from=[format %.10gp $from] to=[format %.10gp $to]"
}

proc strandpi::pincap::Render {cell pin state corner header netlist ramp instance measures stop step} {
    return [strandpi::deck::Template pincap.sp [list @CELL@ $cell @PIN@ $pin @STATE@ $state @CORNER@ $corner \
        @HEADER@ $header @STDCELL@ [strandpi::kit::stdcell_spice] @NETLIST@ $netlist \
        @DELMIN@ [format %gp [expr {$step * 1e-11}]] @RAMP@ $ramp \
        @INSTANCE@ $instance @MEAS@ [join $measures \n] \
        @TSTEP@ 1p @TSTOP@ [format %.10gp $stop] @TMAX@ [format %.10gp $step]]]
}
