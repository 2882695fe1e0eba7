# ---------------------------------------------------------------------------
# spef.test  Reduced and ladder D_NET views
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
foreach stage {kit liberty tech ladder reduce spef} {
    source [file join $here .. lib strandpi $stage.tcl]
}
set tech [strandpi::tech::read [strandpi::kit::tech_lef]]
set shipped [strandpi::ladder::read_net [file join $here .. nets out4ma_c2p.tcl]]
set single [strandpi::ladder::read_net [file join $here cases nets c2p_only.tcl]]
set corner typ_1p2V_3p3V_25C
# sink pin capacitances in fF, as strandpi::pincap measured them at a 20 ps step
set pins {sg13g2_IOPadOut4mA {c2p 39.471} sg13g2_dfrbp_1 {D 1.717}}

# The reduced view rebuilt as a tree must give the record's Elmore delays
proc view_tree {tree plan} {
    set order {w0 w1}
    set parent [dict create w1 [list w0 [dict get $plan r_pi]]]
    set cap [dict create w0 [dict get $plan c2] w1 [dict get $plan c1]]
    set sinks {}
    set index 1
    foreach sink [dict get $tree sinks] {
        set name [dict get $sink name]
        set at [lsearch -exact [dict get $plan loads] $name]
        lassign [lrange [dict get $plan loads] [expr {$at + 1}] [expr {$at + 3}]] side ohm added
        set node w[incr index]
        lappend order $node
        dict set parent $node [list [expr {$side eq "far" ? "w1" : "w0"}] $ohm]
        dict set cap $node $added
        lappend sinks [dict create name $name node $node pin_cap_ff [dict get $sink pin_cap_ff]]
    }
    dict create net view corner x length 0 root w0 order $order parent $parent cap $cap sinks $sinks
}

proc same_elmore {a b} {
    foreach {name value} [dict get $a elmore] {
        if {abs($value - [dict get $b elmore $name]) > 1e-6 * abs($value)} {
            return "$name $value [dict get $b elmore $name]"
        }
    }
    return ok
}

test spef-1.1 {reduced view at 1000 um: near flip-flop, far pad, Elmore kept} -body {
    set tree [strandpi::ladder::build $shipped $tech $corner 1000 -pin_caps $pins]
    set record [strandpi::reduce::record $tree]
    set plan [strandpi::spef::reduced_plan $tree $record]
    set view [strandpi::reduce::record [view_tree $tree $plan]]
    list [lmap {name side ohm added} [dict get $plan loads] {set side}] [same_elmore $record $view] \
        [expr {abs([dict get $view y1] - [dict get $record y1]) < 1e-9 * [dict get $record y1]}]
} -result {{far near} ok 1}

test spef-1.2 {reduced view of a single sink keeps the pi moments within 0.1%} -body {
    set tree [strandpi::ladder::build $single $tech $corner 2000 -pin_caps $pins]
    set record [strandpi::reduce::record $tree]
    set view [strandpi::reduce::record [view_tree $tree [strandpi::spef::reduced_plan $tree $record]]]
    list [same_elmore $record $view] \
        [expr {abs([dict get $view y2] / [dict get $record y2] - 1) < 1e-3}] \
        [expr {abs([dict get $view y3] / [dict get $record y3] - 1) < 1e-3}]
} -result {ok 1 1}

test spef-1.3 {the near flip-flop hangs from the driver pin from 40 um on} -body {
    set sides {}
    foreach length {20 30 40 5000} {
        set tree [strandpi::ladder::build $shipped $tech $corner $length -pin_caps $pins]
        set plan [strandpi::spef::reduced_plan $tree [strandpi::reduce::record $tree]]
        lappend sides [lindex [dict get $plan loads] 5]
    }
    set sides
} -result {far far near near}

# A lumped load behind one resistor leaves no charge for c1
test spef-1.4 {no reduced view for a lumped RC, so the ladder is written} -body {
    set tree [dict create net lumped corner x length 0 root w0 order {w0 w1} \
        parent {w1 {w0 1000.0}} cap {w0 0.0 w1 0.0} sinks {{name far_A node w1 pin_cap_ff 50.0}} \
        driver {instance drv cell sg13g2_buf_4 input A output X}]
    set record [strandpi::reduce::record $tree]
    list [strandpi::spef::reduced_plan $tree $record] \
        [catch {strandpi::spef::reduced $tree $record s0_} message] $message
} -result {{} 1 {net lumped at 0 um has no reduced view}}

test spef-2.1 {ladder view names pins and numbers internal nodes} -body {
    set tree [strandpi::ladder::build $single $tech $corner 20 -pin_caps $pins]
    set text [strandpi::spef::ladder $tree s0_]
    list [regexp -all -line {^\d+ \S+ \S+ \S+$} $text] [string match {*D_NET s0_net 1.84*} $text] \
        [regexp {\*I s0_drv:X O \*D sg13g2_buf_4} $text] [regexp {s0_net:3 s0_pad0:c2p} $text]
} -result {4 1 1 1}

test spef-2.2 {reduced view holds the pi and one resistor a load} -body {
    set tree [strandpi::ladder::build $shipped $tech $corner 1000 -pin_caps $pins]
    set text [strandpi::spef::reduced $tree [strandpi::reduce::record $tree] s1_]
    list [regexp -all -line {^\d+ s1_\S+ s1_\S+ \S+$} $text] [regexp {\d s1_drv:X s1_net:1 } $text] \
        [regexp {\d s1_drv:X s1_ff:D } $text] [regexp {\d s1_net:1 s1_pad0:c2p } $text]
} -result {3 1 1 1}

cleanupTests
