# ---------------------------------------------------------------------------
# liberty.tcl  Pin capacitance and slew index from Liberty
# ---------------------------------------------------------------------------

namespace eval strandpi::liberty {
    # text of each file with its comments blanked, by file
    variable plains {}
}

# Text of FILE, read at every call. A cache by name, or by time and size,
# serves a Liberty rewritten at the same size within one second stale, and
# a read of the kit's stdcell Liberty takes about 4 ms.
proc strandpi::liberty::text {file} {
    if {![file readable $file]} {
        error "$file: Liberty not readable"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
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

# Doubles of a comma-separated Liberty list; WHO starts the error message.
# Tcl takes Inf, NaN and hexadecimal for doubles, so the decimal form is
# checked as well.
proc strandpi::liberty::numbers {who list} {
    set values {}
    foreach value [split $list ,] {
        set value [string trim $value]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || ![string is double -strict $value] || abs(double($value)) == Inf} {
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

# ---------------------------------------------------------------------------
# Timing arcs
# ---------------------------------------------------------------------------

# Text with every /* */ comment blanked; newlines stay, so offsets and line
# numbers match the file.
proc strandpi::liberty::Plain {file} {
    variable plains
    set text [text $file]
    if {![dict exists $plains $file] || [lindex [dict get $plains $file] 0] ne $text} {
        set pieces {}
        set from 0
        foreach span [regexp -all -indices -inline {/\*.*?\*/} $text] {
            lassign $span start end
            lappend pieces [string range $text $from [expr {$start - 1}]] \
                [regsub -all {[^\n]} [string range $text $start $end] " "]
            set from [expr {$end + 1}]
        }
        lappend pieces [string range $text $from end]
        dict set plains $file [list $text [join $pieces ""]]
    }
    return [lindex [dict get $plains $file] 1]
}

# Index of the brace that closes the one at OPEN, or -1
proc strandpi::liberty::Close {text open} {
    set depth 0
    set at $open
    set nextOpen [string first "\{" $text $at]
    while 1 {
        set nextClose [string first "\}" $text $at]
        if {$nextClose < 0} {
            return -1
        }
        if {$nextOpen >= 0 && $nextOpen < $nextClose} {
            incr depth
            set at [expr {$nextOpen + 1}]
            set nextOpen [string first "\{" $text $at]
            continue
        }
        incr depth -1
        set at [expr {$nextClose + 1}]
        if {$depth == 0} {
            return $nextClose
        }
    }
}

# Groups directly inside the braces at OPEN and CLOSE, each as
# {kind name open close at}, AT being the offset of the group's first word.
# Line numbers are counted only for an error, because each count scans the
# text from its start.
proc strandpi::liberty::Children {file text open close} {
    set children {}
    set from [expr {$open + 1}]
    while {[regexp -indices -start $from {([A-Za-z_]\w*)\s*\(([^()]*)\)\s*\{} $text match kind name]
            && [lindex $match 1] < $close} {
        set start [lindex $match 1]
        set end [Close $text $start]
        set kindText [string range $text {*}$kind]
        set nameText [string trim [string range $text {*}$name] " \t\n\""]
        if {$end < 0 || $end > $close} {
            error "$file:[line_at $text [lindex $match 0]]: group $kindText ($nameText) is not closed"
        }
        lappend children [list $kindText $nameText $start $end [lindex $match 0]]
        set from [expr {$end + 1}]
    }
    return $children
}

# The library group as {open close at}
proc strandpi::liberty::Library {file text} {
    if {![regexp -indices {(?:^|\s)library\s*\([^()]*\)\s*\{} $text match]} {
        error "$file:1: no library group"
    }
    set open [lindex $match 1]
    set close [Close $text $open]
    if {$close < 0} {
        error "$file:[line_at $text [lindex $match 0]]: library group is not closed"
    }
    return [list $open $close [lindex $match 0]]
}

# Body of a group without its nested groups
proc strandpi::liberty::Own {text open close children} {
    set pieces {}
    set from [expr {$open + 1}]
    foreach child $children {
        lassign $child kind name start end
        lappend pieces [string range $text $from [expr {$start - 1}]]
        set from [expr {$end + 1}]
    }
    lappend pieces [string range $text $from [expr {$close - 1}]]
    return [join $pieces " "]
}

# Value of a simple attribute in OWN without quotes, or "" when absent
proc strandpi::liberty::Attribute {own key} {
    if {[regexp "(?:^|\[\\s;\])$key\\s*:\\s*(\"\[^\"\]*\"|\[^;\\n\]*?)\\s*;" $own -> value]} {
        return [string trim $value " \t\""]
    }
    return ""
}

# The one child of KIND whose name, or one of its comma-separated names, is
# NAME; any name when NAME is *. WHO and AT name the parent in errors.
proc strandpi::liberty::One {file text children kind name who at} {
    set found {}
    foreach child $children {
        lassign $child childKind childName
        if {$childKind ne $kind} continue
        if {$name eq "*" || $name in [lmap part [split $childName ,] {string trim $part " \t\n\""}]} {
            lappend found $child
        }
    }
    Single $file $text $found $who [expr {$name eq "*" ? $kind : "$kind $name"}] $at
    return [lindex $found 0]
}

proc strandpi::liberty::Single {file text found who what at} {
    if {![llength $found]} {
        error "$file:[line_at $text $at]: $who has no $what"
    }
    if {[llength $found] > 1} {
        set first [line_at $text [lindex $found 0 4]]
        set second [line_at $text [lindex $found 1 4]]
        error "$file:$second: $who has more than one $what (lines $first and $second)"
    }
}

# Timing groups among CHILDREN as {related type child}; a group without
# timing_type is combinational
proc strandpi::liberty::Timings {file text children} {
    set timings {}
    foreach child $children {
        lassign $child kind name open close
        if {$kind ne "timing"} continue
        set own [Own $text $open $close [Children $file $text $open $close]]
        set type [Attribute $own timing_type]
        if {$type eq ""} {
            set type combinational
        }
        foreach related [Attribute $own related_pin] {
            lappend timings [list $related $type $child]
        }
    }
    return $timings
}

# Numbers of every quoted list in the complex attribute KEY of the group
# between OPEN and CLOSE, one list a row, or {} when the group has no KEY
proc strandpi::liberty::Lists {file text open close key who} {
    set body [string range $text $open $close]
    if {![regexp -indices "(?:^|\[\\s;\{\])$key\\s*\\((\[^()\]*)\\)" $body -> inside]} {
        return {}
    }
    set base [expr {$open + [lindex $inside 0]}]
    set rows {}
    foreach span [regexp -all -indices -inline {"[^"]*"} [string range $body {*}$inside]] {
        lassign $span start end
        set line [line_at $text [expr {$base + $start}]]
        set quoted [string range $text [expr {$base + $start + 1}] [expr {$base + $end - 1}]]
        lappend rows [numbers "$file:$line: $who $key" $quoted]
    }
    if {![llength $rows]} {
        error "$file:[line_at $text $base]: $who $key holds no quoted list"
    }
    return $rows
}

# Table NAME of the timing group of CELL/PIN from RELATED of TYPE, as a dict
# of index_1, index_2, rows (its values), template, variables and line. An
# index the table lacks comes from its lu_table_template.
proc strandpi::liberty::arc_group {file cell pin related type name} {
    set text [Plain $file]
    lassign [Library $file $text] libraryOpen libraryClose libraryAt
    set libraryChildren [Children $file $text $libraryOpen $libraryClose]
    lassign [One $file $text $libraryChildren cell $cell library $libraryAt] - - cellOpen cellClose cellAt
    lassign [One $file $text [Children $file $text $cellOpen $cellClose] pin $pin "cell $cell" $cellAt] \
        - - pinOpen pinClose pinAt
    set who "$cell/$pin"

    # timing group
    set found {}
    foreach timing [Timings $file $text [Children $file $text $pinOpen $pinClose]] {
        lassign $timing groupRelated groupType child
        if {$groupRelated eq $related && $groupType eq $type} {
            lappend found $child
        }
    }
    Single $file $text $found $who "$type timing group from $related" $pinAt
    lassign [lindex $found 0] - - timingOpen timingClose timingAt
    lassign [One $file $text [Children $file $text $timingOpen $timingClose] $name * \
        "$who timing group from $related" $timingAt] - template tableOpen tableClose tableAt
    set line [line_at $text $tableAt]
    set who "$who $name"

    # template axes and index
    set variables {}
    set fallback [dict create index_1 {} index_2 {}]
    foreach child $libraryChildren {
        lassign $child kind childName open close
        if {$kind eq "lu_table_template" && $childName eq $template} {
            set own [Own $text $open $close {}]
            set variables [list [Attribute $own variable_1] [Attribute $own variable_2]]
            foreach key {index_1 index_2} {
                dict set fallback $key [Lists $file $text $open $close $key "template $template"]
            }
            break
        }
    }

    set table [dict create template $template variables $variables line $line]
    foreach key {index_1 index_2} {
        set lists [Lists $file $text $tableOpen $tableClose $key $who]
        if {![llength $lists]} {
            set lists [dict get $fallback $key]
        }
        if {![llength $lists]} {
            error "$file:$line: $who has no $key"
        }
        if {[llength $lists] > 1} {
            error "$file:$line: $who $key holds more than one list"
        }
        set axis [lindex $lists 0]
        set previous -Inf
        foreach value $axis {
            if {!($value > $previous)} {
                error "$file:$line: $who $key does not increase at $value"
            }
            set previous $value
        }
        dict set table $key $axis
    }

    # values, index_1 by index_2
    set rows [Lists $file $text $tableOpen $tableClose values $who]
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    if {[llength $rows] != [llength $slews]
            || [llength [lsearch -all -not -exact [lmap row $rows {llength $row}] [llength $loads]]]} {
        error "$file:$line: $who values are not [llength $slews] x [llength $loads]"
    }
    dict set table rows $rows
    return $table
}

proc strandpi::liberty::arc_table {file cell pin related type name} {
    set table [arc_group $file $cell $pin $related $type $name]
    return [list [dict get $table index_1] [dict get $table index_2] [dict get $table rows]]
}

# Every timing group of FILE as {cell pin related type tables}, TABLES being
# those of cell_rise, rise_transition, cell_fall and fall_transition it holds
proc strandpi::liberty::arcs {file} {
    set text [Plain $file]
    lassign [Library $file $text] libraryOpen libraryClose
    set arcs {}
    foreach cellGroup [Children $file $text $libraryOpen $libraryClose] {
        lassign $cellGroup kind cell cellOpen cellClose
        if {$kind ne "cell"} continue
        foreach pinGroup [Children $file $text $cellOpen $cellClose] {
            lassign $pinGroup kind pins pinOpen pinClose
            if {$kind ne "pin"} continue
            foreach timing [Timings $file $text [Children $file $text $pinOpen $pinClose]] {
                lassign $timing related type child
                lassign $child - - timingOpen timingClose
                set kinds [lmap table [Children $file $text $timingOpen $timingClose] {lindex $table 0}]
                set tables [lmap name {cell_rise rise_transition cell_fall fall_transition} {
                    expr {$name in $kinds ? $name : [continue]}
                }]
                foreach pin [split $pins ,] {
                    lappend arcs [list $cell [string trim $pin " \t\n\""] $related $type $tables]
                }
            }
        }
    }
    return $arcs
}

# Names of the cells of FILE, in file order
proc strandpi::liberty::cells {file} {
    set text [Plain $file]
    lassign [Library $file $text] libraryOpen libraryClose
    return [lmap child [Children $file $text $libraryOpen $libraryClose] {
        expr {[lindex $child 0] eq "cell" ? [lindex $child 1] : [continue]}
    }]
}

# Simple attribute of the library group itself, or "" when absent
proc strandpi::liberty::library_attribute {file key} {
    set text [Plain $file]
    lassign [Library $file $text] open close
    return [Attribute [Own $text $open $close [Children $file $text $open $close]] $key]
}

# ns in one time unit of FILE
proc strandpi::liberty::time_ns {file} {
    set unit [library_attribute $file time_unit]
    if {![regexp {^([0-9.]+)\s*(ns|ps)$} [string tolower $unit] -> scale name]
            || ![string is double -strict $scale]} {
        error "$file: time_unit '$unit' is not handled"
    }
    return [expr {$name eq "ns" ? double($scale) : $scale / 1000.0}]
}
