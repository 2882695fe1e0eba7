# ---------------------------------------------------------------------------
# tech.tcl  Per-layer wire R and C from the technology LEF
# ---------------------------------------------------------------------------

namespace eval strandpi::tech {
    variable keywords {
        ROUTING {RPERSQ rpersq CPERSQDIST cpersqdist EDGECAPACITANCE edgecap WIDTH width}
        CUT     {RESISTANCE resistance}
    }
}

proc strandpi::tech::default_lef {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

proc strandpi::tech::number {file line text} {
    if {![string is double -strict $text]} {
        error "$file:$line: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Reads every LAYER block. Statements end at ';', so multi-line tables such as
# SPACINGTABLE are skipped whole and their WIDTH rows never pass for the layer width.
proc strandpi::tech::read {file} {
    if {![file readable $file]} {
        error "$file: technology LEF not readable"
    }
    set channel [open $file]
    set lines [split [::read $channel] \n]
    close $channel

    set table {}
    set layer ""
    set statement {}
    set start 0
    set number 0
    foreach raw $lines {
        incr number
        set text [string trim [regsub {#.*$} $raw ""]]
        if {$text eq ""} continue

        if {$layer eq ""} {
            if {[regexp {^LAYER\s+(\S+)$} $text -> name]} {
                set layer $name
                dict set table $layer [dict create line $number type ""]
            }
            continue
        }
        if {[regexp {^END\s+(\S+)$} $text -> name] && $name eq $layer} {
            if {[llength $statement]} {
                error "$file:$start: statement in layer $layer not closed by ';'"
            }
            set layer ""
            continue
        }

        if {![llength $statement]} {
            set start $number
        }
        lappend statement {*}[string map {";" " ; "} $text]
        while {[set end [lsearch -exact $statement ";"]] >= 0} {
            strandpi::tech::statement table $file $start $layer [lrange $statement 0 [expr {$end - 1}]]
            set statement [lrange $statement [expr {$end + 1}] end]
            set start $number
        }
    }
    if {$layer ne ""} {
        error "$file: layer $layer has no END"
    }
    return $table
}

proc strandpi::tech::statement {tableName file line layer words} {
    upvar 1 $tableName table
    set keyword [lindex $words 0]
    switch -- $keyword {
        TYPE {
            dict set table $layer type [lindex $words 1]
        }
        WIDTH {
            if {[llength $words] != 2} {
                error "$file:$line: layer $layer: WIDTH takes one value"
            }
            dict set table $layer width [number $file $line [lindex $words 1]]
        }
        RESISTANCE {
            if {[lindex $words 1] eq "RPERSQ"} {
                dict set table $layer rpersq [number $file $line [lindex $words 2]]
            } else {
                dict set table $layer resistance [number $file $line [lindex $words 1]]
            }
        }
        CAPACITANCE {
            if {[lindex $words 1] ne "CPERSQDIST"} {
                error "$file:$line: layer $layer: CAPACITANCE without CPERSQDIST"
            }
            dict set table $layer cpersqdist [number $file $line [lindex $words 2]]
        }
        EDGECAPACITANCE {
            dict set table $layer edgecap [number $file $line [lindex $words 1]]
        }
    }
}

proc strandpi::tech::field {table layer key file} {
    if {![dict exists $table $layer]} {
        error "$file: layer $layer not found"
    }
    if {![dict exists $table $layer $key]} {
        set line [dict get $table $layer line]
        set names {rpersq "RESISTANCE RPERSQ" cpersqdist "CAPACITANCE CPERSQDIST"
                   edgecap EDGECAPACITANCE width WIDTH resistance RESISTANCE}
        error "$file:$line: layer $layer has no [dict get $names $key]"
    }
    return [dict get $table $layer $key]
}

# R = RPERSQ / width, C = CPERSQDIST x width + 2 x EDGECAPACITANCE (LEF units pF)
proc strandpi::tech::per_um {table layer width {file LEF}} {
    set rpersq [field $table $layer rpersq $file]
    set area   [field $table $layer cpersqdist $file]
    set edge   [field $table $layer edgecap $file]
    set least  [field $table $layer width $file]
    if {$width < $least - 1e-9} {
        error "$file: layer $layer width $width um is below its minimum $least um"
    }
    set ohm [expr {$rpersq / $width}]
    set ff  [expr {($area * $width + 2.0 * $edge) * 1000.0}]
    return [list $ohm $ff]
}

proc strandpi::tech::via_ohm {table layer cuts {file LEF}} {
    if {![string is integer -strict $cuts] || $cuts < 1} {
        error "$file: via $layer needs a positive cut count, not '$cuts'"
    }
    return [expr {[field $table $layer resistance $file] / double($cuts)}]
}
