# ---------------------------------------------------------------------------
# spef.tcl  Reduced and ladder D_NET views in SPEF
# ---------------------------------------------------------------------------

namespace eval strandpi::spef {}

proc strandpi::spef::header {design} {
    return [join [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"$design\"" \
        {*DATE "0"} \
        {*VENDOR "strand-pi"} \
        {*PROGRAM "strand-pi"} \
        {*VERSION "1"} \
        {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 PS} \
        {*C_UNIT 1 FF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        ""] \n]
}

proc strandpi::spef::file_text {design dnets} {
    return "[header $design]\n[join $dnets \n]"
}

proc strandpi::spef::fmt {value} {
    return [format %.6g $value]
}

proc strandpi::spef::conn {tree prefix} {
    set driver [dict get $tree driver]
    set lines [list "*CONN" "*I $prefix[dict get $driver instance]:[dict get $driver output] O *D [dict get $driver cell]"]
    foreach sink [dict get $tree sinks] {
        lappend lines "*I $prefix[dict get $sink instance]:[dict get $sink pin] I *D [dict get $sink cell]"
    }
    return $lines
}

proc strandpi::spef::dnet {name total conn caps resistors} {
    set lines [list "*D_NET $name [fmt $total]" "" {*}$conn "" "*CAP"]
    set index 0
    foreach {node value} $caps {
        lappend lines "[incr index] $node [fmt $value]"
    }
    lappend lines "" "*RES"
    set index 0
    foreach {from to value} $resistors {
        lappend lines "[incr index] $from $to [fmt $value]"
    }
    lappend lines "*END" ""
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Ladder view: every node and resistor of the tree
# ---------------------------------------------------------------------------

proc strandpi::spef::ladder {tree prefix {netName ""}} {
    set net [expr {$netName eq "" ? "${prefix}net" : $netName}]
    set names [dict create [dict get $tree root] \
        "$prefix[dict get $tree driver instance]:[dict get $tree driver output]"]
    foreach sink [dict get $tree sinks] {
        dict set names [dict get $sink node] "$prefix[dict get $sink instance]:[dict get $sink pin]"
    }
    set index 0
    foreach node [dict get $tree order] {
        if {![dict exists $names $node]} {
            dict set names $node "$net:[incr index]"
        }
    }

    set caps {}
    set total 0.0
    foreach node [dict get $tree order] {
        set value [dict get $tree cap $node]
        if {$value > 0} {
            lappend caps [dict get $names $node] $value
            set total [expr {$total + $value}]
        }
    }
    set resistors {}
    foreach node [dict get $tree order] {
        if {[dict exists $tree parent $node]} {
            lassign [dict get $tree parent $node] up ohm
            lappend resistors [dict get $names $up] [dict get $names $node] $ohm
        }
    }
    return [dnet $net $total [conn $tree $prefix] $caps $resistors]
}

# ---------------------------------------------------------------------------
# Reduced view
# ---------------------------------------------------------------------------

# The view is a driver-pin capacitance c2, R to one internal node with c1,
# and one resistor a load. A load whose Elmore delay is at least R x (c1 plus
# the far pins) hangs from the internal node, one below it (a sink near the
# driver) from the driver pin. The load resistors shift the driving-point
# moments, so c2, R and c1 are solved to keep y1, y2 and y3 of the record
# exactly while every load keeps its Elmore delay. Returns {} when no such
# view has non-negative elements, and the caller then writes the ladder view.
#
# OpenSTA adds each pin's Liberty capacitance, which differs from the
# measured one (the flip-flop's D: 1.6 and 2.65 fF against 1.72 fF), so a
# near resistor sized on the pin alone would scale the sink's delay by that
# ratio. The capacitance that would sit on the driver pin therefore moves to
# the near pins, shared by pin capacitance, and the near resistors are sized
# on it.
proc strandpi::spef::reduced_plan {tree record} {
    set y1 [dict get $record y1]
    set y2 [dict get $record y2]
    set y3 [dict get $record y3]
    set delays {}
    foreach sink [dict get $tree sinks] {
        set name [dict get $sink name]
        dict set delays $name [list [expr {1e3 * [dict get $record elmore $name]}] [dict get $record pin_cap $name]]
    }

    # near and far loads, with no capacitance moved
    set split [expr {[dict get $record r_pi] * [dict get $record c_far]}]
    set sides {}
    for {set pass 0} {$pass < 8} {incr pass} {
        set previous $sides
        set sides {}
        set farCap 0.0
        set nearPins 0.0
        set charge 0.0
        set square 0.0
        set nearCharge 0.0
        set nearSquare 0.0
        dict for {name entry} $delays {
            lassign $entry delay cap
            set side [expr {$delay >= $split ? "far" : "near"}]
            dict set sides $name $side
            set charge [expr {$charge + $cap * $delay}]
            set square [expr {$square + $cap * $delay * $delay}]
            if {$side eq "far"} {
                set farCap [expr {$farCap + $cap}]
            } else {
                set nearPins [expr {$nearPins + $cap}]
                set nearCharge [expr {$nearCharge + $cap * $delay}]
                set nearSquare [expr {$nearSquare + $cap * $delay * $delay}]
            }
        }
        set inner [expr {-$y2 - $charge}]
        set rest [expr {$y3 - $square}]
        if {$inner <= 0 || $rest <= 0} {
            return {}
        }
        set split [expr {$rest / $inner}]
        if {$sides eq $previous} break
    }
    if {$sides ne $previous} {
        return {}
    }

    # Capacitance moved to the near pins, E in all, shared by pin
    # capacitance: E + c1(E) = y1 - all pins, with c1 = inner^2 / rest.
    set moved 0.0
    if {$nearPins > 0} {
        set meanDelay [expr {$nearCharge / $nearPins}]
        set meanSquare [expr {$nearSquare / $nearPins}]
        set total [expr {$y1 - $farCap - $nearPins}]
        set low 0.0
        set high [expr {max($total, 0.0)}]
        for {set step 0} {$step < 100} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            set movedInner [expr {$inner - $middle * $meanDelay}]
            set movedRest [expr {$rest - $middle * $meanSquare}]
            if {$movedInner <= 0 || $movedRest <= 0} {
                set high $middle
                continue
            }
            if {$middle + $movedInner * $movedInner / $movedRest > $total} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set moved $low

        # far loads must stay behind R, so no more moves than keeps them there
        set farDelay Inf
        dict for {name side} $sides {
            if {$side eq "far"} {
                set farDelay [expr {min($farDelay, [lindex [dict get $delays $name] 0])}]
            }
        }
        set splitAt [list apply {{inner rest delay square moved} {
            expr {($rest - $moved * $square) / ($inner - $moved * $delay)}
        }} $inner $rest $meanDelay $meanSquare]
        if {[{*}$splitAt $moved] > $farDelay} {
            set low 0.0
            set high $moved
            for {set step 0} {$step < 100} {incr step} {
                set middle [expr {($low + $high) / 2.0}]
                if {[{*}$splitAt $middle] > $farDelay} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set moved $low
        }
        set inner [expr {$inner - $moved * $meanDelay}]
        set rest [expr {$rest - $moved * $meanSquare}]
        set split [expr {$rest / $inner}]
    }

    set c1 [expr {$inner / $split}]
    set c2 [expr {$y1 - $c1 - $farCap - $nearPins - $moved}]
    if {abs($c2) < 1e-9 * $y1} {
        set c2 0.0
    }
    set r [expr {$split / ($c1 + $farCap)}]
    set loads {}
    dict for {name side} $sides {
        lassign [dict get $delays $name] delay cap
        if {$side eq "far"} {
            if {$delay < $split} {
                return {}
            }
            lappend loads $name far [expr {($delay - $split) / $cap}] 0.0
        } else {
            set added [expr {$moved * $cap / $nearPins}]
            lappend loads $name near [expr {$delay / ($cap + $added)}] $added
        }
    }
    if {$c2 < 0 || $c1 < 0 || $r < 0} {
        return {}
    }
    return [dict create c2 $c2 r_pi $r c1 $c1 loads $loads]
}

proc strandpi::spef::reduced {tree record prefix {netName ""}} {
    set plan [reduced_plan $tree $record]
    if {![llength $plan]} {
        error "net [dict get $tree net] at [dict get $tree length] um has no reduced view"
    }
    set net [expr {$netName eq "" ? "${prefix}net" : $netName}]
    set driverPin "$prefix[dict get $tree driver instance]:[dict get $tree driver output]"
    set pins {}
    foreach sink [dict get $tree sinks] {
        dict set pins [dict get $sink name] "$prefix[dict get $sink instance]:[dict get $sink pin]"
    }

    set caps {}
    if {[dict get $plan c2] > 0} {
        lappend caps $driverPin [dict get $plan c2]
    }
    if {[dict get $plan c1] > 0} {
        lappend caps $net:1 [dict get $plan c1]
    }
    set resistors [list $driverPin $net:1 [dict get $plan r_pi]]
    set total [expr {[dict get $plan c2] + [dict get $plan c1]}]
    foreach {name side ohm added} [dict get $plan loads] {
        set from [expr {$side eq "far" ? "$net:1" : $driverPin}]
        lappend resistors $from [dict get $pins $name] $ohm
        if {$added > 0} {
            lappend caps [dict get $pins $name] $added
            set total [expr {$total + $added}]
        }
    }
    return [dnet $net $total [conn $tree $prefix] $caps $resistors]
}

# ---------------------------------------------------------------------------
# View choice
# ---------------------------------------------------------------------------

# The reduced view serves inside the pi's window {low reach} where it
# exists; elsewhere the coarse ladder is written.
proc strandpi::spef::view {tree coarse record prefix window {netName ""}} {
    lassign $window low reach
    set length [dict get $tree length]
    if {$length >= $low && $length <= $reach && [llength [reduced_plan $tree $record]]} {
        return [list reduced [reduced $tree $record $prefix $netName]]
    }
    return [list ladder [ladder $coarse $prefix $netName]]
}
