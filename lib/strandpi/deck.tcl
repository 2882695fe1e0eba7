# ---------------------------------------------------------------------------
# deck.tcl  ngspice decks for stages, pi loads and pads
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval strandpi::deck {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable models ihp-sg13g2/libs.tech/ngspice/models
    variable stdcell ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

    # stimulus timing, ps
    # 10 ns after each ramp settles 5000 um of Metal3 (2.6 kohm, 0.46 pF) behind
    # sg13g2_buf_4 at a 2.5 ns input slew, as deck.test runs it.
    variable step_ps    5
    variable start_ps   100
    variable settle_ps  3000
    variable tstep_ps   1

    # subcircuit ports in kit order
    variable ports {
        sg13g2_buf_1          {X A VDD VSS}
        sg13g2_buf_4          {X A VDD VSS}
        sg13g2_buf_8          {X A VDD VSS}
        sg13g2_dfrbp_1        {Q Q_N CLK D RESET_B VDD VSS}
        sg13g2_IOPadIn        {vss vdd iovss iovdd p2c pad}
        sg13g2_IOPadOut4mA    {vss vdd iovss iovdd c2p pad}
        sg13g2_IOPadOut30mA   {vss vdd iovss iovdd c2p pad}
        sg13g2_IOPadInOut16mA {vss vdd iovss iovdd p2c c2p c2p_en pad}
    }

    # pad cells of the pad deck: the arc's pins, supplies, slew thresholds and load.
    # The IOPadIn p2c load of 0.02 pF stands for about ten flip-flop D pins.
    variable pads {
        sg13g2_IOPadOut4mA {
            input   c2p  input_supply  vdd    input_slew  {0.1 0.9}
            output  pad  output_supply iovdd  output_slew {0.1 0.9}
            load_pf 0.5
        }
        sg13g2_IOPadIn {
            input   pad  input_supply  iovdd  input_slew  {0.1 0.9}
            output  p2c  output_supply vdd    output_slew {0.2 0.8}
            load_pf 0.02
        }
    }

    # Pad outputs that a stage leaves open carry the side load of the pad
    # Liberty's arcs, pF.
    variable side_loads {p2c 0.02}

    # A pad whose pin is released while the net switches (a c2p_en sink)
    # is held by the pull of the pad Liberty's three-state arcs, to ground.
    # Left floating, its operating point does not converge.
    variable release_pull_siemens 2.5e-4

    # A pad driver's p2c edges are as short as 32 ps, so its stages step at
    # 2.5 ps, as the pad Liberty's p2c arcs do.
    variable pad_driver_step_ps 2.5

    # slew thresholds of the Liberty that reads a node
    variable stdcell_slew {0.2 0.8}
    variable io_slew      {0.1 0.9}
}

# ---------------------------------------------------------------------------
# Corners and header
# ---------------------------------------------------------------------------

proc strandpi::deck::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

proc strandpi::deck::corner {name} {
    return [strandpi::kit::corner $name]
}

# Model header in the form the sign-off tool writes for ihp-sg13g2
proc strandpi::deck::header {corner outfile} {
    variable models
    set values [corner $corner]
    set folder [file join [pdk_root] $models]
    set process [dict get $values process]
    set diode dio_[expr {$process in {ss ff} ? $process : "tt"}]

    set lines {}
    foreach {file section} [list \
            MOSlv mos_$process MOShv mos_$process RES res_[dict get $values res] \
            CAP cap_[dict get $values cap] HBT hbt_typ DIO $diode] {
        set path $folder/corner$file.lib
        if {![file readable $path]} {
            error "$path: cannot be read"
        }
        lappend lines ".lib $path $section"
    }
    if {![file readable $folder/sg13g2_bondpad.lib]} {
        error "$folder/sg13g2_bondpad.lib: cannot be read"
    }
    lappend lines ".include $folder/sg13g2_bondpad.lib" ".option seed=1" \
        ".temp [format %g [dict get $values temp]]" \
        ".param vdd=[format %g [dict get $values vdd]]" \
        ".param iovdd=[format %g [dict get $values iovdd]]"

    file mkdir [file dirname $outfile]
    set channel [open $outfile w]
    puts $channel [join $lines \n]
    close $channel
    return $outfile
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

proc strandpi::deck::Number {who value {least 0.0} {strict 0}} {
    if {![string is double -strict $value] || $value != $value} {
        error "$who is not a number: '$value'"
    }
    if {$strict ? $value <= $least : $value < $least} {
        error "$who must be [expr {$strict ? "above" : "at least"}] $least: $value"
    }
    return $value
}

proc strandpi::deck::Options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key (known: [dict keys $defaults])"
        }
        dict set defaults $key $value
    }
    return $defaults
}

