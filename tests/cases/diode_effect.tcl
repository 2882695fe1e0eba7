# ---------------------------------------------------------------------------
# diode_effect.tcl  Out4mA pad arc with tt0, rs0 and the kit's netlist
# ---------------------------------------------------------------------------
# Usage: tclsh tests/cases/diode_effect.tcl ?SLEW_PS? ?GUARD_S?
# The kit's own netlist can crawl at femtosecond steps instead of stopping, and
# ngspice 45 offers no step count limit in batch mode, so each run here is
# ended after GUARD_S seconds and counted as failed.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib strandpi deck.tcl]
source [file join $root lib strandpi netlist.tcl]

lassign $argv slew guard
if {$slew eq ""} {
    set slew 20
}
if {$guard eq ""} {
    set guard 300
}
set cell sg13g2_IOPadOut4mA
set corner typ_1p2V_3p3V_25C
set build [file join $root build diode_effect]
file delete -force $build
file mkdir $build

proc slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc run {name deck} {
    global build guard
    set folder [file join $build $name]
    file mkdir $folder
    set init [slurp [file join $::env(PDK_ROOT) ihp-sg13g2/libs.tech/ngspice/.spiceinit]]
    spill [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    spill [file join $folder deck.sp] $deck
    set before [pwd]
    cd $folder
    set start [clock milliseconds]
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 timeout $guard ngspice -b deck.sp >& log.txt} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $before

    set log [slurp [file join $folder log.txt]]
    set values {}
    foreach name [lmap {all name} [regexp -all -inline -line {^\.meas tran (\S+)} $deck] {set name}] {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    set failure [lindex [regexp -inline -line {^.*(?:Timestep too small|[Ee]rror|aborted).*$} $log] 0]
    if {$failure eq "" && $status && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
        set reached [lindex [regexp -all -inline {Reference value :\s*(\S+)} $log] end]
        set failure "ended by the ${guard} s guard at time $reached s"
    }
    return [dict create seconds $seconds values $values failure [string trim $failure]]
}

# netlists and header
set header [strandpi::deck::header $corner [file join $build $corner.sp]]
set netlists [dict create \
    tt0 [strandpi::netlist::write $cell $corner [file join $build tt0.sp] -variant tt0] \
    rs0 [strandpi::netlist::write $cell $corner [file join $build rs0.sp] -variant rs0]]

# tt at a hundredth and a tenth of the kit's, to see how much tt itself moves the arc
set base [slurp [dict get $netlists tt0]]
set copied [lmap {all name} [regexp -all -inline -line {^\.model strandpi_(\w+) } $base] {set name}]
set kitTransit {}
set diodes [lindex [strandpi::netlist::diode_file $corner] 0]
foreach card [strandpi::netlist::cards $diodes] {
    lassign $card number text
    if {[regexp -nocase {^\.model\s+(\S+)} $text -> name] && $name in $copied} {
        set parameters [lindex [strandpi::netlist::model_parameters $diodes $number $text] 2]
        if {[dict exists $parameters tt]} {
            dict set kitTransit $name [dict get $parameters tt]
        }
    }
}
foreach factor {0.01 0.1} {
    set text $base
    dict for {name tt} $kitTransit {
        if {![regsub -line "^(\\.model strandpi_$name D \\(.*) tt=0\\)$" $text "\\1 tt=[expr {$factor * $tt}])" text]} {
            error "[dict get $netlists tt0]: no card strandpi_$name with tt=0"
        }
    }
    spill [file join $build tt_$factor.sp] $text
    dict set netlists tt_$factor [file join $build tt_$factor.sp]
}
dict set netlists kit [file join $::env(PDK_ROOT) ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi]

# runs
set results {}
dict for {variant netlist} $netlists {
    foreach edge {rise fall} {
        set deck [strandpi::deck::pad $cell $edge $slew -header $header -netlist $netlist]
        dict set results $variant $edge [run ${variant}_$edge $deck]
    }
}

# report
set sample [strandpi::deck::pad $cell rise $slew -header $header -netlist [dict get $netlists tt0]]
puts "$cell c2p->pad at $corner, input slew $slew ps (10/90, ramp [format %g [expr {$slew / 0.8}]] ps),\
    pad load [dict get $strandpi::deck::pads $cell load_pf] pF"
puts "deck: [regexp -inline -line {^\.tran .*$} $sample], [regexp -inline -line {^\.options .*$} $sample],\
    one ngspice thread"
puts ""
puts [format "%-8s %-5s %14s %14s %8s  %s" variant edge "delay, ps" "slew, ps" "run, s" outcome]
dict for {variant edges} $results {
    dict for {edge run} $edges {
        set values [dict get $run values]
        set delay [expr {[dict exists $values pad_delay_$edge] ? [format %.3f [expr {[dict get $values pad_delay_$edge] * 1e12}]] : "-"}]
        set slewOut [expr {[dict exists $values pad_slew_$edge] ? [format %.3f [expr {[dict get $values pad_slew_$edge] * 1e12}]] : "-"}]
        set outcome [expr {[dict get $run failure] eq "" ? "ran" : [dict get $run failure]}]
        puts [format "%-8s %-5s %14s %14s %8.2f  %s" $variant $edge $delay $slewOut [dict get $run seconds] $outcome]
    }
}

# against tt0
puts ""
foreach variant {rs0 tt_0.1 tt_0.01} {
    foreach edge {rise fall} {
        set base [dict get $results tt0 $edge values]
        set other [dict get $results $variant $edge values]
        foreach measure {delay slew} {
            set key pad_${measure}_$edge
            if {[dict exists $base $key] && [dict exists $other $key]} {
                set a [dict get $base $key]
                set b [dict get $other $key]
                puts [format "%-8s - tt0, %-5s %-5s %+9.3f ps  %+7.3f %%" $variant $measure $edge \
                    [expr {($b - $a) * 1e12}] [expr {100.0 * ($b - $a) / $a}]]
            } else {
                puts "$variant - tt0, $measure $edge: not available"
            }
        }
    }
}
