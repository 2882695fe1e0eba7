# ---------------------------------------------------------------------------
# charlib.tcl  Buffer Liberty from the project's own ngspice runs
# ---------------------------------------------------------------------------

namespace eval strandpi::charlib {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # stimulus timing, ps; settling grows with the load
    variable start_ps        100
    variable settle_ps       1000
    variable settle_ps_per_pf 8000
    variable tstep_ps        1
    variable step_ps         1

    # Liberty thresholds, shares of vdd
    variable delay_level 0.5
    variable slew_levels {0.2 0.8}

    # measures of one deck, lower case as the pool returns them
    variable tables   {cell_rise rise_transition cell_fall fall_transition}
    variable charges  {charge_rise charge_fall}
    variable settled  {settled_high settled_low}

    # Output levels, as shares of vdd, at which the load current is sampled
    # for the CCS tables. The ends stay inside the 0.2 % settling margin, so
    # every level is crossed on both edges.
    variable ccs_levels {
        0.005 0.01 0.02 0.04 0.07 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
        0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.93 0.96 0.98 0.99 0.995
    }

    # Points added to the kit's index by refine, and the worst midpoint there
    # as a share of max(2.5 %, 1 ps)
    # cell         corner             slews ns   loads pF                  worst
    variable added {
        sg13g2_buf_4 typ_1p2V_3p3V_25C {{1.885}   {0.01258 0.02415 0.0473}} 0.909
        sg13g2_buf_8 typ_1p2V_3p3V_25C {{}        {0.02428 0.04755 0.0941}} 0.908
    }
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc strandpi::charlib::ps {value} {
    return [format %.10gp $value]
}


# Edge times in ps: a rising ramp, settling, a falling ramp, settling
proc strandpi::charlib::edges {ramp_ps load_pf} {
    variable start_ps
    variable settle_ps
    variable settle_ps_per_pf
    set settle [expr {$settle_ps + $settle_ps_per_pf * $load_pf}]
    set riseEnd [expr {$start_ps + $ramp_ps}]
    set fallStart [expr {$riseEnd + $settle}]
    set fallEnd [expr {$fallStart + $ramp_ps}]
    return [dict create rise_start $start_ps rise_end $riseEnd \
        fall_start $fallStart fall_end $fallEnd settled [expr {$fallEnd + $settle}] \
        stop [expr {$fallEnd + $settle + $start_ps}]]
}

proc strandpi::charlib::Crossing {name from fromLevel to toLevel edge after} {
    return [format {.meas tran %s trig v(%s) val={%s*vdd} td=%s %s=1 targ v(%s) val={%s*vdd} td=%s %s=1} \
        $name $from $fromLevel [ps $after] $edge $to $toLevel [ps $after] $edge]
}

proc strandpi::charlib::deck {cell corner slew_ns load_pf args} {
    variable tstep_ps
    variable step_ps
    variable delay_level
    variable slew_levels
    variable ccs_levels
    set options [strandpi::deck::Options [dict create -header "" -netlist "" -step_ps $step_ps] $args]
    strandpi::kit::corner $corner
    set slew [Positive "input slew" $slew_ns]
    set load [Positive "load" $load_pf]
    set step [Positive "-step_ps" [dict get $options -step_ps]]
    lassign [Includes $corner [dict get $options -header] [dict get $options -netlist]] header netlist

    # a straight ramp whose 20/80 share is the Liberty slew
    set ramp [expr {1000.0 * $slew / ([lindex $slew_levels 1] - [lindex $slew_levels 0])}]
    set times [edges $ramp $load]
    set points [list 0 0 [ps [dict get $times rise_start]] 0 [ps [dict get $times rise_end]] {{vdd}} \
        [ps [dict get $times fall_start]] {{vdd}} [ps [dict get $times fall_end]] 0]
    set stimulus "va a 0 pwl([join $points])"

    # delay, slew, input charge and settling of each edge
    lassign $slew_levels low high
    set measures {}
    foreach edge {rise fall} from [list $low $high] to [list $high $low] \
            end {fall_start settled} level {settled_high settled_low} {
        set after [dict get $times ${edge}_start]
        lappend measures \
            [Crossing cell_$edge a $delay_level x $delay_level $edge $after] \
            [Crossing ${edge}_transition x $from x $to $edge $after] \
            [format {.meas tran charge_%s integ i(va) from=%s to=%s} $edge [ps $after] \
                [ps [dict get $times $end]]] \
            [format {.meas tran %s find v(x) at=%s} $level [ps [dict get $times $end]]]
    }

    # load current at each output level, for the CCS tables
    foreach edge {rise fall} {
        set after [ps [dict get $times ${edge}_start]]
        set index 0
        foreach share $ccs_levels {
            set level [expr {$edge eq "rise" ? $share : 1.0 - $share}]
            set when [format {when v(x)={%.6g*vdd} td=%s %s=1} $level $after $edge]
            lappend measures \
                [format {.meas tran ccs_%s_t%d %s} $edge $index $when] \
                [format {.meas tran ccs_%s_i%d find i(vload) %s} $edge $index $when]
            incr index
        }
    }

    # ngspice 45 stopped 7 of 101 trial runs with "timestep too small" at the
    # stop time when it fell on the whole or half steps that its time points
    # take after a breakpoint. A stop 0.37 of a step past them failed none of
    # 100, so every stop is put there.
    set stop [expr {(floor([dict get $times stop] / $step) + 0.37) * $step}]

    set include [expr {$netlist eq "" ? "* no sign-off netlist" : ".include $netlist"}]
    return [strandpi::deck::Template cell.sp [list \
        @CELL@ $cell @CORNER@ $corner @SLEW@ [format %g $slew] @LOAD@ [format %.12g $load] \
        @HEADER@ $header @STDCELL@ [Stdcell $cell] @NETLIST@ $include \
        @DELMIN@ [format %.3g [expr {1e-23 * $step}]] @STIMULUS@ $stimulus \
        @MEAS@ [join $measures \n] \
        @TSTEP@ [ps $tstep_ps] @TSTOP@ [ps $stop] @TMAX@ [ps $step]]]
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc strandpi::charlib::Positive {who value} {
    if {![string is double -strict $value] || !($value > 0) || !($value < Inf)} {
        error "$who must be a positive number: '$value'"
    }
    return [expr {double($value)}]
}

proc strandpi::charlib::Slurp {file} {
    if {[catch {open $file r} channel]} {
        error "$file: cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Header and extra netlist of every deck; sign-off supplies both when it runs
proc strandpi::charlib::Includes {corner header netlist} {
    variable root
    if {$header eq "" && [info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        set header $::env(SIGNOFF_HEADER)
    }
    if {$header eq ""} {
        set header [file join $root build headers $corner.sp]
        if {![file exists $header]} {
            strandpi::deck::header $corner $header
        }
    }
    if {$netlist eq "" && [info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set netlist $::env(SIGNOFF_NETLIST)
    }
    foreach file [list $header $netlist] {
        if {$file ne "" && ![file readable $file]} {
            error "$file: cannot be read"
        }
    }
    return [list [file normalize $header] [expr {$netlist eq "" ? "" : [file normalize $netlist]}]]
}

# The kit netlist, once its subcircuit of CELL is found with the buffer's ports
proc strandpi::charlib::Stdcell {cell} {
    set file [strandpi::kit::stdcell_spice]
    set text [Slurp $file]
    set pattern "(?ni)^\\.subckt\\s+[regsub -all {\W} $cell {\\&}]\\s+(\[^\\n\]*)$"
    if {![regexp -indices $pattern $text match ports]} {
        error "$file: no subcircuit $cell"
    }
    set line [strandpi::liberty::line_at $text [lindex $match 0]]
    set names [string toupper [string trim [string range $text {*}$ports]]]
    if {$names ne "X A VDD VSS"} {
        error "$file:$line: $cell has ports '$names', not the buffer's X A VDD VSS"
    }
    return [file normalize $file]
}

# ---------------------------------------------------------------------------
# Kit index and geometry
# ---------------------------------------------------------------------------

# index_2 of the first cell_rise table of the arc into OUTPUT from RELATED, in pF
proc strandpi::charlib::load_index {file cell output related} {
    lassign [strandpi::liberty::pin_body $file $cell $output] text start end
    set body [string range $text $start $end]
    set from 0
    while {[regexp -indices -start $from {timing\s*\(\s*\)\s*\{} $body match]} {
        set from [lindex $match 1]
        set span [strandpi::liberty::group $body timing "" [expr {[lindex $match 0] - 1}]]
        set timing [string range $body {*}$span]
        if {[regexp "related_pin\\s*:\\s*\"?$related\"?\\s*;" $timing]
            && [regexp {cell_rise\s*\([^)]*\)\s*\{[^\}]*?index_2\s*\(\s*"([^"]*)"} $timing -> list]} {
            return [strandpi::liberty::numbers "$file: $cell/$output index_2" $list]
        }
        set from [lindex $span 1]
    }
    error "$file: $cell/$output has no cell_rise table from $related"
}

# Slew and load index of the kit's own Liberty for the arc A to X
proc strandpi::charlib::kit_grid {cell corner} {
    set file [strandpi::kit::stdcell_lib $corner]
    return [list [strandpi::liberty::slew_index $file $cell X A] [load_index $file $cell X A]]
}

# Width and height of the cell's MACRO in the kit LEF, um
proc strandpi::charlib::lef_size {cell} {
    set file [file join [strandpi::kit::root] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set text [Slurp $file]
    set name [regsub -all {\W} $cell {\\&}]
    if {![regexp -indices "(?n)^\\s*MACRO\\s+$name\\s*$" $text macro]} {
        error "$file: no MACRO $cell"
    }
    if {![regexp -indices -start [lindex $macro 1] "(?n)^\\s*END\\s+$name\\s*$" $text close]} {
        set line [strandpi::liberty::line_at $text [lindex $macro 0]]
        error "$file:$line: MACRO $cell has no END"
    }
    set body [string range $text [lindex $macro 1] [lindex $close 0]]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]
            || $width <= 0 || $height <= 0} {
        set line [strandpi::liberty::line_at $text [lindex $macro 0]]
        error "$file:$line: MACRO $cell has no usable SIZE"
    }
    return [list [expr {double($width)}] [expr {double($height)}]]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc strandpi::charlib::Key {slew load} {
    return [list [format %.6g $slew] [format %.6g $load]]
}

# Measures of each {slew load} point, one deck a point, all through the pool
proc strandpi::charlib::simulate {cell corner points args} {
    set vdd [dict get [strandpi::kit::corner $corner] vdd]
    set jobs {}
    set seen {}
    foreach point $points {
        set key [Key {*}$point]
        if {[dict exists $seen $key]} continue
        dict set seen $key 1
        lappend jobs [list $key [deck $cell $corner {*}$key {*}$args]]
    }
    set runs [strandpi::pool::run charlib_$cell $jobs]

    set results [dict create]
    foreach job $jobs {
        set key [lindex $job 0]
        if {![dict exists $runs $key]} {
            error "charlib $cell $corner: no run came back for slew [lindex $key 0] ns, load [lindex $key 1] pF"
        }
        dict set results $key [Check $cell $corner $key $vdd [dict get $runs $key]]
    }
    return $results
}

# A finite value of the measure NAME, or an error naming the run
proc strandpi::charlib::Measured {who measures name} {
    if {![dict exists $measures $name]} {
        error "$who: run has no measure $name"
    }
    set value [dict get $measures $name]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$who: measure $name is not a number: '$value'"
    }
    return $value
}

# Every measure present and sane, times turned to ns and charges to pF of swing
proc strandpi::charlib::Check {cell corner key vdd measures} {
    variable tables
    variable charges
    variable settled
    set who "charlib $cell $corner at slew [lindex $key 0] ns, load [lindex $key 1] pF"
    foreach name [concat $tables $charges $settled] {
        Measured $who $measures $name
    }

    set values [dict create]
    foreach name $tables {
        set value [expr {1e9 * [dict get $measures $name]}]
        if {[string match *transition $name] && $value <= 0} {
            error "$who: $name is not positive: $value ns"
        }
        dict set values $name $value
    }

    # input charge: drawn from the source on the rising edge, returned on the falling one
    set rise [dict get $measures charge_rise]
    set fall [dict get $measures charge_fall]
    if {!($rise < 0) || !($fall > 0)} {
        error "$who: input charge has the wrong sign (rise $rise C, fall $fall C)"
    }
    dict set values rise_capacitance [expr {1e12 * abs($rise) / $vdd}]
    dict set values fall_capacitance [expr {1e12 * abs($fall) / $vdd}]

    # A run that stops before the output reaches the rail would start the
    # falling edge from the wrong level, so it is refused.
    set high [dict get $measures settled_high]
    set low [dict get $measures settled_low]
    if {abs($high - $vdd) > 0.002 * $vdd || abs($low) > 0.002 * $vdd} {
        error "$who: output did not settle (high $high V, low $low V, vdd $vdd V)"
    }

    foreach edge {rise fall} {
        dict set values ccs_$edge [Current $who $key $edge $measures]
    }
    return $values
}

# One CCS vector of an edge: load currents in uA at times in ns from the
# input's 50 % crossing, which is the reference time. OpenSTA interpolates
# the early current across slews at a fixed time, so this time base keeps
# the vectors of neighbouring slews aligned.
proc strandpi::charlib::Current {who key edge measures} {
    variable ccs_levels
    variable slew_levels
    lassign $key slew load
    set ramp [expr {1000.0 * $slew / ([lindex $slew_levels 1] - [lindex $slew_levels 0])}]
    set start [expr {[dict get [edges $ramp $load] ${edge}_start] + $ramp / 2.0}]
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set times {}
    set currents {}
    set previous -Inf
    for {set index 0} {$index < [llength $ccs_levels]} {incr index} {
        set time [expr {(1e12 * [Measured $who $measures ccs_${edge}_t$index] - $start) / 1000.0}]
        set current [expr {1e6 * [Measured $who $measures ccs_${edge}_i$index]}]
        if {!($time > $previous)} {
            error "$who: $edge load current times do not increase at level $index ($time ns)"
        }
        if {!($sign * $current > 0)} {
            error "$who: $edge load current at level $index has the wrong sign ($current uA)"
        }
        lappend times $time
        lappend currents $current
        set previous $time
    }
    return [dict create reference 0 times $times currents $currents]
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

# Rows over slew, columns over load, from the results of simulate
proc strandpi::charlib::Table {results slews loads name} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get $results [Key $slew $load] $name]
        }
        lappend rows $row
    }
    return $rows
}

proc strandpi::charlib::Interval {axis value} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0} {
        error "an axis needs two points: $axis"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {$value < [lindex $axis $index+1]} break
    }
    return $index
}

# Bilinear lookup as OpenSTA does it, straight lines beyond the ends
proc strandpi::charlib::bilinear {slews loads table slew load} {
    set i [Interval $slews $slew]
    set j [Interval $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews $i+1]
    set l0 [lindex $loads $j]
    set l1 [lindex $loads $j+1]
    set u [expr {($slew - $s0) / double($s1 - $s0)}]
    set v [expr {($load - $l0) / double($l1 - $l0)}]
    set v00 [lindex $table $i $j]
    set v01 [lindex $table $i $j+1]
    set v10 [lindex $table $i+1 $j]
    set v11 [lindex $table $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
                  + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# Interpolation error over its allowance: max(PCT % of the value, FLOOR ns)
proc strandpi::charlib::excess {model reference pct floor_ns} {
    set allowance [expr {max(abs($reference) * $pct / 100.0, $floor_ns)}]
    return [expr {abs($model - $reference) / $allowance}]
}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

proc strandpi::charlib::Midpoint {low high} {
    set middle [expr {double([format %.4g [expr {($low + $high) / 2.0}]])}]
    if {!($middle > $low && $middle < $high)} {
        error "no 4-digit point between $low and $high"
    }
    return $middle
}

# Midpoints of a grid: slew midpoints on grid loads, load midpoints on grid
# slews, and cell centres, each as {kind i j slew load}
proc strandpi::charlib::midpoints {slews loads} {
    set points {}
    set rows [llength $slews]
    set columns [llength $loads]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            if {$i + 1 < $rows} {
                set slewMiddle [Midpoint $slew [lindex $slews $i+1]]
                lappend points [list slew $i $j $slewMiddle $load]
            }
            if {$j + 1 < $columns} {
                set loadMiddle [Midpoint $load [lindex $loads $j+1]]
                lappend points [list load $i $j $slew $loadMiddle]
            }
            if {$i + 1 < $rows && $j + 1 < $columns} {
                lappend points [list centre $i $j $slewMiddle $loadMiddle]
            }
        }
    }
    return $points
}

# Worst table error at each midpoint, as {excess table ngspice interpolated};
# NAMES are the tables judged, the buffer's four when empty
proc strandpi::charlib::judge {slews loads results pct floor_ns {names ""}} {
    variable tables
    if {![llength $names]} {
        set names $tables
    }
    foreach name $names {
        set table($name) [Table $results $slews $loads $name]
    }
    set judged {}
    foreach point [midpoints $slews $loads] {
        lassign $point kind i j slew load
        set worst {-1}
        foreach name $names {
            set reference [dict get $results [Key $slew $load] $name]
            set model [bilinear $slews $loads $table($name) $slew $load]
            set value [excess $model $reference $pct $floor_ns]
            if {$value > [lindex $worst 0]} {
                set worst [list $value $name $reference $model]
            }
        }
        lappend judged [list $point $worst]
    }
    return $judged
}

# Worst midpoint overall and the worst that each slew and load interval is
# blamed for; a centre counts against the axis whose own midpoints beside it
# are worse, and against the slew axis on a tie.
proc strandpi::charlib::blame {judged rows columns} {
    set edge [dict create]
    foreach item $judged {
        lassign $item point worst
        lassign $point kind i j
        if {$kind ne "centre"} {
            dict set edge $kind,$i,$j [lindex $worst 0]
        }
    }
    set slewBad [lrepeat [expr {$rows - 1}] 0.0]
    set loadBad [lrepeat [expr {$columns - 1}] 0.0]
    set top {}
    foreach item $judged {
        lassign $item point worst
        lassign $point kind i j
        set value [lindex $worst 0]
        if {![llength $top] || $value > [lindex $top 0]} {
            set top [list $value $point $worst]
        }
        set axis $kind
        if {$kind eq "centre"} {
            foreach key [list slew,$i,$j slew,$i,[expr {$j + 1}] load,$i,$j load,[expr {$i + 1}],$j] {
                if {![dict exists $edge $key]} {
                    error "centre $i $j has no midpoint $key beside it"
                }
            }
            set alongSlew [expr {max([dict get $edge slew,$i,$j], [dict get $edge slew,$i,[expr {$j + 1}]])}]
            set alongLoad [expr {max([dict get $edge load,$i,$j], [dict get $edge load,[expr {$i + 1}],$j])}]
            set axis [expr {$alongSlew >= $alongLoad ? "slew" : "load"}]
        }
        if {$axis eq "slew" && $value > [lindex $slewBad $i]} {
            lset slewBad $i $value
        }
        if {$axis eq "load" && $value > [lindex $loadBad $j]} {
            lset loadBad $j $value
        }
    }
    if {![llength $top]} {
        error "no midpoints to judge"
    }
    return [dict create top $top slew $slewBad load $loadBad]
}

# AXIS with its worst interval split at the midpoint, when that interval is
# over its allowance and the axis holds fewer than MOST points
proc strandpi::charlib::divide {axis bad most} {
    set worst [tcl::mathfunc::max {*}$bad]
    if {$worst <= 1.0 || [llength $axis] >= $most} {
        return $axis
    }
    set index [lsearch -exact -real $bad $worst]
    return [lsort -real [linsert $axis end [Midpoint [lindex $axis $index] [lindex $axis $index+1]]]]
}

# Kit index refined one slew and one load point a round until every midpoint
# is within max(PCT %, FLOOR ps) of ngspice
proc strandpi::charlib::refine {cell corner args} {
    set options [strandpi::deck::Options [dict create -header "" -netlist "" -step_ps "" \
        -pct 2.5 -floor_ps 1.0 -most 12] $args]
    set deckOptions [DeckOptions $options]
    set pct [Positive -pct [dict get $options -pct]]
    set floor [expr {[Positive -floor_ps [dict get $options -floor_ps]] / 1000.0}]
    set most [Positive -most [dict get $options -most]]
    return [grow "charlib $cell $corner" [kit_grid $cell $corner] \
        [list [namespace current]::SimulateAt $cell $corner $deckOptions] {} $pct $floor $most]
}

proc strandpi::charlib::SimulateAt {cell corner options points} {
    return [simulate $cell $corner $points {*}$options]
}

# The grid engine behind refine, for any arc. KIT is the starting {slews
# loads}, RUN a command prefix that takes {slew load} points and returns
# their measures by Key, NAMES the tables judged (the buffer's when empty),
# FLOOR in ns. WHO heads the line printed each round.
proc strandpi::charlib::grow {who kit run names pct floor most} {
    lassign $kit kitSlews kitLoads
    set slews $kitSlews
    set loads $kitLoads
    set rounds 0
    while 1 {
        incr rounds
        set points [Points $slews $loads]
        foreach point [midpoints $slews $loads] {
            lappend points [lrange $point 3 4]
        }
        set results [{*}$run $points]
        set blamed [blame [judge $slews $loads $results $pct $floor $names] [llength $slews] [llength $loads]]
        set top [dict get $blamed top]
        puts [format "%s round %d: %dx%d grid, worst midpoint %.3f of its allowance" \
            $who $rounds [llength $slews] [llength $loads] [lindex $top 0]]
        if {[lindex $top 0] <= 1.0} break

        set newSlews [divide $slews [dict get $blamed slew] $most]
        set newLoads [divide $loads [dict get $blamed load] $most]
        if {$newSlews eq $slews && $newLoads eq $loads} break
        set slews $newSlews
        set loads $newLoads
    }

    lassign $top excess point worst
    lassign $point kind i j slew load
    lassign $worst excess table reference model
    set addedSlews [lmap value $slews {expr {$value in $kitSlews ? [continue] : $value}}]
    set addedLoads [lmap value $loads {expr {$value in $kitLoads ? [continue] : $value}}]
    return [dict create slews $slews loads $loads added_slews $addedSlews added_loads $addedLoads \
        met [expr {$excess <= 1.0}] rounds $rounds runs [dict size $results] \
        worst [dict create excess $excess table $table kind $kind slew $slew load $load \
            ngspice $reference interpolated $model \
            error_ps [expr {1000.0 * abs($model - $reference)}] \
            error_pct [expr {$reference == 0 ? Inf : 100.0 * abs($model - $reference) / abs($reference)}]]]
}

proc strandpi::charlib::DeckOptions {options} {
    set deckOptions {}
    foreach key {-header -netlist -step_ps} {
        if {[dict exists $options $key] && [dict get $options $key] ne ""} {
            lappend deckOptions $key [dict get $options $key]
        }
    }
    return $deckOptions
}

proc strandpi::charlib::Points {slews loads} {
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Kit index with the points refine added; a cell or corner with no record is
# refined here, which runs ngspice over the grid and its midpoints.
proc strandpi::charlib::grid {cell corner args} {
    variable added
    strandpi::kit::corner $corner
    lassign [kit_grid $cell $corner] slews loads
    foreach {name where points worst} $added {
        if {$name eq $cell && $where eq $corner} {
            lassign $points moreSlews moreLoads
            return [list [lsort -real -unique [concat $slews $moreSlews]] \
                [lsort -real -unique [concat $loads $moreLoads]]]
        }
    }
    set result [refine $cell $corner {*}$args]
    if {![dict get $result met]} {
        error "charlib $cell $corner: no grid within [dict get $result rounds] rounds meets the\
            midpoint margin (worst [format %.3f [dict get $result worst excess]] of its allowance)"
    }
    return [list [dict get $result slews] [dict get $result loads]]
}

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

# Tables of CELL in ns, rows over slew and columns over load, and the input
# pin capacitance in pF as the mean over the grid's runs; -grid {slews loads}
# replaces the grid of the grid proc.
proc strandpi::charlib::measure {cell corner args} {
    variable tables
    set options [strandpi::deck::Options [dict create -header "" -netlist "" -step_ps "" -grid ""] $args]
    set deckOptions [DeckOptions $options]
    if {[dict get $options -grid] eq ""} {
        lassign [grid $cell $corner {*}$deckOptions] slews loads
    } else {
        lassign [CheckGrid [dict get $options -grid]] slews loads
    }
    set results [simulate $cell $corner [Points $slews $loads] {*}$deckOptions]

    set answer [dict create cell $cell corner $corner slews $slews loads $loads]
    foreach name $tables {
        dict set answer $name [Table $results $slews $loads $name]
    }
    foreach name {rise_capacitance fall_capacitance} {
        set values [lmap key [dict keys $results] {dict get $results $key $name}]
        dict set answer $name [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        dict set answer ${name}_spread [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    dict set answer capacitance [expr {([dict get $answer rise_capacitance] \
        + [dict get $answer fall_capacitance]) / 2.0}]
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach load $loads {
                set key [Key $slew $load]
                dict set answer ccs_$edge $key [dict get $results $key ccs_$edge]
            }
        }
    }
    return $answer
}

proc strandpi::charlib::CheckGrid {grid} {
    if {[llength $grid] != 2} {
        error "a grid is {slews loads}: '$grid'"
    }
    foreach name {slews loads} axis $grid {
        if {[llength $axis] < 2} {
            error "grid $name need at least two points: '$axis'"
        }
        set previous 0.0
        foreach value $axis {
            Positive "grid $name value" $value
            if {!($value > $previous)} {
                error "grid $name are not strictly increasing at $value"
            }
            set previous $value
        }
    }
    return $grid
}

# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

proc strandpi::charlib::Numbers {values} {
    return "\"[join [lmap value $values {format %.6g $value}] {, }]\""
}

proc strandpi::charlib::TableText {indent name template slews loads rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 ([Numbers $slews]);" \
        "$pad  index_2 ([Numbers $loads]);" \
        "$pad  values ( \\"]
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        set tail [expr {$index + 1 < $count ? ", \\" : " \\"}]
        lappend lines "$pad    [Numbers [lindex $rows $index]]$tail"
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# output_current_EDGE group, one vector a grid point, from measure's ccs_EDGE
proc strandpi::charlib::CurrentText {indent edge slews loads vectors} {
    set pad [string repeat " " $indent]
    set lines [list "${pad}output_current_$edge () \{"]
    foreach slew $slews {
        foreach load $loads {
            set key [Key $slew $load]
            if {![dict exists $vectors $key]} {
                error "charlib: no $edge load current at slew $slew ns, load $load pF"
            }
            set vector [dict get $vectors $key]
            lappend lines \
                "$pad  vector (ccs_current) \{" \
                "$pad    reference_time : [format %.6g [dict get $vector reference]];" \
                "$pad    index_1 ([Numbers [list $slew]]);" \
                "$pad    index_2 ([Numbers [list $load]]);" \
                "$pad    index_3 ([Numbers [dict get $vector times]]);" \
                "$pad    values ([Numbers [dict get $vector currents]]);" \
                "$pad  \}"
        }
    }
    lappend lines "$pad\}"
    return [join $lines \n]
}

# Liberty library strand_pi_sg13g2_stdcell_CORNER holding CELLS; the
# tables are measured before the file is opened, so a failed run leaves
# no file behind.
proc strandpi::charlib::write {cells corner file args} {
    strandpi::kit::corner $corner
    set text {}
    foreach key {-ccs -library} {
        set index [lsearch -exact $args $key]
        if {$index >= 0} {
            lappend text $key [lindex $args $index+1]
            set args [lreplace $args $index $index+1]
        }
    }
    if {![llength $cells]} {
        error "charlib write: no cells"
    }
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        error "charlib write: a cell is named twice in $cells"
    }
    set characterised {}
    foreach cell $cells {
        set result [measure $cell $corner {*}$args]
        set size [lef_size $cell]
        dict set result area [expr {[lindex $size 0] * [lindex $size 1]}]
        lappend characterised $result
    }
    set text [liberty_text $characterised $corner {*}$text]

    file mkdir [file dirname $file]
    set temporary $file.[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $file
    return $characterised
}

# TEMPLATES with a lu_table_template name for the grid KEY {slews loads},
# PREFIX_RxC and a count where that name is taken
proc strandpi::charlib::Template {templates key prefix} {
    if {[dict exists $templates $key]} {
        return $templates
    }
    set base ${prefix}_[llength [lindex $key 0]]x[llength [lindex $key 1]]
    set name $base
    set count 1
    while {$name in [dict values $templates]} {
        set name ${base}_[incr count]
    }
    return [dict set templates $key $name]
}

# lu_table_template groups of TEMPLATES, as Template builds them
proc strandpi::charlib::TemplateLines {templates} {
    set lines {}
    dict for {key name} $templates {
        lassign $key slews loads
        lappend lines \
            "  lu_table_template ($name) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([Numbers $slews]);" \
            "    index_2 ([Numbers $loads]);" \
            "  \}"
    }
    return $lines
}

# Units, thresholds and operating conditions of a project Liberty, with the
# delay level and the slew levels as shares of the supply
proc strandpi::charlib::header_lines {corner delay slews} {
    set values [strandpi::kit::corner $corner]
    set vdd [dict get $values vdd]
    set temp [dict get $values temp]
    lassign $slews low high
    set percent [format %g [expr {100 * $delay}]]
    set lower [format %g [expr {100 * $low}]]
    set upper [format %g [expr {100 * $high}]]
    return [list \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_rise : $percent;" \
        "  input_threshold_pct_fall : $percent;" \
        "  output_threshold_pct_rise : $percent;" \
        "  output_threshold_pct_fall : $percent;" \
        "  slew_lower_threshold_pct_rise : $lower;" \
        "  slew_lower_threshold_pct_fall : $lower;" \
        "  slew_upper_threshold_pct_rise : $upper;" \
        "  slew_upper_threshold_pct_fall : $upper;" \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_temperature : [format %g $temp];" \
        "  nom_voltage : [format %g $vdd];" \
        "  operating_conditions ($corner) \{" \
        "    process : 1;" \
        "    temperature : [format %g $temp];" \
        "    voltage : [format %g $vdd];" \
        "  \}" \
        "  default_operating_conditions : $corner;"]
}

# Liberty text from the results of measure, each with its area added.
# -ccs 1 adds the CCS driver tables and the VDD voltage map they need.
proc strandpi::charlib::liberty_text {characterised corner args} {
    variable delay_level
    variable slew_levels
    variable tables
    set options [strandpi::deck::Options [dict create -ccs 0 -library strand_pi_sg13g2_stdcell_$corner] $args]
    set ccs [dict get $options -ccs]
    if {$ccs ni {0 1}} {
        error "charlib: -ccs is 0 or 1, not '$ccs'"
    }
    set values [strandpi::kit::corner $corner]
    set vdd [dict get $values vdd]
    set temp [dict get $values temp]
    set names {}
    foreach result $characterised {
        foreach key [concat {cell slews loads area capacitance rise_capacitance fall_capacitance} $tables] {
            if {![dict exists $result $key]} {
                error "charlib: a characterised cell has no $key"
            }
        }
        lappend names [dict get $result cell]
    }
    if {![llength $names]} {
        error "charlib: no cells to write"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "charlib: a cell is named twice in $names"
    }

    # one template for each grid
    set templates [dict create]
    set named {}
    foreach result $characterised {
        set key [list [dict get $result slews] [dict get $result loads]]
        set templates [Template $templates $key delay]
        lappend named [dict replace $result template [dict get $templates $key]]
    }
    set characterised $named

    # header
    set library [dict get $options -library]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $library]} {
        error "charlib: library name '$library' is not a plain identifier"
    }
    lassign $slew_levels low high
    set percent [format %g [expr {100 * $delay_level}]]
    set lower [format %g [expr {100 * $low}]]
    set upper [format %g [expr {100 * $high}]]
    set lines [list \
        "/* generated by strandpi::charlib::write from the project's own ngspice runs;" \
        "   no power or leakage characterised */" \
        "library ($library) \{" \
        "  comment : \"sg13g2_stdcell buffers at $corner: delay, slew and input capacitance\";" \
        {*}[header_lines $corner $delay_level $slew_levels]]
    if {$ccs} {
        lappend lines \
            "  voltage_map (VDD, [format %g $vdd]);" \
            "  voltage_map (VSS, 0);" \
            "  output_current_template (ccs_current) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    variable_3 : time;" \
            "  \}"
    }
    lappend lines {*}[TemplateLines $templates]

    # cells
    foreach result $characterised {
        set slews [dict get $result slews]
        set loads [dict get $result loads]
        set template [dict get $result template]
        lappend lines \
            "  cell ([dict get $result cell]) \{" \
            "    area : [format %.6g [dict get $result area]];" \
            "    pin (A) \{" \
            "      direction : input;" \
            "      capacitance : [format %.6g [dict get $result capacitance]];" \
            "      rise_capacitance : [format %.6g [dict get $result rise_capacitance]];" \
            "      fall_capacitance : [format %.6g [dict get $result fall_capacitance]];" \
            "      max_transition : [format %.6g [lindex $slews end]];" \
            "    \}" \
            "    pin (X) \{" \
            "      direction : output;" \
            "      function : \"A\";" \
            "      max_capacitance : [format %.6g [lindex $loads end]];" \
            "      timing () \{" \
            "        related_pin : \"A\";" \
            "        timing_sense : positive_unate;" \
            "        timing_type : combinational;"
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines [TableText 8 $name $template $slews $loads [dict get $result $name]]
        }
        foreach edge [expr {$ccs ? {rise fall} : {}}] {
            if {![dict exists $result ccs_$edge]} {
                error "charlib: [dict get $result cell] has no $edge load currents for its CCS tables"
            }
            lappend lines [CurrentText 8 $edge $slews $loads [dict get $result ccs_$edge]]
        }
        lappend lines "      \}" "    \}" "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------------------
# Reading tables back
# ---------------------------------------------------------------------------

# index_1, index_2 and rows of the table NAME in the arc A to X of CELL
proc strandpi::charlib::table {file cell name} {
    lassign [strandpi::liberty::pin_body $file $cell X] text start end
    set body [string range $text $start $end]
    if {![regexp -indices "(?:^|\[\\s;\{\])$name\\s*\\(\[^)\]*\\)\\s*\\\{" $body match]} {
        error "$file: $cell/X has no $name table"
    }
    set line [strandpi::liberty::line_at $text [expr {$start + [lindex $match 0]}]]
    set open [lindex $match 1]
    set close [string first "\}" $body $open]
    if {$close < 0} {
        error "$file:$line: $cell $name is not closed"
    }
    set group [string range $body $open $close]
    set parts {}
    foreach key {index_1 index_2 values} {
        if {![regexp "$key\\s*\\((\[^)\]*)\\)" $group -> inside]} {
            error "$file:$line: $cell $name has no $key"
        }
        set rows {}
        foreach quoted [regexp -all -inline {"[^"]*"} $inside] {
            lappend rows [strandpi::liberty::numbers "$file:$line: $cell $name $key" [string trim $quoted \"]]
        }
        dict set parts $key $rows
    }
    set slews [lindex [dict get $parts index_1] 0]
    set loads [lindex [dict get $parts index_2] 0]
    set rows [dict get $parts values]
    if {[llength $rows] != [llength $slews]
            || [llength [lsearch -all -not -exact [lmap row $rows {llength $row}] [llength $loads]]]} {
        error "$file:$line: $cell $name values are not [llength $slews] x [llength $loads]"
    }
    return [list $slews $loads $rows]
}

# CCS vector of CELL's EDGE at one grid point of a written Liberty, as
# {reference times currents}; the point must be one of the table's own
proc strandpi::charlib::ccs_vector {file cell edge slew load} {
    lassign [strandpi::liberty::pin_body $file $cell X] text start end
    set body [string range $text $start $end]
    if {![regexp -indices "output_current_$edge\\s*\\(\\s*\\)\\s*\\\{" $body match]} {
        error "$file: $cell/X has no output_current_$edge"
    }
    set span [strandpi::liberty::group $body output_current_$edge "" [expr {[lindex $match 0] - 1}]]
    set group [string range $body {*}$span]
    set line [strandpi::liberty::line_at $text [expr {$start + [lindex $span 0]}]]
    set found {}
    foreach {whole inside} [regexp -all -inline {vector\s*\([^)]*\)\s*\{([^\}]*)\}} $group] {
        set parts {}
        foreach key {reference_time index_1 index_2 index_3 values} {
            if {$key eq "reference_time"} {
                if {![regexp {reference_time\s*:\s*([^;\s]+)\s*;} $inside -> value]
                        || ![string is double -strict $value]} {
                    error "$file:$line: $cell $edge vector has no numeric reference_time"
                }
                dict set parts $key [expr {double($value)}]
                continue
            }
            if {![regexp "$key\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $inside -> list]} {
                error "$file:$line: $cell $edge vector has no $key"
            }
            dict set parts $key [strandpi::liberty::numbers "$file:$line: $cell $edge vector $key" $list]
        }
        if {[llength [dict get $parts index_3]] != [llength [dict get $parts values]]} {
            error "$file:$line: $cell $edge vector has [llength [dict get $parts index_3]] times and\
                [llength [dict get $parts values]] values"
        }
        if {[Key [dict get $parts index_1] [dict get $parts index_2]] eq [Key $slew $load]} {
            if {[llength $found]} {
                error "$file:$line: $cell $edge has two vectors at slew $slew ns, load $load pF"
            }
            set found [dict create reference [dict get $parts reference_time] \
                times [dict get $parts index_3] currents [dict get $parts values]]
        }
    }
    if {![llength $found]} {
        error "$file:$line: $cell $edge has no vector at slew $slew ns, load $load pF"
    }
    return $found
}

# Charge of a CCS vector by the trapezoid rule, in fC (uA times ns)
proc strandpi::charlib::ccs_charge {vector} {
    set charge 0.0
    set times [dict get $vector times]
    set currents [dict get $vector currents]
    if {[llength $times] < 2 || [llength $times] != [llength $currents]} {
        error "charlib: a CCS vector needs two or more times, each with a current"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            i0 [lrange $currents 0 end-1] i1 [lrange $currents 1 end] {
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return $charge
}

# Share by which a vector's charge misses the charge of its load over the
# sampled levels, C times the swing between the first and last level, with
# the sign of the edge: positive into the load on a rise, negative on a fall
proc strandpi::charlib::ccs_charge_error {vector edge load_pf vdd} {
    variable ccs_levels
    if {$edge ni {rise fall}} {
        error "charlib: edge must be rise or fall: '$edge'"
    }
    set swing [expr {([lindex $ccs_levels end] - [lindex $ccs_levels 0]) * $vdd}]
    set expected [expr {($edge eq "rise" ? 1 : -1) * 1000.0 * $load_pf * $swing}]
    return [expr {([ccs_charge $vector] - $expected) / abs($expected)}]
}