proc strandpi::deck::check_tree {tree} {
    variable ports
    foreach key {net corner driver root order parent cap sinks pad} {
        if {![dict exists $tree $key]} {
            error "tree has no $key"
        }
    }
    if {[llength [dict get $tree pad]] % 2} {
        error "tree [dict get $tree net]: pad is not a dict: [dict get $tree pad]"
    }
    set net [dict get $tree net]
    corner [dict get $tree corner]

    set driver [dict get $tree driver]
    foreach key {instance cell input output kind} {
        if {![dict exists $driver $key]} {
            error "tree $net: driver has no $key"
        }
    }
    if {[dict get $driver kind] ni {cell pad}} {
        error "tree $net: driver kind [dict get $driver kind] is not cell or pad"
    }
    set cell [dict get $driver cell]
    if {![dict exists $ports $cell] || [catch {strandpi::kit::cell $cell} roles]
            || ![llength [dict get $roles driver]]} {
        error "tree $net: driver cell $cell is not a driver the deck knows"
    }
    if {[dict get $roles driver] ne [list [dict get $driver input] [dict get $driver output]]} {
        error "tree $net: $cell drives from [join [dict get $roles driver] { to }], not from\
            [dict get $driver input] to [dict get $driver output]"
    }
    if {[dict get $driver kind] eq "pad" && [dict get $tree pad cell] ne $cell} {
        error "tree $net: driver $cell is not the tree's pad [dict get $tree pad cell]"
    }
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $driver instance]]} {
        error "tree $net: driver instance '[dict get $driver instance]' is not SPICE-safe"
    }

    # nodes and wire
    set order [dict get $tree order]
    set root [dict get $tree root]
    if {$root ne "w0" || [lindex $order 0] ne $root} {
        error "tree $net: root must be w0 and first in order"
    }
    set seen {}
    foreach node $order {
        if {![regexp {^[a-z0-9_]+$} $node]} {
            error "tree $net: node name '$node' is not SPICE-safe"
        }
        if {$node in {0 a vdd iovdd} || [regexp {^(n|pad)_} $node]} {
            error "tree $net: node name '$node' is one the deck uses itself"
        }
        if {[dict exists $seen $node]} {
            error "tree $net: node $node appears twice in order"
        }
        if {![dict exists [dict get $tree cap] $node]} {
            error "tree $net: node $node has no cap"
        }
        Number "tree $net: cap of $node" [dict get $tree cap $node]
        if {$node eq $root} {
            if {[dict exists [dict get $tree parent] $node]} {
                error "tree $net: root $node has a parent"
            }
        } else {
            if {![dict exists [dict get $tree parent] $node]} {
                error "tree $net: node $node has no parent"
            }
            set link [dict get $tree parent $node]
            if {[llength $link] != 2} {
                error "tree $net: parent of $node is not {node resistance}: $link"
            }
            lassign $link up ohm
            if {![dict exists $seen $up]} {
                error "tree $net: parent $up of $node does not come before it in order"
            }
            Number "tree $net: resistance to $node" $ohm 0.0 1
        }
        dict set seen $node 1
    }
    foreach key {parent cap} {
        foreach node [dict keys [dict get $tree $key]] {
            if {![dict exists $seen $node]} {
                error "tree $net: $key names node $node, which is not in order"
            }
        }
    }

    # sinks
    set padCell ""
    set names {}
    set instances [dict create [string tolower [dict get $driver instance]] 1]
    set used {}
    foreach sink [dict get $tree sinks] {
        foreach key {name instance cell pin node kind} {
            if {![dict exists $sink $key]} {
                error "tree $net: a sink has no $key"
            }
        }
        set name [dict get $sink name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "tree $net: sink name '$name' is not safe for .meas"
        }
        if {[dict exists $names [string tolower $name]]} {
            error "tree $net: two sinks are named $name (ngspice folds case)"
        }
        dict set names [string tolower $name] 1
        set instance [dict get $sink instance]
        if {![regexp {^[A-Za-z0-9_]+$} $instance] || [dict exists $instances [string tolower $instance]]} {
            error "tree $net: sink instance '$instance' is unsafe or used twice"
        }
        dict set instances [string tolower $instance] 1
        set node [dict get $sink node]
        if {![dict exists $seen $node] || $node eq $root} {
            error "tree $net: sink $name sits on [expr {$node eq $root ? "the root" : "unknown node $node"}]"
        }
        if {[dict exists $used $node]} {
            error "tree $net: sinks [dict get $used $node] and $name share node $node"
        }
        dict set used $node $name
        set cell [dict get $sink cell]
        if {![dict exists $ports $cell] || [catch {strandpi::kit::cell $cell} roles]
                || [dict get $sink pin] ni [dict get $roles sinks]} {
            error "tree $net: sink $name ($cell/[dict get $sink pin]) is not a sink pin the deck knows"
        }
        switch -- [dict get $sink kind] {
            cell {
                if {[string match sg13g2_IOPad* $cell]} {
                    error "tree $net: sink $name is a pad cell of kind cell"
                }
            }
            pad {
                if {![string match sg13g2_IOPad* $cell]} {
                    error "tree $net: sink $name ($cell) is no pad cell"
                }
                if {$padCell ne "" && $padCell ne $cell} {
                    error "tree $net: sinks on two pad cells, $padCell and $cell, need two netlists"
                }
                set padCell $cell
                foreach key {cell load_pf} {
                    if {![dict exists $tree pad $key]} {
                        error "tree $net: pad has no $key"
                    }
                }
                if {[dict get $tree pad cell] ne $cell} {
                    error "tree $net: sink $name is a $cell but the tree's pad is [dict get $tree pad cell]"
                }
                Number "tree $net: pad load_pf" [dict get $tree pad load_pf]
            }
            default {
                error "tree $net: sink $name has kind [dict get $sink kind], not cell or pad"
            }
        }
    }
    return $net
}

# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------

proc strandpi::deck::ps {value} {
    return [format %.10gp $value]
}

proc strandpi::deck::Template {name values} {
    variable root
    set file [file join $root decks $name]
    if {[catch {open $file r} channel]} {
        error "$file: cannot be read"
    }
    set text [read $channel]
    close $channel
    foreach {key value} $values {
        if {[string first $key $text] < 0} {
            error "$file: no placeholder $key"
        }
    }
    set text [string map $values $text]
    if {[regexp {@[A-Z_]+@} $text left]} {
        error "$file: placeholder $left is not filled"
    }
    return $text
}

# Absolute paths of the header and pad netlist a deck includes
proc strandpi::deck::Includes {options corner cell} {
    variable root
    set header [dict get $options -header]
    if {$header eq ""} {
        set header [file join $root build headers $corner.sp]
    }
    set netlist [dict get $options -netlist]
    if {$netlist eq ""} {
        if {$cell eq ""} {
            error "no -netlist given and no pad cell to name the default"
        }
        set netlist [file join $root build netlists $corner $cell.sp]
    }
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            error "$file: cannot be read"
        }
    }
    return [list [file normalize $header] [file normalize $netlist]]
}

proc strandpi::deck::PadCell {tree} {
    if {[dict exists $tree pad cell]} {
        return [dict get $tree pad cell]
    }
    return ""
}

proc strandpi::deck::Stdcell {} {
    variable stdcell
    set file [file join [pdk_root] $stdcell]
    if {![file readable $file]} {
        error "$file: cannot be read"
    }
    return [file normalize $file]
}

