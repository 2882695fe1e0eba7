# ---------------------------------------------------------------------------
# sta.tcl  Batch OpenSTA runs over stages and input slews
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval strandpi::sta {
    variable script [file join [file dirname [file normalize [info script]]] .. .. sta stages.tcl]
    variable build  [file join [file dirname [file normalize [info script]]] .. .. build sta]
    variable runs   0

    variable edges {rise fall}

    # The route that strandpi routes found closest to ngspice on the slews
    variable calculator dmp_ceff_elmore
}

# ---------------------------------------------------------------------------
# Stage checks
# ---------------------------------------------------------------------------

proc strandpi::sta::need {what value keys} {
    if {[catch {dict size $value}]} {
        error "$what is not a dict: $value"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
}

proc strandpi::sta::identifier {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$what '$name' is not a plain Verilog identifier"
    }
}

# Returns the stage with its generated names: input port, net, driver pins,
# every reported pin (driver output first, then the sink pins, the outputs
# of the sinks' reading arcs and the pad cell's pad pin last), the sink
# pins, the pad arc, the pad port with its load, and the reading arcs as
# {from to port load_pf}, each output on a port of its own
proc strandpi::sta::expand {stage} {
    need "stage" $stage {id driver sinks}
    set id [dict get $stage id]
    identifier "stage id" $id

    set driver [dict get $stage driver]
    need "stage $id driver" $driver {instance cell input output}
    identifier "stage $id driver instance" [dict get $driver instance]
    set roles [strandpi::kit::cell [dict get $driver cell]]
    if {[dict get $roles driver] ne [list [dict get $driver input] [dict get $driver output]]} {
        error "stage $id: [dict get $driver cell] cannot drive from\
               [dict get $driver input] to [dict get $driver output]"
    }
    set driverInstance ${id}_[dict get $driver instance]

    set instances [list $driverInstance]
    set pins [list $driverInstance/[dict get $driver output]]
    set padPort {}
    set padArc {}
    set sinkPins {}
    set reads {}
    set sinks [dict get $stage sinks]
    if {![llength $sinks]} {
        error "stage $id has no sinks"
    }
    foreach sink $sinks {
        need "stage $id sink" $sink {instance cell pin}
        identifier "stage $id sink instance" [dict get $sink instance]
        set roles [strandpi::kit::cell [dict get $sink cell]]
        if {[dict get $sink pin] ni [dict get $roles sinks]} {
            error "stage $id: [dict get $sink cell] pin [dict get $sink pin] cannot be a sink"
        }
        set instance ${id}_[dict get $sink instance]
        if {$instance in $instances} {
            error "stage $id: instance $instance appears twice"
        }
        lappend instances $instance
        lappend sinkPins $instance/[dict get $sink pin]
        set read [strandpi::kit::reads [dict get $sink cell] [dict get $sink pin]]
        if {[llength $read] && [dict get $read kind] eq "arc"} {
            lappend reads [list $instance/[dict get $sink pin] $instance/[dict get $read to] \
                ${instance}_[string tolower [dict get $read to]] [dict get $read load_pf]]
        }
        if {[dict get $roles pad] ne ""} {
            if {$padPort ne ""} {
                error "stage $id has more than one pad sink"
            }
            set padPort ${id}_pad
            set padCell [dict get $sink cell]
            set padSink [dict get $sink pin]
            set padPin [strandpi::kit::pad_pin $padCell $padSink]
            if {$padPin ne ""} {
                set padArc [list $instance/$padSink $instance/$padPin]
            }
        }
    }
    lappend pins {*}$sinkPins {*}[lmap read $reads {lindex $read 1}]
    if {[llength $padArc]} {
        lappend pins [lindex $padArc 1]
    }

    set load {}
    if {$padPort ne ""} {
        if {![dict exists $stage pad]} {
            error "stage $id has a pad sink but no pad entry"
        }
        set pad [dict get $stage pad]
        need "stage $id pad" $pad {cell pin load_pf}
        if {[dict get $pad cell] ne $padCell || [dict get $pad pin] ne $padSink} {
            error "stage $id: pad entry [dict get $pad cell]/[dict get $pad pin] is not its pad sink $padCell"
        }
        set load [dict get $pad load_pf]
        if {![string is double -strict $load] || $load < 0} {
            error "stage $id: pad load_pf '$load' is not a non-negative number"
        }
    } elseif {[dict exists $stage pad] && [llength [dict get $stage pad]]
              && [dict get $stage pad cell] ne [dict get $driver cell]} {
        error "stage $id has a pad entry but no pad sink or pad driver"
    }

    return [dict create id $id port ${id}_a net ${id}_net \
                driver_input $driverInstance/[dict get $driver input] \
                driver_output $driverInstance/[dict get $driver output] \
                instances $instances pins $pins sinks $sinkPins pad_arc $padArc \
                pad_port $padPort load_pf $load reads $reads]
}

