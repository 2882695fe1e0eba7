# ---------------------------------------------------------------------------
# liberty.tcl  Pin capacitance and slew index from Liberty
# ---------------------------------------------------------------------------

namespace eval strandpi::liberty {
    variable texts {}
}

proc strandpi::liberty::text {file} {
    variable texts
    if {![dict exists $texts $file]} {
        if {![file readable $file]} {
            error "$file: Liberty not readable"
        }
        set channel [open $file]
        dict set texts $file [read $channel]
        close $channel
    }
    return [dict get $texts $file]
}

proc strandpi::liberty::line_at {text index} {
    return [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
}

# Body of the group "KIND (NAME) { ... }" that starts at or after FROM, up to its
# closing brace, as {start end}; braces are counted, so nested groups are skipped.
proc strandpi::liberty::group {text kind name from} {
    set pattern "(?:^|\[\\s;\{\])$kind\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices -start $from $pattern $text match]} {
        return {}
    }
    set start [lindex $match 1]
    set depth 0
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [list $start $index]
                }
            }
        }
    }
    error "group $kind ($name) is not closed"
}

proc strandpi::liberty::unit_ff {file text} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)} $text -> scale unit]} {
        error "$file: no capacitive_load_unit"
    }
    switch -- [string tolower $unit] {
        pf { return [expr {$scale * 1000.0}] }
        ff { return [expr {$scale * 1.0}] }
    }
    error "$file: capacitive_load_unit in '$unit' is not handled"
}

proc strandpi::liberty::pin_body {file cell pin} {
    set text [text $file]
    set cellSpan [group $text cell $cell 0]
    if {![llength $cellSpan]} {
        error "$file: no cell $cell"
    }
    lassign $cellSpan cellStart cellEnd
    set pinSpan [group $text pin $pin $cellStart]
    if {![llength $pinSpan] || [lindex $pinSpan 0] > $cellEnd} {
        error "$file: cell $cell has no pin $pin"
    }
    return [list $text {*}$pinSpan]
}

# Mean of rise and fall capacitance, taken from the pin's own attributes, not
# from its timing groups.
proc strandpi::liberty::pin_cap_ff {file cell pin} {
    lassign [pin_body $file $cell $pin] text start end
    set body [string range $text $start $end]
    regsub -all {\{[^{}]*\}} [string range $body 1 end-1] {} own
    while {[regsub -all {\{[^{}]*\}} $own {} own]} {}

    set values {}
    foreach key {rise_capacitance fall_capacitance capacitance} {
        if {[regexp "(?:^|\[\\s;\])$key\\s*:\\s*(\[^;\\s\]+)\\s*;" $own -> value]} {
            if {![string is double -strict $value]} {
                set line [line_at $text [expr {$start + [string first $key $body]}]]
                error "$file:$line: $cell/$pin $key '$value' is not a number"
            }
            dict set values $key $value
        }
    }
    set scale [unit_ff $file $text]
    if {[dict exists $values rise_capacitance] && [dict exists $values fall_capacitance]} {
        return [expr {($scale / 2.0) * ([dict get $values rise_capacitance] + [dict get $values fall_capacitance])}]
    }
    if {[dict exists $values capacitance]} {
        return [expr {$scale * [dict get $values capacitance]}]
    }
    error "$file: $cell/$pin has no capacitance"
}

# Doubles of a comma-separated Liberty list; WHO starts the error message
proc strandpi::liberty::numbers {who list} {
    set values {}
    foreach value [split $list ,] {
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "$who value '$value' is not a number"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

# index_1 of the first cell_rise table of the arc into OUTPUT from RELATED, in ns
proc strandpi::liberty::slew_index {file cell output related} {
    lassign [pin_body $file $cell $output] text start end
    set body [string range $text $start $end]
    set from 0
    while {[regexp -indices -start $from {timing\s*\(\s*\)\s*\{} $body match]} {
        set from [lindex $match 1]
        set span [group $body timing "" [expr {[lindex $match 0] - 1}]]
        set timing [string range $body {*}$span]
        if {[regexp "related_pin\\s*:\\s*\"?$related\"?\\s*;" $timing]
            && [regexp {cell_rise\s*\([^)]*\)\s*\{[^\}]*?index_1\s*\(\s*"([^"]*)"} $timing -> list]} {
            return [numbers "$file: $cell/$output index_1" $list]
        }
        set from [lindex $span 1]
    }
    error "$file: $cell/$output has no cell_rise table from $related"
}