# Edge times in ps: a rising ramp, settling, a falling ramp, settling
proc strandpi::deck::edges {ramp_ps {settle ""}} {
    variable start_ps
    variable settle_ps
    if {$settle eq ""} {
        set settle $settle_ps
    }
    set riseEnd [expr {$start_ps + $ramp_ps}]
    set fallStart [expr {$riseEnd + $settle}]
    set fallEnd [expr {$fallStart + $ramp_ps}]
    return [dict create rise_start $start_ps rise_end $riseEnd \
        fall_start $fallStart fall_end $fallEnd stop [expr {$fallEnd + $settle}]]
}

# Settling after each ramp: the pad's own switching, the ramp again, and
# five times the tree's total R times its total C with the sink pins, which
# bounds every node's time constant.
proc strandpi::deck::Settle {tree ramp_ps} {
    variable settle_ps
    set ohm 0.0
    dict for {node link} [dict get $tree parent] {
        set ohm [expr {$ohm + [lindex $link 1]}]
    }
    set ff 0.0
    dict for {node value} [dict get $tree cap] {
        set ff [expr {$ff + $value}]
    }
    foreach sink [dict get $tree sinks] {
        if {[dict exists $sink pin_cap_ff]} {
            set ff [expr {$ff + [dict get $sink pin_cap_ff]}]
        }
    }
    return [expr {$settle_ps + $ramp_ps + 5e-3 * $ohm * $ff}]
}

# One .meas from a crossing at one node to a crossing at another
proc strandpi::deck::Measure {name from fromLevel to toLevel edge after} {
    return [format {.meas tran %s trig v(%s) val={%s} td=%s %s=1 targ v(%s) val={%s} td=%s %s=1} \
        $name $from $fromLevel [ps $after] $edge $to $toLevel [ps $after] $edge]
}

# Slew between two fractions of a supply, as read by a Liberty with derate 1
proc strandpi::deck::SlewMeasure {name node supply thresholds edge after} {
    lassign $thresholds low high
    if {$edge eq "rise"} {
        return [Measure $name $node $low*$supply $node $high*$supply rise $after]
    }
    return [Measure $name $node $high*$supply $node $low*$supply fall $after]
}

# Instance line of CELL with PINS on the given nodes. Tied pins go to 0 or
# vdd, supplies to their rails and every other pin to a node of its own.
proc strandpi::deck::Instance {instance cell pins ties} {
    variable ports
    set nodes {}
    foreach port [dict get $ports $cell] {
        set key [string tolower $port]
        if {[dict exists $pins $port]} {
            lappend nodes [dict get $pins $port]
        } elseif {[dict exists $ties $port]} {
            lappend nodes [dict get {1'b0 0 1'b1 vdd} [dict get $ties $port]]
        } elseif {$key in {vss iovss}} {
            lappend nodes 0
        } elseif {$key in {vdd iovdd}} {
            lappend nodes $key
        } else {
            lappend nodes [string tolower n_${instance}_$port]
        }
    }
    return "x$instance [join $nodes] $cell"
}

# Side loads on the open pad outputs of an instance
proc strandpi::deck::SideLoads {instance cell pins ties} {
    variable ports
    variable side_loads
    set lines {}
    foreach port [dict get $ports $cell] {
        if {[dict exists $side_loads $port] && ![dict exists $pins $port] && ![dict exists $ties $port]} {
            lappend lines "cside_${instance}_$port [string tolower n_${instance}_$port] 0\
                [format %.12g [dict get $side_loads $port]]p"
        }
    }
    return $lines
}

# Pull to ground on a released pad pin
proc strandpi::deck::Pull {instance node} {
    variable release_pull_siemens
    return "rpull_$instance $node 0 [format %.12g [expr {1.0 / $release_pull_siemens}]]"
}

