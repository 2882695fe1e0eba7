# ---------------------------------------------------------------------------
# padcheck.tcl  Own ngspice and OpenSTA checks of sg13g2_IOPadInOut16mA
# ---------------------------------------------------------------------------

namespace eval strandpi::padcheck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pad  sg13g2_IOPadInOut16mA

    # bounds: table error over max(5 %, 2 ps), capacitance factor, chain %
    variable table_pct      5.0
    variable table_floor_ns 0.002
    variable cap_factor     1.35
    variable cap_pct        1.0
    variable chain_pct      10.0

    # stimulus timing, ps; settling grows with the load
    variable start_ps         300
    variable pull_lead_ps     200
    variable settle_ps        4000
    variable settle_ps_per_pf 1000
    variable charge_ramp_ps   300
    variable tstep_ps         1

    # maximum steps, ps: pad outputs, p2c outputs, charge
    variable pad_step_ps    10
    variable p2c_step_ps    2.5
    variable charge_step_ps 1

    # An output must sit within 0.2% of its supply of its rail before and
    # after each edge. The driver holds the pad against the disable pull,
    # which is on from the start here, so the pad may sag from its rail by a
    # quarter of the disable move, no more.
    variable settled_share 0.002
    variable sag_of_move   0.25

    # chain point: c2p 10/90 slew, total pad net and p2c load
    variable chain {slew_ns 0.25 pad_pf 2.5 p2c_pf 0.05}

    # Liberty tables and the run and measure that each is checked against.
    # The disable group holds the enable transitions of the same point (see
    # strandpi::padlib::CellText), so those come from the enable runs.
    #   item                pin  related type                 table            run       side  measure
    variable tables {
        three_state_disable pad  c2p_en  three_state_disable  cell_rise        disable   low   disable_cell_rise
        three_state_disable pad  c2p_en  three_state_disable  cell_fall        disable   high  disable_cell_fall
        three_state_disable pad  c2p_en  three_state_disable  rise_transition  enable    high  enable_rise_transition
        three_state_disable pad  c2p_en  three_state_disable  fall_transition  enable    low   enable_fall_transition
        pad-p2c@!c2p_en     p2c  pad     combinational        cell_rise        receiver  -     cell_rise
        pad-p2c@!c2p_en     p2c  pad     combinational        rise_transition  receiver  -     rise_transition
        pad-p2c@!c2p_en     p2c  pad     combinational        cell_fall        receiver  -     cell_fall
        pad-p2c@!c2p_en     p2c  pad     combinational        fall_transition  receiver  -     fall_transition
        c2p_en-pad~pos      pad  c2p_en  three_state_enable   cell_rise        enable    high  enable_cell_rise
        c2p_en-pad~pos      pad  c2p_en  three_state_enable   rise_transition  enable    high  enable_rise_transition
        c2p_en-pad~pos      pad  c2p_en  three_state_enable   cell_fall        enable    low   enable_cell_fall
        c2p_en-pad~pos      pad  c2p_en  three_state_enable   fall_transition  enable    low   enable_fall_transition
    }
}

# ---------------------------------------------------------------------------
# Comparisons
# ---------------------------------------------------------------------------

