# ---------------------------------------------------------------------------
# proof.test  model against reference figures of merit
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
foreach stage {deck proof} {
    source [file join [file dirname [file normalize [info script]]] .. lib strandpi $stage.tcl]
}

proc approxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($e - $a) > 1e-9 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}
customMatch approx approxMatch

# ---------------------------------------------------------------------------
# allowance and excess
# ---------------------------------------------------------------------------

test allowance-1 {5 % governs above 40 ps} -body {
    strandpi::proof::allowance 1000
} -match approx -result 50.0

test allowance-2 {2 ps governs below 40 ps} -body {
    strandpi::proof::allowance 20
} -result 2.0

test allowance-3 {both rules meet at 40 ps} -body {
    strandpi::proof::allowance 40
} -match approx -result 2.0

test allowance-4 {negative reference} -body {
    strandpi::proof::allowance -762
} -match approx -result 38.1

test allowance-5 {garbled reference fails} -body {
    strandpi::proof::allowance 12ps
} -returnCodes error -match glob -result {*not a finite number*}

test excess-1 {5.01 % of 1000 ps is just above 1} -body {
    set figure [strandpi::proof::excess 1050.1 1000]
    list [expr {$figure > 1}] $figure
} -match approx -result {1 1.002}

test excess-2 {4.99 % of 1000 ps is just below 1} -body {
    set figure [strandpi::proof::excess 950.1 1000]
    list [expr {$figure < 1}] $figure
} -match approx -result {1 0.998}

test excess-3 {2.01 ps on 20 ps is just above 1} -body {
    set figure [strandpi::proof::excess 22.01 20]
    list [expr {$figure > 1}] $figure
} -match approx -result {1 1.005}

test excess-4 {1.99 ps on 20 ps is just below 1} -body {
    set figure [strandpi::proof::excess 18.01 20]
    list [expr {$figure < 1}] $figure
} -match approx -result {1 0.995}

test excess-5 {negative reference, 38.2 ps off} -body {
    set figure [strandpi::proof::excess -800.2 -762]
    list [expr {$figure > 1}] $figure
} -match approx -result [list 1 [expr {38.2 / 38.1}]]

test excess-6 {negative reference, 38 ps off} -body {
    set figure [strandpi::proof::excess -724 -762]
    list [expr {$figure < 1}] $figure
} -match approx -result [list 1 [expr {38.0 / 38.1}]]

test excess-7 {garbled model fails} -body {
    strandpi::proof::excess {} 100
} -returnCodes error -match glob -result {*not a finite number*}

# ---------------------------------------------------------------------------
# worst
# ---------------------------------------------------------------------------

set small {name a model 101 reference 100}
set large {name b model 88 reference 100}

test worst-1 {larger excess second} -body {
    dict get [strandpi::proof::worst [list $small $large]] name
} -result b

test worst-2 {larger excess first} -body {
    dict get [strandpi::proof::worst [list $large $small]] name
} -result b

test worst-3 {returned fields} -body {
    set result [strandpi::proof::worst [list $small $large]]
    list [lsort [dict keys $result]] \
         [dict get $result figure] [dict get $result error_ps] [dict get $result error_pct]
} -match glob -result {{error_pct error_ps figure model name reference} 2.4* -12.0 -12.0}

# 30 % off 10 ps is 1.5 under the 2 ps floor, against 1.8 for 9 % off 1000 ps
test worst-4 {2 ps floor ranks a small reference below a larger error} -body {
    set short {name short model 13 reference 10}
    set long  {name long model 1090 reference 1000}
    list [dict get [strandpi::proof::worst [list $short $long]] name] \
         [dict get [strandpi::proof::worst [list $long $short]] name]
} -result {long long}

test worst-5 {empty list fails} -body {
    strandpi::proof::worst {}
} -returnCodes error -match glob -result {*no items*}

test worst-6 {garbled model fails} -body {
    strandpi::proof::worst [list $small {name c model 1o1 reference 100}]
} -returnCodes error -match glob -result {*model of c*not a finite number*}

test worst-7 {missing reference fails} -body {
    strandpi::proof::worst [list $small {name c model 101}]
} -returnCodes error -match glob -result {*item 1 has no reference*}

test worst-8 {item not a dict fails} -body {
    strandpi::proof::worst [list $small {name c model}]
} -returnCodes error -match glob -result {*item 1 is not a dict*}

test worst-9 {zero reference leaves the percent empty} -body {
    set result [strandpi::proof::worst [list {name z model 1.5 reference 0}]]
    list [dict get $result figure] [dict get $result error_pct]
} -result {0.75 {}}

# ---------------------------------------------------------------------------
# OpenSTA slew items
# ---------------------------------------------------------------------------

# Two points, each slew of the driver and both sinks BASE ps as model and
# as reference, but for the entries given
proc slew_case {model reference {base 30.0}} {
    set views [dict create 100 ladder 2000 reduced]
    set points {{100 0.1} {2000 0.1}}
    set values {}
    foreach which {model reference} table [list $model $reference] {
        set filled {}
        foreach point $points {
            foreach edge {rise fall} {
                foreach quantity [list drv_slew_$edge slew_pad0_c2p_$edge slew_ff_d_$edge] {
                    dict set filled $point $quantity $base
                }
            }
        }
        foreach {point quantity value} $table {
            dict set filled $point $quantity $value
        }
        dict set values $which $filled
    }
    strandpi::proof::slew_items net $points $views [dict get $values model] [dict get $values reference] {pad0_c2p ff_d}
}

test slew-1 {every pin and edge at every point, named with its view} -body {
    set items [slew_case {} {}]
    list [llength $items] [dict get [lindex $items 0] name] [dict get [lindex $items end] name]
} -result {12 {net drv_slew_rise L=100 S=0.1 ladder} {net slew_ff_d_fall L=2000 S=0.1 reduced}}

