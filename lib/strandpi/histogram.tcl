# ---------------------------------------------------------------------------
# histogram.tcl  Error histograms as text and gnuplot PNG
# ---------------------------------------------------------------------------

namespace eval strandpi::histogram {
    namespace export edges counts text png

    variable bins      20
    variable barWidth  50
    variable panelSize {800 320}
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

proc strandpi::histogram::Number {who what value} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || !(abs($number) < Inf)} {
        error "$who: $what \"$value\" is not a finite number"
    }
    return $number
}

proc strandpi::histogram::Bound {who bound} {
    set bound [Number $who bound $bound]
    if {$bound <= 0} {
        error "$who: bound \"$bound\" is not above zero"
    }
    return $bound
}

# ---------------------------------------------------------------------------
# Bins
# ---------------------------------------------------------------------------

# Edges are computed from their index rather than summed, and the middle
# one is the bound itself, so a value equal to the bound closes the last
# bin below it.
proc strandpi::histogram::edges {bound} {
    variable bins
    set bound [Bound strandpi::histogram::edges $bound]
    set half [expr {$bins / 2}]
    set edges {}
    for {set index 0} {$index <= $bins} {incr index} {
        lappend edges [expr {$index == $half ? $bound : $index * $bound / double($half)}]
    }
    lappend edges Inf
    return $edges
}

# A bin holds low < v <= high, and the first one also its low edge, so a
# value on an inner edge is counted once, in the lower bin.
proc strandpi::histogram::counts {values edges} {
    set who strandpi::histogram::counts
    if {[catch {llength $edges} size] || $size == 0} {
        error "$who: no bin edges"
    }
    if {$size < 2} {
        error "$who: one edge \"$edges\" makes no bin"
    }
    set last [expr {$size - 1}]
    set checked {}
    foreach edge $edges {
        if {[llength $checked] == $last && $edge eq "Inf"} {
            lappend checked Inf
            continue
        }
        set edge [Number $who edge $edge]
        if {[llength $checked] && $edge <= [lindex $checked end]} {
            error "$who: edge $edge does not rise above [lindex $checked end]"
        }
        lappend checked $edge
    }

    if {[catch {llength $values} count]} {
        error "$who: values are not a list"
    }
    if {$count == 0} {
        error "$who: no errors to bin"
    }
    set counts [lrepeat $last 0]
    foreach value $values {
        set number [Number $who value $value]
        if {$number < [lindex $checked 0]} {
            error "$who: value \"$value\" is below the first edge [lindex $checked 0]"
        }
        if {$number > [lindex $checked end]} {
            error "$who: value \"$value\" is above the last edge [lindex $checked end]"
        }
        set slot 0
        while {$number > [lindex $checked $slot+1]} {
            incr slot
        }
        lset counts $slot [expr {[lindex $counts $slot] + 1}]
    }
    return $counts
}

# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

# Bars are scaled to whole points per mark once a bin would run past
# barWidth marks, so the dense grids still fit a terminal line.
proc strandpi::histogram::text {title values bound unit} {
    variable barWidth
    set who strandpi::histogram::text
    if {[catch {llength $values} count] || $count == 0} {
        error "$who: no errors to bin for $title"
    }
    set bound [Bound $who $bound]
    set edges [edges $bound]
    set counts [counts $values $edges]

    set largest [tcl::mathfunc::max {*}$counts]
    set perMark [expr {max(1, ($largest + $barWidth - 1) / $barWidth)}]
    set heading "$title ($count points, $unit, bound [format %g $bound]"
    if {$perMark > 1} {
        append heading ", one # per $perMark points"
    }
    set lines [list "$heading)"]

    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] binCount $counts {
        set marks [expr {($binCount + $perMark - 1) / $perMark}]
        set line [format "  %8s to %-8s %6d %s" [format %g $low] \
                      [expr {$high eq "Inf" ? "Inf" : [format %g $high]}] \
                      $binCount [string repeat # $marks]]
        if {$high == $bound} {
            set line "[string trimright $line] | bound"
        }
        lappend lines [string trimright $line]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# PNG
# ---------------------------------------------------------------------------

proc strandpi::histogram::Quote {text} {
    return '[string map {' ''} $text]'
}

# PATH is searched on every call because auto_execok keeps its first answer
proc strandpi::histogram::Gnuplot {who} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            if {$folder eq {}} {
                continue
            }
            set program [file join $folder gnuplot]
            if {[file isfile $program] && [file executable $program]} {
                return $program
            }
        }
    }
    error "$who: gnuplot is not on PATH"
}