proc strandpi::sta::expand_all {stages} {
    if {![llength $stages]} {
        error "no stages"
    }
    set names {}
    set expanded {}
    foreach stage $stages {
        set entry [expand $stage]
        foreach name [list [dict get $entry port] [dict get $entry net] [dict get $entry pad_port] \
                          {*}[dict get $entry instances] {*}[lmap read [dict get $entry reads] {lindex $read 2}]] {
            if {$name eq ""} continue
            if {[dict exists $names $name]} {
                error "name $name is made by stage [dict get $names $name] and stage [dict get $entry id]"
            }
            dict set names $name [dict get $entry id]
        }
        lappend expanded $entry
    }
    return $expanded
}

proc strandpi::sta::pins {stage} {
    return [dict get [expand $stage] pins]
}

proc strandpi::sta::check_slews {slews} {
    if {![llength $slews]} {
        error "no input slews"
    }
    set seen {}
    foreach slew $slews {
        if {![string is double -strict $slew] || $slew < 0} {
            error "input slew '$slew' ns is not a non-negative number"
        }
        foreach other $seen {
            if {$other == $slew} {
                error "input slew $slew ns is given twice ($other)"
            }
        }
        lappend seen $slew
    }
}

# ---------------------------------------------------------------------------
# Verilog
# ---------------------------------------------------------------------------

proc strandpi::sta::connections {pairs} {
    set items {}
    foreach {pin value} $pairs {
        lappend items ".$pin\($value\)"
    }
    return [join $items ", "]
}

proc strandpi::sta::verilog {stages} {
    set expanded [expand_all $stages]
    set ports {}
    set declarations {}
    set body {}
    foreach stage $stages entry $expanded {
        set id [dict get $entry id]
        set net [dict get $entry net]
        lappend ports [dict get $entry port]
        lappend declarations "  input  [dict get $entry port];"
        if {[dict get $entry pad_port] ne ""} {
            lappend ports [dict get $entry pad_port]
            lappend declarations "  inout  [dict get $entry pad_port];"
        }
        foreach read [dict get $entry reads] {
            lappend ports [lindex $read 2]
            lappend declarations "  output [lindex $read 2];"
        }
        lappend declarations "  wire   $net;"

        set driver [dict get $stage driver]
        set pairs [list [dict get $driver input] [dict get $entry port] [dict get $driver output] $net]
        lassign [strandpi::kit::role [dict get $driver cell] [dict get $driver output]] ties open
        lappend pairs {*}$ties
        lappend body "  [dict get $driver cell] ${id}_[dict get $driver instance] ([connections $pairs]);"
        foreach sink [dict get $stage sinks] {
            set roles [strandpi::kit::cell [dict get $sink cell]]
            set pairs [list [dict get $sink pin] $net]
            lassign [strandpi::kit::role [dict get $sink cell] [dict get $sink pin]] ties open
            lappend pairs {*}$ties
            set loaded {}
            foreach read [dict get $entry reads] {
                lassign $read from to port
                if {$from eq "${id}_[dict get $sink instance]/[dict get $sink pin]"} {
                    set loaded [lindex [split $to /] end]
                    lappend pairs $loaded $port
                }
            }
            foreach pin $open {
                if {$pin ne $loaded} {
                    lappend pairs $pin ""
                }
            }
            if {[dict get $roles pad] ne ""} {
                lappend pairs [dict get $roles pad] [dict get $entry pad_port]
            }
            lappend body "  [dict get $sink cell] ${id}_[dict get $sink instance] ([connections $pairs]);"
        }
    }

    set lines [list "module strandpi_stages ([join $ports {, }]);"]
    lappend lines {*}$declarations "" {*}$body "endmodule" ""
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# The stdcell Liberty is read first because OpenSTA takes input port slews
# at the thresholds of the first library (20/80 here).
# OpenSTA 3.1.0 links a cell to the first library that holds it but times
# it with the last one read, so the project's own driver library is read
# last. Port slews follow the first library's thresholds, the stdcell ones.
# The pads are timed with the project's own pad Liberty only; the kit's
# sg13g2_io Liberty is never read beside it. A stage driven by a pad reads
# the pad Liberty first, so its port slew is a 10/90 slew at the pad pin.
proc strandpi::sta::liberty_files {corner {first stdcell}} {
    switch -- $first {
        stdcell {
            set files [list [strandpi::kit::stdcell_lib $corner] [strandpi::kit::own_io_lib $corner]]
        }
        io {
            set files [list [strandpi::kit::own_io_lib $corner] [strandpi::kit::stdcell_lib $corner]]
        }
        default {
            error "first library is stdcell or io, not '$first'"
        }
    }
    lappend files [strandpi::kit::own_lib $corner]
    foreach file $files {
        if {![file readable $file]} {
            error "$file: Liberty file not readable"
        }
    }
    return $files
}

proc strandpi::sta::fresh_dir {} {
    variable build
    variable runs
    while 1 {
        set dir [file join $build run_[pid]_[clock milliseconds]_[incr runs]]
        if {![file exists $dir]} {
            file mkdir $dir
            return [file normalize $dir]
        }
    }
}

proc strandpi::sta::write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc strandpi::sta::input_text {expanded libraries verilogFile spefFile slews calculator} {
    set rows {}
    foreach entry $expanded {
        lappend rows "    [list [list [dict get $entry id] [dict get $entry port] [dict get $entry driver_input] \
                               [dict get $entry driver_output] [dict get $entry sinks] [dict get $entry pad_port] \
                               [dict get $entry load_pf] [dict get $entry pad_arc] [dict get $entry reads]]]"
    }
    return [join [list \
        "set liberty_files [list $libraries]" \
        "set verilog_file  [list $verilogFile]" \
        "set spef_file     [list $spefFile]" \
        "set slews_ns      [list $slews]" \
        "set calculator    [list $calculator]" \
        "set stages \{" {*}$rows "\}" ""] \n]
}

proc strandpi::sta::run {stages spefFile corner slews args} {
    variable script
    variable calculator
    set options [dict create -dir "" -liberty "" -calculator $calculator]
    foreach {key value} $args {
        if {![dict exists $options $key] || $value eq ""} {
            error "usage: run STAGES SPEF_FILE CORNER SLEWS_NS ?-dir DIR? ?-liberty FILES? ?-calculator NAME?"
        }
        dict set options $key $value
    }
    if {[dict get $options -dir] ne ""} {
        set dir [file normalize [dict get $options -dir]]
        file mkdir $dir
    } else {
        set dir [fresh_dir]
    }
    set libraries [dict get $options -liberty]
    if {$libraries eq ""} {
        set libraries [liberty_files $corner]
    } else {
        strandpi::kit::corner $corner
        foreach file $libraries {
            if {![file readable $file]} {
                error "$file: Liberty file not readable"
            }
        }
    }
    check_slews $slews
    set expanded [expand_all $stages]

    set verilogFile [file join $dir strandpi_stages.v]
    set inputFile [file join $dir stages_input.tcl]
    set logFile [file join $dir sta.log]
    write_file $verilogFile [verilog $stages]
    write_file $inputFile [input_text $expanded $libraries $verilogFile [file normalize $spefFile] $slews \
        [dict get $options -calculator]]

    # The input file reaches the script through the environment because sta
    # takes no script arguments.
    set saved [expr {[info exists ::env(STRANDPI_STA_INPUT)] ? [list $::env(STRANDPI_STA_INPUT)] : {}}]
    set ::env(STRANDPI_STA_INPUT) $inputFile
    file delete $logFile
    set failed [catch {exec sta -no_init -exit $script >$logFile 2>@1} message options]
    if {[llength $saved]} {
        set ::env(STRANDPI_STA_INPUT) [lindex $saved 0]
    } else {
        unset ::env(STRANDPI_STA_INPUT)
    }

    set text ""
    if {[file readable $logFile]} {
        set channel [open $logFile]
        set text [read $channel]
        close $channel
    }
    set problem [first_problem $text $logFile]
    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set why "sta exited with status [lindex $code 2]" }
            CHILDKILLED { set why "sta was killed by [lindex $code 2]" }
            default     { set why "sta did not run: $message" }
        }
        if {$problem ne ""} {
            append why " ($problem)"
        }
        error "$logFile: $why"
    }
    return [parse $text $stages $slews $logFile]
}

