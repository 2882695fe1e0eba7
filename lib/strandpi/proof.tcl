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

# Every figure of one net at one corner, with the items behind them
proc strandpi::proof::net {netFile corner} {
    variable grid_file
    lassign [judged_net $netFile $corner] ctx entry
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

    # OpenSTA on the written view against stage.sp. No view is written past
    # the reach, where OpenSTA's own driver model misses the near sink, so
    # those points are kept apart as a listed miss.
    set pathItems {}
    set slewItems {}
    set leftOut {}
    set views [dict get $writtenTrend views]
    foreach point $unseen {
        set view [dict get $views [lindex $point 0]]
        set written [expr {[lindex $point 0] <= $reach}]
        foreach edge {rise fall} {
            if {$written} {
                lappend slewItems [dict create name "$name drv_slew_$edge [label $point] $view" \
                    model [dict get $writtenValues $point drv_slew_$edge] \
                    reference [dict get $stageUnseen $point drv_slew_$edge]]
            }
            foreach sink [dict get $ctx net sinks] {
                set pin [string tolower "[dict get $sink instance]_[dict get $sink pin]"]
                set item [dict create name "$name delay_${pin}_$edge [label $point] $view" \
                    model [dict get $writtenValues $point delay_${pin}_$edge] \
                    reference [dict get $stageUnseen $point delay_${pin}_$edge]]
                if {$written} {
                    lappend pathItems $item
                    lappend slewItems [dict create name "$name slew_${pin}_$edge [label $point] $view" \
                        model [dict get $writtenValues $point slew_${pin}_$edge] \
                        reference [dict get $stageUnseen $point slew_${pin}_$edge]]
                } else {
                    lappend leftOut $item
                }
            }
        }
    }

    set pinRuns 0
    dict for {cell pins} [dict get $ctx pin_caps] {
        incr pinRuns [dict size $pins]
    }
    set runs [expr {$pinRuns + [llength $references] + [llength $unseen] + [llength $piPoints]}]
    return [dict create net $name low $low reach $reach runs $runs dense [expr {48 * [llength [dict get $ctx slew_index]]}] \
        interp $interpItems pi $piItems path $pathItems slew $slewItems left_out $leftOut views $views]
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

proc strandpi::proof::run {pad corner} {
    variable root
    set interp {}
    set pi {}
    set path {}
    set slew {}
    set leftOut {}
    set runs 0
    set dense 0
    set reaches {}
    foreach netFile [sample_nets $pad] {
        set result [net $netFile $corner]
        lappend interp {*}[dict get $result interp]
        lappend pi {*}[dict get $result pi]
        lappend path {*}[dict get $result path]
        lappend slew {*}[dict get $result slew]
        lappend leftOut {*}[dict get $result left_out]
        incr runs [dict get $result runs]
        incr dense [dict get $result dense]
        lappend reaches [dict get $result reach]
    }

    set figures {}
    foreach {figure items} [list interp $interp pi $pi slew $slew] {
        set worst [worst $items]
        dict set figures $figure $worst
    }
    set worstPath [worst_pct $path]

    set report [file join $root build report]
    file mkdir $report
    set channel [open [file join $report $pad.$corner.hist.txt] w]
    puts $channel "Error histograms of $pad at $corner, from strandpi proof."
    foreach {title items percent} [list interp_excess $interp 0 pi_excess $pi 0 sta_slew_excess $slew 0 stage_path_pct $path 1] {
        puts $channel ""
        puts $channel [histogram $title $items $percent]
    }
    puts $channel ""
    foreach {figure worst} $figures {
        puts $channel "worst ${figure}: [dict get $worst name] model [format %.2f [dict get $worst model]] ps reference [format %.2f [dict get $worst reference]] ps"
    }
    puts $channel "worst stage_path: [dict get $worstPath name] model [format %.2f [dict get $worstPath model]] ps reference [format %.2f [dict get $worstPath reference]] ps"
    close $channel

    foreach {figure worst} $figures {
        set base [dict get {interp interp pi pi slew sta_slew} $figure]
        puts [format "%s_excess = %.4f" $base [dict get $worst figure]]
        puts [format "%s_worst_pct = %.3f" $base [expr {abs([dict get $worst error_pct])}]]
        puts [format "%s_worst_ps = %.3f" $base [expr {abs([dict get $worst error_ps])}]]
    }
    puts [format "stage_path_pct = %.3f" [dict get $worstPath figure]]
    puts [format "stage_path_worst_ps = %.3f" [expr {abs([dict get $worstPath error_ps])}]]
    puts [format "pi_reach_um = %.1f" [tcl::mathfunc::min {*}$reaches]]
    if {[llength $leftOut]} {
        set worstOut [worst_pct $leftOut]
        puts [format "left_out_path_pct = %.3f" [dict get $worstOut figure]]
        puts "left out past the reach: [dict get $worstOut name]"
    }
    puts "ngspice_runs = $runs"
    puts "dense_grid_runs = $dense"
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
        if {$length > [dict get $entry reach]} {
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

# Every pad through both edges at both end slews of its core pin's index;
# the pool fails the call if any run misses a measure.
proc strandpi::proof::smoke {pads corner} {
    variable root
    set header [file join $root build headers $corner.sp]
    strandpi::deck::header $corner $header
    set jobs {}
    foreach pad $pads {
        set netlist [file join $root build netlists $corner $pad.sp]
        if {![file exists $netlist]} {
            strandpi::netlist::write $pad $corner $netlist
        }
        set index [strandpi::liberty::slew_index [strandpi::kit::io_lib $corner] $pad pad c2p]
        foreach edge {rise fall} {
            foreach slew [list [lindex $index 0] [lindex $index end]] {
                lappend jobs [list "$pad $edge $slew" [strandpi::deck::pad $pad $edge [expr {$slew * 1000.0}] \
                    -corner $corner -header $header -netlist $netlist]]
            }
        }
    }
    set results [strandpi::pool::run smoke $jobs]
    dict for {id measures} $results {
        puts "smoke $corner $id: [join [lmap {name value} $measures {format "%s %.1f ps" $name [expr {$value * 1e12}]}] {, }]"
    }
}
