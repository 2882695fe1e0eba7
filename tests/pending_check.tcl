# ---------------------------------------------------------------------------
# pending_check.tcl  Fails when an accuracy row stands on the list
# ---------------------------------------------------------------------------
# An accuracy row is any row of the configuration's spec or goals checks, or
# any row that names one of its [[spec]] figures.

proc accuracy_rows {toml pending} {
    foreach file [list $toml $pending] {
        if {![file readable $file]} {
            error "$file: not readable"
        }
    }
    set channel [open $toml]
    set text [read $channel]
    close $channel
    set figures [regexp -all -inline {(?n)^\s*name\s*=\s*"([^"]+)"\s*$} [regsub -all {(?s)\[\[(corner|cell|bench|fault)\]\][^\[]*} $text ""]]
    set figures [lmap {match name} $figures {set name}]
    set config [file rootname [file tail $toml]]

    set channel [open $pending]
    set rows {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$pending:$number: a row needs a key and a reason"
        }
        lassign [split $key :] name check
        set hit [expr {$name eq $config && $check in {spec goals}}]
        foreach figure $figures {
            if {[string first $figure $key] >= 0} {
                set hit 1
            }
        }
        if {$hit} {
            lappend rows "$pending:$number: $key"
        }
    }
    close $channel
    return $rows
}

if {[info exists argv0] && [file tail $argv0] eq "pending_check.tcl"} {
    if {[catch {accuracy_rows {*}$argv} rows]} {
        puts "pending check: $rows"
        exit 1
    }
    if {[llength $rows]} {
        puts "accuracy rows on the pending list:\n[join $rows \n]"
        exit 1
    }
    puts "pending check: no accuracy row on the list"
}