test slew-2 {the worse of two unequal pin errors wins, in both orders} -body {
    set first [strandpi::proof::worst [slew_case {{100 0.1} slew_pad0_c2p_rise 33.0 {2000 0.1} slew_ff_d_fall 32.0} {}]]
    set second [strandpi::proof::worst [slew_case {{100 0.1} slew_pad0_c2p_rise 32.0 {2000 0.1} slew_ff_d_fall 33.0} {}]]
    list [dict get $first name] [dict get $second name]
} -result {{net slew_pad0_c2p_rise L=100 S=0.1 ladder} {net slew_ff_d_fall L=2000 S=0.1 reduced}}

# On a 30 ps slew the 2 ps floor governs; on 100 ps the 5 % rule does
test slew-3 {just past and just inside the bound on a 30 ps and a 100 ps slew} -body {
    lmap model {32.01 31.99 27.99 28.01} {
        format %.3f [dict get [strandpi::proof::worst [slew_case [list {100 0.1} drv_slew_fall $model] {}]] figure]
    }
} -result {1.005 0.995 1.005 0.995}

test slew-4 {5.01 % and 4.99 % off a 100 ps reference} -body {
    lmap model {105.01 104.99 94.99 95.01} {
        format %.3f [dict get [strandpi::proof::worst [slew_case [list {2000 0.1} slew_ff_d_rise $model] {} 100.0]] figure]
    }
} -result {1.002 0.998 1.002 0.998}

test slew-5 {a missing slew in either table fails} -body {
    set items {}
    catch {strandpi::proof::slew_items net {{100 0.1}} {100 ladder} {} {} {pad0_c2p}} message
    set message
} -match glob -result {*key "100 0.1" not known in dictionary*}

test routes-2 {threshold ratio of each pad pin edge; a lone or garbled 20/80 slew fails} -body {
    set stage {{100 0.1} {slew_pad0_c2p_rise 150.0 slew2080_pad0_c2p_rise 100.0 drv_slew_rise 90.0}
               {2000 0.1} {slew2080_pad0_c2p_fall 200.0 slew_pad0_c2p_fall 300.0}}
    list [strandpi::proof::threshold_ratios $stage {{100 0.1} {2000 0.1}}] \
        [catch {strandpi::proof::threshold_ratios {{100 0.1} {slew2080_pad0_c2p_rise 100.0}} {{100 0.1}}} one] $one \
        [catch {strandpi::proof::threshold_ratios {{100 0.1} {slew2080_x_rise nan slew_x_rise 1.0}} {{100 0.1}}}]
} -result {{1.5 1.5} 1 {L=100 S=0.1: slew2080_pad0_c2p_rise has no slew_pad0_c2p_rise beside it} 1}

test routes-3 {the best point is the least of the per-point worsts, in both orders} -body {
    set first [slew_case {{100 0.1} drv_slew_rise 36.0 {2000 0.1} drv_slew_rise 33.0} {}]
    set second [slew_case {{100 0.1} drv_slew_rise 33.0 {2000 0.1} drv_slew_rise 36.0} {}]
    list [strandpi::proof::best_point $first {{100 0.1} {2000 0.1}}] \
        [strandpi::proof::best_point $second {{100 0.1} {2000 0.1}}] \
        [catch {strandpi::proof::best_point $first {}}]
} -result {1.5 1.5 1}

test routes-1 {an unknown library set fails} -body {
    strandpi::proof::route_libraries nokit typ_1p2V_3p3V_25C
} -returnCodes error -result {unknown library set 'nokit' (known: nldm ccs)}

# ---------------------------------------------------------------------------
# path_pct and worst_pct
# ---------------------------------------------------------------------------

test path-1 {just past 10 %} -body {
    set percent [strandpi::proof::path_pct 220.02 200]
    list [expr {$percent > 10}] $percent
} -match approx -result {1 10.01}

test path-2 {just under 10 %} -body {
    set percent [strandpi::proof::path_pct 180.02 200]
    list [expr {$percent < 10}] $percent
} -match approx -result {1 9.99}

test path-3 {negative reference} -body {
    strandpi::proof::path_pct -838.2 -762
} -match approx -result 10.0

test path-4 {zero reference fails} -body {
    strandpi::proof::path_pct 1 0
} -returnCodes error -match glob -result {*reference is zero*}

test path-5 {a small path delay gets no floor: 2 ps on 19.99 ps is past 10%} -body {
    format %.4f [strandpi::proof::path_pct 21.99 19.99]
} -result 10.0050

test path-6 {a garbled reference fails} -body {
    strandpi::proof::path_pct 1 NaN
} -returnCodes error -match glob -result {*reference*not a finite number*}

test delay-1 {pi_delay_excess takes the delay items only, the worst in either order} -body {
    set slew {name {n drv_slew_rise L=100 S=0.1} model 150 reference 100}
    set small {name {n drv_delay_rise L=100 S=0.1} model 103 reference 100}
    set large {name {n drv_delay_fall L=100 S=0.1} model 110 reference 100}
    list [lmap item [strandpi::proof::delay_items [list $slew $small $large]] {lindex [dict get $item name] 1}] \
        [dict get [strandpi::proof::worst [strandpi::proof::delay_items [list $large $slew $small]]] figure] \
        [dict get [strandpi::proof::worst [strandpi::proof::delay_items [list $small $slew $large]]] figure] \
        [strandpi::proof::delay_items [list $slew]]
} -result {{drv_delay_rise drv_delay_fall} 2.0 2.0 {}}

test worstpct-1 {larger percent second} -body {
    set a {name a model 530 reference 500}
    set b {name b model 45 reference 50}
    dict get [strandpi::proof::worst_pct [list $a $b]] name
} -result b

test worstpct-2 {larger percent first} -body {
    set a {name a model 530 reference 500}
    set b {name b model 45 reference 50}
    set result [strandpi::proof::worst_pct [list $b $a]]
    list [dict get $result name] [format %.9f [dict get $result figure]]
} -result {b 10.000000000}

test worstpct-3 {empty list fails} -body {
    strandpi::proof::worst_pct {}
} -returnCodes error -match glob -result {*no items*}

