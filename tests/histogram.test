# ---------------------------------------------------------------------------
# histogram.test  error histograms as text and PNG
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi histogram.tcl]

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-histogram-[pid]]
file delete -force $scratch
file mkdir $scratch

# Exit code and result as one line
proc outcome {script} {
    set code [catch {uplevel 1 $script} result]
    return "$code $result"
}

# Count of one bin of edges BOUND
proc bin {values bound index} {
    lindex [strandpi::histogram::counts $values [strandpi::histogram::edges $bound]] $index
}

# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

test edges-1 {20 bins to twice the bound, then one open bin} -body {
    set edges [strandpi::histogram::edges 1]
    list [llength $edges] [lindex $edges 0] [lindex $edges 1] [lindex $edges 10] \
         [lindex $edges 20] [lindex $edges end]
} -result {22 0.0 0.1 1.0 2.0 Inf}

test edges-2 {the bound of a percent figure is an edge} -body {
    set edges [strandpi::histogram::edges 10]
    list [lindex $edges 10] [expr {[lindex $edges 10] == 10}] [lindex $edges 20]
} -result {10.0 1 20.0}

test edges-3 {zero bound fails} -body {
    strandpi::histogram::edges 0
} -returnCodes error -match glob -result {*bound "0.0" is not above zero*}

test edges-4 {garbled bound fails} -body {
    strandpi::histogram::edges 1x
} -returnCodes error -match glob -result {*bound "1x" is not a finite number*}

# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

test counts-1 {a value on an inner edge lands in the lower bin only} -body {
    list [bin 0.3 1 2] [bin 0.3 1 3] [tcl::mathop::+ {*}[strandpi::histogram::counts 0.3 [strandpi::histogram::edges 1]]] \
         [bin 3 10 2] [bin 3 10 3] [tcl::mathop::+ {*}[strandpi::histogram::counts 3 [strandpi::histogram::edges 10]]]
} -result {1 0 1 1 0 1}

test counts-2 {a value on the bound lands in the bin below it} -body {
    list [bin 1 1 9] [bin 1 1 10] [bin 10 10 9] [bin 10 10 10]
} -result {1 0 1 0}

test counts-3 {values just below and just above the bound} -body {
    list [bin 0.9999 1 9] [bin 0.9999 1 10] [bin 1.0001 1 9] [bin 1.0001 1 10] \
         [bin 9.999 10 9] [bin 10.001 10 10]
} -result {1 0 0 1 1 1}

test counts-4 {unequal values give the same counts in both orders} -body {
    set edges [strandpi::histogram::edges 1]
    expr {[strandpi::histogram::counts {0.05 1.5 0.05} $edges]
          eq [strandpi::histogram::counts {1.5 0.05 0.05} $edges]}
} -result 1

test counts-5 {the open bin takes 100 times the bound} -body {
    list [bin 100 1 20] [bin 1000 10 20]
} -result {1 1}

test counts-5a {twice the bound closes the last closed bin, just above it opens the open bin} -body {
    list [bin 2 1 19] [bin 2 1 20] [bin 2.0001 1 19] [bin 2.0001 1 20] \
         [bin 20 10 19] [bin 20 10 20] [bin 20.001 10 19] [bin 20.001 10 20]
} -result {1 0 0 1 1 0 0 1}

test counts-5b {zero and the first inner edge land in the first bin} -body {
    list [bin 0 1 0] [bin 0.1 1 0] [bin 0.1 1 1] [bin 0.1001 1 0] [bin 0.1001 1 1] [bin 0 10 0]
} -result {1 1 0 0 1 1}

test counts-5c {one value on every finite edge} -body {
    strandpi::histogram::counts {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2} \
        [strandpi::histogram::edges 1]
} -result {2 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0}

test counts-6 {a value just below zero fails} -body {
    bin -0.0001 1 0
} -returnCodes error -match glob -result {*value "-0.0001" is below the first edge*}

test counts-7 {a value above a finite last edge has no bin} -body {
    strandpi::histogram::counts 2.0001 {0 1 2}
} -returnCodes error -match glob -result {*value "2.0001" is above the last edge 2*}

test counts-7a {both ends of finite edges are binned} -body {
    list [strandpi::histogram::counts 0 {0 1 2}] [strandpi::histogram::counts 1 {0 1 2}] \
         [strandpi::histogram::counts 2 {0 1 2}]
} -result {{1 0} {1 0} {0 1}}

test counts-8 {empty list fails} -body {
    strandpi::histogram::counts {} [strandpi::histogram::edges 1]
} -returnCodes error -match glob -result {*no errors to bin*}

test counts-9 {garbled values fail and are named} -body {
    join [list [outcome {bin {0.1 x} 1 0}] [outcome {bin {NaN} 1 0}] [outcome {bin {Inf} 1 0}]] \n
} -match glob -result {1 *value "x" is not a finite number
1 *value "NaN" is not a finite number
1 *value "Inf" is not a finite number}