proc strandpi::histogram::png {file panels} {
    variable panelSize
    set who strandpi::histogram::png

    # Panel checks
    if {[catch {llength $panels} panelCount] || $panelCount == 0} {
        error "$who: no panels for $file"
    }
    set checked {}
    set index 0
    foreach panel $panels {
        if {[catch {dict size $panel}]} {
            error "$who: panel $index is not a dict"
        }
        foreach key {title values bound unit} {
            if {![dict exists $panel $key]} {
                error "$who: panel $index has no $key"
            }
        }
        # A line break would end a gnuplot string and a comment early
        set title [string map {\n { } \r { }} [dict get $panel title]]
        set values [dict get $panel values]
        if {[catch {llength $values} count] || $count == 0} {
            error "$who: no errors to bin for panel $index ($title)"
        }
        set bound [Bound "$who, panel $index ($title)" [dict get $panel bound]]
        set edges [edges $bound]
        if {[catch {counts $values $edges} counts]} {
            error "$who, panel $index ($title): $counts"
        }
        lappend checked [dict create title $title unit [dict get $panel unit] \
                             bound $bound edges $edges counts $counts points $count]
        incr index
    }
    set program [Gnuplot $who]

    set file [file normalize $file]
    set data $file.dat
    set script $file.gp
    file mkdir [file dirname $file]
    file delete -force $file

    # Data, one index block per panel
    set lines {}
    set index 0
    foreach panel $checked {
        if {$index} {
            lappend lines {} {}
        }
        lappend lines "# panel $index: [dict get $panel title]" "# low high count center width"
        set edges [dict get $panel edges]
        set width [expr {[lindex $edges 1] - [lindex $edges 0]}]
        foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] binCount [dict get $panel counts] {
            set top [expr {$high eq "Inf" ? $low + $width : $high}]
            set high [expr {$high eq "Inf" ? "Inf" : [format %.6g $high]}]
            lappend lines [format "%.6g %s %d %.6g %.6g" $low $high $binCount \
                               [expr {($low + $top) / 2.0}] $width]
        }
        incr index
    }
    set channel [open $data w]
    puts $channel [join $lines \n]
    close $channel

    # Script
    lassign $panelSize width height
    set lines [list \
        "set terminal pngcairo size $width,[expr {$height * $panelCount}] font 'sans,10' noenhanced" \
        "set output [Quote $file]" \
        "set style fill solid 0.6 border -1" \
        "set key off" \
        "set ylabel 'points'" \
        "set multiplot layout $panelCount,1"]
    set index 0
    foreach panel $checked {
        set bound [dict get $panel bound]
        set edges [dict get $panel edges]
        set step [expr {[lindex $edges 1] - [lindex $edges 0]}]
        set top [lindex $edges end-1]
        set ceiling [expr {[tcl::mathfunc::max {*}[dict get $panel counts]] + 1}]
        set tick [expr {max(1, ($ceiling + 7) / 8)}]
        lappend lines {} \
            "# [dict get $panel title]" \
            "unset arrow" \
            "unset label" \
            "set title [Quote "[dict get $panel title] ([dict get $panel points] points)"]" \
            "set xlabel [Quote "error ([dict get $panel unit])"]" \
            [format "set xrange \[0:%.6g\]" [expr {$top + $step}]] \
            [format "set yrange \[0:%d\]" $ceiling] \
            [format "set xtics 0, %.6g, %.6g" [expr {2 * $step}] [expr {$top - 2 * $step}]] \
            [format "set xtics add ('> %g' %.6g)" $top [expr {$top + $step / 2.0}]] \
            [format "set ytics 0, %d" $tick] \
            [format "set arrow from %.6g, graph 0 to %.6g, graph 1 nohead front lw 2 lc rgb 'red'" $bound $bound] \
            [format "set label 'bound' at %.6g, graph 0.92 offset 0.5, 0 front tc rgb 'red'" $bound] \
            "plot [Quote $data] index $index using 4:3:5 with boxes lc rgb '#4070a0'"
        incr index
    }
    lappend lines {} "unset multiplot" "unset output"
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    # Run
    if {[catch {exec $program $script </dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set cause "exit [lindex $code 2]" }
            CHILDKILLED { set cause "killed by [lindex $code 2]" }
            default     { set cause [lindex $code 0] }
        }
        error "$who: gnuplot failed on $script ($cause): $output"
    }
    if {[string trim $output] ne {}} {
        error "$who: gnuplot printed on $script: $output"
    }
    if {![file isfile $file] || [file size $file] == 0} {
        error "$who: gnuplot left no PNG at $file"
    }
    set channel [open $file rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        error "$who: $file does not begin with the PNG signature"
    }
    return $file
}