# The driver on input node a and output node w0, with its role's ties
proc strandpi::deck::Driver {tree} {
    set driver [dict get $tree driver]
    set cell [dict get $driver cell]
    set instance [dict get $driver instance]
    set pins [dict create [dict get $driver input] a [dict get $driver output] w0]
    set ties [lindex [strandpi::kit::role $cell [dict get $driver output]] 0]
    return [list [Instance $instance $cell $pins $ties] {*}[SideLoads $instance $cell $pins $ties]]
}

# Supply of the driver's input, and the slew thresholds of the Liberty that
# reads each side. The pad Liberty is 10/90 on every pin.
proc strandpi::deck::DriverLevels {tree} {
    variable stdcell_slew
    variable io_slew
    if {[dict get $tree driver kind] eq "pad"} {
        return [dict create supply iovdd input_slew $io_slew output_slew $io_slew]
    }
    return [dict create supply vdd input_slew $stdcell_slew output_slew $stdcell_slew]
}

# Full-swing ramp time of a Liberty slew between two thresholds
proc strandpi::deck::Ramp {slew_ps thresholds} {
    lassign $thresholds low high
    return [expr {$slew_ps / ($high - $low)}]
}

proc strandpi::deck::RampSource {times supply} {
    set points [list 0 0 [ps [dict get $times rise_start]] 0 [ps [dict get $times rise_end]] "{$supply}" \
        [ps [dict get $times fall_start]] "{$supply}" [ps [dict get $times fall_end]] 0]
    return "va a 0 pwl([join $points])"
}

proc strandpi::deck::DriverMeasures {times levels} {
    set supply [dict get $levels supply]
    set lines {}
    foreach edge {rise fall} {
        set after [dict get $times ${edge}_start]
        lappend lines [Measure drv_delay_$edge a 0.5*$supply w0 0.5*vdd $edge $after] \
            [SlewMeasure drv_slew_$edge w0 vdd [dict get $levels output_slew] $edge $after]
    }
    return $lines
}

# Default maximum step of a tree's decks
proc strandpi::deck::Step {tree} {
    variable step_ps
    variable pad_driver_step_ps
    return [expr {[dict get $tree driver kind] eq "pad" ? $pad_driver_step_ps : $step_ps}]
}