test worstpct-4 {garbled reference fails} -body {
    strandpi::proof::worst_pct [list {name a model 530 reference five}]
} -returnCodes error -match glob -result {*reference of a*}

# ---------------------------------------------------------------------------
# Whole path to the pad pin
# ---------------------------------------------------------------------------

# Two points, each pad pin delay BASE ps as model and as reference, but for
# the entries given
proc pad_case {model reference {base 1500.0}} {
    set views [dict create 100 ladder 2000 reduced]
    set points {{100 0.1} {2000 0.1}}
    set values {}
    foreach which {model reference} table [list $model $reference] {
        set filled {}
        foreach point $points {
            foreach edge {rise fall} {
                dict set filled $point delay_pad0_pad_$edge $base
                dict set filled $point slew_pad0_pad_$edge 600.0
            }
        }
        foreach {point quantity value} $table {
            if {$value eq "-unset"} {
                dict unset filled $point $quantity
            } else {
                dict set filled $point $quantity $value
            }
        }
        dict set values $which $filled
    }
    strandpi::proof::pad_items net $points $views [dict get $values model] [dict get $values reference] {pad0_pad} delay
}

test pad-1 {both edges at every point, named with the view} -body {
    set items [pad_case {} {}]
    list [llength $items] [dict get [lindex $items 0] name] [dict get [lindex $items end] name]
} -result {4 {net delay_pad0_pad_rise L=100 S=0.1 ladder} {net delay_pad0_pad_fall L=2000 S=0.1 reduced}}

test pad-2 {a missing pad arrival fails, on the model side or the reference side} -body {
    list [catch {pad_case {{2000 0.1} delay_pad0_pad_fall -unset} {}} one] $one \
        [catch {pad_case {} {{100 0.1} delay_pad0_pad_rise -unset}} two] $two
} -result {1 {net: no model delay_pad0_pad_fall at L=2000 S=0.1} 1 {net: no reference delay_pad0_pad_rise at L=100 S=0.1}}

test pad-3 {the worse of two unequal items wins, in both orders} -body {
    set first [strandpi::proof::worst_pct [pad_case {{100 0.1} delay_pad0_pad_rise 1600.0 {2000 0.1} delay_pad0_pad_fall 1580.0} {}]]
    set second [strandpi::proof::worst_pct [pad_case {{100 0.1} delay_pad0_pad_rise 1580.0 {2000 0.1} delay_pad0_pad_fall 1600.0} {}]]
    list [dict get $first name] [dict get $second name]
} -result {{net delay_pad0_pad_rise L=100 S=0.1 ladder} {net delay_pad0_pad_fall L=2000 S=0.1 reduced}}

test pad-4 {just past and just inside 10 % on either side of the reference} -body {
    lmap model {1650.15 1649.85 1349.85 1350.15} {
        format %.3f [dict get [strandpi::proof::worst_pct [pad_case [list {2000 0.1} delay_pad0_pad_rise $model] {}]] figure]
    }
} -result {10.010 9.990 10.010 9.990}

test pad-5 {a garbled pad delay fails} -body {
    strandpi::proof::worst_pct [pad_case {{100 0.1} delay_pad0_pad_fall 1.5e3ps} {}]
} -returnCodes error -match glob -result {*model of net delay_pad0_pad_fall L=100 S=0.1 ladder*not a finite number*}

test pad-6 {only delay or slew is asked for} -body {
    strandpi::proof::pad_items net {} {} {} {} {pad0_pad} arrival
} -returnCodes error -result {strandpi::proof::pad_items: what is delay or slew, not 'arrival'}

# Two points, the pad pin slews of two pads BASE ps as model and as
# reference, but for the entries given
proc pad_slew_case {model reference {base 600.0}} {
    set views [dict create 100 ladder 2000 reduced]
    set points {{100 0.1} {2000 0.1}}
    set pins {pad0_pad pad1_pad}
    set values {}
    foreach which {model reference} table [list $model $reference] {
        set filled {}
        foreach point $points {
            foreach edge {rise fall} {
                foreach pin $pins {
                    dict set filled $point slew_${pin}_$edge $base
                }
            }
        }
        foreach {point quantity value} $table {
            if {$value eq "-unset"} {
                dict unset filled $point $quantity
            } else {
                dict set filled $point $quantity $value
            }
        }
        dict set values $which $filled
    }
    strandpi::proof::pad_items net $points $views [dict get $values model] [dict get $values reference] $pins slew
}

test pad-slew-1 {pad pin slew just past and just inside 5% of a 600 ps reference, above and below} -body {
    lmap model {630.3 629.7 569.7 570.3} {
        format %.3f [dict get [strandpi::proof::worst [pad_slew_case [list {2000 0.1} slew_pad1_pad_fall $model] {}]] figure]
    }
} -result {1.010 0.990 1.010 0.990}

test pad-slew-2 {pad pin slew just past and just inside 2 ps of a 30 ps reference, above and below} -body {
    lmap model {32.02 31.98 27.98 28.02} {
        format %.3f [dict get [strandpi::proof::worst [pad_slew_case [list {100 0.1} slew_pad0_pad_rise $model] {} 30.0]] figure]
    }
} -result {1.010 0.990 1.010 0.990}

test pad-slew-3 {the worse pad pin slew of two pads wins, in both orders} -body {
    set first [strandpi::proof::worst [pad_slew_case {{100 0.1} slew_pad0_pad_rise 640.0 {100 0.1} slew_pad1_pad_rise 635.0} {}]]
    set second [strandpi::proof::worst [pad_slew_case {{100 0.1} slew_pad0_pad_rise 635.0 {100 0.1} slew_pad1_pad_rise 640.0} {}]]
    list [dict get $first name] [format %.3f [dict get $first figure]] \
        [dict get $second name] [format %.3f [dict get $second figure]]
} -result {{net slew_pad0_pad_rise L=100 S=0.1 ladder} 1.333 {net slew_pad1_pad_rise L=100 S=0.1 ladder} 1.333}

