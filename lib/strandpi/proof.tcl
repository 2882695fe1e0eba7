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
        error "$who: reference is zero, percent undefined"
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

# Every net file under nets/ whose pad is PAD, in name order
proc strandpi::proof::all_nets {pad} {
    variable root
    set files {}
    foreach file [lsort [glob -nocomplain -directory [file join $root nets] *.tcl]] {
        if {[file tail $file] in {ci_grid.tcl ci_sample.tcl}} {
            continue
        }
        if {[dict get [strandpi::ladder::read_net $file] pad cell] eq $pad} {
            lappend files $file
        }
    }
    if {![llength $files]} {
        error "nets: no net file for pad $pad"
    }
    return $files
}

proc strandpi::proof::pad_nets {pad which} {
    switch -- $which {
        sample  { return [sample_nets $pad] }
        all     { return [all_nets $pad] }
        default { error "nets are sample or all, not '$which'" }
    }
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
    # near sink. Those points are kept apart as listed misses. A net whose
    # paths hold at no dense length is written nowhere, and every point of
    # it is left out.
    set floor [dict get $entry path_low]
    if {$floor eq ""} {
        set floor Inf
        set top Inf
    } else {
        set top [expr {min([dict get $entry path_high], $reach)}]
    }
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
                if {$floor == Inf} {
                    lappend leftOut $item
                } elseif {$length < $floor} {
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
        if {[lindex $point 0] > $top || $floor == Inf} {
            lappend long $point
        }
    }
    if {$floor == Inf} {
        set short {}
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
    set critical {}
    foreach length $lengths {
        lappend critical [format %.0f $length] [strandpi::reduce::critical_sink \
            [dict get [strandpi::reduce::record [strandpi::refnet::tree ctx $length]] elmore]]
    }
    return [dict create net $name low $low reach $reach floor $floor top $top runs $runs critical $critical \
        dense [expr {48 * [llength [dict get $ctx slew_index]]}] \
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

# The pad pin of every sink pin timed on to one, as in stage.sp
proc strandpi::proof::pad_pins {ctx} {
    set pins {}
    foreach sink [dict get $ctx net sinks] {
        set pin [strandpi::kit::pad_pin [dict get $sink cell] [dict get $sink pin]]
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

# The driver delay items of a pi item list, by the drv_delay_ quantity in their names
proc strandpi::proof::delay_items {items} {
    return [lmap item $items {
        expr {[lsearch -glob [dict get $item name] drv_delay_*] >= 0 ? $item : [continue]}
    }]
}

# Absolute errors of the items, as excess over max(5%, 2 ps) or as whole-path percent
proc strandpi::proof::errors {items figure} {
    return [lmap item $items {$figure [dict get $item model] [dict get $item reference]}]
}

# Text and PNG histograms of every judged figure at the unseen points
proc strandpi::proof::histograms {pad corner panels} {
    variable root
    set folder [file join $root build report]
    file mkdir $folder
    set base [file join $folder $pad.$corner.hist]
    set lines [list "Error histograms of $pad at $corner, from strandpi proof."]
    set plots {}
    foreach panel $panels {
        lappend lines "" {*}[strandpi::histogram::text [dict get $panel title] [dict get $panel values] \
            [dict get $panel bound] [dict get $panel unit]]
        lappend plots $panel
    }
    set channel [open $base.txt w]
    puts $channel [join $lines \n]
    close $channel
    strandpi::histogram::png $base.png $plots
    return [list $base.txt $base.png]
}

# Proves the pad's nets (the CI sample or all of them) and prints the
# figures over all of them and per net
proc strandpi::proof::run {pad corner args} {
    set options [strandpi::deck::Options [dict create -nets sample -liberty {}] $args]
    set figures {interp pi slew path pad pad_slew left_out short_out beside}
    foreach figure $figures {
        set all($figure) {}
    }
    set nets {}
    foreach netFile [pad_nets $pad [dict get $options -nets]] {
        set result [net $netFile $corner -liberty [dict get $options -liberty]]
        foreach figure $figures {
            lappend all($figure) {*}[dict get $result $figure]
        }
        lappend nets $result
    }

    # histograms over every net of the pad
    set panels {}
    foreach {title figure measure bound unit} {
        interp_excess   interp   excess   1  "multiples of max(5%, 2 ps)"
        pi_excess       pi       excess   1  "multiples of max(5%, 2 ps)"
        sta_slew_excess slew     excess   1  "multiples of max(5%, 2 ps), not gated"
        stage_path_pct  path     path_pct 10 "% of the path delay"
        pad_path_pct    pad      path_pct 10 "% of the path delay"
        pad_slew_excess pad_slew excess   1  "multiples of max(5%, 2 ps)"
    } {
        if {[llength $all($figure)]} {
            lappend panels [dict create title "$pad $title" values [errors $all($figure) $measure] \
                bound $bound unit $unit]
        }
    }
    foreach file [histograms $pad $corner $panels] {
        puts "histogram $file"
    }

    # figures over every net; a pad whose nets end at no pad pin has no
    # pad pin slew
    foreach {figure base} {interp interp pi pi slew sta_slew pad_slew pad_slew} {
        if {![llength $all($figure)]} {
            if {$figure ne "pad_slew"} {
                puts "$base: no point of $pad is written at $corner, so none is compared"
            }
            continue
        }
        set worst [worst $all($figure)]
        puts [format "%s_excess = %.4f" $base [dict get $worst figure]]
        puts [format "%s_worst_pct = %.3f" $base [expr {abs([dict get $worst error_pct])}]]
        puts [format "%s_worst_ps = %.3f" $base [expr {abs([dict get $worst error_ps])}]]
        puts "$base worst: [dict get $worst name]"
    }
    # the pi's driver delay alone, which both planted faults must move
    set piDelay [delay_items $all(pi)]
    if {[llength $piDelay]} {
        set worst [worst $piDelay]
        puts [format "pi_delay_excess = %.4f" [dict get $worst figure]]
        puts "pi delay worst: [dict get $worst name]"
    }
    if {![llength $all(path)]} {
        puts "stage paths: no net of $pad is written at $corner, so none is judged"
    }
    foreach {figure base} {path stage_path pad pad_path} {
        if {[llength $all($figure)]} {
            set worst [worst_pct $all($figure)]
            puts [format "%s_pct = %.3f" $base [dict get $worst figure]]
            puts [format "%s_worst_ps = %.3f" $base [expr {abs([dict get $worst error_ps])}]]
            puts "[string map {_ { }} $base] worst: [dict get $worst name]"
        }
    }
    puts [format "pi_reach_um = %.1f" [tcl::mathfunc::min {*}[lmap result $nets {dict get $result reach}]]]
    set written [lmap result $nets {expr {[dict get $result floor] == Inf ? [continue] : $result}}]
    if {[llength $written]} {
        puts [format "written_from_um = %.1f" [tcl::mathfunc::max {*}[lmap result $written {dict get $result floor}]]]
        puts [format "written_to_um = %.1f" [tcl::mathfunc::min {*}[lmap result $written {dict get $result top}]]]
    }
    if {[llength $all(left_out)]} {
        set worstOut [worst_pct $all(left_out)]
        puts [format "left_out_path_pct = %.3f" [dict get $worstOut figure]]
        puts "left out above the written range, or of a net written nowhere: [dict get $worstOut name]"
    }
    if {[llength $all(short_out)]} {
        set worstShort [worst_pct $all(short_out)]
        puts [format "left_out_short_path_pct = %.3f" [dict get $worstShort figure]]
        puts "left out below the written range: [dict get $worstShort name]"
    }
    foreach side {below above} {
        set items [lmap item $all(beside) {expr {[dict get $item side] eq $side ? $item : [continue]}}]
        if {[llength $items]} {
            set worstBeside [worst_pct $items]
            puts [format "failing_${side}_path_pct = %.3f" [dict get $worstBeside figure]]
            puts "failing length $side the written range: [dict get $worstBeside name]"
        }
    }
    puts "ngspice_runs = [tcl::mathop::+ {*}[lmap result $nets {dict get $result runs}]]"
    puts "dense_grid_runs = [tcl::mathop::+ {*}[lmap result $nets {dict get $result dense}]]"

    # figures of each net
    foreach result $nets {
        set name [dict get $result net]
        foreach {figure base} {interp interp pi pi slew sta_slew pad_slew pad_slew} {
            if {[llength [dict get $result $figure]]} {
                puts [format "%s_excess_%s = %.4f" $base $name [dict get [worst [dict get $result $figure]] figure]]
            }
        }
        if {[llength [dict get $result path]]} {
            puts [format "stage_path_pct_%s = %.3f" $name [dict get [worst_pct [dict get $result path]] figure]]
            set range [format "written %.0f to %.0f um" [dict get $result floor] [dict get $result top]]
        } else {
            set range "written nowhere"
        }
        foreach {key label} {short_out below left_out above} {
            if {[llength [dict get $result $key]]} {
                set worstOut [worst_pct [dict get $result $key]]
                puts [format "left_out_%s_path_pct_%s = %.3f" $label $name [dict get $worstOut figure]]
                puts "left out $label, worst: [dict get $worstOut name]"
            }
        }
        if {[llength [dict get $result pad]]} {
            puts [format "pad_path_pct_%s = %.3f" $name [dict get [worst_pct [dict get $result pad]] figure]]
        }
        puts [format "net %s: pi window %.0f to %.0f um, %s, %d ngspice runs against %d on the dense grid" \
            $name [dict get $result low] [dict get $result reach] $range [dict get $result runs] [dict get $result dense]]
        puts "net $name critical sink by reference length, um: [dict get $result critical]"
    }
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
            strandpi::charlib::write {sg13g2_buf_4 sg13g2_buf_8} $corner $timing -ccs 1
            strandpi::charlib::write {sg13g2_buf_4 sg13g2_buf_8} $corner $link -ccs 1 \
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
        if {[dict get $entry path_low] eq ""} {
            error "$name at $corner is written nowhere, so it has no routes to compare"
        }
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
    if {[dict get $entry path_low] eq ""} {
        return {}
    }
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
# not settle. CAPACITANCE is padlib::write's.
proc strandpi::proof::smoke {pads corner capacitance} {
    foreach pad $pads {
        set capacitances [strandpi::padlib::Capacitances $capacitance $pad]
        foreach arc [strandpi::padlib::arcs $pad] {
            set pinOptions [strandpi::padlib::pin_options $pad $arc $capacitances]
            lassign [strandpi::padlib::kit_grid $pad $arc $corner] slews loads
            set points {}
            foreach slew [list [lindex $slews 0] [lindex $slews end]] {
                foreach load [list [lindex $loads 0] [lindex $loads end]] {
                    lappend points [list $slew $load]
                }
            }
            set results [strandpi::padlib::simulate $pad $arc $corner $points {*}$pinOptions]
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