proc strandpi::deck::stage {tree slew_ps args} {
    variable tstep_ps
    variable stdcell_slew
    variable io_slew
    set net [check_tree $tree]
    set options [Options [dict create -header "" -netlist "" -step_ps [Step $tree] -sinks cells -pad_2080 0] $args]
    Number "input slew" $slew_ps 0.0 1
    set step [Number "-step_ps" [dict get $options -step_ps] 0.0 1]
    set sinkForm [dict get $options -sinks]
    if {$sinkForm ni {cells caps}} {
        error "-sinks is cells or caps, not '$sinkForm'"
    }
    set pad2080 [dict get $options -pad_2080]
    if {$pad2080 ni {0 1}} {
        error "-pad_2080 is 0 or 1, not '$pad2080'"
    }
    set corner [dict get $tree corner]
    lassign [Includes $options $corner [PadCell $tree]] header netlist

    set levels [DriverLevels $tree]
    set supply [dict get $levels supply]
    set ramp [Ramp $slew_ps [dict get $levels input_slew]]
    set times [edges $ramp [Settle $tree $ramp]]

    # driver and wire
    set body [Driver $tree]
    set root [dict get $tree root]
    foreach node [dict get $tree order] {
        if {$node ne $root} {
            lassign [dict get $tree parent $node] up ohm
            lappend body "r$node $up $node [format %.12g $ohm]"
        }
        lappend body "c$node $node 0 [format %.12g [dict get $tree cap $node]]f"
    }

    # sinks
    set measures [DriverMeasures $times $levels]
    foreach sink [dict get $tree sinks] {
        set instance [dict get $sink instance]
        set node [dict get $sink node]
        set name [dict get $sink name]
        set cell [dict get $sink cell]
        set pin [dict get $sink pin]
        set padPin ""

        # With -sinks caps each pin is its measured capacitance, so the deck is
        # the linear network that the reduction itself works on.
        set thresholds [expr {[dict get $sink kind] eq "cell" ? $stdcell_slew : $io_slew}]
        if {$sinkForm eq "caps"} {
            if {![dict exists $sink pin_cap_ff]} {
                error "tree $net: sink $name has no pin_cap_ff"
            }
            lappend body "cpin_$instance $node 0 [format %.12g [dict get $sink pin_cap_ff]]f"
        } else {
            set pins [dict create $pin $node]
            set ties [lindex [strandpi::kit::role $cell $pin] 0]
            if {[dict get $sink kind] eq "pad"} {
                dict set pins pad pad_$instance
                set padPin [strandpi::kit::pad_pin $cell $pin]
            }
            lappend body [Instance $instance $cell $pins $ties] {*}[SideLoads $instance $cell $pins $ties]

            # the fixed load on the output of the sink's reading arc, and
            # the whole path from the driver input to that output
            set read [strandpi::kit::reads $cell $pin]
            if {[llength $read] && [dict get $read kind] eq "arc"} {
                set out [string tolower n_${instance}_[dict get $read to]]
                lappend body "cread_$instance $out 0 [format %.12g [dict get $read load_pf]]p"
                foreach edge {rise fall} {
                    lappend measures [Measure delay_[string tolower ${instance}_[dict get $read to]]_$edge \
                        a 0.5*$supply $out 0.5*vdd $edge [dict get $times ${edge}_start]]
                }
            }
            if {[dict get $sink kind] eq "pad"} {
                lappend body "cload_$instance pad_$instance 0 [format %.12g [dict get $tree pad load_pf]]p"
                if {$padPin eq ""} {
                    lappend body [Pull $instance pad_$instance]
                }
            }
        }
        foreach edge {rise fall} {
            set after [dict get $times ${edge}_start]
            lappend measures [Measure delay_${name}_$edge a 0.5*$supply $node 0.5*vdd $edge $after] \
                [SlewMeasure slew_${name}_$edge $node vdd $thresholds $edge $after]

            # the same pad pin edge at 20/80, for the threshold ratio of its waveform
            if {$pad2080 && $thresholds eq $io_slew} {
                lappend measures [SlewMeasure slew2080_${name}_$edge $node vdd $stdcell_slew $edge $after]
            }
        }

        # whole path from the driver input to the pad pin
        if {$padPin ne ""} {
            foreach edge {rise fall} {
                set after [dict get $times ${edge}_start]
                lappend measures \
                    [Measure delay_${instance}_pad_$edge a 0.5*$supply pad_$instance 0.5*iovdd $edge $after] \
                    [SlewMeasure slew_${instance}_pad_$edge pad_$instance iovdd $io_slew $edge $after]
            }
        }
    }

    return [Template stage.sp [list \
        @NET@ $net @CORNER@ $corner @DRIVER@ [dict get $tree driver cell] \
        @SLEW@ [format %g $slew_ps] @HEADER@ $header @STDCELL@ [Stdcell] @NETLIST@ $netlist \
        @DELMIN@ [format %.3g [expr {1e-23 * $step}]] \
        @STIMULUS@ [RampSource $times $supply] @BODY@ [join $body \n] @MEAS@ [join $measures \n] \
        @TSTEP@ [ps $tstep_ps] @TSTOP@ [ps [dict get $times stop]] @TMAX@ [ps $step]]]
}

