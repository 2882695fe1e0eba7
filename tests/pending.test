# ---------------------------------------------------------------------------
# pending.test  Accuracy rows on the pending list
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here pending_check.tcl]
set cases [file join $here cases pending]
set toml [file join $cases strand_pi.toml]

test pending-1.1 {a list of non-accuracy rows passes} -body {
    accuracy_rows $toml [file join $cases clean]
} -result {}

test pending-1.2 {a spec row of the configuration is caught} -body {
    llength [accuracy_rows $toml [file join $cases spec_row]]
} -result 1

test pending-1.3 {a row naming a spec figure under another key is caught} -body {
    llength [accuracy_rows $toml [file join $cases named_figure]]
} -result 1

test pending-1.3.1 {a spec row under a name pattern that covers the configuration is caught} -body {
    llength [accuracy_rows $toml [file join $cases pattern_row]]
} -result 1

test pending-1.4 {a row with no reason fails} -body {
    accuracy_rows $toml [file join $cases garbled]
} -returnCodes error -match glob -result {*garbled:1: a row needs a key and a reason}

test pending-1.5 {a missing list fails} -body {
    accuracy_rows $toml [file join $cases absent]
} -returnCodes error -match glob -result {*absent: not readable}

test pending-1.6 {the project's own list holds no accuracy row} -body {
    accuracy_rows [file join $here .. signoff strand_pi.toml] [file join $here .. signoff pending]
} -result {}

test pending-1.7 {the main job's release configuration and the list hold no accuracy row} -body {
    accuracy_rows [file join $here .. signoff strand_pi_release.toml] [file join $here .. signoff pending]
} -result {}

test release-1 {the release configuration includes the CI one and its locked limits, and adds no table} -body {
    set texts [configuration_texts [file join $here .. signoff strand_pi_release.toml]]
    set ci [configuration_texts [file join $here .. signoff strand_pi.toml]]
    set limits [file join $here .. signoff strand_pi_release.limits.toml]
    set channel [open $limits]
    set locked [read $channel]
    close $channel
    set own [regsub -all -line {^\s*#.*$} [lindex $texts 0] ""]
    list [expr {[lrange $texts 1 end-1] eq $ci}] [expr {[lindex $texts end] eq $locked}] \
        [regexp -all -inline {\[[a-z\[]+\]} $own] [regexp -all {(?n)^\s*include\s*=} $own]
} -result {1 1 {} 1}

test pending-2.1 {a spec row that stands only in the included limits file is caught} -body {
    accuracy_rows [file join $cases lock signoff strand_pi.toml] [file join $cases lock locked_row]
} -match glob -result {{*locked_row:2: plan:pi_excess:long}}

test pending-2.2 {the including file's own rows still count} -body {
    llength [accuracy_rows [file join $cases lock signoff strand_pi.toml] [file join $cases spec_row]]
} -result 1

test pending-2.3 {a missing included file fails} -body {
    accuracy_rows [file join $cases lock_missing signoff strand_pi.toml] [file join $cases clean]
} -returnCodes error -match glob -result {*absent.limits.toml: not readable}

test pending-2.4 {an include that is not one quoted path fails} -body {
    accuracy_rows [file join $cases lock_garbled signoff strand_pi.toml] [file join $cases clean]
} -returnCodes error -match glob -result {*strand_pi.toml:1: include is not a quoted path or a list of them}

test pending-2.5 {a spec row of the second file of an include list is caught} -body {
    accuracy_rows [file join $cases lock_list signoff strand_pi_release.toml] [file join $cases lock_list wire_row]
} -match glob -result {{*wire_row:2: plan:wire_stage_excess:long}}

test pending-2.6 {a spec row of the first file's own include is still caught} -body {
    accuracy_rows [file join $cases lock_list signoff strand_pi_release.toml] [file join $cases lock locked_row]
} -match glob -result {{*locked_row:2: plan:pi_excess:long}}

test pending-2.7 {an include list with an unquoted path fails} -body {
    accuracy_rows [file join $cases lock_list_garbled signoff strand_pi_release.toml] [file join $cases clean]
} -returnCodes error -match glob -result {*strand_pi_release.toml:1: include is not a quoted path or a list of them}

test pending-2.8 {an include key inside a table is not a configuration include} -body {
    strandpi::kit::config_includes case "include = \"a.toml\"\n\[spice\]\ninclude = \[\"models.spice\"\]\n"
} -result a.toml

cleanupTests