proc strandpi::padcheck::Value {who value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$who is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Table error over its allowance, max(5% of ngspice, 2 ps); 1 is the bound
proc strandpi::padcheck::excess {table ngspice} {
    variable table_pct
    variable table_floor_ns
    set table [Value "table value" $table]
    set ngspice [Value "ngspice value" $ngspice]
    set allowance [expr {max($table_pct / 100.0 * abs($ngspice), $table_floor_ns)}]
    return [expr {abs($table - $ngspice) / $allowance}]
}

# Larger of written over measured and measured over written
proc strandpi::padcheck::cap_ratio {written ngspice} {
    set written [Value "written capacitance" $written]
    set ngspice [Value "ngspice capacitance" $ngspice]
    if {$written <= 0 || $ngspice <= 0} {
        error "capacitance must be positive: written $written pF, ngspice $ngspice pF"
    }
    return [expr {max($written / $ngspice, $ngspice / $written)}]
}

# Written capacitance off the measured one of the same edge, in %. Sign-off's
# factor of 1.35 lets rise and fall change places (26.7 and 27.5 fF on
# c2p_en), so each edge is also held to its own charge.
proc strandpi::padcheck::cap_pct {written ngspice} {
    cap_ratio $written $ngspice
    return [expr {100.0 * abs($written - $ngspice) / $ngspice}]
}

# OpenSTA error in % of the ngspice delay, signed
proc strandpi::padcheck::chain_error {sta ngspice} {
    set sta [Value "OpenSTA arrival" $sta]
    set ngspice [Value "ngspice delay" $ngspice]
    if {$ngspice == 0} {
        error "ngspice delay is zero, so no percent can be formed"
    }
    return [expr {100.0 * ($sta - $ngspice) / abs($ngspice)}]
}

# Largest of a dict NAME -> VALUE, as {name value}; the first wins a tie
proc strandpi::padcheck::worst {values} {
    if {![dict size $values]} {
        error "no values to pick the worst from"
    }
    set found {}
    dict for {name value} $values {
        set value [Value "value of $name" $value]
        if {![llength $found] || $value > [lindex $found 1]} {
            set found [list $name $value]
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

proc strandpi::padcheck::Segment {axis value who} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1} {
        error "$who: an axis needs two points, not '$axis'"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$who: $value lies outside the index [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 0} {$index < $last - 1} {incr index} {
        if {$value < [lindex $axis $index+1]} break
    }
    return $index
}

# Bilinear lookup inside the index, as OpenSTA interpolates between points
proc strandpi::padcheck::lookup {slews loads rows slew load} {
    set i [Segment $slews $slew slew]
    set j [Segment $loads $load load]
    set u [expr {($slew - [lindex $slews $i]) / double([lindex $slews $i+1] - [lindex $slews $i])}]
    set v [expr {($load - [lindex $loads $j]) / double([lindex $loads $j+1] - [lindex $loads $j])}]
    set low [expr {(1 - $v) * [lindex $rows $i $j] + $v * [lindex $rows $i $j+1]}]
    set high [expr {(1 - $v) * [lindex $rows $i+1 $j] + $v * [lindex $rows $i+1 $j+1]}]
    return [expr {(1 - $u) * $low + $u * $high}]
}

# A point of 4 digits inside the interval
proc strandpi::padcheck::Between {low high} {
    set middle [expr {double([format %.4g [expr {($low + $high) / 2.0}]])}]
    if {!($middle > $low && $middle < $high)} {
        error "no 4-digit point between $low and $high"
    }
    return $middle
}

# An inner grid point and the midpoint of the interval below it on both axes
proc strandpi::padcheck::points {slews loads} {
    foreach axis [list $slews $loads] name {slew load} {
        if {[llength $axis] < 3} {
            error "the $name index needs three points for an inner grid point: '$axis'"
        }
    }
    set i [expr {[llength $slews] / 2}]
    set j [expr {[llength $loads] / 2}]
    return [list \
        grid    [list [lindex $slews $i] [lindex $loads $j]] \
        between [list [Between [lindex $slews $i-1] [lindex $slews $i]] \
                      [Between [lindex $loads $j-1] [lindex $loads $j]]]]
}

# Table of the pad cell in ns over ns and pF, as {slews loads rows}
proc strandpi::padcheck::table {file pin related type name} {
    variable pad
    lassign [strandpi::liberty::arc_table $file $pad $pin $related $type $name] slews loads rows
    set time [strandpi::liberty::time_ns $file]
    set capacitance [expr {[strandpi::liberty::unit_ff $file [strandpi::liberty::text $file]] / 1000.0}]
    return [list [lmap slew $slews {expr {$slew * $time}}] [lmap load $loads {expr {$load * $capacitance}}] \
        [lmap row $rows {lmap value $row {expr {$value * $time}}}]]
}

# A pin attribute of the pad cell in pF
proc strandpi::padcheck::pin_pf {file pin name} {
    variable pad
    set value [strandpi::padlib::PinAttribute $file $pad $pin $name]
    set value [Value "$file: $pad/$pin $name" $value]
    return [expr {$value * [strandpi::liberty::unit_ff $file [strandpi::liberty::text $file]] / 1000.0}]
}

# Delay and slew levels of the Liberty as shares of the supply; a library
# whose rise and fall levels differ, or that derates its slews, is refused
proc strandpi::padcheck::thresholds {file} {
    set shares {}
    foreach {key names} {
        delay {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall}
        low   {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall}
        high  {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall}
    } {
        set values [lsort -unique -real [lmap name $names {
            Value "$file: $name" [strandpi::liberty::library_attribute $file $name]
        }]]
        if {[llength $values] != 1} {
            error "$file: [join $names {, }] differ ([join $values {, }])"
        }
        dict set shares $key [expr {[lindex $values 0] / 100.0}]
    }
    set derate [strandpi::liberty::library_attribute $file slew_derate_from_library]
    if {$derate ne "" && [Value "$file: slew_derate_from_library" $derate] != 1} {
        error "$file: slew_derate_from_library is $derate, not 1"
    }
    return $shares
}

# ---------------------------------------------------------------------------
# Context
# ---------------------------------------------------------------------------

# Liberty, header, netlist and levels of one corner. Sign-off names its own
# header and netlist, else the project's are used and written where missing.
proc strandpi::padcheck::context {corner args} {
    variable pad
    set options [strandpi::deck::Options [dict create -liberty "" -header "" -netlist ""] $args]
    set supplies [strandpi::kit::corner $corner]

    set liberty [dict get $options -liberty]
    if {$liberty eq ""} {
        set liberty [strandpi::kit::own_io_lib $corner]
    }
    if {![file readable $liberty]} {
        error "$liberty: Liberty not readable; tclsh bin/strandpi liberty writes it"
    }

    lassign [strandpi::refnet::includes $pad $corner [dict get $options -header] [dict get $options -netlist]] \
        header netlist

    return [dict create corner $corner liberty [file normalize $liberty] \
        header [file normalize $header] netlist [file normalize $netlist] \
        ports [strandpi::padlib::ports $netlist $pad] \
        vdd [dict get $supplies vdd] iovdd [dict get $supplies iovdd] \
        levels [thresholds $liberty] pin_pf [pin_pf $liberty pad capacitance]]
}

# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

proc strandpi::padcheck::Ps {value} {
    return [format %.10gp $value]
}

# 0.37 of a step past the step grid, where ngspice 45 does not stop with
# "Timestep too small" (see strandpi::charlib::deck)
proc strandpi::padcheck::off_grid {time step} {
    return [expr {(floor($time / $step) + 0.37) * $step}]
}

# The largest step up to NOMINAL that divides the ramp, so both ends of
# a ramp started off the grid stay off it
proc strandpi::padcheck::step_for {ramp nominal} {
    return [expr {$ramp / ceil($ramp / $nominal - 1e-9)}]
}

# Full ramp in ps of a Liberty slew between the low and high levels
proc strandpi::padcheck::Ramp {ctx slew_ns} {
    set slew [strandpi::charlib::Positive "slew" $slew_ns]
    set levels [dict get $ctx levels]
    return [expr {1000.0 * $slew / ([dict get $levels high] - [dict get $levels low])}]
}

proc strandpi::padcheck::Source {node points} {
    set words {}
    foreach {time level} $points {
        lappend words [expr {$time == 0 ? 0 : [Ps $time]}] [Plain $level]
    }
    return "v$node $node 0 pwl([join $words])"
}

proc strandpi::padcheck::Held {node level} {
    return "v$node $node 0 [Plain $level]"
}

# A number as it is, a parameter in braces
proc strandpi::padcheck::Plain {level} {
    return [expr {[string is double -strict $level] ? $level : "{$level}"}]
}

# The pad with every port on its own node and iovss, vss on ground
proc strandpi::padcheck::Instance {ctx} {
    variable pad
    set nodes [lmap port [dict get $ctx ports] {
        expr {$port in {vss iovss} ? 0 : $port}
    }]
    return "xpad [join $nodes] $pad"
}

proc strandpi::padcheck::Load {node pf} {
    return "c$node $node 0 [format %.12g $pf]p"
}

# Load beside the pad pin: the index less the pin's own capacitance, which
# OpenSTA adds to the load of its own driver
proc strandpi::padcheck::external {ctx index_pf} {
    set pin [dict get $ctx pin_pf]
    if {$index_pf < $pin} {
        error "pad load index $index_pf pF is below the pin's own $pin pF"
    }
    return [expr {$index_pf - $pin}]
}

proc strandpi::padcheck::Level {share supply} {
    return [format {{%.6g*%s}} $share $supply]
}

proc strandpi::padcheck::Delay {name from fromLevel fromEdge to toLevel toEdge after} {
    return [format {.meas tran %s trig v(%s) val=%s td=%s %s=1 targ v(%s) val=%s td=%s %s=1} \
        $name $from $fromLevel [Ps $after] $fromEdge $to $toLevel [Ps $after] $toEdge]
}

proc strandpi::padcheck::Slew {name node ctx supply edge after} {
    set levels [dict get $ctx levels]
    set low [Level [dict get $levels low] $supply]
    set high [Level [dict get $levels high] $supply]
    if {$edge eq "rise"} {
        return [Delay $name $node $low rise $node $high rise $after]
    }
    return [Delay $name $node $high fall $node $low fall $after]
}

proc strandpi::padcheck::Find {name node at} {
    return ".meas tran $name find v($node) at=[Ps $at]"
}

proc strandpi::padcheck::Render {ctx check point sources circuit measures stop step} {
    variable pad
    variable tstep_ps
    return [strandpi::deck::Template padcheck.sp [list \
        @CHECK@ $check @CELL@ $pad @CORNER@ [dict get $ctx corner] @POINT@ $point \
        @HEADER@ [dict get $ctx header] @NETLIST@ [dict get $ctx netlist] \
        @SOURCES@ [join $sources \n] @CIRCUIT@ [join $circuit \n] @MEAS@ [join $measures \n] \
        @TSTEP@ [Ps [expr {min($tstep_ps, $step)}]] @TSTOP@ [Ps [off_grid $stop $step]] @TMAX@ [Ps $step]]]
}

proc strandpi::padcheck::Pull {} {
    return [format %.12g [expr {1.0 / $strandpi::padlib::pull_siemens}]]
}

# c2p level and pull rail of a three-state side
proc strandpi::padcheck::Side {side} {
    switch -- $side {
        high    { return {c2p vdd rail 0 edge rise} }
        low     { return {c2p 0 rail iovdd edge fall} }
        default { error "side is high or low, not '$side'" }
    }
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Enable edge of c2p_en. The pull holds the pad at its rail while the
# driver is off and is switched open one lead before the edge, so the
# driver sees the load alone.
proc strandpi::padcheck::enable_deck {ctx side slew_ns load_pf} {
    variable start_ps
    variable pull_lead_ps
    variable settle_ps
    variable settle_ps_per_pf
    variable pad_step_ps
    variable pad
    set sideInfo [Side $side]
    set ramp [Ramp $ctx $slew_ns]
    set step [step_for $ramp $pad_step_ps]
    set open [off_grid $start_ps $step]
    set edge [off_grid [expr {$open + $pull_lead_ps}] $step]
    set settled [expr {$edge + $ramp + $settle_ps + $settle_ps_per_pf * $load_pf}]

    set sources [list [Source c2p_en [list 0 0 $edge 0 [expr {$edge + $ramp}] vdd]] \
        [Held c2p [dict get $sideInfo c2p]] \
        [Source pullon [list 0 1 $open 1 [expr {$open + $step}] 0]]]
    set circuit [list [Instance $ctx] [Load pad [external $ctx $load_pf]] \
        [Load p2c [dict get [strandpi::padlib::Arc $pad c2p_en_pad] loads p2c]] \
        "rpull pad pulled [Pull]" \
        "spull pulled [dict get $sideInfo rail] pullon 0 pullswitch" \
        ".model pullswitch sw vt=0.5 vh=0.2 ron=1m roff=1e15"]

    set levels [dict get $ctx levels]
    set direction [dict get $sideInfo edge]
    set measures [list \
        [Delay enable_cell_$direction c2p_en [Level [dict get $levels delay] vdd] rise \
            pad [Level [dict get $levels delay] iovdd] $direction $open] \
        [Slew enable_${direction}_transition pad $ctx iovdd $direction $open] \
        [Find pad_before pad $edge] [Find pad_after pad $settled]]
    return [Render $ctx "enable, c2p $side" "slew $slew_ns ns, load $load_pf pF" \
        $sources $circuit $measures [expr {$settled + $step}] $step]
}

# Disable edge of c2p_en, with the pull to the other rail on throughout.
# The run goes on until the pull has taken the pad past half its swing,
# which shows the driver let go for good.
proc strandpi::padcheck::disable_deck {ctx side slew_ns load_pf} {
    variable start_ps
    variable settle_ps
    variable pad_step_ps
    variable pad
    set sideInfo [Side $side]
    set ramp [Ramp $ctx $slew_ns]
    set step [step_for $ramp $pad_step_ps]
    set edge [off_grid $start_ps $step]
    set stop [expr {$edge + $ramp + $settle_ps + $load_pf / $strandpi::padlib::pull_siemens}]

    set sources [list [Source c2p_en [list 0 vdd $edge vdd [expr {$edge + $ramp}] 0]] \
        [Held c2p [dict get $sideInfo c2p]]]
    set circuit [list [Instance $ctx] [Load pad [external $ctx $load_pf]] \
        [Load p2c [dict get [strandpi::padlib::Arc $pad c2p_en_pad] loads p2c]] \
        "rpull pad [dict get $sideInfo rail] [Pull]"]

    set levels [dict get $ctx levels]
    set move $strandpi::padlib::disable_level
    if {$side eq "high"} {
        set name disable_cell_fall
        set target [Level [expr {1.0 - $move}] iovdd]
        set direction fall
    } else {
        set name disable_cell_rise
        set target [Level $move iovdd]
        set direction rise
    }
    set measures [list \
        [Delay $name c2p_en [Level [dict get $levels delay] vdd] fall pad $target $direction $edge] \
        [format {.meas tran pad_released when v(pad)=%s td=%s %s=1} [Level 0.5 iovdd] [Ps $edge] $direction] \
        [Find pad_before pad $edge]]
    return [Render $ctx "disable, c2p $side" "slew $slew_ns ns, load $load_pf pF" \
        $sources $circuit $measures $stop $step]
}

# Step, falling edge, rising edge and settled time of a run at 2.5 ps whose
# input falls first, then rises
proc strandpi::padcheck::FallThenRise {ramp load_pf} {
    variable start_ps
    variable settle_ps
    variable settle_ps_per_pf
    variable p2c_step_ps
    set step [step_for $ramp $p2c_step_ps]
    set settle [expr {$settle_ps + $settle_ps_per_pf * $load_pf}]
    set fall [off_grid $start_ps $step]
    set rise [off_grid [expr {$fall + $ramp + $settle}] $step]
    return [list $step $fall $rise [expr {$rise + $ramp + $settle}]]
}

# Receiver path with the driver off: the pad falls first, then rises
proc strandpi::padcheck::receiver_deck {ctx slew_ns load_pf} {
    variable pad
    set ramp [Ramp $ctx $slew_ns]
    lassign [FallThenRise $ramp $load_pf] step fall rise settled

    set sources [list [Source pad [list 0 iovdd $fall iovdd [expr {$fall + $ramp}] 0 \
        $rise 0 [expr {$rise + $ramp}] iovdd]]]
    dict for {pin level} [dict get [strandpi::padlib::Arc $pad pad_p2c] held] {
        lappend sources [Held $pin $level]
    }
    set circuit [list [Instance $ctx] [Load p2c $load_pf]]

    set levels [dict get $ctx levels]
    set padLevel [Level [dict get $levels delay] iovdd]
    set p2cLevel [Level [dict get $levels delay] vdd]
    set measures [list \
        [Delay cell_fall pad $padLevel fall p2c $p2cLevel fall $fall] \
        [Slew fall_transition p2c $ctx vdd fall $fall] \
        [Delay cell_rise pad $padLevel rise p2c $p2cLevel rise $rise] \
        [Slew rise_transition p2c $ctx vdd rise $rise] \
        [Find p2c_before_fall p2c $fall] [Find p2c_before_rise p2c $rise] [Find p2c_after p2c $settled]]
    return [Render $ctx "pad to p2c, driver off" "slew $slew_ns ns, load $load_pf pF" \
        $sources $circuit $measures [expr {$settled + $step}] $step]
}

# Charge drawn by c2p_en over a rising and a falling ramp, with the other
# pins as the pin capacitance runs hold them
proc strandpi::padcheck::charge_deck {ctx} {
    variable pad
    variable start_ps
    variable settle_ps
    variable charge_ramp_ps
    variable charge_step_ps
    lassign [strandpi::pincap::pad_row $pad c2p_en off] swing others
    set ramp $charge_ramp_ps
    set step [step_for $ramp $charge_step_ps]
    set rise [off_grid $start_ps $step]
    set fall [off_grid [expr {$rise + $ramp + $settle_ps}] $step]
    set settled [expr {$fall + $ramp + $settle_ps}]
    set before [expr {$start_ps / 3.0}]

    set sources [list [Source c2p_en [list 0 0 $rise 0 [expr {$rise + $ramp}] $swing \
        $fall $swing [expr {$fall + $ramp}] 0]]]
    set circuit [list [Instance $ctx]]
    dict for {pin state} $others {
        switch -- $state {
            low     { lappend sources [Held $pin 0] }
            high    { lappend sources [Held $pin vdd] }
            default { lappend circuit [Load $pin $state] }
        }
    }
    set measures [list \
        [format {.meas tran q_rise integ i(vc2p_en) from=%s to=%s} [Ps [expr {$rise - $before}]] \
            [Ps [expr {$fall - $before}]]] \
        [format {.meas tran q_fall integ i(vc2p_en) from=%s to=%s} [Ps [expr {$fall - $before}]] \
            [Ps $settled]]]
    return [Render $ctx "c2p_en charge" "ramp $ramp ps" $sources $circuit $measures \
        [expr {$settled + $step}] $step]
}

# Driver and receiver in one run, c2p_en high: c2p falls first, then rises
proc strandpi::padcheck::chain_deck {ctx slew_ns pad_pf p2c_pf} {
    variable pad
    set ramp [Ramp $ctx $slew_ns]
    lassign [FallThenRise $ramp $pad_pf] step fall rise settled

    set sources [list [Source c2p [list 0 vdd $fall vdd [expr {$fall + $ramp}] 0 \
        $rise 0 [expr {$rise + $ramp}] vdd]]]
    dict for {pin level} [dict get [strandpi::padlib::Arc $pad c2p_pad] held] {
        lappend sources [Held $pin $level]
    }
    set circuit [list [Instance $ctx] [Load pad [external $ctx $pad_pf]] [Load p2c $p2c_pf]]

    set half [Level [dict get $ctx levels delay] vdd]
    set measures [list \
        [Delay chain_fall c2p $half fall p2c $half fall $fall] \
        [Delay chain_rise c2p $half rise p2c $half rise $rise]]
    foreach {name at} [list before_fall $fall before_rise $rise after $settled] {
        lappend measures [Find p2c_$name p2c $at] [Find pad_$name pad $at]
    }
    return [Render $ctx "c2p to pad to p2c, driver on" \
        "slew $slew_ns ns, pad net $pad_pf pF, p2c $p2c_pf pF" $sources $circuit $measures \
        [expr {$settled + $step}] $step]
}

# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

proc strandpi::padcheck::Rail {who measures name level supply share} {
    set value [strandpi::charlib::Measured $who $measures $name]
    if {abs($value - $level) > $share * $supply} {
        error "$who: $name is $value V, not within [format %g [expr {100.0 * $share}]]% of $supply V of $level V"
    }
}

proc strandpi::padcheck::Times {who measures names} {
    set values {}
    foreach name $names {
        dict set values $name [expr {1e9 * [strandpi::charlib::Measured $who $measures $name]}]
    }
    return $values
}

# Delays and slews of one run in ns, once its levels show it sound; a
# missing measure or an output off its rail fails the run
proc strandpi::padcheck::checked {ctx run side who measures} {
    variable settled_share
    variable sag_of_move
    set vdd [dict get $ctx vdd]
    set iovdd [dict get $ctx iovdd]
    switch -- $run {
        enable {
            set sideInfo [Side $side]
            set direction [dict get $sideInfo edge]
            set pulled [expr {$side eq "high" ? 0.0 : $iovdd}]
            set driven [expr {$side eq "high" ? $iovdd : 0.0}]
            set values [Times $who $measures [list enable_cell_$direction enable_${direction}_transition]]
            Rail $who $measures pad_before $pulled $iovdd $settled_share
            Rail $who $measures pad_after $driven $iovdd $settled_share
        }
        disable {
            set name [expr {$side eq "high" ? "disable_cell_fall" : "disable_cell_rise"}]
            set driven [expr {$side eq "high" ? $iovdd : 0.0}]
            set values [Times $who $measures [list $name]]
            Times $who $measures pad_released
            Rail $who $measures pad_before $driven $iovdd [expr {$sag_of_move * $strandpi::padlib::disable_level}]
        }
        receiver {
            set values [Times $who $measures {cell_rise rise_transition cell_fall fall_transition}]
            Rail $who $measures p2c_before_fall $vdd $vdd $settled_share
            Rail $who $measures p2c_before_rise 0.0 $vdd $settled_share
            Rail $who $measures p2c_after $vdd $vdd $settled_share
        }
        chain {
            set values [Times $who $measures {chain_rise chain_fall}]
            foreach {name share} {before_fall 1.0 before_rise 0.0 after 1.0} {
                Rail $who $measures p2c_$name [expr {$share * $vdd}] $vdd $settled_share
                Rail $who $measures pad_$name [expr {$share * $iovdd}] $iovdd $settled_share
            }
        }
        charge {
            set values {}
            foreach {name sign} {q_rise -1.0 q_fall 1.0} edge {rise fall} {
                set charge [expr {$sign * [strandpi::charlib::Measured $who $measures $name]}]
                if {!($charge > 0)} {
                    error "$who: $name draws no charge into c2p_en ($charge C)"
                }
                dict set values $edge [expr {$charge / $vdd * 1e12}]
            }
        }
        default {
            error "no run kind $run"
        }
    }
    foreach name [dict keys $values] {
        if {[string match *transition $name] && !([dict get $values $name] > 0)} {
            error "$who: $name is not positive: [dict get $values $name] ns"
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# OpenSTA chain
# ---------------------------------------------------------------------------

proc strandpi::padcheck::chain_verilog {} {
    variable pad
    return [join [list \
        "module padchain (c2p, c2p_en, pad, p2c);" \
        "  input c2p;" \
        "  input c2p_en;" \
        "  inout pad;" \
        "  output p2c;" \
        "  $pad io (.c2p(c2p), .c2p_en(c2p_en), .pad(pad), .p2c(p2c));" \
        "endmodule" ""] \n]
}

# OpenSTA gives an input port its slew at the thresholds of the first
# library read and converts it at each library pin, so the port takes the
# chain's 10/90 slew in those thresholds. OpenSTA times no path from a
# bidirectional pin back into its own instance unless told to, and would
# then give p2c only the pad port's own arrival.
proc strandpi::padcheck::chain_script {libraries verilog port_slew pad_external p2c_pf} {
    set lines [lmap file $libraries {list read_liberty $file}]
    lappend lines \
        [list read_verilog $verilog] \
        "link_design padchain" \
        "set_cmd_units -time ns -capacitance pF" \
        "sta::set_bidirect_inst_paths_enabled 1" \
        [format "set_load -pin_load %.9g \[get_ports pad\]" $pad_external] \
        [format "set_load -pin_load %.9g \[get_ports p2c\]" $p2c_pf] \
        [format "set_input_transition %.9g \[get_ports c2p\]" $port_slew]
    foreach edge {rise fall} {
        lappend lines "puts \"chain $edge\"" \
            "report_checks -unconstrained -path_delay max -${edge}_from \[get_ports c2p\] -to \[get_ports p2c\]\
                -fields {slew capacitance input_pin} -digits 6"
    }
    return [join $lines \n]\n
}

# Arrival at p2c and slew at the pad cell's c2p of each edge, in ns, from
# the report of chain_script
proc strandpi::padcheck::chain_parse {text source} {
    set problem [strandpi::sta::first_problem $text $source]
    if {$problem ne ""} {
        error $problem
    }
    set marks {^ rise v fall}
    set results {}
    set edge ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^chain (rise|fall)$} $line -> edge]} {
            dict set results $edge [dict create pins {}]
            continue
        }
        if {$edge eq ""} continue
        if {[regexp {(\S+)\s+(\S+)\s+(\S+)\s+([v^])\s+(\S+)(?:\s+\(.*\))?\s*$} $line -> slew delay time mark pin]} {
            dict set results $edge pins $pin [dict create slew $slew time $time edge [dict get $marks $mark]]
        } elseif {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> time]} {
            dict set results $edge arrival $time
        } elseif {[regexp {^(Startpoint|Endpoint):\s+(\S+)} $line -> which name]} {
            dict set results $edge [string tolower $which] $name
        }
    }
    set answer {}
    foreach edge {rise fall} {
        if {![dict exists $results $edge arrival]} {
            error "$source: no $edge path from c2p to p2c"
        }
        set path [dict get $results $edge]
        if {[dict get $path startpoint] ne "c2p" || [dict get $path endpoint] ne "p2c"} {
            error "$source: the $edge path runs from [dict get $path startpoint] to [dict get $path endpoint]"
        }
        foreach pin {io/c2p io/pad io/p2c p2c} {
            if {![dict exists $path pins $pin]} {
                error "$source: the $edge path does not pass $pin"
            }
            if {[dict get $path pins $pin edge] ne $edge} {
                error "$source: the $edge path reaches $pin on a [dict get $path pins $pin edge] edge"
            }
        }
        dict set answer $edge [dict create \
            arrival [Value "$source: $edge arrival" [dict get $path arrival]] \
            c2p_slew [Value "$source: $edge slew at io/c2p" [dict get $path pins io/c2p slew]]]
    }
    return $answer
}

proc strandpi::padcheck::chain_sta {ctx folder slew_ns pad_pf p2c_pf} {
    set corner [dict get $ctx corner]
    set libraries [strandpi::sta::liberty_files $corner]
    set first [thresholds [lindex $libraries 0]]
    set levels [dict get $ctx levels]
    set portSlew [expr {$slew_ns * ([dict get $first high] - [dict get $first low]) \
        / ([dict get $levels high] - [dict get $levels low])}]
    set libraries [lmap file $libraries {
        expr {$file eq [strandpi::kit::own_io_lib $corner] ? [dict get $ctx liberty] : $file}
    }]

    file mkdir $folder
    set verilog [file join $folder padchain.v]
    set script [file join $folder padchain.tcl]
    set log [file join $folder sta.log]
    strandpi::sta::write_file $verilog [chain_verilog]
    strandpi::sta::write_file $script [chain_script $libraries $verilog $portSlew [external $ctx $pad_pf] $p2c_pf]
    file delete $log
    if {[catch {exec sta -no_init -exit $script >$log 2>@1} message]} {
        error "$log: sta failed: $message"
    }
    set result [chain_parse [strandpi::charlib::Slurp $log] $log]

    # the pad cell must see the chain's own slew on c2p
    dict for {edge values} $result {
        if {abs([dict get $values c2p_slew] - $slew_ns) > 1e-4 * $slew_ns} {
            error "$log: OpenSTA gives io/c2p a $edge slew of [dict get $values c2p_slew] ns, not $slew_ns ns"
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

proc strandpi::padcheck::JobName {run side slew load} {
    set name $run
    if {$side ne "-"} {
        append name ", c2p $side"
    }
    return "$name at slew $slew ns, load $load pF"
}

proc strandpi::padcheck::Deck {ctx run side slew load} {
    switch -- $run {
        enable   { return [enable_deck $ctx $side $slew $load] }
        disable  { return [disable_deck $ctx $side $slew $load] }
        receiver { return [receiver_deck $ctx $slew $load] }
    }
    error "no run kind $run"
}

# Every comparison at CORNER as a dict of rows and figures
proc strandpi::padcheck::check {corner args} {
    variable tables
    variable chain
    variable root
    set ctx [context $corner {*}$args]
    set liberty [dict get $ctx liberty]

    # tables, points and the runs they need
    set rows {}
    set jobs {}
    set seen {}
    foreach {item pin related type name run side measure} $tables {
        lassign [table $liberty $pin $related $type $name] slews loads values
        foreach {where point} [points $slews $loads] {
            lassign $point slew load
            set job [JobName $run $side $slew $load]
            lappend rows [dict create item $item table $name where $where slew $slew load $load \
                value [lookup $slews $loads $values $slew $load] job $job run $run side $side measure $measure]
            if {![dict exists $seen $job]} {
                dict set seen $job 1
                lappend jobs [list $job [Deck $ctx $run $side $slew $load]]
            }
        }
    }
    lappend jobs [list "c2p_en charge" [charge_deck $ctx]]
    set chainJob "chain at slew [dict get $chain slew_ns] ns, pad net [dict get $chain pad_pf] pF,\
        p2c [dict get $chain p2c_pf] pF"
    lappend jobs [list $chainJob [chain_deck $ctx [dict get $chain slew_ns] [dict get $chain pad_pf] \
        [dict get $chain p2c_pf]]]
    set runs [strandpi::pool::run padcheck $jobs]

    # tables against ngspice
    set checked {}
    set tableRows {}
    foreach row $rows {
        set job [dict get $row job]
        if {![dict exists $checked $job]} {
            if {![dict exists $runs $job]} {
                error "padcheck $job: no run came back"
            }
            dict set checked $job [checked $ctx [dict get $row run] [dict get $row side] "padcheck $job" \
                [dict get $runs $job]]
        }
        set ngspice [dict get $checked $job [dict get $row measure]]
        dict set row ngspice $ngspice
        dict set row excess [excess [dict get $row value] $ngspice]
        lappend tableRows $row
    }

    # capacitance of c2p_en
    set charges [checked $ctx charge - "padcheck c2p_en charge" [dict get $runs "c2p_en charge"]]
    set measured [dict create \
        rise_capacitance [dict get $charges rise] fall_capacitance [dict get $charges fall] \
        capacitance [expr {([dict get $charges rise] + [dict get $charges fall]) / 2.0}]]
    set capRows {}
    dict for {name ngspice} $measured {
        set written [pin_pf $liberty c2p_en $name]
        lappend capRows [dict create name $name written $written ngspice $ngspice \
            ratio [cap_ratio $written $ngspice] pct [cap_pct $written $ngspice]]
    }

    # chain through the bidirectional pin
    set delays [checked $ctx chain - "padcheck $chainJob" [dict get $runs $chainJob]]
    set folder [file join $root build padcheck $corner]
    set timed [chain_sta $ctx $folder [dict get $chain slew_ns] [dict get $chain pad_pf] [dict get $chain p2c_pf]]
    set chainRows {}
    foreach edge {rise fall} {
        set sta [dict get $timed $edge arrival]
        set ngspice [dict get $delays chain_$edge]
        lappend chainRows [dict create edge $edge sta $sta ngspice $ngspice pct [chain_error $sta $ngspice]]
    }

    set excesses {}
    foreach row $tableRows {
        dict set excesses "[dict get $row item] [dict get $row table] [dict get $row where]" [dict get $row excess]
    }
    set ratios {}
    set capPercents {}
    foreach row $capRows {
        dict set ratios [dict get $row name] [dict get $row ratio]
        dict set capPercents [dict get $row name] [dict get $row pct]
    }
    set percents {}
    foreach row $chainRows {
        dict set percents [dict get $row edge] [expr {abs([dict get $row pct])}]
    }
    return [dict create corner $corner liberty $liberty chain $chain \
        tables $tableRows capacitance $capRows paths $chainRows \
        padcheck_excess [worst $excesses] padcheck_cap_ratio [worst $ratios] padcheck_cap_pct [worst $capPercents] \
        chain_path_pct [worst $percents]]
}

proc strandpi::padcheck::Verdict {pass} {
    return [expr {$pass ? "pass" : "MISS"}]
}

proc strandpi::padcheck::report {result} {
    variable pad
    variable cap_factor
    variable cap_pct
    variable chain_pct
    puts "padcheck $pad at [dict get $result corner]: [dict get $result liberty]"
    foreach row [dict get $result tables] {
        puts [format "%-20s %-16s %-7s  slew %-6g ns  load %-7g pF  table %9.5f ns  ngspice %9.5f ns  excess %.4f  %s" \
            [dict get $row item] [dict get $row table] [dict get $row where] [dict get $row slew] \
            [dict get $row load] [dict get $row value] [dict get $row ngspice] [dict get $row excess] \
            [Verdict [expr {[dict get $row excess] <= 1.0}]]]
    }
    foreach row [dict get $result capacitance] {
        puts [format "%-20s %-16s  written %9.6f pF  ngspice %9.6f pF  ratio %.4f  %.3f%%  %s" \
            "c2p_en capacitance" [dict get $row name] [dict get $row written] [dict get $row ngspice] \
            [dict get $row ratio] [dict get $row pct] \
            [Verdict [expr {[dict get $row ratio] <= $cap_factor && [dict get $row pct] <= $cap_pct}]]]
    }
    set chain [dict get $result chain]
    foreach row [dict get $result paths] {
        puts [format "%-20s %-4s  c2p slew %g ns, pad net %g pF, p2c %g pF  OpenSTA %9.5f ns  ngspice %9.5f ns  %+.3f%%  %s" \
            "c2p-pad-p2c chain" [dict get $row edge] [dict get $chain slew_ns] [dict get $chain pad_pf] \
            [dict get $chain p2c_pf] [dict get $row sta] [dict get $row ngspice] [dict get $row pct] \
            [Verdict [expr {abs([dict get $row pct]) <= $chain_pct}]]]
    }
    foreach {figure digits} {padcheck_excess 4 padcheck_cap_ratio 4 padcheck_cap_pct 3 chain_path_pct 3} {
        lassign [dict get $result $figure] name value
        puts [format "%s = %.${digits}f" $figure $value]
        puts "$figure worst: $name"
    }
}

proc strandpi::padcheck::run {corner args} {
    set result [check $corner {*}$args]
    report $result
    return $result
}
