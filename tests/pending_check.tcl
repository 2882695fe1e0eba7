# ---------------------------------------------------------------------------
# pending_check.tcl  Fails when an accuracy row stands on the list
# ---------------------------------------------------------------------------
# An accuracy row is any row of the configuration's spec or goals checks, or
# any row that names one of its [[spec]] figures, in the configuration or in
# a file it includes.

source [file join [file dirname [file normalize [info script]]] .. lib strandpi kit.tcl]

# Texts of the configuration and of every file it includes, paths taken
# from the project's root as sign-off takes them
proc configuration_texts {toml {seen {}}} {
    if {![file readable $toml]} {
        error "$toml: not readable"
    }
    if {[file normalize $toml] in $seen} {
        error "$toml: included twice"
    }
    lappend seen [file normalize $toml]
    set channel [open $toml]
    set text [read $channel]
    close $channel
    set root [file dirname [file dirname [file normalize $toml]]]
    set texts [list $text]
    foreach name [strandpi::kit::config_includes $toml $text] {
        lappend texts {*}[configuration_texts [file join $root $name] $seen]
    }
    return $texts
}

proc accuracy_rows {toml pending} {
    foreach file [list $toml $pending] {
        if {![file readable $file]} {
            error "$file: not readable"
        }
    }
    set figures {}
    foreach text [configuration_texts $toml] {
        set rows [regsub -all {(?s)\[\[(corner|cell|bench|fault)\]\][^\[]*} $text ""]
        foreach {match name} [regexp -all -inline {(?n)^\s*name\s*=\s*"([^"]+)"\s*$} $rows] {
            lappend figures $name
        }
    }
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
        set hit [expr {[string match $name $config] && $check in {spec goals}}]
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
