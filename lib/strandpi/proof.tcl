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

        # an unjudged item is the worst, as a figure that is never a pass
        if {[dict exists $item unjudged]} {
            if {$best eq {} || [dict get $best figure] < Inf} {
                set best [dict create figure Inf name "$name, not judged: [dict get $item unjudged]" \
                    model {} reference {} error_ps Inf error_pct Inf]
            }
            incr index
            continue
        }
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
# Paths through the sink's own cell
# ---------------------------------------------------------------------------

# Setup table of a flip-flop's data pin for one edge of the data, from its
# Liberty, as {data clock rows} in ps with rows by data slew. The table's
# axes may come in either order.
proc strandpi::proof::setup_table {file cell pin read edge} {
    if {$edge ni {rise fall}} {
        error "strandpi::proof::setup_table: edge is rise or fall, not '$edge'"
    }
    set table [strandpi::liberty::arc_group $file $cell $pin [dict get $read related] \
        [dict get $read type] ${edge}_constraint]
    set ps [expr {1000.0 * [strandpi::liberty::time_ns $file]}]
    set index_1 [lmap value [dict get $table index_1] {expr {$value * $ps}}]
    set index_2 [lmap value [dict get $table index_2] {expr {$value * $ps}}]
    set rows [lmap row [dict get $table rows] {lmap value $row {expr {$value * $ps}}}]
    switch -- [dict get $table variables] {
        {constrained_pin_transition related_pin_transition} {
            return [list $index_1 $index_2 $rows]
        }
        {related_pin_transition constrained_pin_transition} {
            set columns {}
            for {set j 0} {$j < [llength $index_2]} {incr j} {
                lappend columns [lmap row $rows {lindex $row $j}]
            }
            return [list $index_2 $index_1 $columns]
        }
        default {
            error "$file:[dict get $table line]: $cell/$pin ${edge}_constraint runs over\
                '[dict get $table variables]', not the data and clock pin transitions"
        }
    }
}

# Setup requirement in ps at a data slew and a clock slew, both in ps, by
# bilinear lookup as OpenSTA does it. A slew outside the table's index is
# an error, never an extrapolation.
proc strandpi::proof::setup_ps {table slew clock} {
    set who strandpi::proof::setup_ps
    lassign $table data clocks rows
    foreach {what value axis} [list "data slew" $slew $data "clock slew" $clock $clocks] {
        # a slew on an index end may differ from it in the last bit after
        # the unit scaling, so the ends take 1e-6 ps of rounding
        set value [Number $who $what $value]
        if {$value < [lindex $axis 0] - 1e-6 || $value > [lindex $axis end] + 1e-6} {
            error [format "%s: %s %.6g ps lies outside the setup table's index, %.6g to %.6g ps" \
                $who $what $value [lindex $axis 0] [lindex $axis end]]
        }
    }
    return [strandpi::charlib::bilinear $data $clocks $rows $slew $clock]
}

# The reading arc of every sink pin of a net, by pin name, with the setup
# tables of a flip-flop's data pin read from the kit's stdcell Liberty
proc strandpi::proof::readings {ctx} {
    set readings {}
    foreach sink [dict get $ctx net sinks] {
        set cell [dict get $sink cell]
        set pin [dict get $sink pin]
        set name [string tolower "[dict get $sink instance]_$pin"]
        set read [strandpi::kit::reads $cell $pin]
        if {[llength $read] && [dict get $read kind] eq "arc"} {
            dict set read quantity [string tolower "[dict get $sink instance]_[dict get $read to]"]
        } elseif {[llength $read] && [dict get $read kind] eq "setup"} {
            set file [strandpi::kit::stdcell_lib [dict get $ctx corner]]
            foreach edge {rise fall} {
                dict set read tables $edge [setup_table $file $cell $pin $read $edge]
            }
        } else {
            set read [dict create kind pin]
        }
        dict set readings $name $read
    }
    return $readings
}

# The whole path to a sink pin and on through its reading arc, on one side:
# VALUES holds that side's quantities at one point, in ps. A flip-flop's
# path adds the setup requirement at that side's own data slew.
proc strandpi::proof::path_value {read values pin edge} {
    set who strandpi::proof::path_value
    switch -- [dict get $read kind] {
        pin {
            set keys [list delay_${pin}_$edge]
        }
        arc {
            set keys [list delay_[dict get $read quantity]_$edge]
        }
        setup {
            set keys [list delay_${pin}_$edge slew_${pin}_$edge]
        }
        default {
            error "$who: reading arc kind '[dict get $read kind]' is not pin, arc or setup"
        }
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$who: no $key"
        }
    }
    set value [Number $who [lindex $keys 0] [dict get $values [lindex $keys 0]]]
    if {[dict get $read kind] eq "setup"} {
        set slew [Number $who [lindex $keys 1] [dict get $values [lindex $keys 1]]]
        set value [expr {$value + [setup_ps [dict get $read tables $edge] $slew \
            [expr {1000.0 * [dict get $read clock_ns]}]]}]
    }
    return $value
}