test pad-slew-4 {a missing pad pin slew fails, on the model side or the reference side; a garbled one fails} -body {
    list [catch {pad_slew_case {{2000 0.1} slew_pad1_pad_fall -unset} {}} one] $one \
        [catch {pad_slew_case {} {{100 0.1} slew_pad0_pad_rise -unset}} two] $two \
        [catch {strandpi::proof::worst [pad_slew_case {{100 0.1} slew_pad0_pad_fall 6e2ps} {}]} three] \
        [string match {*model of net slew_pad0_pad_fall L=100 S=0.1 ladder*not a finite number*} $three]
} -result {1 {net: no model slew_pad1_pad_fall at L=2000 S=0.1} 1 {net: no reference slew_pad0_pad_rise at L=100 S=0.1} 1 1}

test options-1 {an unknown or unpaired proof option fails} -body {
    list [catch {strandpi::proof::Options who {-libraries x}} one] $one \
        [catch {strandpi::proof::Options who {-liberty}} two] $two
} -result {1 {who: unknown option -libraries (known: -liberty)} 1 {who: option -liberty has no value}}

# ---------------------------------------------------------------------------
# One net and the routes, with OpenSTA and ngspice stood in for
# ---------------------------------------------------------------------------

foreach stage {liberty reduce interp refnet sta charlib} {
    source [file join [file dirname [file normalize [info script]]] .. lib strandpi $stage.tcl]
}

# BODY takes the place of the proc NAME until stand_back puts it back
proc stand_in {name arguments body} {
    rename $name ${name}_kept
    proc $name $arguments $body
}

proc stand_back {args} {
    foreach name $args {
        rename $name {}
        rename ${name}_kept $name
    }
}

# Driver drv, a flip-flop sink ff and the c2p pin of the pad pad0
set standCtx [dict create corner typ_1p2V_3p3V_25C slew_index {0.1 0.5} \
    pin_caps {sg13g2_dfrbp_1 {D 1.7} sg13g2_IOPadOut4mA {c2p 39.5}} \
    net [dict create net n driver {instance drv cell sg13g2_buf_4 input A output X} \
        pad {cell sg13g2_IOPadOut4mA pin c2p} \
        sinks {{instance ff cell sg13g2_dfrbp_1 pin D} {instance pad0 cell sg13g2_IOPadOut4mA pin c2p}}]]

# Every delay and slew of the net at each point, all DELAY and SLEW ps
proc net_values {points delay slew} {
    set values {}
    foreach point $points {
        foreach edge {rise fall} {
            dict set values $point drv_delay_$edge $delay
            dict set values $point drv_slew_$edge $slew
            foreach pin {ff_d pad0_c2p pad0_pad} {
                dict set values $point delay_${pin}_$edge $delay
                dict set values $point slew_${pin}_$edge $slew
            }
        }
    }
    return $values
}

# Reduced view inside WINDOW, ladder outside
proc net_views {points window} {
    lassign $window low reach
    set views {}
    foreach point $points {
        set length [lindex $point 0]
        dict set views $length [expr {$length >= $low && $length <= $reach ? "reduced" : "ladder"}]
    }
    return $views
}

# Written from 100 to 1000 um and failing at 80 um below, with one unseen
# point below, one inside and one above that range. 14 runs: 2 pin
# capacitances, 4 references, 3 unseen, 3 pi and the 2 beside. Two sink
# pins and the pad pin on both edges give 6 items a point, 4 at sink pins.
test net-1 {a failing length below the written range is measured again at both end slews} -setup {
    stand_in strandpi::proof::judged_net {netFile corner} {
        list $::standCtx [dict create lengths {20 2000} slews {0.1 0.5} \
            unseen {{50 0.3} {300 0.3} {1500 0.3}} low 20 reach 2000 \
            path_low 100 path_high 1000 path_below 80 path_above {} seed 1]
    }
    stand_in strandpi::refnet::trend {ctxVar points {window {0 Inf}} {label trend}} {
        dict create values [net_values $points 100.0 50.0] views [net_views $points $window]
    }
    stand_in strandpi::refnet::simulate {ctxVar points kind label args} {
        net_values $points 104.0 50.0
    }
    stand_in strandpi::refnet::tree {ctxVar length {coarse 0}} {
        dict create net n corner typ_1p2V_3p3V_25C length $length root w0 order {w0 w1} \
            parent {w1 {w0 100.0}} cap {w0 0.0 w1 1.0} sinks {{name ff_D node w1 pin_cap_ff 1.7}}
    }
} -body {
    set result [strandpi::proof::net n.tcl typ_1p2V_3p3V_25C]
    set beside [dict get $result beside]
    list [dict get $result runs] [llength $beside] \
        [lsort -unique [lmap item $beside {dict get $item side}]] \
        [lsort -unique [lmap item $beside {lrange [dict get $item name] 2 3}]] \
        [llength [dict get $result short_out]] [llength [dict get $result path]] \
        [llength [dict get $result pad]] [llength [dict get $result left_out]]
} -cleanup {
    stand_back strandpi::proof::judged_net strandpi::refnet::trend strandpi::refnet::simulate \
        strandpi::refnet::tree
} -result {14 12 below {{L=80 S=0.1} {L=80 S=0.5}} 6 4 2 6}

test routes-4 {signed percent of the reference, on a negative reference too} -body {
    lmap item {{model 110.0 reference 100.0} {model 90.0 reference 100.0} {model -838.2 reference -762.0}} {
        format %.3f [strandpi::proof::Percent $item]
    }
} -result {10.000 -10.000 -10.000}

