# ---------------------------------------------------------------------------
# padlib.tcl  Pad Liberty from the project's own ngspice runs
# ---------------------------------------------------------------------------

namespace eval strandpi::padlib {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # stimulus timing, ps; settling grows with the load
    variable start_ps  200
    variable settle_ps 6000
    variable tstep_ps  1

    # Liberty thresholds, shares of each pin's own supply
    variable delay_level   0.5
    variable slew_levels   {0.1 0.9}
    variable disable_level 0.1
    variable settled_share 0.002

    # Load on the pad pin of the project's nets, below the kit's first load
    variable pad_load_pf 0.5

    # Input pins whose capacitance is written between the charge to the 50%
    # point over half the swing (0) and the charge over the whole swing (1).
    # OpenSTA takes the c2p pin as a linear capacitor, and the whole-swing
    # charge, most of it drawn after the 50% point, made its path to c2p
    # slow on short nets (datasheet, section 3).
    # pad                  pin   share
    variable charge_share {
        sg13g2_IOPadOut4mA    c2p   0.667
        sg13g2_IOPadOut30mA   c2p   0.667
    }

    # The pull holds the pad while the driver is off. At 0.25 mS the 16 mA
    # driver, still on when the pull returns at the disable edge, holds the
    # pad within 2.6% of its rail at slow_1p08V_3p0V_125C, a quarter of the
    # 10% that ends the disable delay; 1 mS let it sag the whole 10%.
    variable pull_siemens 2.5e-4

    # Pad cells: ports and arcs. Each arc names its input and output pin, the
    # pins held at a level, side loads in pF, the Liberty when, the settling
    # after an edge per pF of load, and the maximum step. Halving the step
    # moved no measure by more than max(0.5%, 0.5 ps) at the smallest point
    # of any arc at the three sign-off corners. p2c edges are as short as
    # 32 ps, so p2c arcs need 2.5 ps where the pad pin arcs do with 10 ps.
    variable pads {
        sg13g2_IOPadIn {
            ports {vss vdd iovss iovdd p2c pad}
            arcs {
                pad_p2c {
                    input pad  output p2c  type combinational  held {}  loads {}  when ""
                    settle_ps_per_pf 6000  step_ps 2.5
                }
            }
        }
        sg13g2_IOPadOut4mA {
            ports {vss vdd iovss iovdd c2p pad}
            arcs {
                c2p_pad {
                    input c2p  output pad  type combinational  held {}  loads {}  when ""
                    settle_ps_per_pf 3000  step_ps 10
                }
            }
        }
        sg13g2_IOPadOut30mA {
            ports {vss vdd iovss iovdd c2p pad}
            arcs {
                c2p_pad {
                    input c2p  output pad  type combinational  held {}  loads {}  when ""
                    settle_ps_per_pf 800  step_ps 10
                }
            }
        }
        sg13g2_IOPadInOut16mA {
            ports {vss vdd iovss iovdd p2c c2p c2p_en pad}
            arcs {
                c2p_pad {
                    input c2p     output pad  type combinational
                    held {c2p_en vdd}      loads {p2c 0.02}  when ""
                    settle_ps_per_pf 1200  step_ps 10
                }
                c2p_en_pad {
                    input c2p_en  output pad  type three_state
                    held {}                loads {p2c 0.02}  when ""
                    settle_ps_per_pf 1200  step_ps 10
                }
                pad_p2c {
                    input pad     output p2c  type combinational
                    held {c2p_en 0 c2p 0}  loads {}          when "!c2p_en"
                    settle_ps_per_pf 6000  step_ps 2.5
                }
            }
        }
    }

    # Tables of each arc type, as the results of simulate name them. The
    # disable run also measures the pad's 10/90 swing under the pull, which
    # shows that the pad left its rail for good.
    variable tables {
        combinational {cell_rise rise_transition cell_fall fall_transition}
        three_state   {enable_cell_rise enable_rise_transition enable_cell_fall enable_fall_transition
                       disable_cell_rise disable_rise_transition disable_cell_fall disable_fall_transition}
    }

    # Points added to the kit's index by refine, and the worst midpoint there
    # as a share of max(2.5 %, 1 ps), as printed by
    #   tclsh bin/strandpi refine --corner typ_1p2V_3p3V_25C --most 13
    # Both pad to p2c arcs need a 13th slew point, 2.95 ns, for the p2c rise
    # near zero delay.
    # pad                  arc        corner            slews ns                     loads pF  worst
    variable added {
        sg13g2_IOPadIn        pad_p2c    typ_1p2V_3p3V_25C {0.36 0.75 0.9 1.5 1.8 2.95} {0.5268}  0.924
        sg13g2_IOPadOut4mA    c2p_pad    typ_1p2V_3p3V_25C {}                           {}        0.087
        sg13g2_IOPadOut30mA   c2p_pad    typ_1p2V_3p3V_25C {}                           {1.25}    0.662
        sg13g2_IOPadInOut16mA c2p_pad    typ_1p2V_3p3V_25C {}                           {}        0.497
        sg13g2_IOPadInOut16mA c2p_en_pad typ_1p2V_3p3V_25C {}                           {}        0.367
        sg13g2_IOPadInOut16mA pad_p2c    typ_1p2V_3p3V_25C {0.36 0.75 0.9 1.5 1.8 2.95} {0.5275}  0.927
    }
}

# ---------------------------------------------------------------------------
# Pads and arcs
# ---------------------------------------------------------------------------

proc strandpi::padlib::Pad {pad} {
    variable pads
    if {![dict exists $pads $pad]} {
        error "padlib: pad $pad is not one of [dict keys $pads]"
    }
    return [dict get $pads $pad]
}

proc strandpi::padlib::arcs {pad} {
    return [dict keys [dict get [Pad $pad] arcs]]
}

