# ---------------------------------------------------------------------------
# stages.tcl  Arrivals and slews of strandpi_stages per input slew
# ---------------------------------------------------------------------------
# Run as: sta -no_init -exit sta/stages.tcl, with STRANDPI_STA_INPUT naming
# the input file that strandpi::sta::run writes.

proc fail {message} {
    puts "Error: $message"
    exit 1
}

proc check_annotation {stages} {
    sta::with_output_to_variable report {
        report_parasitic_annotation -report_unannotated
    }
    set listed {}
    foreach line [split $report \n] {
        if {[regexp {^\s+(\S+)$} $line -> name]} {
            lappend listed $name
        }
    }
    foreach stage $stages {
        set driver [lindex $stage 3]
        if {$driver in $listed} {
            fail "net of $driver is not fully annotated by the SPEF"
        }
    }
}

# Pin edges are reported as the stage input edge, so every driver arc, pad
# arc and reading arc of a sink must be non-inverting. A bidirectional pad pin has a load
# and a driver vertex, so its arc to p2c comes as two edges; OpenSTA
# disables the driver one as a bidirect instance path.
proc check_arc {id from to} {
    set arcs [get_timing_edges -from [get_pins $from] -to [get_pins $to]]
    set most [expr {[get_property [get_pins $from] direction] eq "bidirect" ? 2 : 1}]
    if {[llength $arcs] < 1 || [llength $arcs] > $most} {
        fail "stage $id: [llength $arcs] timing edges from $from to $to"
    }
    foreach arc $arcs {
        set sense [get_property $arc sense]
        if {$sense ne "positive_unate"} {
            fail "stage $id: arc $from to $to is $sense"
        }
    }
}

proc check_sense {stages} {
    foreach stage $stages {
        lassign $stage id port input output sinks pad load padArc reads
        check_arc $id $input $output
        if {[llength $padArc]} {
            check_arc $id {*}$padArc
        }
        foreach read $reads {
            check_arc $id {*}[lrange $read 0 1]
        }
    }
}

if {![info exists env(STRANDPI_STA_INPUT)]} {
    fail "STRANDPI_STA_INPUT is not set"
}
source $env(STRANDPI_STA_INPUT)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

if {$calculator ni [sta::delay_calc_names]} {
    fail "delay calculator '$calculator' is not one of [sta::delay_calc_names]"
}
set_delay_calculator $calculator
foreach library $liberty_files {
    read_liberty $library
}
read_verilog $verilog_file
link_design strandpi_stages
read_spef $spef_file

# Loads in pF, input slews and every reported value in ps
set_cmd_units -time ps -capacitance pF

set ports {}
foreach stage $stages {
    lassign $stage id port input output sinks pad load padArc reads
    lappend ports $port
    if {$pad ne ""} {
        set_load -pin_load $load [get_ports $pad]
    }
    # the fixed load on the output of each sink's reading arc
    foreach read $reads {
        set_load -pin_load [lindex $read 3] [get_ports [lindex $read 2]]
    }
}
check_sense $stages
check_annotation $stages

# ---------------------------------------------------------------------------
# Slew sweep
# ---------------------------------------------------------------------------

# The first arrival query needs a completed search (OpenSTA 3.1.0 crashes
# on get_property arrival_max_rise before one), so each slew is timed first.
foreach slew $slews_ns {
    set_input_transition [expr {$slew * 1000.0}] [get_ports $ports]
    sta::find_timing
    foreach stage $stages {
        lassign $stage id port input output sinks pad load padArc reads
        foreach edge {rise fall} {
            foreach pin [list $output {*}$sinks {*}[lmap read $reads {lindex $read 1}] {*}[lrange $padArc 1 1]] {
                set object [get_pins $pin]
                puts [format "result %s %s %s %s arrival %s slew %s" $id $slew $edge $pin \
                          [get_property $object arrival_max_$edge] [get_property $object slew_max_$edge]]
            }
        }
    }
}