# Two unseen points in the written range. The flip-flop's rising slew is
# 55 ps at 300 um and 48 ps at 700 um against 50 ps, which is +10 % and
# -4 %, or 2.0 and 0.8 of the 2.5 ps allowance. The pad pin's 10/90 slew
# is 150 ps and 160 ps on a 20/80 slew of 100 ps.
test routes-5 {route figures: threshold ratio span, percent span by quantity and best point} -setup {
    stand_in strandpi::proof::sample_nets {pad} {
        return n.tcl
    }
    stand_in strandpi::proof::judged_net {netFile corner} {
        list $::standCtx [dict create lengths {20 2000} slews {0.1 0.5} \
            unseen {{50 0.3} {300 0.1} {700 0.5}} low 20 reach 2000 \
            path_low 100 path_high 1000 path_below 80 path_above {} seed 1]
    }
    stand_in strandpi::proof::route_libraries {set corner} {
        return {}
    }
    stand_in strandpi::refnet::simulate {ctxVar points kind label args} {
        set values [net_values $points 104.0 50.0]
        if {$label eq "routes"} {
            foreach point $points slew {150.0 160.0} {
                dict set values $point slew_pad0_pad_rise $slew
                dict set values $point slew2080_pad0_pad_rise 100.0
            }
        }
        return $values
    }
    stand_in strandpi::refnet::trend {ctxVar points {window {0 Inf}} {label trend}} {
        set values [net_values $points 100.0 50.0]
        foreach point $points slew {55.0 48.0} {
            dict set values $point slew_ff_d_rise $slew
        }
        dict create values $values views [net_views $points $window]
    }
    set printed {}
    proc strandpi::proof::puts {line} {
        lappend ::printed [regsub -all { +} [string trim $line] " "]
    }
} -body {
    set results [strandpi::proof::routes sg13g2_IOPadOut4mA typ_1p2V_3p3V_25C]
    list [dict size $results] [lindex $printed 0] \
        [lsearch -inline $printed "dmp_ceff_elmore against stage.sp slew_ff_d_rise *"] \
        [lsearch -inline $printed "dmp_ceff_elmore best point*"]
} -cleanup {
    rename strandpi::proof::puts {}
    stand_back strandpi::proof::sample_nets strandpi::proof::judged_net strandpi::proof::route_libraries \
        strandpi::refnet::simulate strandpi::refnet::trend
} -result {8 {n pad pin slew 10/90 over 20/80 on stage.sp: 1.500 to 1.600 at 2 points} {dmp_ceff_elmore against stage.sp slew_ff_d_rise -4.0% to 10.0%} {dmp_ceff_elmore best point's worst slew excess 0.80}}

test routes-6 {the CCS set writes the buffer library with CCS tables twice, the link copy read first} -setup {
    set calls {}
    stand_in strandpi::charlib::write {cells corner file args} {
        lappend ::calls [list [file tail $file] {*}$args]
    }
} -body {
    set files [strandpi::proof::route_libraries ccs typ_1p2V_3p3V_25C]
    list $calls [file tail [lindex $files 0]] [file tail [lindex $files end]]
} -cleanup {
    stand_back strandpi::charlib::write
} -result {{{strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C_ccs.lib -ccs 1} {strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C_ccs_link.lib -ccs 1 -library strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C_ccs_link}} strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C_ccs_link.lib strand_pi_sg13g2_stdcell_typ_1p2V_3p3V_25C_ccs.lib}

# Driver pad0 of the input pad, a flip-flop sink ff and a buffer sink buf
set padCtx [dict create corner typ_1p2V_3p3V_25C slew_index {0.1 0.5} \
    pin_caps {sg13g2_dfrbp_1 {D 1.7} sg13g2_buf_1 {A 2.1}} \
    net [dict create net p driver {instance pad0 cell sg13g2_IOPadIn input pad output p2c} \
        pad {cell sg13g2_IOPadIn pin p2c} \
        sinks {{instance ff cell sg13g2_dfrbp_1 pin D} {instance buf cell sg13g2_buf_1 pin A}}]]

# Every delay and slew of the pad net at each point, the buffer's X 100 ps
# after its A
proc pad_net_values {points delay slew} {
    set values {}
    foreach point $points {
        foreach edge {rise fall} {
            dict set values $point drv_delay_$edge $delay
            dict set values $point drv_slew_$edge $slew
            foreach pin {ff_d buf_a} {
                dict set values $point delay_${pin}_$edge $delay
                dict set values $point slew_${pin}_$edge $slew
            }
            dict set values $point delay_buf_x_$edge [expr {$delay + 100.0}]
        }
    }
    return $values
}

# Band 0.1 to 0.25 ns at 100 um and none at 1000 um, so 300 um takes the
# band of 100 um. The point at 0.25 ns sits on its edge and is left out,
# the one at 0.3 ns is judged. 16 runs: 2 pin capacitances, 4 references,
# 4 unseen, 4 pi and the 2 beside. Two sink pins on both edges give 4
# path items and 4 wire items a point.
test net-2 {a pad-driven net leaves out only the paths whose own band holds the point's slew} -setup {
    stand_in strandpi::proof::judged_net {netFile corner} {
        list $::padCtx [dict create lengths {20 2000} slews {0.1 0.5} \
            unseen {{50 0.3} {300 0.25} {300 0.3} {1500 0.3}} low 20 reach 2000 \
            path_low 100 path_high 1000 path_below 80 path_above {} \
            band {100 {path_ff_d_rise {0.1 0.25} path_buf_a_rise {0.1 0.25}} 1000 {}} seed 1]
    }
    stand_in strandpi::refnet::trend {ctxVar points {window {0 Inf}} {label trend}} {
        dict create values [pad_net_values $points 100.0 50.0] views [net_views $points $window]
    }
    stand_in strandpi::refnet::simulate {ctxVar points kind label args} {
        pad_net_values $points 104.0 50.0
    }
    stand_in strandpi::refnet::tree {ctxVar length {coarse 0}} {
        dict create net p corner typ_1p2V_3p3V_25C length $length root w0 order {w0 w1} \
            parent {w1 {w0 100.0}} cap {w0 0.0 w1 1.0} sinks {{name ff_D node w1 pin_cap_ff 1.7}}
    }
} -body {
    set result [strandpi::proof::net p.tcl typ_1p2V_3p3V_25C]
    set points {}
    foreach key {band p2c} {
        lappend points [lsort -unique [lmap item [dict get $result $key] {lrange [dict get $item name] 2 3}]]
    }
    list [dict get $result runs] [llength [dict get $result band]] [llength [dict get $result p2c]] \
        [llength [dict get $result pad]] [llength [dict get $result path]] [llength [dict get $result wire]] {*}$points \
        [lsort -unique [lmap item [dict get $result p2c] {lindex [dict get $item name] 1}]] \
        [lindex [dict get $result pin_span] end] [llength [dict get $result beside]]
} -cleanup {
    stand_back strandpi::proof::judged_net strandpi::refnet::trend strandpi::refnet::simulate \
        strandpi::refnet::tree
} -result {16 2 6 0 0 8 {{L=300 S=0.25}} {{L=300 S=0.25} {L=300 S=0.3}} {path_buf_a_fall path_buf_a_rise path_ff_d_fall path_ff_d_rise} 8 16}

# ---------------------------------------------------------------------------
# Setup requirement of the flip-flop's data pin
# ---------------------------------------------------------------------------

proc outcome {body} {
    list [catch {uplevel 1 $body} message] $message
}

# Data slews 10, 20, 40 ps by clock slews 5, 15, 35 ps, all corners unequal
set setupRise {{10 20 40} {5 15 35} {{1 2 4} {3 5 8} {6 9 15}}}
set setupFall {{10 20 40} {5 15 35} {{2 3 5} {4 6 9} {7 10 16}}}

proc flat {table} {
    return [concat [lindex $table 0] [lindex $table 1] {*}[lindex $table 2]]
}

# At (35, 20) u = 3/4, v = 1/4 in the last cell, so 0.1875 x 5 + 0.0625 x 8
# + 0.5625 x 9 + 0.1875 x 15; at (15, 10) the mean of the first cell.
test setup-ps-1 {off the grid in both axes, in the last and the first interval, and on the first and last corners} -body {
    lmap point {{35 20} {15 10} {40 35} {10 5}} {
        strandpi::proof::setup_ps $setupRise {*}$point
    }
} -match approx -result {9.3125 2.75 15.0 1.0}

test setup-ps-2 {a data slew just past either end of its index fails with its value} -body {
    list [outcome {strandpi::proof::setup_ps $setupRise 40.01 20}] \
        [outcome {strandpi::proof::setup_ps $setupRise 9.99 20}]
} -result {{1 {strandpi::proof::setup_ps: data slew 40.01 ps lies outside the setup table's index, 10 to 40 ps}} {1 {strandpi::proof::setup_ps: data slew 9.99 ps lies outside the setup table's index, 10 to 40 ps}}}

test setup-ps-3 {a clock slew just past either end of its index fails} -body {
    list [outcome {strandpi::proof::setup_ps $setupRise 20 35.01}] \
        [outcome {strandpi::proof::setup_ps $setupRise 20 4.99}]
} -result {{1 {strandpi::proof::setup_ps: clock slew 35.01 ps lies outside the setup table's index, 5 to 35 ps}} {1 {strandpi::proof::setup_ps: clock slew 4.99 ps lies outside the setup table's index, 5 to 35 ps}}}

test setup-ps-4 {a garbled or empty slew fails} -body {
    list [outcome {strandpi::proof::setup_ps $setupRise 2O 20}] \
        [outcome {strandpi::proof::setup_ps $setupRise 20 {}}]
} -result {{1 {strandpi::proof::setup_ps: data slew "2O" is not a finite number}} {1 {strandpi::proof::setup_ps: clock slew "" is not a finite number}}}

set setupLib [file join [file dirname [file normalize [info script]]] cases liberty setup.lib]
set setupRead [dict create kind setup related CLK type setup_rising clock_ns 0.0186]

# ff_a's rise table runs data by clock, its fall table clock by data
test setup-table-1 {both axis orders come back as data by clock, in ps} -body {
    lmap edge {rise fall} {
        flat [strandpi::proof::setup_table $setupLib ff_a D $setupRead $edge]
    }
} -result {{10.0 50.0 200.0 20.0 100.0 31.0 22.0 45.0 37.0 81.0 66.0} {10.0 50.0 200.0 20.0 100.0 33.0 24.0 47.0 39.0 83.0 68.0}}

test setup-table-2 {a library in 1ps is taken as it stands} -setup {
    set picoFile [file join [temporaryDirectory] strandpi-setup-[pid].lib]
    set channel [open $setupLib]
    set text [read $channel]
    close $channel
    set channel [open $picoFile w]
    puts -nonewline $channel [string map {{"1ns"} {"1ps"}} $text]
    close $channel
} -body {
    flat [strandpi::proof::setup_table $picoFile ff_a D $setupRead fall]
} -cleanup {
    file delete $picoFile
} -match approx -result {0.01 0.05 0.2 0.02 0.1 0.033 0.024 0.047 0.039 0.083 0.068}

test setup-table-3 {a table over other variables or an unknown edge fails} -body {
    list [outcome {strandpi::proof::setup_table $setupLib ff_b D $setupRead rise}] \
        [outcome {strandpi::proof::setup_table $setupLib ff_a D $setupRead high}]
} -match glob -result {{1 {*setup.lib:59: ff_b/D rise_constraint runs over 'input_net_transition total_output_net_capacitance', not the data and clock pin transitions}} {1 {strandpi::proof::setup_table: edge is rise or fall, not 'high'}}}

# ---------------------------------------------------------------------------
# Whole paths through the reading arc
# ---------------------------------------------------------------------------

set pinRead   {kind pin}
set arcRead   {kind arc to X load_pf 0.0234 quantity buf_x}
set setupHeld [dict create kind setup clock_ns 0.025 tables [dict create rise $setupRise fall $setupFall]]

# At a 35 ps data slew and the 25 ps clock slew u = 3/4 and v = 1/2, so
# the setup term is 10.625 ps on the rise table and 11.625 ps on the fall one.
test path-value-1 {a pin path ends at the pin, an arc path at the output, a setup path adds the edge's own setup} -body {
    list [strandpi::proof::path_value $pinRead {delay_ff_d_rise 100.0} ff_d rise] \
        [strandpi::proof::path_value $arcRead {delay_buf_x_fall 180.0} buf_a fall] \
        [strandpi::proof::path_value $setupHeld {delay_ff_d_rise 100.0 slew_ff_d_rise 35.0} ff_d rise] \
        [strandpi::proof::path_value $setupHeld {delay_ff_d_fall 100.0 slew_ff_d_fall 35.0} ff_d fall]
} -match approx -result {100.0 180.0 110.625 111.625}

# Equal arrivals on both sides, so only the setup term differs: 6.5 ps at
# 20 ps against 9.25 ps at 30 ps
test path-value-2 {a D slew below the reference's lowers the model path, one above raises it} -body {
    set low {delay_ff_d_rise 100.0 slew_ff_d_rise 20.0}
    set high {delay_ff_d_rise 100.0 slew_ff_d_rise 30.0}
    list [expr {[strandpi::proof::path_value $setupHeld $low ff_d rise] \
            - [strandpi::proof::path_value $setupHeld $high ff_d rise]}] \
        [expr {[strandpi::proof::path_value $setupHeld $high ff_d rise] \
            - [strandpi::proof::path_value $setupHeld $low ff_d rise]}]
} -match approx -result {-2.75 2.75}

test path-value-3 {a D slew outside the setup table's index fails} -body {
    outcome {strandpi::proof::path_value $setupHeld {delay_ff_d_rise 100.0 slew_ff_d_rise 40.01} ff_d rise}
} -result {1 {strandpi::proof::setup_ps: data slew 40.01 ps lies outside the setup table's index, 10 to 40 ps}}

test path-value-4 {a missing or garbled quantity or an unknown kind fails} -body {
    list [outcome {strandpi::proof::path_value $setupHeld {delay_ff_d_rise 100.0} ff_d rise}] \
        [outcome {strandpi::proof::path_value $arcRead {delay_buf_a_rise 100.0} buf_a rise}] \
        [outcome {strandpi::proof::path_value $setupHeld {delay_ff_d_rise 100.0 slew_ff_d_rise 3O} ff_d rise}] \
        [outcome {strandpi::proof::path_value {kind hold} {delay_ff_d_rise 100.0} ff_d rise}]
} -result {{1 {strandpi::proof::path_value: no slew_ff_d_rise}} {1 {strandpi::proof::path_value: no delay_buf_x_rise}} {1 {strandpi::proof::path_value: slew_ff_d_rise "3O" is not a finite number}} {1 {strandpi::proof::path_value: reading arc kind 'hold' is not pin, arc or setup}}}

set onePoint {{100 0.3}}
set oneView  {100 reduced}

proc arc_values {rise fall} {
    dict create {100 0.3} [dict create delay_buf_x_rise $rise delay_buf_x_fall $fall]
}

test path-items-1 {a buffer path just inside and just past 10 % of its own delay, the worse in both orders} -body {
    set reference [arc_values 200.0 200.0]
    set items [strandpi::proof::path_items n $onePoint $oneView [list buf_a $arcRead] \
        [arc_values 219.98 220.02] $reference]
    set swapped [strandpi::proof::path_items n $onePoint $oneView [list buf_a $arcRead] \
        [arc_values 220.02 219.98] $reference]
    list [lmap item $items {format %.3f [strandpi::proof::path_pct [dict get $item model] [dict get $item reference]]}] \
        [dict get [strandpi::proof::worst_pct $items] name] [dict get [strandpi::proof::worst_pct $swapped] name]
} -result {{9.990 10.010} {n path_buf_a_fall L=100 S=0.3 reduced} {n path_buf_a_rise L=100 S=0.3 reduced}}

test path-items-2 {a missing point, a missing arc delay or a garbled one fails} -body {
    set readings [list buf_a $arcRead]
    set reference [arc_values 200.0 200.0]
    list [outcome {strandpi::proof::path_items n $onePoint $oneView $readings {} $reference}] \
        [outcome {strandpi::proof::path_items n $onePoint $oneView $readings \
            [dict create {100 0.3} {delay_buf_x_rise 200.0}] $reference}] \
        [outcome {strandpi::proof::path_items n $onePoint $oneView $readings [arc_values 2l9.98 200.0] $reference}]
} -result {{1 {n: no model values at L=100 S=0.3}} {1 {strandpi::proof::path_value: no delay_buf_x_fall}} {1 {strandpi::proof::path_value: delay_buf_x_rise "2l9.98" is not a finite number}}}

# OpenSTA's data slew of 41 ps lies past the table's 40 ps end, so the
# path has no setup term on that side
test path-items-3 {a data slew outside the setup index leaves the path unjudged, and its figure is never a pass} -body {
    set readings [list ff_d $setupHeld]
    set model [dict create {100 0.3} {delay_ff_d_rise 100.0 slew_ff_d_rise 41.0 delay_ff_d_fall 100.0 slew_ff_d_fall 20.0}]
    set reference [dict create {100 0.3} {delay_ff_d_rise 100.0 slew_ff_d_rise 20.0 delay_ff_d_fall 100.0 slew_ff_d_fall 20.0}]
    set items [strandpi::proof::path_items n $onePoint $oneView $readings $model $reference]
    set worst [strandpi::proof::worst_pct $items]
    list [lmap item $items {dict exists $item unjudged}] [dict get $worst figure] \
        [string match "n path_ff_d_rise L=100 S=0.3 reduced, not judged: model: *data slew 41 ps lies outside*" \
            [dict get $worst name]] \
        [llength [strandpi::proof::errors $items strandpi::proof::path_pct]] \
        [dict get [strandpi::proof::worst_pct [lreverse $items]] figure]
} -result {{1 0} Inf 1 1 Inf}

# Driver pin at 40 ps on both sides, so the wire stage is the sink's
# arrival less 40 ps
proc wire_values {rise fall} {
    dict create {100 0.3} [dict create drv_delay_rise 40.0 drv_delay_fall 40.0 \
        delay_buf_a_rise $rise delay_buf_a_fall $fall]
}

test wire-1 {a 10 ps wire stage 2.01 ps off fails and 1.99 ps off holds, the worse in both orders} -body {
    set reference [wire_values 50.0 50.0]
    set items [strandpi::proof::wire_items n $onePoint $oneView buf_a [wire_values 52.01 51.99] $reference]
    set swapped [strandpi::proof::wire_items n $onePoint $oneView buf_a [wire_values 51.99 52.01] $reference]
    list [lmap item $items {format %.4f [strandpi::proof::excess [dict get $item model] [dict get $item reference]]}] \
        [dict get [strandpi::proof::worst $items] name] [dict get [strandpi::proof::worst $swapped] name]
} -result {{1.0050 0.9950} {n wire_buf_a_rise L=100 S=0.3 reduced} {n wire_buf_a_fall L=100 S=0.3 reduced}}

test wire-2 {a missing driver or sink arrival on either side, or a garbled one, fails} -body {
    set reference [wire_values 50.0 50.0]
    list [outcome {strandpi::proof::wire_items n $onePoint $oneView buf_a \
            [dict create {100 0.3} [dict remove [dict get [wire_values 52.0 52.0] {100 0.3}] drv_delay_fall]] \
            $reference}] \
        [outcome {strandpi::proof::wire_items n $onePoint $oneView buf_a [wire_values 52.0 52.0] \
            [dict create {100 0.3} [dict remove [dict get $reference {100 0.3}] delay_buf_a_rise]]}] \
        [outcome {strandpi::proof::wire_items n $onePoint $oneView buf_a [wire_values 5z 52.0] $reference}]
} -result {{1 {n: no model drv_delay_fall at L=100 S=0.3}} {1 {n: no reference delay_buf_a_rise at L=100 S=0.3}} {1 {n: model delay_buf_a_rise "5z" is not a finite number}}}

# ---------------------------------------------------------------------------
# Band of pad slews left out around zero delay
# ---------------------------------------------------------------------------

set band {100 {q {0.2 0.4}} 300 {q {0.3 0.5} r {0.6 0.7}} 1000 {}}

test band-at-1 {a scanned length takes its own band, one between two the hull of both} -body {
    list [strandpi::proof::band_at $band 100 q] [strandpi::proof::band_at $band 300 q] \
        [strandpi::proof::band_at $band 200 q]
} -result {{0.2 0.4} {0.3 0.5} {0.2 0.5}}

test band-at-2 {the hull is the same whichever neighbour starts lower or reaches higher} -body {
    list [strandpi::proof::band_at {100 {q {0.3 0.5}} 300 {q {0.2 0.4}}} 200 q] \
        [strandpi::proof::band_at {100 {q {0.1 0.6}} 300 {q {0.3 0.4}}} 200 q] \
        [strandpi::proof::band_at {100 {q {0.3 0.4}} 300 {q {0.1 0.6}}} 200 q]
} -result {{0.2 0.5} {0.1 0.6} {0.1 0.6}}

test band-at-3 {beside a length with no band the other one's band holds, with none on either side none} -body {
    list [strandpi::proof::band_at $band 500 q] [strandpi::proof::band_at $band 1000 q] \
        [strandpi::proof::band_at {100 {} 300 {}} 200 q]
} -result {{0.3 0.5} {} {}}

test band-at-4 {each path keeps its own band, and a path with none has none} -body {
    list [strandpi::proof::band_at $band 200 r] [strandpi::proof::band_at $band 300 r] \
        [strandpi::proof::band_at $band 100 r] [strandpi::proof::band_at $band 200 s]
} -result {{0.6 0.7} {0.6 0.7} {} {}}

test band-at-5 {a length just outside the scanned ones fails, as does no scanned length} -body {
    list [outcome {strandpi::proof::band_at $band 99.99 q}] [outcome {strandpi::proof::band_at $band 1000.01 q}] \
        [outcome {strandpi::proof::band_at {} 100 q}]
} -result {{1 {strandpi::proof::band_at: 99.99 um lies outside the scanned lengths, 100 to 1000 um}} {1 {strandpi::proof::band_at: 1000.01 um lies outside the scanned lengths, 100 to 1000 um}} {1 {strandpi::proof::band_at: no scanned lengths}}}

test band-at-6 {a garbled band or length fails} -body {
    list [outcome {strandpi::proof::band_at {100 {q {0.2}} 300 {}} 100 q}] \
        [outcome {strandpi::proof::band_at {100 {q {0.2 O.4}} 300 {}} 100 q}] \
        [outcome {strandpi::proof::band_at {100 {q {0.4 0.2}} 300 {}} 100 q}] \
        [outcome {strandpi::proof::band_at {100 {q {0.2 0.4}} 300} 100 q}] \
        [outcome {strandpi::proof::band_at {100 {q} 300 {}} 100 q}] \
        [outcome {strandpi::proof::band_at $band 2OO q}]
} -result {{1 {strandpi::proof::band_at: band of q at 100 um is not {low high}: 0.2}} {1 {strandpi::proof::band_at: band end of q at 100 um "O.4" is not a finite number}} {1 {strandpi::proof::band_at: band of q at 100 um runs backwards: 0.4 0.2}} {1 {strandpi::proof::band_at: no scanned lengths}} {1 {strandpi::proof::band_at: band at 100 um is not a dict of paths: q}} {1 {strandpi::proof::band_at: length "2OO" is not a finite number}}}

test in-band-1 {a slew on either edge of the band is inside, one just past is outside} -body {
    lmap point {{100 0.2} {100 0.4} {100 0.19999} {100 0.40001} {200 0.45} {1000 0.3}} {
        strandpi::proof::in_band $band $point q
    }
} -result {1 1 0 0 1 0}

test in-band-2 {a garbled slew or a length outside the scanned ones fails} -body {
    list [outcome {strandpi::proof::in_band $band {100 fast} q}] [outcome {strandpi::proof::in_band $band {50 0.3} q}]
} -result {{1 {strandpi::proof::in_band: slew "fast" is not a finite number}} {1 {strandpi::proof::band_at: 50 um lies outside the scanned lengths, 100 to 1000 um}}}

cleanupTests