proc strandpi::padlib::Arc {pad arc} {
    set arcs [dict get [Pad $pad] arcs]
    if {![dict exists $arcs $arc]} {
        error "padlib: $pad has no arc $arc (known: [dict keys $arcs])"
    }
    return [dict get $arcs $arc]
}

proc strandpi::padlib::table_names {pad arc} {
    variable tables
    return [dict get $tables [dict get [Arc $pad $arc] type]]
}

# Supply of a pin: the pad pin swings to iovdd, core pins to vdd
proc strandpi::padlib::Supply {pin} {
    return [expr {$pin eq "pad" ? "iovdd" : "vdd"}]
}

# Input pins of a pad, whose capacitance the Liberty must carry
proc strandpi::padlib::input_pins {pad} {
    set pins {}
    dict for {arc info} [dict get [Pad $pad] arcs] {
        set pin [dict get $info input]
        if {$pin ni $pins} {
            lappend pins $pin
        }
    }
    return $pins
}

# A pad pin that drives an arc and is also an input of the pad
proc strandpi::padlib::bidirectional {pad pin} {
    set outputs [lmap {arc info} [dict get [Pad $pad] arcs] {dict get $info output}]
    return [expr {$pin in $outputs && $pin in [input_pins $pad]}]
}

# Deck options for the own capacitance of ARC's output pin, from a dict
# PIN -> {RISE FALL} in pF as Capacitances returns it. OpenSTA adds a
# bidirectional pin's own capacitance to the load of its own driver, so such
# an arc's load index is the total net capacitance.
proc strandpi::padlib::pin_options {pad arc capacitances} {
    set output [dict get [Arc $pad $arc] output]
    if {![bidirectional $pad $output]} {
        return {}
    }
    if {[catch {dict exists $capacitances $output} found] || !$found} {
        error "padlib $pad $arc: no own capacitance of the bidirectional pin $output"
    }
    lassign [dict get $capacitances $output] rise fall
    return [list -pin_pf [expr {($rise + $fall) / 2.0}]]
}

# ---------------------------------------------------------------------------
# Netlist and includes
# ---------------------------------------------------------------------------