# Whole-path items at POINTS, both edges, every sink pin: OpenSTA's MODEL
# against ngspice's REFERENCE, each through the reading arc at its own slews
proc strandpi::proof::path_items {name points views readings model reference} {
    set items {}
    foreach point $points {
        set view [dict get $views [lindex $point 0]]
        foreach edge {rise fall} {
            dict for {pin read} $readings {
                set item [dict create name "$name path_${pin}_$edge [label $point] $view"]
                foreach {side table} [list model $model reference $reference] {
                    if {![dict exists $table $point]} {
                        error "$name: no $side values at [label $point]"
                    }

                    # A data slew outside the setup index leaves the path
                    # unjudged, which fails its row without voiding the others.
                    if {[catch {path_value $read [dict get $table $point] $pin $edge} value options]} {
                        if {![string match "*outside the setup table's index*" $value]} {
                            return -options $options $value
                        }
                        dict set item unjudged "$side: $value"
                        set value {}
                    }
                    dict set item $side $value
                }
                lappend items $item
            }
        }
    }
    return $items
}

# ---------------------------------------------------------------------------
# Paths from the pad pin through the pad's receiver
# ---------------------------------------------------------------------------

# True when the net is driven by its pad through the pad's receiver
proc strandpi::proof::from_pad {ctx} {
    return [expr {[dict get $ctx net driver cell] eq [dict get $ctx net pad cell]}]
}

# The left-out band of pad slews {low high} in ns of one path QUANTITY at
# LENGTH, from the frozen BAND {length {quantity {low high} ...} ...} of the
# scanned lengths: at a scanned length its own band, between two the hull of
# both, and {} where neither has one for that path. A length outside the
# scanned ones is an error.
proc strandpi::proof::band_at {band length quantity} {
    set who strandpi::proof::band_at
    set length [Number $who length $length]
    if {[catch {dict size $band} size] || $size == 0} {
        error "$who: no scanned lengths"
    }
    set lengths [lsort -real [dict keys $band]]
    if {$length < [lindex $lengths 0] || $length > [lindex $lengths end]} {
        error [format "%s: %.6g um lies outside the scanned lengths, %.6g to %.6g um" $who $length \
            [lindex $lengths 0] [lindex $lengths end]]
    }
    set near {}
    foreach scanned $lengths {
        if {$scanned == $length} {
            set near [list $scanned]
            break
        }
        if {$scanned < $length} {
            set near [list $scanned]
        } else {
            lappend near $scanned
            break
        }
    }
    set low {}
    set high {}
    foreach scanned $near {
        set paths [dict get $band $scanned]
        if {[catch {dict size $paths}]} {
            error "$who: band at $scanned um is not a dict of paths: $paths"
        }
        if {![dict exists $paths $quantity]} {
            continue
        }
        set range [dict get $paths $quantity]
        if {[llength $range] != 2} {
            error "$who: band of $quantity at $scanned um is not {low high}: $range"
        }
        lassign $range from to
        set from [Number $who "band start of $quantity at $scanned um" $from]
        set to [Number $who "band end of $quantity at $scanned um" $to]
        if {$to < $from} {
            error "$who: band of $quantity at $scanned um runs backwards: $range"
        }
        set low [expr {$low eq {} ? $from : min($low, $from)}]
        set high [expr {$high eq {} ? $to : max($high, $to)}]
    }
    return [expr {$low eq {} ? {} : [list $low $high]}]
}

# True when POINT {L S} lies inside the left-out band of path QUANTITY
proc strandpi::proof::in_band {band point quantity} {
    set range [band_at $band [lindex $point 0] $quantity]
    if {![llength $range]} {
        return 0
    }
    set slew [Number strandpi::proof::in_band slew [lindex $point 1]]
    return [expr {$slew >= [lindex $range 0] && $slew <= [lindex $range 1]}]
}