proc strandpi::deck::pi {tree record slew_ps args} {
    variable tstep_ps
    set net [check_tree $tree]
    set options [Options [dict create -header "" -netlist "" -step_ps [Step $tree]] $args]
    Number "input slew" $slew_ps 0.0 1
    set step [Number "-step_ps" [dict get $options -step_ps] 0.0 1]
    foreach key {c_near r_pi c_far} {
        if {![dict exists $record $key]} {
            error "record of $net has no $key"
        }
    }
    set cNear [Number "record of $net: c_near" [dict get $record c_near]]
    set rPi [Number "record of $net: r_pi" [dict get $record r_pi] 0.0 1]
    set cFar [Number "record of $net: c_far" [dict get $record c_far]]
    set corner [dict get $tree corner]
    foreach key {net corner} {
        if {[dict exists $record $key] && [dict get $record $key] ne [dict get $tree $key]} {
            error "record $key [dict get $record $key] differs from the tree's [dict get $tree $key]"
        }
    }
    lassign [Includes $options $corner [PadCell $tree]] header netlist

    set levels [DriverLevels $tree]
    set ramp [Ramp $slew_ps [dict get $levels input_slew]]
    set times [edges $ramp [Settle $tree $ramp]]
    set body [concat [Driver $tree] [list \
        "cnear w0 0 [format %.12g $cNear]f" \
        "rpi w0 w1 [format %.12g $rPi]" \
        "cfar w1 0 [format %.12g $cFar]f"]]

    return [Template pi.sp [list \
        @NET@ $net @CORNER@ $corner @DRIVER@ [dict get $tree driver cell] \
        @SLEW@ [format %g $slew_ps] @HEADER@ $header @STDCELL@ [Stdcell] @NETLIST@ $netlist \
        @DELMIN@ [format %.3g [expr {1e-23 * $step}]] \
        @STIMULUS@ [RampSource $times [dict get $levels supply]] @BODY@ [join $body \n] \
        @MEAS@ [join [DriverMeasures $times $levels] \n] \
        @TSTEP@ [ps $tstep_ps] @TSTOP@ [ps [dict get $times stop]] @TMAX@ [ps $step]]]
}

proc strandpi::deck::pad {cell edge slew_ps args} {
    variable pads
    variable step_ps
    variable tstep_ps
    variable start_ps
    variable settle_ps
    if {![dict exists $pads $cell]} {
        error "pad cell $cell is not supported (known: [dict keys $pads])"
    }
    set info [dict get $pads $cell]
    set options [Options [dict create -header "" -netlist "" -step_ps $step_ps \
        -corner typ_1p2V_3p3V_25C -load_pf [dict get $info load_pf]] $args]
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall: '$edge'"
    }
    Number "input slew" $slew_ps 0.0 1
    set step [Number "-step_ps" [dict get $options -step_ps] 0.0 1]
    set load [Number "-load_pf" [dict get $options -load_pf]]
    set corner [dict get $options -corner]
    corner $corner
    lassign [Includes $options $corner $cell] header netlist

    # the input pin's own Liberty slew sets the ramp
    lassign [dict get $info input_slew] low high
    set ramp [expr {$slew_ps / ($high - $low)}]
    set start $start_ps
    set end [expr {$start + $ramp}]
    set input [dict get $info input]
    set output [dict get $info output]
    set inSupply [dict get $info input_supply]
    set outSupply [dict get $info output_supply]
    set levels [expr {$edge eq "rise" ? [list 0 "{$inSupply}"] : [list "{$inSupply}" 0]}]
    set stimulus "vin $input 0 pwl(0 [lindex $levels 0] [ps $start] [lindex $levels 0]\
        [ps $end] [lindex $levels 1])"

    variable ports
    set nodes [lmap port [dict get $ports $cell] {
        expr {$port in {vss iovss} ? 0 : $port}
    }]
    set body [list "xpad [join $nodes] $cell" "cload $output 0 [format %.12g $load]p"]
    set measures [list \
        [Measure pad_delay_$edge $input 0.5*$inSupply $output 0.5*$outSupply $edge $start] \
        [SlewMeasure pad_slew_$edge $output $outSupply [dict get $info output_slew] $edge $start]]

    return [Template pad.sp [list \
        @CELL@ $cell @EDGE@ $edge @CORNER@ $corner @SLEW@ [format %g $slew_ps] \
        @HEADER@ $header @STDCELL@ [Stdcell] @NETLIST@ $netlist \
        @DELMIN@ [format %.3g [expr {1e-23 * $step}]] \
        @STIMULUS@ $stimulus @BODY@ [join $body \n] @MEAS@ [join $measures \n] \
        @TSTEP@ [ps $tstep_ps] @TSTOP@ [ps [expr {$end + $settle_ps}]] @TMAX@ [ps $step]]]
}