test counts-10 {empty, single and falling edges fail} -body {
    join [list [outcome {strandpi::histogram::counts 0.1 {}}] \
               [outcome {strandpi::histogram::counts 0.1 {0}}] \
               [outcome {strandpi::histogram::counts 0.1 {0 0.5 0.5 Inf}}] \
               [outcome {strandpi::histogram::counts 0.1 {0 Inf 2}}]] \n
} -match glob -result {1 *no bin edges
1 *one edge "0" makes no bin
1 *edge 0.5 does not rise above 0.5
1 *edge "Inf" is not a finite number}

# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

test text-1 {heading, one line per bin and the bound marked once} -body {
    set lines [strandpi::histogram::text interp_excess {0.2 0.9 1.0 1.3 50} 1 excess]
    set marked [lsearch -all -inline $lines {*| bound}]
    list [llength $lines] [lindex $lines 0] $marked [lindex $lines end]
} -result {22 {interp_excess (5 points, excess, bound 1)} {{       0.9 to 1             1 # | bound}} {         2 to Inf           1 #}}

test text-2 {percent figure marks the bin that ends at 10} -body {
    lsearch -all -inline [strandpi::histogram::text stage_path_pct {9.99 10 10.01} 10 %] {*| bound}
} -result {{         9 to 10            2 ## | bound}}

test text-2a {the bound left of the mark, just above it and twice the bound} -body {
    lrange [strandpi::histogram::text interp_excess {1 1.0001 2 2.0001} 1 excess] 10 end
} -result {{       0.9 to 1             1 # | bound} {         1 to 1.1           1 #} {       1.1 to 1.2           0} {       1.2 to 1.3           0} {       1.3 to 1.4           0} {       1.4 to 1.5           0} {       1.5 to 1.6           0} {       1.6 to 1.7           0} {       1.7 to 1.8           0} {       1.8 to 1.9           0} {       1.9 to 2             1 #} {         2 to Inf           1 #}}

test text-3 {50 points in a bin give 50 marks} -body {
    set lines [strandpi::histogram::text crowd [lrepeat 50 0.05] 1 excess]
    list [lindex $lines 0] [regexp -all # [lindex $lines 1]]
} -result {{crowd (50 points, excess, bound 1)} 50}

test text-4 {51 points in a bin halve the marks} -body {
    set lines [strandpi::histogram::text crowd [lrepeat 51 0.05] 1 excess]
    list [lindex $lines 0] [regexp -all # [lindex $lines 1]]
} -result {{crowd (51 points, excess, bound 1, one # per 2 points)} 26}

test text-5 {empty list fails} -body {
    strandpi::histogram::text interp_excess {} 1 excess
} -returnCodes error -match glob -result {*no errors to bin*}

test text-6 {garbled value fails} -body {
    strandpi::histogram::text interp_excess {0.1 NaN} 1 excess
} -returnCodes error -match glob -result {*value "NaN" is not a finite number}

# ---------------------------------------------------------------------------
# PNG
# ---------------------------------------------------------------------------

set panels [list \
    [dict create title interp_excess values {0.05 0.3 0.3 0.95 1.0 1.2 100} bound 1 unit excess] \
    [dict create title stage_path_pct values {1.5 9.9 10.1 25} bound 10 unit %]]

proc signature {file} {
    set channel [open $file rb]
    set head [read $channel 8]
    close $channel
    binary encode hex $head
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    set code [catch {uplevel 1 $script} result]
    set ::env(PATH) $saved
    return "$code $result"
}

# A stand-in gnuplot, or none when BODY is empty
proc fake_gnuplot {body} {
    set bin [file join $::scratch fake_bin]
    file delete -force $bin
    file mkdir $bin
    if {$body ne ""} {
        set channel [open [file join $bin gnuplot] w]
        puts $channel "#!/bin/sh\n$body"
        close $channel
        file attributes [file join $bin gnuplot] -permissions 0755
    }
    return $bin
}

test png-1 {two panels give a PNG with its signature} -body {
    set file [strandpi::histogram::png [file join $scratch two.png] $panels]
    list [file tail $file] [expr {[file size $file] > 0}] [signature $file] \
         [file exists $file.gp] [file exists $file.dat]
} -result {two.png 1 89504e470d0a1a0a 1 1}

test png-2 {bound line, label and open bin in the script} -body {
    set file [file join $scratch two.png]
    set channel [open $file.gp]
    set script [read $channel]
    close $channel
    list [regexp -all {set arrow from 1, graph 0 to 1, graph 1} $script] \
         [regexp -all {set arrow from 10, graph 0 to 10, graph 1} $script] \
         [regexp -all {set label 'bound'} $script] \
         [regexp -all {set multiplot layout 2,1} $script] \
         [regexp -all {'> 2' 2.05} $script] \
         [regexp -all {'> 20' 20.5} $script] \
         [regexp -all {>=} $script]
} -result {1 1 2 1 1 1 0}

test png-2a {a value on the bound is drawn in the bar left of the bound line} -body {
    set channel [open [file join $scratch two.png].dat]
    set lines [split [read $channel] \n]
    close $channel
    list [lsearch -all -inline $lines {0.9 1 *}] [lsearch -all -inline $lines {1 1.1 *}] \
         [lsearch -all -inline $lines {9 10 *}] [lsearch -all -inline $lines {10 11 *}] \
         [lsearch -all -inline $lines {0.2 0.3 *}] [lsearch -all -inline $lines {0.3 0.4 *}]
} -result {{{0.9 1 2 0.95 0.1}} {{1 1.1 0 1.05 0.1}} {{9 10 1 9.5 1}} {{10 11 1 10.5 1}} {{0.2 0.3 2 0.25 0.1}} {{0.3 0.4 0 0.35 0.1}}}

test png-3 {a rerun writes the same script and data} -body {
    set file [file join $scratch two.png]
    set before [list [file size $file.gp] [file size $file.dat]]
    foreach name {gp dat} {
        file copy -force $file.$name $file.first.$name
    }
    strandpi::histogram::png $file $panels
    set same {}
    foreach name {gp dat} {
        set first [open $file.first.$name]
        set second [open $file.$name]
        lappend same [expr {[read $first] eq [read $second]}]
        close $first
        close $second
    }
    set same
} -result {1 1}

test png-4 {empty values fail} -body {
    strandpi::histogram::png [file join $scratch empty.png] \
        [list [lindex $panels 0] [dict create title pad_path_pct values {} bound 10 unit %]]
} -returnCodes error -match glob -result {*no errors to bin for panel 1 (pad_path_pct)*}

test png-5 {no panels fail} -body {
    strandpi::histogram::png [file join $scratch none.png] {}
} -returnCodes error -match glob -result {*no panels*}

test png-6 {garbled value fails and names the panel} -body {
    strandpi::histogram::png [file join $scratch garbled.png] \
        [list [dict create title interp_excess values {0.1 x} bound 1 unit excess]]
} -returnCodes error -match glob -result {*panel 0 (interp_excess)*value "x" is not a finite number}

test png-7 {panel without a bound fails} -body {
    strandpi::histogram::png [file join $scratch nobound.png] \
        [list [dict create title interp_excess values {0.1} unit excess]]
} -returnCodes error -match glob -result {*panel 0 has no bound}

test png-8 {gnuplot missing from PATH fails} -body {
    set result [with_path [fake_gnuplot {}] {strandpi::histogram::png [file join $scratch missing.png] $panels}]
    list [file exists [file join $scratch missing.png]] [expr {$::env(PATH) ne [file join $scratch fake_bin]}] $result
} -match glob -result {0 1 {1 *gnuplot is not on PATH}}

test png-9 {gnuplot exit status fails} -body {
    with_path [fake_gnuplot {exit 1}] {strandpi::histogram::png [file join $scratch status.png] $panels}
} -match glob -result {1 *gnuplot failed on *status.png.gp (exit 1)*}

test png-10 {a gnuplot crash fails} -body {
    with_path [fake_gnuplot {kill -SEGV $$}] {strandpi::histogram::png [file join $scratch crash.png] $panels}
} -match glob -result {1 *gnuplot failed on *crash.png.gp (killed by SIGSEGV)*}

test png-11 {gnuplot error line with a clean exit fails} -body {
    with_path [fake_gnuplot {echo '"two.png.gp" line 9: undefined variable: x' >&2; exit 0}] {
        strandpi::histogram::png [file join $scratch printed.png] $panels
    }
} -match glob -result {1 *gnuplot printed on *printed.png.gp: *line 9: undefined variable*}

test png-12 {a stale PNG is not taken for a new one} -body {
    set file [file join $scratch stale.png]
    file copy -force [file join $scratch two.png] $file
    set result [with_path [fake_gnuplot {exit 0}] {strandpi::histogram::png $file $panels}]
    list [file exists $file] $result
} -match glob -result {0 {1 *gnuplot left no PNG at *stale.png}}

test png-13 {an empty PNG fails} -body {
    set file [file join $scratch zero.png]
    set ::env(HISTOGRAM_OUT) $file
    with_path [fake_gnuplot {: > "$HISTOGRAM_OUT"}] {strandpi::histogram::png $file $panels}
} -cleanup {
    unset -nocomplain ::env(HISTOGRAM_OUT)
} -match glob -result {1 *gnuplot left no PNG at *zero.png}

test png-14 {a file that is no PNG fails} -body {
    set file [file join $scratch text.png]
    set ::env(HISTOGRAM_OUT) $file
    with_path [fake_gnuplot {echo text > "$HISTOGRAM_OUT"}] {strandpi::histogram::png $file $panels}
} -cleanup {
    unset -nocomplain ::env(HISTOGRAM_OUT)
} -match glob -result {1 *text.png does not begin with the PNG signature}

test png-15 {a title with a line break and a quote still draws} -body {
    set file [strandpi::histogram::png [file join $scratch title.png] \
                  [list [dict create title "pad path\nit's" values {0.1 1} bound 1 unit excess]]]
    signature $file
} -result 89504e470d0a1a0a

file delete -force $scratch
cleanupTests