# OpenSTA's wire stage, from the driver pin to every sink pin, against
# ngspice's, both edges, at every point
proc strandpi::proof::wire_items {name points views pins model reference} {
    set items {}
    foreach point $points {
        set view [dict get $views [lindex $point 0]]
        foreach edge {rise fall} {
            foreach pin $pins {
                foreach {side table} [list model $model reference $reference] {
                    foreach key [list delay_${pin}_$edge drv_delay_$edge] {
                        if {![dict exists $table $point $key]} {
                            error "$name: no $side $key at [label $point]"
                        }
                        set value($key) [Number $name "$side $key" [dict get $table $point $key]]
                    }
                    set stage($side) [expr {$value(delay_${pin}_$edge) - $value(drv_delay_$edge)}]
                }
                lappend items [dict create name "$name wire_${pin}_$edge [label $point] $view" \
                    model $stage(model) reference $stage(reference)]
            }
        }
    }
    return $items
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
        if {[string match ci_* [file tail $file]]} {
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
    set views [dict get $writtenTrend views]
    set written {}
    set short {}
    set long {}
    foreach point $unseen {
        set length [lindex $point 0]
        if {$floor == Inf || $length > $top} {
            lappend long $point
        } elseif {$length < $floor} {
            lappend short $point
        } else {
            lappend written $point
        }
    }

    # Whole paths run on through each sink's reading arc, each side at its
    # own slews. A net driven through the pad's receiver starts at the pad
    # pin, so its paths are pad paths; the ones inside the frozen band of
    # pad slews around their zero crossing are left out, and the wire stage
    # is judged at every point of the written range.
    set readings [readings $ctx]
    set pads [pad_pins $ctx]
    set shortOut [concat [path_items $name $short $views $readings $writtenValues $stageUnseen] \
        [pad_items $name $short $views $writtenValues $stageUnseen $pads delay]]
    set leftOut [concat [path_items $name $long $views $readings $writtenValues $stageUnseen] \
        [pad_items $name $long $views $writtenValues $stageUnseen $pads delay]]
    set pathItems {}
    set padItems {}
    set p2cItems {}
    set bandItems {}
    set wireItems {}
    if {[from_pad $ctx]} {
        foreach point $written {
            foreach item [path_items $name [list $point] $views $readings $writtenValues $stageUnseen] {
                if {[in_band [dict get $entry band] $point [lindex [dict get $item name] 1]]} {
                    lappend bandItems $item
                } else {
                    lappend p2cItems $item
                }
            }
        }
        set wireItems [wire_items $name $written $views [sink_pins $ctx] $writtenValues $stageUnseen]
    } else {
        set pathItems [path_items $name $written $views $readings $writtenValues $stageUnseen]
        set padItems [pad_items $name $written $views $writtenValues $stageUnseen $pads delay]
    }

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
        set besideViews [dict get $besideTrend views]
        set besideValues [dict get $besideTrend values]
        foreach point $beside {
            set items [concat [path_items $name [list $point] $besideViews $readings $besideValues $besideStage] \
                [pad_items $name [list $point] $besideViews $besideValues $besideStage $pads delay]]
            if {[from_pad $ctx]} {
                lappend items {*}[wire_items $name [list $point] $besideViews [sink_pins $ctx] \
                    $besideValues $besideStage]
            }
            foreach item $items {
                lappend besideItems [dict set item side [dict get $sides [lindex $point 0]]]
            }
        }
    }
    set slewItems [slew_items $name $written $views $writtenValues $stageUnseen [sink_pins $ctx]]
    set padSlewItems [pad_items $name $written $views $writtenValues $stageUnseen $pads slew]

    # OpenSTA against ngspice at the sink pins themselves, from the pad pin,
    # at every unseen point of the written range, as the error's span in ps
    # over the delays' span
    set pinSpan {}
    if {[from_pad $ctx] && [llength $written]} {
        set errors {}
        set delays {}
        foreach point $written {
            foreach edge {rise fall} {
                foreach pin [sink_pins $ctx] {
                    set reference [dict get $stageUnseen $point delay_${pin}_$edge]
                    lappend errors [expr {abs([dict get $writtenValues $point delay_${pin}_$edge] - $reference)}]
                    lappend delays $reference
                }
            }
        }
        set pinSpan [list [tcl::mathfunc::min {*}$errors] [tcl::mathfunc::max {*}$errors] \
            [tcl::mathfunc::min {*}$delays] [tcl::mathfunc::max {*}$delays] [llength $errors]]
    }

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
        p2c $p2cItems band $bandItems wire $wireItems pin_span $pinSpan \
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

# Absolute errors of the judged items, as excess over max(5%, 2 ps) or as
# whole-path percent; an unjudged item shows in its figure's line instead
proc strandpi::proof::errors {items figure} {
    return [lmap item $items {
        expr {[dict exists $item unjudged] ? [continue] : [$figure [dict get $item model] [dict get $item reference]]}
    }]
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
    set figures {interp pi slew path pad p2c pad_slew band wire left_out short_out beside}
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
        p2c_path_pct    p2c      path_pct 10 "% of the path delay, outside the band"
        pad_slew_excess pad_slew excess   1  "multiples of max(5%, 2 ps)"
        wire_stage_excess wire   excess   1  "multiples of max(5%, 2 ps)"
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
    foreach {figure base} {interp interp pi pi slew sta_slew pad_slew pad_slew wire wire_stage} {
        if {![llength $all($figure)]} {
            if {$figure ni {pad_slew wire}} {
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
    if {![llength $all(path)] && ![llength $all(pad)] && ![llength $all(p2c)]} {
        puts "paths: no net of $pad is written at $corner, so none is judged"
    }
    foreach {figure base} {path stage_path pad pad_path p2c p2c_path} {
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
    if {[llength $all(band)]} {
        set worstBand [worst_pct $all(band)]
        puts [format "band_path_pct = %.3f" [dict get $worstBand figure]]
        puts [format "band_path_worst_ps = %.3f" [expr {abs([dict get $worstBand error_ps])}]]
        puts "left out inside the band of pad slews around zero delay: [dict get $worstBand name]"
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
        set paths [lmap item $items {expr {[string match "* wire_*" [dict get $item name]] ? [continue] : $item}}]
        if {[llength $paths]} {
            set worstBeside [worst_pct $paths]
            puts [format "failing_${side}_path_pct = %.3f" [dict get $worstBeside figure]]
            puts "failing length $side the written range: [dict get $worstBeside name]"
            set wires [lmap item $items {expr {[string match "* wire_*" [dict get $item name]] ? $item : [continue]}}]
            if {[llength $wires]} {
                set worstWire [worst $wires]
                puts [format "failing_${side}_wire_stage_excess = %.4f" [dict get $worstWire figure]]
                puts "failing length $side the written range, wire stage: [dict get $worstWire name]"
            }
        }
    }
    puts "ngspice_runs = [tcl::mathop::+ {*}[lmap result $nets {dict get $result runs}]]"
    puts "dense_grid_runs = [tcl::mathop::+ {*}[lmap result $nets {dict get $result dense}]]"

    # figures of each net
    foreach result $nets {
        set name [dict get $result net]
        foreach {figure base} {interp interp pi pi slew sta_slew pad_slew pad_slew wire wire_stage} {
            if {[llength [dict get $result $figure]]} {
                puts [format "%s_excess_%s = %.4f" $base $name [dict get [worst [dict get $result $figure]] figure]]
            }
        }
        if {[llength [dict get $result band]]} {
            set worstBand [worst_pct [dict get $result band]]
            puts [format "band_path_pct_%s = %.3f" $name [dict get $worstBand figure]]
            puts [format "band_path_worst_ps_%s = %.3f" $name [expr {abs([dict get $worstBand error_ps])}]]
        }
        if {[llength [dict get $result pin_span]]} {
            lassign [dict get $result pin_span] least most from to count
            puts [format "net %s sink pins from the pad pin, OpenSTA against ngspice: %.1f to %.1f ps over\
                delays from %.0f to %.0f ps, %d items at the unseen points of the written range" $name $least $most $from $to $count]
        }
        if {[llength [dict get $result path]]} {
            puts [format "stage_path_pct_%s = %.3f" $name [dict get [worst_pct [dict get $result path]] figure]]
        }
        if {[dict get $result floor] != Inf} {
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
        foreach {key base} {pad pad_path p2c p2c_path} {
            if {[llength [dict get $result $key]]} {
                puts [format "%s_pct_%s = %.3f" $base $name [dict get [worst_pct [dict get $result $key]] figure]]
            }
        }

        # the whole paths of each sink pin, through its reading arc
        set bySink {}
        foreach item [concat [dict get $result path] [dict get $result p2c]] {
            if {[regexp {^path_(.+)_(rise|fall)$} [lindex [dict get $item name] 1] -> pin]} {
                dict lappend bySink $pin $item
            }
        }
        dict for {pin items} $bySink {
            set worst [worst_pct $items]
            puts [format "sink_path_pct_%s_%s = %.3f" $name $pin [dict get $worst figure]]
            puts [format "sink path %s %s worst: %s (%.2f ps)" $name $pin [dict get $worst name] \
                [expr {abs([dict get $worst error_ps])}]]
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