# Header and pad netlist of a deck: the sign-off netlist when set, else the
# project's own, which is written when it is missing
proc strandpi::padlib::Includes {pad corner header netlist} {
    variable root
    if {$netlist eq "" && [info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    if {$netlist eq ""} {
        set netlist [file join $root build netlists $corner $pad.sp]
        if {![file exists $netlist]} {
            strandpi::netlist::write $pad $corner $netlist
        }
    }
    return [strandpi::charlib::Includes $corner $header $netlist]
}

# Ports of PAD's .subckt line in FILE or in a file that it includes (as
# sign-off's cells.spice includes the configured netlist), in their order,
# once that line holds every port the deck connects and no other
proc strandpi::padlib::ports {file pad} {
    lassign [FindPorts $file $pad {}] found where
    if {$found eq ""} {
        error "$where: no .subckt line for $pad up to the end of the file or in the files it includes"
    }
    return $found
}

# {ports ""} from the first .subckt of PAD, or {"" FILE:LINE} when none
proc strandpi::padlib::FindPorts {file pad seen} {
    set wanted [dict get [Pad $pad] ports]
    if {[file normalize $file] in $seen} {
        error "$file: included twice on the way to .subckt $pad"
    }
    lappend seen [file normalize $file]
    if {[catch {open $file r} channel]} {
        error "$file: cannot be read"
    }
    set lines [split [read $channel] \n]
    close $channel
    set count [llength $lines]
    if {[lindex $lines end] eq ""} {
        incr count -1
    }
    set cards [strandpi::netlist::cards $file]
    set included {}
    foreach card $cards {
        lassign $card number text
        set words [regexp -all -inline {\S+} $text]
        if {[string tolower [lindex $words 0]] in {.include .inc}} {
            set name [string trim [lindex $words 1] {"'}]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $file] $name]
            }
            lappend included $name
            continue
        }
        if {[string tolower [lindex $words 0]] ne ".subckt"} continue
        if {[llength $words] < 2} {
            error "$file:$number: .subckt line without a name"
        }
        if {![string equal -nocase [lindex $words 1] $pad]} continue

        set found {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0 || [string equal -nocase $word params:]} break
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                error "$file:$number: .subckt $pad has a port that cannot be read: '$word'"
            }
            set word [string tolower $word]
            if {$word in $found} {
                error "$file:$number: .subckt $pad names port $word twice"
            }
            lappend found $word
        }
        foreach port $wanted {
            if {$port ni $found} {
                error "$file:$number: .subckt $pad has no port $port"
            }
        }
        foreach port $found {
            if {$port ni $wanted} {
                error "$file:$number: .subckt $pad has port $port, which no deck connects"
            }
        }
        return [list $found ""]
    }
    foreach name $included {
        if {![file readable $name]} {
            error "$file: included file $name cannot be read"
        }
        lassign [FindPorts $name $pad $seen] found
        if {$found ne ""} {
            return [list $found ""]
        }
    }
    return [list "" $file:$count]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc strandpi::padlib::ps {value} {
    return [format %.10gp $value]
}

# Load on the output beside the pad: the index less a bidirectional pin's
# own capacitance PIN_PF, which such an arc must be given
proc strandpi::padlib::ExternalLoad {pad arc load pin_pf} {
    set output [dict get [Arc $pad $arc] output]
    if {![bidirectional $pad $output]} {
        if {$pin_pf ne ""} {
            error "padlib $pad $arc: $output is not bidirectional, so it takes no -pin_pf"
        }
        return $load
    }
    if {$pin_pf eq ""} {
        error "padlib $pad $arc: $output is bidirectional, so -pin_pf must give its own capacitance"
    }
    if {![string is double -strict $pin_pf] || !($pin_pf >= 0) || !($pin_pf < Inf)} {
        error "padlib $pad $arc: -pin_pf must be a capacitance in pF, not '$pin_pf'"
    }
    if {$load < $pin_pf} {
        error "padlib $pad $arc: load index [format %.6g $load] pF is below the own capacitance\
            [format %.6g $pin_pf] pF of the bidirectional pin $output"
    }
    return [expr {$load - $pin_pf}]
}

# ngspice 45 stopped runs with "Timestep too small" at a breakpoint that
# lay a whole number of half steps after the one before it: three p2c runs
# at the end of a falling pad ramp of 1337.5 and 1612.5 steps, and one at
# the start of a falling ramp shifted to 3664.5 steps after the rising one.
# Every gap between breakpoints, and from the last one to the stop, is
# therefore kept at least a tenth of a step from whole and half steps.
proc strandpi::padlib::Clear {gap step} {
    if {$gap < 0.1 * $step} {
        return 0
    }
    set phase [expr {fmod($gap / ($step / 2.0), 1.0)}]
    return [expr {$phase >= 0.2 - 1e-9 && $phase <= 0.8 + 1e-9}]
}

# Least length under one step added to GAP that clears it
proc strandpi::padlib::Lengthen {gap step} {
    for {set hundredth 0} {$hundredth < 100} {incr hundredth} {
        set extra [expr {$hundredth * $step / 100.0}]
        if {[Clear [expr {$gap + $extra}] $step]} {
            return $extra
        }
    }
    error "padlib: no length under $step ps clears a gap of $gap ps"
}

# A point inside a ramp of RAMP ps, past a breakpoint FIRST ps into it,
# that splits it into two clear gaps; the point lies on the ramp, so the
# stimulus is unchanged.
proc strandpi::padlib::Split {ramp first step} {
    for {set hundredth 37} {$hundredth < 37 + 100 * ceil($ramp / $step)} {incr hundredth} {
        set at [expr {$first + $hundredth * $step / 100.0}]
        if {$at >= $ramp} break
        if {[Clear [expr {$at - $first}] $step] && [Clear [expr {$ramp - $at}] $step]} {
            return $at
        }
    }
    error "padlib: no point splits a ramp of $ramp ps into clear gaps at a $step ps step"
}

# Edge times with clear gaps, and the split point of each ramp
proc strandpi::padlib::clear_edges {ramp_ps first_ps second_ps step_ps pulled} {
    variable start_ps
    variable tstep_ps
    set inside [expr {$pulled ? $tstep_ps : 0.0}]
    if {$pulled && ![Clear $tstep_ps $step_ps]} {
        error "padlib: the pull's $tstep_ps ps switch is no clear gap at a $step_ps ps step"
    }
    set split [Split $ramp_ps $inside $step_ps]
    set riseStart [expr {$start_ps + [Lengthen $start_ps $step_ps]}]
    set riseEnd [expr {$riseStart + $ramp_ps}]
    set fallStart [expr {$riseEnd + $first_ps + [Lengthen $first_ps $step_ps]}]
    set fallEnd [expr {$fallStart + $ramp_ps}]
    set settled [expr {$fallEnd + $second_ps}]
    set tail [expr {$second_ps + $start_ps}]
    return [dict create rise_start $riseStart rise_split [expr {$riseStart + $split}] rise_end $riseEnd \
        fall_start $fallStart fall_split [expr {$fallStart + $split}] fall_end $fallEnd settled $settled \
        stop [expr {$fallEnd + $tail + [Lengthen $tail $step_ps]}]]
}

# Settling after each edge of an arc at LOAD_PF. After a disable edge the
# pull alone moves the pad, so seven of its time constants are allowed, with
# 0.5 pF for the pad pin's own capacitance.
proc strandpi::padlib::Settling {info load_pf} {
    variable settle_ps
    variable pull_siemens
    set driven [expr {$settle_ps + [dict get $info settle_ps_per_pf] * $load_pf}]
    if {[dict get $info type] ne "three_state"} {
        return [list $driven $driven]
    }
    return [list $driven [expr {$settle_ps + 7.0 * ($load_pf + 0.5) / $pull_siemens}]]
}

proc strandpi::padlib::Crossing {name from fromLevel fromEdge to toLevel toEdge after} {
    return [format {.meas tran %s trig v(%s) val={%s} td=%s %s=1 targ v(%s) val={%s} td=%s %s=1} \
        $name $from $fromLevel [ps $after] $fromEdge $to $toLevel [ps $after] $toEdge]
}

proc strandpi::padlib::Level {share supply} {
    return [format %g*%s $share $supply]
}

# One deck of ARC at a grid point. A three-state arc takes -side high (c2p
# held high, pad pulled to 0 V) or -side low (c2p low, pad pulled to iovdd).
proc strandpi::padlib::deck {pad arc corner slew_ns load_pf args} {
    variable tstep_ps
    variable delay_level
    variable slew_levels
    variable disable_level
    variable pull_siemens
    set info [Arc $pad $arc]
    set options [strandpi::deck::Options [dict create -header "" -netlist "" \
        -step_ps [dict get $info step_ps] -side "" -pin_pf ""] $args]
    strandpi::kit::corner $corner
    set slew [strandpi::charlib::Positive "input slew" $slew_ns]
    set load [strandpi::charlib::Positive "load" $load_pf]
    set external [ExternalLoad $pad $arc $load [dict get $options -pin_pf]]
    set side [dict get $options -side]
    set threeState [expr {[dict get $info type] eq "three_state"}]
    if {$threeState && $side ni {high low}} {
        error "padlib $pad $arc: -side is high or low, not '$side'"
    }
    if {!$threeState && $side ne ""} {
        error "padlib $pad $arc: a combinational arc takes no -side"
    }
    lassign [Includes $pad $corner [dict get $options -header] [dict get $options -netlist]] header netlist
    set order [ports $netlist $pad]

    set input [dict get $info input]
    set output [dict get $info output]
    set inSupply [Supply $input]
    set outSupply [Supply $output]

    # a straight ramp whose 10/90 share is the Liberty slew
    lassign $slew_levels low high
    set ramp [expr {1000.0 * $slew / ($high - $low)}]
    set step [strandpi::charlib::Positive "-step_ps" [dict get $options -step_ps]]
    set times [clear_edges $ramp {*}[Settling $info $load] $step $threeState]
    set share [expr {([dict get $times rise_split] - [dict get $times rise_start]) / $ramp}]
    set points [list 0 0 [ps [dict get $times rise_start]] 0 \
        [ps [dict get $times rise_split]] "{[format %.10g $share]*$inSupply}" \
        [ps [dict get $times rise_end]] "{$inSupply}" [ps [dict get $times fall_start]] "{$inSupply}" \
        [ps [dict get $times fall_split]] "{[format %.10g [expr {1.0 - $share}]]*$inSupply}" \
        [ps [dict get $times fall_end]] 0]
    set stimulus [list "v$input $input 0 pwl([join $points])"]
    set held [dict get $info held]
    if {$threeState} {
        dict set held c2p [expr {$side eq "high" ? "vdd" : "0"}]
    }
    dict for {pin level} $held {
        lappend stimulus "v$pin $pin 0 [expr {$level eq "0" ? 0 : "{$level}"}]"
    }

    # pad, output load and side loads
    set nodes [lmap port $order {
        expr {$port in {vss iovss} ? 0 : $port}
    }]
    set body [list "xpad [join $nodes] $pad" "cload $output 0 [format %.12g $external]p"]
    if {$external != $load} {
        lappend body "* the pin's own [format %.6g [dict get $options -pin_pf]] pF counted in the load"
    }
    dict for {pin pf} [dict get $info loads] {
        lappend body "c$pin $pin 0 [format %.12g $pf]p"
    }

    # The pull is a conductance to its level, on until the enable edge and
    # again from the disable edge, so the enable edge sees the load alone.
    if {$threeState} {
        set pull [expr {$side eq "high" ? "0" : "iovdd"}]
        set on [format %g $pull_siemens]
        set enable [dict get $times rise_start]
        set disable [dict get $times fall_start]
        lappend body "* pull to $pull, off from the enable edge to the disable edge" \
            "vgpull gpull 0 pwl(0 $on [ps $enable] $on [ps [expr {$enable + $tstep_ps}]] 0\
                [ps $disable] 0 [ps [expr {$disable + $tstep_ps}]] $on)" \
            "bpull $output 0 i=v(gpull)*(v($output)-$pull)"
    }

    # delays, slews and the output level before and after each edge
    set rise [dict get $times rise_start]
    set fall [dict get $times fall_start]
    set half [Level $delay_level $inSupply]
    set middle [Level $delay_level $outSupply]
    set lower [Level $low $outSupply]
    set upper [Level $high $outSupply]
    if {!$threeState} {
        set measures [list \
            [Crossing cell_rise $input $half rise $output $middle rise $rise] \
            [Crossing rise_transition $output $lower rise $output $upper rise $rise] \
            [Crossing cell_fall $input $half fall $output $middle fall $fall] \
            [Crossing fall_transition $output $upper fall $output $lower fall $fall]]
    } elseif {$side eq "high"} {
        set measures [list \
            [Crossing enable_cell_rise $input $half rise $output $middle rise $rise] \
            [Crossing enable_rise_transition $output $lower rise $output $upper rise $rise] \
            [Crossing disable_cell_fall $input $half fall $output \
                [Level [expr {1.0 - $disable_level}] $outSupply] fall $fall] \
            [Crossing disable_fall_transition $output $upper fall $output $lower fall $fall]]
    } else {
        set measures [list \
            [Crossing enable_cell_fall $input $half rise $output $middle fall $rise] \
            [Crossing enable_fall_transition $output $upper fall $output $lower fall $rise] \
            [Crossing disable_cell_rise $input $half fall $output \
                [Level $disable_level $outSupply] rise $fall] \
            [Crossing disable_rise_transition $output $lower rise $output $upper rise $fall]]
    }
    foreach name {level_before_rise level_before_fall level_settled} \
            at [list $rise $fall [dict get $times settled]] {
        lappend measures [format {.meas tran %s find v(%s) at=%s} $name $output [ps $at]]
    }

    set stop [dict get $times stop]

    return [strandpi::deck::Template padarc.sp [list \
        @CELL@ $pad @ARC@ $arc @SIDE@ [expr {$side eq "" ? "" : " (c2p $side)"}] @CORNER@ $corner \
        @SLEW@ [format %g $slew] @LOAD@ [format %.12g $load] \
        @HEADER@ $header @NETLIST@ $netlist \
        @DELMIN@ [format %.3g [expr {1e-23 * $step}]] @STIMULUS@ [join $stimulus \n] \
        @BODY@ [join $body \n] @MEAS@ [join $measures \n] \
        @TSTEP@ [ps $tstep_ps] @TSTOP@ [ps $stop] @TMAX@ [ps $step]]]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc strandpi::padlib::Sides {pad arc} {
    return [expr {[dict get [Arc $pad $arc] type] eq "three_state" ? {high low} : {{}}}]
}

proc strandpi::padlib::JobName {pad arc corner key side} {
    lassign $key slew load
    set name "$pad $arc $corner at slew $slew ns, load $load pF"
    if {$side ne ""} {
        append name ", c2p $side"
    }
    return $name
}

# Measures of each {slew load} point of ARC, all through the pool; a
# three-state arc runs two decks a point
proc strandpi::padlib::simulate {pad arc corner points args} {
    set values [strandpi::kit::corner $corner]
    set jobs {}
    set seen {}
    foreach point $points {
        set key [strandpi::charlib::Key {*}$point]
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        foreach side [Sides $pad $arc] {
            set sideOption [expr {$side eq "" ? {} : [list -side $side]}]
            lappend jobs [list [JobName $pad $arc $corner $key $side] \
                [deck $pad $arc $corner {*}$key {*}$sideOption {*}$args]]
        }
    }
    set runs [strandpi::pool::run padlib_$pad $jobs]

    set results [dict create]
    foreach key [dict keys $seen] {
        set merged [dict create]
        foreach side [Sides $pad $arc] {
            set name [JobName $pad $arc $corner $key $side]
            if {![dict exists $runs $name]} {
                error "padlib $name: no run came back"
            }
            set merged [dict merge $merged [Check $name [Arc $pad $arc] $side $values [dict get $runs $name]]]
        }
        dict set results $key $merged
    }
    return $results
}

# Every measure present and sane, times turned to ns, and the output at its
# rail before and after each edge
proc strandpi::padlib::Check {who info side supplies measures} {
    variable settled_share
    set output [dict get $info output]
    set supply [dict get $supplies [Supply $output]]
    if {[dict get $info type] eq "three_state"} {
        if {$side eq "high"} {
            set names {enable_cell_rise enable_rise_transition disable_cell_fall disable_fall_transition}
            set rails [list 0.0 $supply 0.0]
        } else {
            set names {enable_cell_fall enable_fall_transition disable_cell_rise disable_rise_transition}
            set rails [list $supply 0.0 $supply]
        }
    } else {
        set names {cell_rise rise_transition cell_fall fall_transition}
        set rails [list 0.0 $supply 0.0]
    }
    set values [dict create]
    foreach name $names {
        set value [expr {1e9 * [strandpi::charlib::Measured $who $measures $name]}]
        if {[string match *transition $name] && !($value > 0)} {
            error "$who: $name is not positive: $value ns"
        }
        dict set values $name $value
    }

    # A run that stops early or starts from the wrong level is refused.
    foreach name {level_before_rise level_before_fall level_settled} rail $rails {
        set level [strandpi::charlib::Measured $who $measures $name]
        if {abs($level - $rail) > $settled_share * $supply} {
            error "$who: [dict get $info output] is not at its rail ($name $level V, not $rail V\
                within [format %g [expr {100 * $settled_share}]]% of $supply V)"
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# Kit index and geometry
# ---------------------------------------------------------------------------

# A plain attribute of a pin of the kit Liberty, outside its groups
proc strandpi::padlib::PinAttribute {file cell pin name} {
    lassign [strandpi::liberty::pin_body $file $cell $pin] text start end
    set own [string range $text [expr {$start + 1}] [expr {$end - 1}]]
    while {[regsub -all {\{[^{}]*\}} $own {} own]} {}
    if {![regexp "(?:^|\[\\s;\])$name\\s*:\\s*\"?(\[^;\\s\"\]+)\"?\\s*;" $own -> value]} {
        error "$file: $cell/$pin has no $name"
    }
    return $value
}

# Slew and load index of the kit's io Liberty for ARC: loads on the pad pin
# gain the project's 0.5 pF, and loads on p2c reach the kit's max_capacitance
proc strandpi::padlib::kit_grid {pad arc corner} {
    variable pad_load_pf
    set info [Arc $pad $arc]
    set file [strandpi::kit::io_lib $corner]
    set input [dict get $info input]
    set output [dict get $info output]
    set slews [strandpi::liberty::slew_index $file $pad $output $input]
    set loads [strandpi::charlib::load_index $file $pad $output $input]
    if {$output eq "pad"} {
        set loads [lsort -real -unique [linsert $loads 0 $pad_load_pf]]
    } else {
        set most [PinAttribute $file $pad $output max_capacitance]
        if {![string is double -strict $most] || !($most > 0)} {
            error "$file: $pad/$output max_capacitance '$most' is not a positive number"
        }
        if {$most > [lindex $loads end]} {
            lappend loads [expr {double($most)}]
        }
    }
    return [list $slews $loads]
}

# Width and height of the pad's MACRO in the kit's sg13g2_io LEF, um
proc strandpi::padlib::lef_size {pad} {
    set file [file join [strandpi::kit::root] libs.ref sg13g2_io lef sg13g2_io.lef]
    set text [strandpi::charlib::Slurp $file]
    set name [regsub -all {\W} $pad {\\&}]
    if {![regexp -indices "(?n)^\\s*MACRO\\s+$name\\s*$" $text macro]} {
        error "$file: no MACRO $pad"
    }
    set line [strandpi::liberty::line_at $text [lindex $macro 0]]
    if {![regexp -indices -start [lindex $macro 1] "(?n)^\\s*END\\s+$name\\s*$" $text close]} {
        error "$file:$line: MACRO $pad has no END"
    }
    set body [string range $text [lindex $macro 1] [lindex $close 0]]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
        error "$file:$line: MACRO $pad has no usable SIZE"
    }
    return [list [expr {double($width)}] [expr {double($height)}]]
}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

proc strandpi::padlib::DeckOptions {options} {
    set deckOptions [strandpi::charlib::DeckOptions $options]
    if {[dict exists $options -pin_pf] && [dict get $options -pin_pf] ne ""} {
        lappend deckOptions -pin_pf [dict get $options -pin_pf]
    }
    return $deckOptions
}

proc strandpi::padlib::SimulateAt {pad arc corner options points} {
    return [simulate $pad $arc $corner $points {*}$options]
}

# Kit index of ARC refined with charlib's engine until every midpoint of
# every table is within max(PCT %, FLOOR ps) of ngspice, at most MOST
# points an axis
proc strandpi::padlib::refine {pad arc corner args} {
    set options [strandpi::deck::Options [dict create -header "" -netlist "" -step_ps "" -pin_pf "" \
        -pct 2.5 -floor_ps 1.0 -most 12] $args]
    set deckOptions [DeckOptions $options]
    set pct [strandpi::charlib::Positive -pct [dict get $options -pct]]
    set floor [expr {[strandpi::charlib::Positive -floor_ps [dict get $options -floor_ps]] / 1000.0}]
    set most [strandpi::charlib::Positive -most [dict get $options -most]]
    return [strandpi::charlib::grow "padlib $pad $arc $corner" [kit_grid $pad $arc $corner] \
        [list [namespace current]::SimulateAt $pad $arc $corner $deckOptions] \
        [table_names $pad $arc] $pct $floor $most]
}

# Refines every arc of PADS at CORNER and prints the rows of the added
# record, one an arc, with the worst midpoint; this is the command behind
# the record. -capacitance is write's.
proc strandpi::padlib::refine_pads {corner {pads ""} args} {
    if {![llength $pads]} {
        set pads [dict keys $::strandpi::padlib::pads]
    }
    set options [strandpi::deck::Options [dict create -capacitance "" -most 12] $args]
    set rows {}
    foreach pad $pads {
        set capacitances [Capacitances [dict get $options -capacitance] $pad]
        foreach arc [arcs $pad] {
            set result [refine $pad $arc $corner -most [dict get $options -most] \
                {*}[pin_options $pad $arc $capacitances]]
            set worst [dict get $result worst]
            set row [format "%-22s %-10s %s {%s} {%s} %.3f" $pad $arc $corner \
                [join [lmap value [dict get $result added_slews] {format %g $value}]] \
                [join [lmap value [dict get $result added_loads] {format %g $value}]] \
                [dict get $worst excess]]
            puts "padlib added: $row"
            puts [format "padlib worst: %s %s %s at slew %g ns, load %g pF: %s ngspice %.4f ns,\
                interpolated %.4f ns (%.2f%%, %.2f ps), %d runs in the last round, %d rounds" \
                $pad $arc [dict get $worst kind] [dict get $worst slew] [dict get $worst load] \
                [dict get $worst table] [dict get $worst ngspice] [dict get $worst interpolated] \
                [dict get $worst error_pct] [dict get $worst error_ps] [dict get $result runs] \
                [dict get $result rounds]]
            lappend rows $row
        }
    }
    return $rows
}

# Kit index with the points refine added; an arc or corner with no record
# is refined here, which runs ngspice over the grid and its midpoints.
proc strandpi::padlib::grid {pad arc corner args} {
    variable added
    strandpi::kit::corner $corner
    lassign [kit_grid $pad $arc $corner] slews loads
    foreach {name where at moreSlews moreLoads worst} $added {
        if {$name eq $pad && $where eq $arc && $at eq $corner} {
            return [list [lsort -real -unique [concat $slews $moreSlews]] \
                [lsort -real -unique [concat $loads $moreLoads]]]
        }
    }
    set result [refine $pad $arc $corner {*}$args]
    if {![dict get $result met]} {
        error "padlib $pad $arc $corner: no grid of [dict get $result rounds] rounds meets the midpoint\
            margin (worst [format %.3f [dict get $result worst excess]] of its allowance)"
    }
    return [list [dict get $result slews] [dict get $result loads]]
}

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

# Tables of every arc of PAD in ns, rows over slew and columns over load;
# -grids {ARC {slews loads} ...} replaces the grid of the grid proc, and
# -capacitance {PIN {RISE FALL} ...} gives the pad's pin capacitances.
proc strandpi::padlib::measure {pad corner args} {
    set options [strandpi::deck::Options [dict create -header "" -netlist "" -step_ps "" -grids "" \
        -capacitance ""] $args]
    set padOptions [strandpi::charlib::DeckOptions $options]
    set grids [dict get $options -grids]
    if {[llength $grids] % 2} {
        error "padlib: -grids is a dict of arc and {slews loads}: '$grids'"
    }
    foreach arc [dict keys $grids] {
        Arc $pad $arc
    }
    set answer [dict create pad $pad corner $corner arcs {}]
    foreach arc [arcs $pad] {
        set deckOptions [concat $padOptions [pin_options $pad $arc [dict get $options -capacitance]]]
        if {[dict exists $grids $arc]} {
            lassign [strandpi::charlib::CheckGrid [dict get $grids $arc]] slews loads
        } else {
            lassign [grid $pad $arc $corner {*}$deckOptions] slews loads
        }
        set results [simulate $pad $arc $corner [strandpi::charlib::Points $slews $loads] {*}$deckOptions]
        set tables [dict create slews $slews loads $loads]
        foreach name [table_names $pad $arc] {
            dict set tables $name [strandpi::charlib::Table $results $slews $loads $name]
        }
        dict set answer arcs $arc $tables
    }
    return $answer
}

# Liberty library strand_pi_sg13g2_io_CORNER of PADS. -capacitance is a dict
# PAD -> PIN -> {rise PF fall PF} and must cover every input pin. Every run
# comes back before the file is opened, so a failed run leaves no file.
proc strandpi::padlib::write {pads corner file args} {
    strandpi::kit::corner $corner
    set options [strandpi::deck::Options [dict create -capacitance "" -header "" -netlist "" \
        -step_ps "" -grids "" -library ""] $args]
    if {![llength $pads]} {
        error "padlib write: no pads"
    }
    if {[llength [lsort -unique $pads]] != [llength $pads]} {
        error "padlib write: a pad is named twice in $pads"
    }
    set capacitance [dict get $options -capacitance]
    foreach pad $pads {
        Capacitances $capacitance $pad
    }
    set grids [dict get $options -grids]
    set measureOptions [strandpi::charlib::DeckOptions $options]
    set characterised {}
    foreach pad $pads {
        set padGrids [expr {[dict exists $grids $pad] ? [dict get $grids $pad] : ""}]
        set result [measure $pad $corner {*}$measureOptions -grids $padGrids \
            -capacitance [Capacitances $capacitance $pad]]
        set size [lef_size $pad]
        dict set result area [expr {[lindex $size 0] * [lindex $size 1]}]
        lappend characterised $result
    }
    set textOptions {}
    if {[dict get $options -library] ne ""} {
        lappend textOptions -library [dict get $options -library]
    }
    set text [liberty_text $characterised $corner $capacitance {*}$textOptions]

    file mkdir [file dirname $file]
    set temporary $file.[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $file
    return $characterised
}

proc strandpi::padlib::ChargeShare {pad pin} {
    variable charge_share
    foreach {name where share} $charge_share {
        if {$name eq $pad && $where eq $pin} {
            if {![string is double -strict $share] || $share < 0 || $share > 1} {
                error "padlib: charge share of $pad/$pin is not between 0 and 1: '$share'"
            }
            return $share
        }
    }
    return ""
}

# Rise and fall capacitance in pF of every input pin of PAD, as
# {PIN {rise fall} ...}
proc strandpi::padlib::Capacitances {capacitance pad} {
    if {[catch {dict size $capacitance}]} {
        error "padlib: the capacitance is not a dict of pads: '$capacitance'"
    }
    set answer {}
    foreach pin [input_pins $pad] {
        if {![dict exists $capacitance $pad $pin]} {
            error "padlib: no capacitance for $pad/$pin"
        }
        set entry [dict get $capacitance $pad $pin]
        if {[catch {dict size $entry}]} {
            error "padlib: capacitance of $pad/$pin is not {rise PF fall PF}: '$entry'"
        }
        set share [ChargeShare $pad $pin]
        set values {}
        foreach edge {rise fall} {
            if {![dict exists $entry $edge]} {
                error "padlib: capacitance of $pad/$pin has no $edge"
            }
            set whole [strandpi::charlib::Positive "capacitance of $pad/$pin $edge" [dict get $entry $edge]]
            if {$share ne ""} {
                if {![dict exists $entry ${edge}_half]} {
                    error "padlib: capacitance of $pad/$pin has no ${edge}_half"
                }
                set half [strandpi::charlib::Positive "capacitance of $pad/$pin ${edge}_half" \
                    [dict get $entry ${edge}_half]]
                set whole [expr {$half + $share * ($whole - $half)}]
            }
            lappend values $whole
        }
        dict set answer $pin $values
    }
    return $answer
}

# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

proc strandpi::padlib::Number {value} {
    return [format %.6g $value]
}

# One timing group; NAMES pairs each Liberty table with its name in TABLES
proc strandpi::padlib::Timing {indent related sense type when template slews loads tables names} {
    set space [string repeat " " $indent]
    set lines [list "${space}timing () \{" \
        "$space  related_pin : \"$related\";" \
        "$space  timing_sense : $sense;" \
        "$space  timing_type : $type;"]
    if {$when ne ""} {
        lappend lines "$space  when : \"$when\";"
    }
    foreach {liberty name} $names {
        lappend lines [strandpi::charlib::TableText [expr {$indent + 2}] $liberty $template \
            $slews $loads [dict get $tables $name]]
    }
    lappend lines "$space\}"
    return $lines
}

# Liberty text from the results of measure, each with its area added, and
# the pin capacitances of write's -capacitance
proc strandpi::padlib::liberty_text {characterised corner capacitance args} {
    variable delay_level
    variable slew_levels
    variable pull_siemens
    variable disable_level
    set options [strandpi::deck::Options [dict create -library strand_pi_sg13g2_io_$corner] $args]
    set values [strandpi::kit::corner $corner]
    set vdd [dict get $values vdd]
    set iovdd [dict get $values iovdd]
    set temp [dict get $values temp]
    set names {}
    foreach result $characterised {
        foreach key {pad arcs area} {
            if {![dict exists $result $key]} {
                error "padlib: a characterised pad has no $key"
            }
        }
        set pad [dict get $result pad]
        foreach arc [arcs $pad] {
            if {![dict exists $result arcs $arc]} {
                error "padlib: $pad has no arc $arc"
            }
            foreach key [concat {slews loads} [table_names $pad $arc]] {
                if {![dict exists $result arcs $arc $key]} {
                    error "padlib: $pad arc $arc has no $key"
                }
            }
        }
        Capacitances $capacitance $pad
        lappend names $pad
    }
    if {![llength $names]} {
        error "padlib: no pads to write"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "padlib: a pad is named twice in $names"
    }
    set library [dict get $options -library]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $library]} {
        error "padlib: library name '$library' is not a plain identifier"
    }

    # one template for each grid
    set templates [dict create]
    foreach result $characterised {
        dict for {arc tables} [dict get $result arcs] {
            set templates [strandpi::charlib::Template $templates \
                [list [dict get $tables slews] [dict get $tables loads]] pad_delay]
        }
    }

    # header
    set lines [list \
        "/* generated by strandpi::padlib::write from the project's own ngspice runs;" \
        "   no power, leakage or CCS characterised */" \
        "library ($library) \{" \
        "  comment : \"sg13g2_io pads at $corner: delay and slew, pin capacitance from ngspice;\
            three-state disable delay to a [format %g [expr {100 * $disable_level}]]% move of the pad\
            under a [format %g [expr {1000 * $pull_siemens}]] mS pull, with the enable transitions\";" \
        {*}[strandpi::charlib::header_lines $corner $delay_level $slew_levels] \
        "  voltage_map (vdd, [format %g $vdd]);" \
        "  voltage_map (vss, 0);" \
        "  voltage_map (iovdd, [format %g $iovdd]);" \
        "  voltage_map (iovss, 0);"]
    foreach {kind name level} [list input core $vdd input pad $iovdd output core $vdd output pad $iovdd] {
        set prefix [expr {$kind eq "input" ? "vi" : "vo"}]
        set level [format %g $level]
        lappend lines \
            "  ${kind}_voltage ($name) \{" \
            "    ${prefix}h : $level;" \
            "    ${prefix}l : 0;" \
            "    ${prefix}max : $level;" \
            "    ${prefix}min : 0;" \
            "  \}"
    }
    lappend lines {*}[strandpi::charlib::TemplateLines $templates]

    # cells
    foreach result $characterised {
        set pad [dict get $result pad]
        lappend lines {*}[CellText $pad [dict get $result area] [dict get $result arcs] \
            [Capacitances $capacitance $pad] $templates]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Text of one pad cell: power pins, the input pins with their capacitance,
# and each output pin with its arcs
proc strandpi::padlib::CellText {pad area arcs capacitances templates} {
    set info [Pad $pad]
    set lines [list "  cell ($pad) \{" \
        "    area : [Number $area];" \
        "    pad_cell : true;" \
        "    dont_touch : true;" \
        "    dont_use : true;"]
    foreach {pin type} {iovdd primary_power iovss primary_ground vdd primary_power vss primary_ground} {
        lappend lines "    pg_pin ($pin) \{" \
            "      pg_type : $type;" \
            "      voltage_name : $pin;" \
            "    \}"
    }

    # signal pins in kit port order, each with its arcs
    set pins [lmap port [dict get $info ports] {
        expr {$port in {vss vdd iovss iovdd} ? [continue] : $port}
    }]
    foreach pin $pins {
        set into {}
        set from {}
        dict for {arc tables} $arcs {
            set arcInfo [Arc $pad $arc]
            if {[dict get $arcInfo output] eq $pin} {
                lappend into $arc
            }
            if {[dict get $arcInfo input] eq $pin} {
                lappend from $arc
            }
        }
        set isInput [dict exists $capacitances $pin]
        set isOutput [llength $into]
        set direction [expr {$isInput && $isOutput ? "inout" : ($isOutput ? "output" : "input")}]
        set core [expr {$pin ne "pad"}]
        lappend lines "    pin ($pin) \{" "      direction : $direction;"
        if {!$core} {
            lappend lines "      is_pad : true;"
        }
        foreach arc $into {
            set arcInfo [Arc $pad $arc]
            if {[dict get $arcInfo type] eq "combinational"} {
                lappend lines "      function : \"[dict get $arcInfo input]\";"
            }
        }
        foreach arc $into {
            set arcInfo [Arc $pad $arc]
            if {[dict get $arcInfo type] eq "three_state"} {
                lappend lines "      three_state : \"![dict get $arcInfo input]\";"
            }
        }
        if {$isInput} {
            lappend lines "      input_voltage : [expr {$core ? "core" : "pad"}];"
        }
        if {$isOutput} {
            lappend lines "      output_voltage : [expr {$core ? "core" : "pad"}];"
        }
        lappend lines \
            "      related_power_pin : [expr {$core ? "vdd" : "iovdd"}];" \
            "      related_ground_pin : [expr {$core ? "vss" : "iovss"}];"
        if {$isInput} {
            lassign [dict get $capacitances $pin] rise fall
            set slews [dict get $arcs [lindex $from 0] slews]
            lappend lines \
                "      capacitance : [Number [expr {($rise + $fall) / 2.0}]];" \
                "      rise_capacitance : [Number $rise];" \
                "      fall_capacitance : [Number $fall];" \
                "      max_transition : [Number [lindex $slews end]];"
        }
        if {$isOutput} {
            set most [tcl::mathfunc::min {*}[lmap arc $into {lindex [dict get $arcs $arc loads] end}]]
            lappend lines "      max_capacitance : [Number $most];"
        }
        foreach arc $into {
            set arcInfo [Arc $pad $arc]
            set tables [dict get $arcs $arc]
            set slews [dict get $tables slews]
            set loads [dict get $tables loads]
            set template [dict get $templates [list $slews $loads]]
            set related [dict get $arcInfo input]
            if {[dict get $arcInfo type] eq "three_state"} {
                lappend lines {*}[Timing 6 $related positive_unate three_state_enable "" $template \
                    $slews $loads $tables {
                        cell_rise enable_cell_rise rise_transition enable_rise_transition
                        cell_fall enable_cell_fall fall_transition enable_fall_transition}]
                # OpenSTA 3.1.0 warns (1210) on a disable group without
                # transition tables, and keeps the largest slew of all arcs
                # into a pin. The pull's swing (89 ns at 10 pF) would become
                # the pad slew of every path, so the disable group takes the
                # enable transitions of the same point.
                lappend lines {*}[Timing 6 $related negative_unate three_state_disable "" $template \
                    $slews $loads $tables {
                        cell_rise disable_cell_rise rise_transition enable_rise_transition
                        cell_fall disable_cell_fall fall_transition enable_fall_transition}]
            } else {
                lappend lines {*}[Timing 6 $related positive_unate combinational \
                    [dict get $arcInfo when] $template $slews $loads $tables {
                        cell_rise cell_rise rise_transition rise_transition
                        cell_fall cell_fall fall_transition fall_transition}]
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}
