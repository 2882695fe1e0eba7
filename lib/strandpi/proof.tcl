# ---------------------------------------------------------------------------
# proof.tcl  model against reference figures of merit
# ---------------------------------------------------------------------------

namespace eval strandpi::proof {
    namespace export allowance excess worst path_pct worst_pct
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc strandpi::proof::Number {who what value} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || !(abs($number) < Inf)} {
        error "$who: $what \"$value\" is not a finite number"
    }
    return $number
}

# 5 % of the reference, never below 2 ps
proc strandpi::proof::allowance {reference} {
    set reference [Number strandpi::proof::allowance reference $reference]
    return [expr {max(0.05 * abs($reference), 2.0)}]
}

proc strandpi::proof::excess {model reference} {
    set model [Number strandpi::proof::excess model $model]
    set reference [Number strandpi::proof::excess reference $reference]
    return [expr {abs($model - $reference) / [allowance $reference]}]
}

proc strandpi::proof::path_pct {model reference} {
    set who strandpi::proof::path_pct
    set model [Number $who model $model]
    set reference [Number $who reference $reference]
    if {$reference == 0} {
        error "$who: reference is zero, percent error undefined"
    }
    return [expr {100.0 * abs($model - $reference) / abs($reference)}]
}

# ---------------------------------------------------------------------------
# Worst item
# ---------------------------------------------------------------------------

# Shared scan. The first item wins a tie, so the pick is stable.
proc strandpi::proof::Worst {who figure items} {
    if {[catch {llength $items} count] || $count == 0} {
        error "$who: no items"
    }
    set best {}
    set index 0
    foreach item $items {
        if {[catch {dict size $item}]} {
            error "$who: item $index is not a dict"
        }
        foreach key {name model reference} {
            if {![dict exists $item $key]} {
                error "$who: item $index has no $key"
            }
        }
        set name [dict get $item name]
        set model [Number $who "model of $name" [dict get $item model]]
        set reference [Number $who "reference of $name" [dict get $item reference]]
        set value [$figure $model $reference]
        if {$best eq {} || $value > [dict get $best figure]} {
            set error [expr {$model - $reference}]
            set percent [expr {$reference == 0 ? {} : 100.0 * $error / abs($reference)}]
            set best [dict create figure $value name $name model $model \
                          reference $reference error_ps $error error_pct $percent]
        }
        incr index
    }
    return $best
}

proc strandpi::proof::worst {items} {
    return [Worst strandpi::proof::worst excess $items]
}

proc strandpi::proof::worst_pct {items} {
    return [Worst strandpi::proof::worst_pct path_pct $items]
}

# ---------------------------------------------------------------------------
# Proof of one pad's nets at one corner
# ---------------------------------------------------------------------------

