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

test options-1 {an unknown or unpaired proof option fails} -body {
    list [catch {strandpi::proof::Options who {-libraries x}} one] $one \
        [catch {strandpi::proof::Options who {-liberty}} two] $two
} -result {1 {who: unknown option -libraries (known: -liberty)} 1 {who: option -liberty has no value}}

cleanupTests