# ---------------------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------------------

proc strandpi::sta::first_problem {text source} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(Warning|Error)} $line]} {
            return "$source:$number: $line"
        }
    }
    return ""
}

# A value outside +-1e9 ps is OpenSTA's unset arrival or slew, never a result
proc strandpi::sta::value {text} {
    return [expr {[regexp {^-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] && abs($text) < 1e9}]
}

proc strandpi::sta::parse {text stages slews {source "sta output"}} {
    variable edges
    set problem [first_problem $text $source]
    if {$problem ne ""} {
        error $problem
    }
    check_slews $slews
    set wanted {}
    foreach entry [expand_all $stages] {
        foreach slew $slews {
            foreach edge $edges {
                foreach pin [dict get $entry pins] {
                    dict set wanted [list [dict get $entry id] $slew $edge $pin] 1
                }
            }
        }
    }

    # Fields are split on single spaces because a regexp per line costs a
    # quarter second on a full sweep.
    set results {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*result\M} $line]} continue
        set fields [split $line " "]
        lassign $fields word id slew edge pin arrivalWord arrival slewWord transition
        if {[llength $fields] != 9 || $word ne "result" || $arrivalWord ne "arrival" || $slewWord ne "slew"
            || "" in $fields || ![value $arrival] || ![value $transition] || $transition < 0} {
            error "$source:$number: unparsable result line: $line"
        }
        set key [list $id $slew $edge $pin]
        if {![dict exists $wanted $key]} {
            error "$source:$number: result line for nothing requested: $line"
        }
        if {[dict exists $results $id $slew $edge $pin]} {
            error "$source:$number: repeated result line: $line"
        }
        dict set results $id $slew $edge $pin [dict create arrival $arrival slew $transition]
    }

    foreach key [dict keys $wanted] {
        if {![dict exists $results {*}$key]} {
            lassign $key id slew edge pin
            error "$source: no result line for stage $id slew $slew $edge pin $pin"
        }
    }
    return $results
}