namespace eval strandpi::proof {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable sample_file nets/ci_sample.tcl
    variable grid_file   nets/ci_grid.tcl
    variable bins        {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
}

proc strandpi::proof::sample_nets {pad} {
    variable root
    variable sample_file
    set sample [strandpi::refnet::read_grid [file join $root $sample_file]]
    if {![dict exists $sample $pad]} {
        error "$sample_file: no nets for pad $pad"
    }
    return [lmap file [dict get $sample $pad] {file join $root $file}]
}

proc strandpi::proof::label {point} {
    return "L=[format %.4g [lindex $point 0]] S=[format %.4g [lindex $point 1]]"
}

# Net context and frozen grid entry, at a corner that sign-off judges
proc strandpi::proof::judged_net {netFile corner} {
    variable root
    variable grid_file
    set judged [strandpi::kit::signoff_corners [file join $root signoff strand_pi.toml]]
    if {$corner ni $judged} {
        error "corner $corner is not judged by sign-off ($judged), so no view is written for it"
    }
    set ctx [strandpi::refnet::context $netFile $corner]
    set entry [strandpi::refnet::grid_entry [file join $root $grid_file] [dict get $ctx net net] $corner]
    return [list $ctx $entry]
}

# Every figure of one net at one corner, with the items behind them.
# -liberty replaces the Liberty files that OpenSTA reads.
proc strandpi::proof::net {netFile corner args} {
    variable grid_file
    set options [Options strandpi::proof::net $args]
    lassign [judged_net $netFile $corner] ctx entry
    if {[llength [dict get $options -liberty]]} {
        dict set ctx liberty [dict get $options -liberty]
    }
    set name [dict get $ctx net net]
    set lengths [dict get $entry lengths]
    set slews [dict get $entry slews]
    set unseen [dict get $entry unseen]
    set low [dict get $entry low]
    set reach [dict get $entry reach]
    set references [strandpi::refnet::cross $lengths $slews]
    if {![llength $unseen]} {
        error "$grid_file: no unseen points for $name at $corner"
    }

    # trend and written views from OpenSTA
    set trend [dict get [strandpi::refnet::trend ctx [concat $references $unseen] {0 Inf} trend] values]
    set writtenTrend [strandpi::refnet::trend ctx $unseen [list $low $reach] views]
    set writtenValues [dict get $writtenTrend values]

    # ngspice on the full ladder and on the pi
    set stageReferences [strandpi::refnet::simulate ctx $references stage references]
    set stageUnseen [strandpi::refnet::simulate ctx $unseen stage unseen]
    set piPoints {}
    foreach point $unseen {
        if {[lindex $point 0] >= $low && [lindex $point 0] <= $reach} {
            lappend piPoints $point
        }
    }
    if {![llength $piPoints]} {
        error "no unseen point of $name at $corner lies in the pi's window of $low to $reach um"
    }
    set piValues [strandpi::refnet::simulate ctx $piPoints pi pi]

    # interpolated stage delay and sink slew
    set quantities [strandpi::refnet::quantities $ctx]
    set tables [strandpi::refnet::interpolant $quantities $lengths $slews $trend $stageReferences]
    set interpItems {}
    foreach point $unseen {
        foreach quantity $quantities {
            set model [strandpi::refnet::predict $tables $quantity [dict get $trend $point $quantity] {*}$point]
            lappend interpItems [dict create name "$name $quantity [label $point]" \
                model $model reference [dict get $stageUnseen $point $quantity]]
        }
    }

    set piItems [lmap item [strandpi::refnet::pi_items $stageUnseen $piValues $piPoints] {
        dict set item name "$name [dict get $item name]"
    }]

    # OpenSTA on the written view against stage.sp. Views are written from
    # path_low up to the lesser of path_high and the reach. Below, OpenSTA
    # misses the c2p pin's charge; above, the pad table misses the c2p
    # waveform's tail, and past the reach OpenSTA's driver model misses the
    # near sink. Those points are kept apart as listed misses.
    set floor [dict get $entry path_low]
    set top [expr {min([dict get $entry path_high], $reach)}]
    set pathItems {}
    set leftOut {}
    set shortOut {}
    set views [dict get $writtenTrend views]
    set written {}
    set short {}
    foreach point $unseen {
        set length [lindex $point 0]
        set view [dict get $views $length]
        if {$length < $floor} {
            lappend short $point
        } elseif {$length <= $top} {
            lappend written $point
        }
        foreach edge {rise fall} {
            foreach pin [sink_pins $ctx] {
                set item [dict create name "$name delay_${pin}_$edge [label $point] $view" \
                    model [dict get $writtenValues $point delay_${pin}_$edge] \
                    reference [dict get $stageUnseen $point delay_${pin}_$edge]]
                if {$length < $floor} {
                    lappend shortOut $item
                } elseif {$length <= $top} {
                    lappend pathItems $item
                } else {
                    lappend leftOut $item
                }
            }
        }
    }
    set long {}
    foreach point $unseen {
        if {[lindex $point 0] > $top} {
            lappend long $point
        }
    }
    lappend shortOut {*}[pad_items $name $short $views $writtenValues $stageUnseen [pad_pins $ctx] delay]
    lappend leftOut {*}[pad_items $name $long $views $writtenValues $stageUnseen [pad_pins $ctx] delay]

    # the failing lengths beside the written range, measured again at both
    # end slews, so the listed errors follow the build
    set index [dict get $ctx slew_index]
    set beside {}
    set sides {}
    foreach key {path_below path_above} side {below above} {
        if {[dict exists $entry $key] && [dict get $entry $key] ne ""} {
            dict set sides [dict get $entry $key] $side
            foreach slew [list [lindex $index 0] [lindex $index end]] {
                lappend beside [list [dict get $entry $key] $slew]
            }
        }
    }
    set besideItems {}
    if {[llength $beside]} {
        set besideTrend [strandpi::refnet::trend ctx $beside [list $low $reach] beside]
        set besideStage [strandpi::refnet::simulate ctx $beside stage beside]
        foreach point $beside {
            set view [dict get $besideTrend views [lindex $point 0]]
            foreach edge {rise fall} {
                foreach pin [concat [sink_pins $ctx] [pad_pins $ctx]] {
                    set quantity delay_${pin}_$edge
                    lappend besideItems [dict create side [dict get $sides [lindex $point 0]] \
                        name "$name $quantity [label $point] $view" \
                        model [dict get $besideTrend values $point $quantity] \
                        reference [dict get $besideStage $point $quantity]]
                }
            }
        }
    }
    set slewItems [slew_items $name $written $views $writtenValues $stageUnseen [sink_pins $ctx]]
    set padItems [pad_items $name $written $views $writtenValues $stageUnseen [pad_pins $ctx] delay]
    set padSlewItems [pad_items $name $written $views $writtenValues $stageUnseen [pad_pins $ctx] slew]

    set pinRuns 0
    dict for {cell pins} [dict get $ctx pin_caps] {
        incr pinRuns [dict size $pins]
    }
    set runs [expr {$pinRuns + [llength $references] + [llength $unseen] + [llength $piPoints] + [llength $beside]}]
    return [dict create net $name low $low reach $reach floor $floor top $top runs $runs dense [expr {48 * [llength [dict get $ctx slew_index]]}] \
        interp $interpItems pi $piItems path $pathItems slew $slewItems pad $padItems pad_slew $padSlewItems \
        left_out $leftOut short_out $shortOut beside $besideItems views $views]
}

proc strandpi::proof::Options {who arguments} {
    if {[catch {strandpi::deck::Options [dict create -liberty {}] $arguments} options]} {
        error "$who: $options"
    }
    return $options
}

proc strandpi::proof::sink_pins {ctx} {
    return [lmap sink [dict get $ctx net sinks] {
        string tolower "[dict get $sink instance]_[dict get $sink pin]"
    }]
}

# The pad pin of every sink that is a pad cell with one, as in stage.sp
proc strandpi::proof::pad_pins {ctx} {
    set pins {}
    foreach sink [dict get $ctx net sinks] {
        set pin [dict get [strandpi::sta::cell [dict get $sink cell]] pad]
        if {$pin ne ""} {
            lappend pins [string tolower "[dict get $sink instance]_$pin"]
        }
    }
    return $pins
}

# OpenSTA's delay or slew at every pad pin, both edges, through the written
# view and the pad's Liberty, against stage.sp
proc strandpi::proof::pad_items {name points views model reference pins what} {
    if {$what ni {delay slew}} {
        error "strandpi::proof::pad_items: what is delay or slew, not '$what'"
    }
    set items {}
    foreach point $points {
        set view [dict get $views [lindex $point 0]]
        foreach edge {rise fall} {
            foreach pin $pins {
                set quantity ${what}_${pin}_$edge
                foreach {side table} [list model $model reference $reference] {
                    if {![dict exists $table $point $quantity]} {
                        error "$name: no $side $quantity at [label $point]"
                    }
                }
                lappend items [dict create name "$name $quantity [label $point] $view" \
                    model [dict get $model $point $quantity] reference [dict get $reference $point $quantity]]
            }
        }
    }
    return $items
}

# OpenSTA's slew at the driver pin and at every sink pin, both edges, against
# stage.sp; each pin's slew is taken at its own library's thresholds on both
# sides
proc strandpi::proof::slew_items {name points views model reference pins} {
    set items {}
    foreach point $points {
        set view [dict get $views [lindex $point 0]]
        foreach edge {rise fall} {
            foreach quantity [list drv_slew_$edge {*}[lmap pin $pins {string cat slew_${pin}_$edge}]] {
                lappend items [dict create name "$name $quantity [label $point] $view" \
                    model [dict get $model $point $quantity] reference [dict get $reference $point $quantity]]
            }
        }
    }
    return $items
}

proc strandpi::proof::histogram {title items {percent 0}} {
    variable bins
    set counts [lrepeat [expr {[llength $bins] + 1}] 0]
    foreach item $items {
        if {$percent} {
            set value [expr {[path_pct [dict get $item model] [dict get $item reference]] / 10.0}]
        } else {
            set value [excess [dict get $item model] [dict get $item reference]]
        }
        set slot 0
        while {$slot < [llength $bins] && $value >= [lindex $bins $slot]} {
            incr slot
        }
        lset counts $slot [expr {[lindex $counts $slot] + 1}]
    }
    set unit [expr {$percent ? "error / 10%" : "error / allowance"}]
    set lines [list "$title ([llength $items] points, $unit)"]
    set low 0.0
    foreach edge [list {*}$bins Inf] count $counts {
        lappend lines [format "  %4.1f to %-4s %5d %s" $low $edge $count [string repeat # $count]]
        set low $edge
    }
    return [join $lines \n]
}

proc strandpi::proof::run {pad corner args} {
    variable root
    set interp {}
    set pi {}
    set path {}
    set slew {}
    set padPath {}
    set padSlew {}
    set leftOut {}
    set shortOut {}
    set beside {}
    set runs 0
    set dense 0
    set reaches {}
    set floors {}
    set tops {}
    foreach netFile [sample_nets $pad] {
        set result [net $netFile $corner {*}$args]
        lappend interp {*}[dict get $result interp]
        lappend pi {*}[dict get $result pi]
        lappend path {*}[dict get $result path]
        lappend slew {*}[dict get $result slew]
        lappend padPath {*}[dict get $result pad]
        lappend padSlew {*}[dict get $result pad_slew]
        lappend leftOut {*}[dict get $result left_out]
        lappend shortOut {*}[dict get $result short_out]
        lappend beside {*}[dict get $result beside]
        incr runs [dict get $result runs]
        incr dense [dict get $result dense]
        lappend reaches [dict get $result reach]
        lappend floors [dict get $result floor]
        lappend tops [dict get $result top]
    }

    set figures {}
    foreach {figure items} [list interp $interp pi $pi slew $slew] {
        set worst [worst $items]
        dict set figures $figure $worst
    }
    set worstPath [worst_pct $path]
    if {![llength $padPath]} {
        error "no whole path through $pad to its pad pin at $corner"
    }
    set worstPad [worst_pct $padPath]
    set worstPadSlew [worst $padSlew]

    set report [file join $root build report]
    file mkdir $report
    set channel [open [file join $report $pad.$corner.hist.txt] w]
    puts $channel "Error histograms of $pad at $corner, from strandpi proof."
    foreach {title items percent} [list interp_excess $interp 0 pi_excess $pi 0 sta_slew_excess $slew 0 \
            stage_path_pct $path 1 pad_path_pct $padPath 1 "pad pin slew excess, no bound" $padSlew 0] {
        puts $channel ""
        puts $channel [histogram $title $items $percent]
    }
    puts $channel ""
    foreach {figure worst} $figures {
        puts $channel "worst ${figure}: [dict get $worst name] model [format %.2f [dict get $worst model]] ps reference [format %.2f [dict get $worst reference]] ps"
    }
    foreach {figure worst} [list stage_path $worstPath pad_path $worstPad pad_slew $worstPadSlew] {
        puts $channel "worst ${figure}: [dict get $worst name] model [format %.2f [dict get $worst model]] ps reference [format %.2f [dict get $worst reference]] ps"
    }
    close $channel

    foreach {figure worst} $figures {
        set base [dict get {interp interp pi pi slew sta_slew} $figure]
        puts [format "%s_excess = %.4f" $base [dict get $worst figure]]
        puts [format "%s_worst_pct = %.3f" $base [expr {abs([dict get $worst error_pct])}]]
        puts [format "%s_worst_ps = %.3f" $base [expr {abs([dict get $worst error_ps])}]]
    }
    puts [format "stage_path_pct = %.3f" [dict get $worstPath figure]]
    puts [format "stage_path_worst_ps = %.3f" [expr {abs([dict get $worstPath error_ps])}]]
    puts [format "pad_path_pct = %.3f" [dict get $worstPad figure]]
    puts [format "pad_path_worst_ps = %.3f" [expr {abs([dict get $worstPad error_ps])}]]
    puts "pad path worst: [dict get $worstPad name]"
    puts [format "pi_reach_um = %.1f" [tcl::mathfunc::min {*}$reaches]]
    puts [format "written_from_um = %.1f" [tcl::mathfunc::max {*}$floors]]
    puts [format "written_to_um = %.1f" [tcl::mathfunc::min {*}$tops]]
    if {[llength $leftOut]} {
        set worstOut [worst_pct $leftOut]
        puts [format "left_out_path_pct = %.3f" [dict get $worstOut figure]]
        puts "left out above the written range: [dict get $worstOut name]"
    }
    if {[llength $shortOut]} {
        set worstShort [worst_pct $shortOut]
        puts [format "left_out_short_path_pct = %.3f" [dict get $worstShort figure]]
        puts "left out below the written range: [dict get $worstShort name]"
    }
    foreach side {below above} {
        set items [lmap item $beside {expr {[dict get $item side] eq $side ? $item : [continue]}}]
        if {[llength $items]} {
            set worstBeside [worst_pct $items]
            puts [format "failing_${side}_path_pct = %.3f" [dict get $worstBeside figure]]
            puts "failing length $side the written range: [dict get $worstBeside name]"
        }
    }
    puts "ngspice_runs = $runs"
    puts "dense_grid_runs = $dense"
}

# ---------------------------------------------------------------------------
# OpenSTA routes side by side
# ---------------------------------------------------------------------------

namespace eval strandpi::proof {
    # Library set and delay calculator of each route. The ccs set holds the
    # project's buffer Liberty with CCS driver tables.
    # set   calculator
    variable routes {
        nldm  arnoldi
        nldm  ccs_ceff
        nldm  dmp_ceff_elmore
        nldm  dmp_ceff_two_pole
        nldm  lumped_cap
        nldm  prima
        ccs   ccs_ceff
        ccs   prima
    }
}

# Liberty files of a route's library set, in read order. OpenSTA 3.1.0 takes
# VDD for the CCS tables from the library that a cell is linked to, which is
# the first one read, but times the cell with the last one read. The CCS set
# therefore puts a copy of the buffer library, under its own library name,
# ahead of the kit's libraries as well as after them.
proc strandpi::proof::route_libraries {set corner} {
    variable root
    switch -- $set {
        nldm {
            return [strandpi::sta::liberty_files $corner]
        }
        ccs {
            set folder [file join $root build lib $corner]
            set timing [file join $folder strand_pi_sg13g2_stdcell_${corner}_ccs.lib]
            set link [file join $folder strand_pi_sg13g2_stdcell_${corner}_ccs_link.lib]
            strandpi::charlib::write {sg13g2_buf_4} $corner $timing -ccs 1
            strandpi::charlib::write {sg13g2_buf_4} $corner $link -ccs 1 \
                -library strand_pi_sg13g2_stdcell_${corner}_ccs_link
            return [list $link [strandpi::kit::stdcell_lib $corner] [strandpi::kit::own_io_lib $corner] $timing]
        }
        default {
            error "unknown library set '$set' (known: nldm ccs)"
        }
    }
}

# Worst OpenSTA slew of every route on the written views at the unseen
# points inside the written range, and the threshold ratio of the pad pin's
# own waveform
proc strandpi::proof::routes {pad corner} {
    variable routes
    set results {}
    foreach netFile [sample_nets $pad] {
        lassign [judged_net $netFile $corner] ctx entry
        set name [dict get $ctx net net]
        set window [list [dict get $entry low] [dict get $entry reach]]
        set top [expr {min([dict get $entry path_high], [dict get $entry reach])}]
        set points {}
        foreach point [dict get $entry unseen] {
            if {[lindex $point 0] >= [dict get $entry path_low] && [lindex $point 0] <= $top} {
                lappend points $point
            }
        }
        if {![llength $points]} {
            error "no unseen point of $name at $corner lies in the written range"
        }
        set stage [strandpi::refnet::simulate ctx $points stage routes -pad_2080 1]
        set linear [strandpi::refnet::simulate ctx $points stage routes_linear -sinks caps]

        set ratios [threshold_ratios $stage $points]
        if {[llength $ratios]} {
            puts [format "%s pad pin slew 10/90 over 20/80 on stage.sp: %.3f to %.3f at %d points" $name \
                [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] [llength $points]]
        }

        set libraries {}
        foreach {set calculator} $routes {
            if {![dict exists $libraries $set]} {
                dict set libraries $set [route_libraries $set $corner]
            }
            dict set ctx liberty [dict get $libraries $set]
            dict set ctx calculator $calculator
            set trend [strandpi::refnet::trend ctx $points $window routes_${set}_$calculator]
            set items [slew_items $name $points [dict get $trend views] [dict get $trend values] $stage [sink_pins $ctx]]
            set worst [worst $items]
            dict lappend results "$set $calculator" $worst
            puts [format "route %-4s %-18s sta_slew_excess %6.2f  %6.1f%% %7.1f ps  %s" $set $calculator \
                [dict get $worst figure] [dict get $worst error_pct] [dict get $worst error_ps] [dict get $worst name]]

            # the kit's own route by pin and edge, against stage.sp and
            # against the same ladder with linear sink pins
            if {$set eq "nldm" && $calculator eq $strandpi::sta::calculator} {
                set linearItems [slew_items $name $points [dict get $trend views] [dict get $trend values] \
                    $linear [sink_pins $ctx]]
                foreach {against list} [list stage.sp $items "linear pins" $linearItems] {
                    foreach quantity [lsort -unique [lmap item $list {lindex [dict get $item name] 1}]] {
                        set picked {}
                        foreach item $list {
                            if {[lindex [dict get $item name] 1] eq $quantity} {
                                lappend picked $item
                            }
                        }
                        set low [tcl::mathfunc::min {*}[lmap item $picked {Percent $item}]]
                        set high [tcl::mathfunc::max {*}[lmap item $picked {Percent $item}]]
                        puts [format "  %-18s against %-11s %-20s %6.1f%% to %6.1f%%" $calculator $against \
                            $quantity $low $high]
                    }
                }
                puts [format "  %-18s best point's worst slew excess %.2f" $calculator [best_point $items $points]]
            }
        }
    }
    return $results
}

# 10/90 over 20/80 of every pad pin edge that stage.sp measured both ways
proc strandpi::proof::threshold_ratios {stage points} {
    set ratios {}
    foreach point $points {
        dict for {quantity value} [dict get $stage $point] {
            if {[regexp {^slew2080_(.+)$} $quantity -> rest]} {
                if {![dict exists $stage $point slew_$rest]} {
                    error "[label $point]: $quantity has no slew_$rest beside it"
                }
                lappend ratios [expr {[Number threshold_ratios slew_$rest [dict get $stage $point slew_$rest]] \
                    / [Number threshold_ratios $quantity $value]}]
            }
        }
    }
    return $ratios
}

# Least over the points of the worst excess at each point
proc strandpi::proof::best_point {items points} {
    set best {}
    foreach point $points {
        set label [label $point]
        set here {}
        foreach item $items {
            if {[string first " $label " "[dict get $item name] "] >= 0} {
                lappend here $item
            }
        }
        set figure [dict get [worst $here] figure]
        if {$best eq {} || $figure < $best} {
            set best $figure
        }
    }
    if {$best eq {}} {
        error "strandpi::proof::best_point: no points"
    }
    return $best
}

proc strandpi::proof::Percent {item} {
    return [expr {100.0 * ([dict get $item model] - [dict get $item reference]) / abs([dict get $item reference])}]
}

# ---------------------------------------------------------------------------
# Written views
# ---------------------------------------------------------------------------

# One SPEF a reference length, up to the reach, for the corners sign-off
# judges; past the reach nothing is written.
proc strandpi::proof::write_views {netFile corner folder} {
    variable root
    lassign [judged_net $netFile $corner] ctx entry
    set name [dict get $ctx net net]
    set window [list [dict get $entry low] [dict get $entry reach]]
    file mkdir $folder
    set written {}
    foreach length [dict get $entry lengths] {
        if {$length < [dict get $entry path_low]
                || $length > min([dict get $entry path_high], [dict get $entry reach])} {
            continue
        }
        set tree [strandpi::refnet::tree ctx $length]
        set record [strandpi::reduce::record $tree]
        lassign [strandpi::spef::view $tree [strandpi::refnet::tree ctx $length 1] $record "" $window $name] kind text
        set file [file join $folder [format "%s_%s_%gum_%s.spef" $name $corner [format %.0f $length] $kind]]
        set source [file join {*}[lrange [file split [file normalize $netFile]] [llength [file split $root]] end]]
        set channel [open $file w]
        puts $channel "// generated by strandpi::proof::write_views from $source"
        puts -nonewline $channel [strandpi::spef::file_text $name [list $text]]
        close $channel
        lappend written $file
    }
    return $written
}

# ---------------------------------------------------------------------------
# Smoke runs
# ---------------------------------------------------------------------------

# Every arc of every pad through both edges at the four corners of its
# index; padlib fails the call if a run misses a measure or an output does
# not settle.
proc strandpi::proof::smoke {pads corner} {
    foreach pad $pads {
        foreach arc [strandpi::padlib::arcs $pad] {
            lassign [strandpi::padlib::kit_grid $pad $arc $corner] slews loads
            set points {}
            foreach slew [list [lindex $slews 0] [lindex $slews end]] {
                foreach load [list [lindex $loads 0] [lindex $loads end]] {
                    lappend points [list $slew $load]
                }
            }
            set results [strandpi::padlib::simulate $pad $arc $corner $points]
            dict for {key values} $results {
                set delays {}
                dict for {name value} $values {
                    if {[string match *cell_* $name]} {
                        lappend delays [format "%s %.1f ps" $name [expr {$value * 1000.0}]]
                    }
                }
                puts "smoke $corner $pad $arc at [lindex $key 0] ns, [lindex $key 1] pF: [join $delays {, }]"
            }
        }
    }
}
