# ---------------------------------------------------------------------------
# all.tcl  Runs every tcltest file and totals the results
# ---------------------------------------------------------------------------
# Each file runs in its own tclsh, so one that dies is counted as a failure
# rather than lost.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}

set passed 0
set failed 0
set skipped 0
set broken {}
foreach file $files {
    set name [file rootname [file tail $file]]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        incr skipped $skip
        if {$fail || $status} {
            lappend broken $name
        }
        if {$status && !$fail} {
            incr failed
        }
    } else {
        incr failed
        lappend broken "$name (no tcltest summary)"
    }
}
if {[llength $broken]} {
    puts "failing test files: [join $broken {, }]"
}
if {$skipped} {
    puts "skipped tests: $skipped (each file above names its skipped tests and their constraints)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
