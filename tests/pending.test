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

test release-1 {the release configuration includes the CI one and adds only spec rows} -body {
    set texts [configuration_texts [file join $here .. signoff strand_pi_release.toml]]
    set ci [configuration_texts [file join $here .. signoff strand_pi.toml]]
    set own [regsub -all -line {^\s*#.*$} [lindex $texts 0] ""]
    list [expr {[lrange $texts 1 end] eq $ci}] \
        [lsort -unique [regexp -all -inline {\[\[[a-z]+\]\]} $own]] \
        [regexp -all {(?n)^\s*include\s*=} $own]
} -result {1 {{[[spec]]}} 1}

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
} -returnCodes error -match glob -result {*strand_pi.toml:1: include is not one quoted path}

cleanupTests
