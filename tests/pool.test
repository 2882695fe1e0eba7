# ---------------------------------------------------------------------------
# pool.test  tests for the ngspice job pool
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set poolFile [file join [file dirname [file normalize [info script]]] .. lib strandpi pool.tcl]
source $poolFile

# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

set tmp     [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $tmp strandpi-pool-[pid]]
set runs    [file join $scratch runs]
set marks   [file join $scratch marks]
set gate    [file join $scratch gate]
set empty   [file join $scratch empty]
set kitInit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set models  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
set cells   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set realNgspice [lindex [auto_execok ngspice] 0]
file mkdir [file join $scratch bin] $empty

# Stand-in ngspice on PATH: logs each start and end, then runs the real one.
# A deck titled "hold" waits until the gate file exists, and one titled
# "after" waits until some run is held, so runs overlap by order, not by
# time. POOL_SED edits the output, POOL_LINE adds a log line and POOL_STATUS
# replaces the exit status.
set wrapper [file join $scratch bin ngspice]
set channel [open $wrapper w]
puts $channel [string map [list @REAL@ $realNgspice] {#!/bin/sh
[ "$1" = -v ] && exec @REAL@ "$@"
echo "start $$" >> "$POOL_MARK"
case "$(head -n 1 deck.sp)" in
    *hold*)
        echo "hold $$" >> "$POOL_MARK"
        until [ -e "$POOL_GATE" ]; do sleep 0.01; done
        echo "free $$" >> "$POOL_MARK" ;;
    *after*)
        echo "wait $$" >> "$POOL_MARK"
        until [ -e "$POOL_GATE" ] || grep -q '^hold' "$POOL_MARK"; do sleep 0.01; done
        echo "free $$" >> "$POOL_MARK" ;;
esac
output=$(@REAL@ "$@" 2>&1)
status=$?
printf '%s\n' "$output" | sed -e "${POOL_SED:-}"
[ -n "$POOL_LINE" ] && echo "$POOL_LINE"
echo "end $$" >> "$POOL_MARK"
exit "${POOL_STATUS:-$status}"}]
close $channel
file attributes $wrapper -permissions 0755

set savedPath $::env(PATH)
set ::env(PATH) [file join $scratch bin]:$::env(PATH)
set ::env(POOL_MARK) $marks
set ::env(POOL_GATE) $gate
unset -nocomplain ::env(SIGNOFF_DIR)
strandpi::pool::configure -root $runs -jobs 3

# RC with a pulse source, one deck per resistance
proc rcDeck {ohms {title rc} {measures {}}} {
    if {$measures eq ""} {
        set measures {
            .meas tran tdelay TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
            .meas tran vpeak MAX v(out)
        }
    }
    set lines [list "* $title" \
                   "V1 in 0 PULSE(0 1 10p 10p 10p 1n 2n)" \
                   "R1 in out $ohms" \
                   "C1 out 0 100f" \
                   ".options delmin=1e-15" \
                   ".tran 1p 1n 0 1p"]
    foreach line [split [string trim $measures] \n] { lappend lines [string trim $line] }
    lappend lines .end
    join $lines \n
}

proc nmosDeck {ohms} {
    global models
    join [list "* nmos load" \
              ".lib $models mos_tt" \
              "VDD vdd 0 1.2" \
              "VG g 0 PULSE(0 1.2 20p 20p 20p 200p 400p)" \
              "RL vdd out $ohms" \
              "XN out g 0 0 sg13_lv_nmos w=1u l=0.13u" \
              "CL out 0 2f" \
              ".options delmin=1e-15" \
              ".tran 1p 200p 0 1p" \
              ".meas tran vlow FIND v(out) AT=150p" \
              ".end"] \n
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc clearMarks {} {
    global marks
    file delete $marks
}

# Starts, unmatched starts and the most runs alive at once
proc markCount {} {
    global marks
    set starts 0
    set alive 0
    set most 0
    if {[file exists $marks]} {
        foreach line [split [string trim [readFile $marks]] \n] {
            switch -- [lindex $line 0] {
                start { incr starts; incr alive; set most [expr {max($most, $alive)}] }
                end   { incr alive -1 }
            }
        }
    }
    list $starts $alive $most
}

# Runs waiting in the wrapper that only the gate can free
proc blocked {} {
    global marks
    set waiting [dict create]
    set holds 0
    if {[file exists $marks]} {
        foreach line [split [string trim [readFile $marks]] \n] {
            lassign $line what id
            switch -- $what {
                hold { dict set waiting $id hold; incr holds }
                wait { dict set waiting $id wait }
                free - end { dict unset waiting $id }
            }
        }
    }
    set count 0
    dict for {id what} $waiting {
        if {$what eq "hold" || !$holds} { incr count }
    }
    return $count
}

# Opens the gate once every run the pool counts as live is blocked in the
# wrapper, so the pool has done all it can do before any held run ends.
proc openGate {} {
    global gate
    set running 0
    if {[info exists strandpi::pool::live(running)]} {
        set running $strandpi::pool::live(running)
    }
    if {$running > 0 && $running == [blocked]} {
        writeFile $gate ""
        return
    }
    after 10 openGate
}

proc closeGate {} {
    global gate
    after cancel openGate
    file delete $gate
}

proc folder {deck} {
    global runs
    file join $runs [strandpi::pool::key $deck]
}

proc leftovers {} {
    global runs
    glob -nocomplain [file join $runs * measures.tcl.*]
}

# Include tree: top.inc pulls sub/part.inc by a relative path, and parts.lib
# holds two sections.
proc includeTree {dir ohms} {
    writeFile [file join $dir top.inc] ".include sub/part.inc\nC1 out 0 100f\n"
    writeFile [file join $dir sub part.inc] "R1 in out $ohms\n"
    writeFile [file join $dir parts.lib] \
        ".lib fast\n.param cload=10f\n.endl fast\n.lib slow\n.param cload=50f\n.endl slow\n"
}

proc includeDeck {dir} {
    join [list "* include tree" \
              ".include [file join $dir top.inc]" \
              ".lib [file join $dir parts.lib] fast" \
              "V1 in 0 PULSE(0 1 10p 10p 10p 1n 2n)" \
              "C2 out 0 {cload}" \
              ".options delmin=1e-15" \
              ".tran 1p 1n 0 1p" \
              ".meas tran vpeak MAX v(out)" \
              ".end"] \n
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

proc freshDefaults {} {
    global poolFile
    set child [interp create]
    $child eval [list source $poolFile]
    set settings [$child eval strandpi::pool::configure]
    interp delete $child
    return $settings
}

test pool-1.1 {jobs default to the core count, root to build/runs} -body {
    set settings [freshDefaults]
    list [expr {[dict get $settings -jobs] == [exec nproc]}] \
        [expr {[dict get $settings -root] eq [file normalize [file join [file dirname $poolFile] .. .. build runs]]}]
} -result {1 1}

test pool-1.2 {SIGNOFF_DIR halves the default jobs} -body {
    set ::env(SIGNOFF_DIR) $scratch
    expr {[dict get [freshDefaults] -jobs] == max(1, [exec nproc] / 2)}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result 1

test pool-1.3 {zero jobs rejected} -body {
    strandpi::pool::configure -jobs 0
} -returnCodes error -result {configure: -jobs must be a positive integer, got "0"}

test pool-1.4 {unknown option rejected} -body {
    strandpi::pool::configure -threads 2
} -returnCodes error -match glob -result {configure: unknown option "-threads"*}

# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------

test pool-2.1 {same files in another folder give the same key} -body {
    includeTree [file join $scratch treeA] 1k
    includeTree [file join $scratch treeB] 1k
    set keyA [strandpi::pool::key [includeDeck [file join $scratch treeA]]]
    set keyB [strandpi::pool::key [includeDeck [file join $scratch treeB]]]
    list [regexp {^[0-9a-f]{64}$} $keyA] [expr {$keyA eq $keyB}]
} -result {1 1}

test pool-2.2 {nested include edit misses the cache} -body {
    set dir  [file join $scratch treeC]
    set deck [includeDeck $dir]
    includeTree $dir 1k
    strandpi::pool::run tree [list [list t $deck]]
    set before [strandpi::pool::run tree [list [list t $deck]]]
    writeFile [file join $dir sub part.inc] "R1 in out 3k\n"
    set after [strandpi::pool::run tree [list [list t $deck]]]
    expr {[dict get $before t vpeak] > [dict get $after t vpeak]}
} -output "pool tree: hits 0 misses 1 failures 0 wall * s
pool tree: hits 1 misses 0 failures 0 wall * s
pool tree: hits 0 misses 1 failures 0 wall * s
" -match glob -result 1

test pool-2.3 {edit in an unused .lib section changes the key} -body {
    set dir [file join $scratch treeD]
    includeTree $dir 1k
    set before [strandpi::pool::key [includeDeck $dir]]
    writeFile [file join $dir parts.lib] \
        ".lib fast\n.param cload=10f\n.endl fast\n.lib slow\n.param cload=60f\n.endl slow\n"
    expr {$before ne [strandpi::pool::key [includeDeck $dir]]}
} -result 1

# Key against a copy of the kit's version files and .spiceinit
proc kitKey {kit deck} {
    set ::env(PDK_ROOT) $kit
    dict unset strandpi::pool::tools kit
    set key [strandpi::pool::key $deck]
    set ::env(PDK_ROOT) $::savedKit
    return $key
}

test pool-2.4 {kit .spiceinit, kit release and ngspice version enter the key} -setup {
    set savedKit $::env(PDK_ROOT)
    set savedTools $strandpi::pool::tools
    set kit [file join $scratch kit]
    file mkdir [file join $kit ihp-sg13g2 libs.tech ngspice]
    foreach name {CHANGELOG.md versions.txt libs.tech/ngspice/.spiceinit} {
        file copy [file join $savedKit ihp-sg13g2 $name] [file join $kit ihp-sg13g2 $name]
    }
} -body {
    set deck [rcDeck 1k]
    set keys [list [strandpi::pool::key $deck] [kitKey $kit $deck]]
    writeFile [file join $kit ihp-sg13g2 libs.tech ngspice .spiceinit] "[readFile $kitInit]*\n"
    lappend keys [kitKey $kit $deck]
    writeFile [file join $kit ihp-sg13g2 versions.txt] "ngspice 0\n"
    lappend keys [kitKey $kit $deck]
    dict set strandpi::pool::tools ngspice ngspice-0
    lappend keys [strandpi::pool::key $deck]
    list [expr {[lindex $keys 0] eq [lindex $keys 1]}] [llength [lsort -unique [lrange $keys 1 end]]]
} -cleanup {
    set ::env(PDK_ROOT) $savedKit
    set strandpi::pool::tools $savedTools
} -result {1 4}

test pool-2.5 {missing include fails in the key} -body {
    strandpi::pool::key "* missing\n.include [file join $scratch none.inc]\n.end"
} -returnCodes error -result "deck:2: cannot read include file [file join $scratch none.inc]"

test pool-2.6 {missing include fails the run and names the job} -body {
    strandpi::pool::run missing [list [list lost "* missing\n.include [file join $scratch none.inc]\n.end"]]
} -returnCodes error -match glob -output "pool missing: hits 0 misses 0 failures 1 wall * s\n" \
  -result "pool missing: job lost: deck:2: cannot read include file*"

test pool-2.7 {relative include in the deck rejected} -body {
    strandpi::pool::key "* relative\n.inc parts.inc\n.end"
} -returnCodes error -result {deck:2: include path "parts.inc" is not absolute}

# ---------------------------------------------------------------------------
# Cache
# ---------------------------------------------------------------------------

test pool-3.1 {second run hits without starting ngspice} -setup clearMarks -body {
    set deck [rcDeck 1.1k]
    set first [strandpi::pool::run hit [list [list a $deck]]]
    set second [strandpi::pool::run hit [list [list a $deck]]]
    list [lindex [markCount] 0] [expr {$first eq $second}] \
        [expr {[dict get $second a tdelay] > 50e-12 && [dict get $second a tdelay] < 100e-12}]
} -output "pool hit: hits 0 misses 1 failures 0 wall * s
pool hit: hits 1 misses 0 failures 0 wall * s
" -match glob -result {1 1 1}

test pool-3.2 {duplicate decks in one call run once} -setup clearMarks -body {
    set deck [rcDeck 1.2k]
    set result [strandpi::pool::run twice [list [list a $deck] [list b $deck]]]
    list [lindex [markCount] 0] [lsort [dict keys $result]] [expr {[dict get $result a] eq [dict get $result b]}]
} -output "pool twice: hits 0 misses 1 failures 0 wall * s\n" -match glob -result {1 {a b} 1}

test pool-3.5 {with -simulate 0 a cached run hits and a missing one fails without ngspice} -setup clearMarks -body {
    set cached [rcDeck 1.1k]
    set missing [rcDeck 1.7k]
    strandpi::pool::configure -simulate 0
    set hit [catch {strandpi::pool::run offline [list [list a $cached]]}]
    set miss [catch {strandpi::pool::run offline [list [list a $cached] [list b $missing]]} message]
    list $hit $miss [lindex [markCount] 0] [string match "*job b: no cached run *, and ngspice is not run here*" $message] \
        [string match "*job a:*" $message]
} -cleanup {
    strandpi::pool::configure -simulate 1
} -output "pool offline: hits 1 misses 0 failures 0 wall * s
pool offline: hits 1 misses 0 failures 1 wall * s
" -match glob -result {0 1 0 1 0}

test pool-3.6 {-simulate takes a boolean} -body {
    strandpi::pool::configure -simulate maybe
} -returnCodes error -result {configure: -simulate must be a boolean, got "maybe"}

test pool-3.3 {run folder holds deck, kit .spiceinit, log and measures} -body {
    set deck [rcDeck 1.3k]
    strandpi::pool::run files [list [list a $deck]]
    set dir [folder $deck]
    list [lsort [glob -types f -tails -directory $dir * .*]] \
        [lindex [split [readFile [file join $dir deck.sp]] \n] 1] \
        [expr {[readFile [file join $dir .spiceinit]] eq [readFile $kitInit]}] \
        [leftovers]
} -output "pool files: hits 0 misses 1 failures 0 wall * s\n" -match glob \
  -result {{.spiceinit deck.sp measures.tcl ngspice.log} {.options num_threads=1} 1 {}}

test pool-3.4 {garbled cache entry fails} -body {
    set deck [rcDeck 1.4k]
    strandpi::pool::run garbled [list [list a $deck]]
    writeFile [file join [folder $deck] measures.tcl] "tdelay\n"
    strandpi::pool::run garbled [list [list a $deck]]
} -returnCodes error -match glob -output "pool garbled: * failures 0 *\npool garbled: * failures 1 *\n" \
  -result "pool garbled: job a: */measures.tcl:1: garbled measure line"

# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

# Error text, cached state and ngspice starts after a failing run
proc failure {stage deck} {
    clearMarks
    set code [catch {strandpi::pool::run $stage [list [list bad $deck]]} message]
    set dir [folder $deck]
    list $code \
        [expr {[string first "job bad failed in $dir: " $message] >= 0}] \
        [file exists [file join $dir measures.tcl]] \
        [leftovers] \
        [lindex [markCount] 0] \
        $message
}

test pool-4.1 {measure without a value fails and is not cached} -body {
    set deck [rcDeck 1.5k rc {.meas tran vpeak MAX v(out)
                              .meas tran tnever WHEN v(out)=5}]
    set first [failure nomeas $deck]
    set again [failure nomeas $deck]
    list {*}[lrange $first 0 4] [lindex $again 4]
} -output "pool nomeas: hits 0 misses 1 failures 1 wall * s\n*misses 1 failures 1*" \
  -match glob -result {1 1 0 {} 1 1}

test pool-4.2 {measure printed as failed fails} -body {
    set deck [rcDeck 1.6k rc {.meas tran vpeak MAX v(out)
                              .meas tran vnever FIND v(out) AT=5n}]
    lrange [failure atmeas $deck] 0 4
} -output "*failures 1*" -match glob -result {1 1 0 {} 1}

test pool-4.3 {garbled include file fails} -body {
    set include [file join $scratch garbled.inc]
    writeFile $include "R1 in out 1k\nC1 out 0 zzz\n\x01\x02 ###\n"
    set deck "* garbled include\n.include $include\nV1 in 0 PULSE(0 1 10p 10p 10p 1n 2n)\n.tran 1p 1n 0 1p\n.meas tran vpeak MAX v(out)\n.end"
    lrange [failure garbled $deck] 0 4
} -output "*failures 1*" -match glob -result {1 1 0 {} 1}

test pool-4.4 {non-zero exit fails even with clean log and measures} -setup {
    set ::env(POOL_STATUS) 3
} -body {
    set result [failure status [rcDeck 1.7k]]
    list {*}[lrange $result 0 4] [string match "*ngspice exited 3" [lindex $result 5]]
} -cleanup {
    unset ::env(POOL_STATUS)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

test pool-4.5 {error line fails even with exit 0 and measures} -setup {
    set ::env(POOL_LINE) "Error: injected line"
} -body {
    set result [failure errorline [rcDeck 1.8k]]
    list {*}[lrange $result 0 4] [string match "*ngspice.log:*: Error: injected line" [lindex $result 5]]
} -cleanup {
    unset ::env(POOL_LINE)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

# A zero-hysteresis switch shorting the RC output chatters at 0.5 V, so the
# step shrinks until ngspice gives up.
proc stallDeck {ohms} {
    join [list "* stall" \
              "V1 in 0 PULSE(0 1 10p 10p 10p 1n 2n)" \
              "R1 in out $ohms" \
              "C1 out 0 100f" \
              "S1 out 0 out 0 chatter" \
              ".model chatter sw vt=0.5 vh=0 ron=1 roff=1e12" \
              ".options delmin=1e-12" \
              ".tran 1p 1n 0 1p" \
              ".meas tran vpeak MAX v(out)" \
              ".end"] \n
}

test pool-4.6 {stalling deck fails} -body {
    set deck [stallDeck 1k]
    set result [failure stall $deck]
    list {*}[lrange $result 0 4] [string match -nocase "*timestep too small*" [lindex $result 5]] \
        [regexp -nocase {timestep too small} [readFile [file join [folder $deck] ngspice.log]]]
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1 1}

test pool-4.7 {stalling deck fails on its log alone} -setup {
    set ::env(POOL_STATUS) 0
} -body {
    lrange [failure stall [stallDeck 2k]] 0 4
} -cleanup {
    unset ::env(POOL_STATUS)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1}

test pool-4.8 {measure printed as failed, without an error line, fails} -setup {
    set ::env(POOL_SED) {s/^vpeak .*/vpeak = failed/}
} -body {
    lrange [failure sedfailed [rcDeck 2.6k]] 0 4
} -cleanup {
    unset ::env(POOL_SED)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1}

test pool-4.9 {measure missing from the log, without an error line, fails} -setup {
    set ::env(POOL_SED) {/^vpeak /d}
} -body {
    set result [failure seddropped [rcDeck 2.7k]]
    list {*}[lrange $result 0 4] [string match "*no value for measure vpeak" [lindex $result 5]]
} -cleanup {
    unset ::env(POOL_SED)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

test pool-4.10 {value outside the measurement section is not taken} -setup {
    set ::env(POOL_SED) {/^vpeak /d;s/^Initial Transient Solution/vpeak = 5\n&/}
} -body {
    lrange [failure sedmoved [rcDeck 2.8k]] 0 4
} -cleanup {
    unset ::env(POOL_SED)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1}

test pool-4.11 {deck without measures fails} -body {
    set result [failure nomeasures [rcDeck 1.9k rc {.print tran v(out)}]]
    list {*}[lrange $result 0 4] [string match "*deck has no .meas line" [lindex $result 5]]
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

test pool-4.12 {missing nested include fails in ngspice} -body {
    set dir [file join $scratch treeE]
    includeTree $dir 1k
    file delete [file join $dir sub part.inc]
    set result [failure nested [includeDeck $dir]]
    list {*}[lrange $result 0 4] [string match "*Could not find include file*" [lindex $result 5]]
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

# ---------------------------------------------------------------------------
# Concurrency
# ---------------------------------------------------------------------------

test pool-5.1 {no more than -jobs runs at once} -setup {
    clearMarks
    closeGate
    strandpi::pool::configure -jobs 2
    after 10 openGate
} -body {
    set jobs {}
    foreach ohms {2.1k 2.2k 2.3k 2.4k 2.5k} { lappend jobs [list $ohms [rcDeck $ohms hold]] }
    set result [strandpi::pool::run limit $jobs]
    list [dict size $result] {*}[markCount]
} -cleanup {
    closeGate
    strandpi::pool::configure -jobs 3
} -output "pool limit: hits 0 misses 5 failures 0 wall * s\n" -match glob -result {5 5 0 2}

# The failing run starts only once the held one is in the wrapper, and the
# gate opens only after the pool has taken in the failure.
test pool-5.2 {failure waits for running jobs and starts no more} -setup {
    clearMarks
    closeGate
    strandpi::pool::configure -jobs 2
    after 10 openGate
} -body {
    set bad [rcDeck 3.1k after {.meas tran tnever WHEN v(out)=5}]
    set held [rcDeck 3.2k hold]
    set jobs [list [list bad $bad] [list held $held] [list late [rcDeck 3.3k]] [list later [rcDeck 3.4k]]]
    set code [catch {strandpi::pool::run orphans $jobs} message]
    list $code [string match "pool orphans: job bad failed in *" $message] {*}[markCount] \
        [file exists [file join [folder $held] measures.tcl]] [leftovers]
} -cleanup {
    closeGate
    strandpi::pool::configure -jobs 3
} -output "pool orphans: hits 0 misses 4 failures 1 wall * s\n" -match glob -result {1 1 2 0 2 1 {}}

# ---------------------------------------------------------------------------
# Kit models through the copied .spiceinit
# ---------------------------------------------------------------------------

test pool-6.1 {PSP nmos runs with SPICE_USERINIT_DIR at an empty folder} -setup {
    set ::env(SPICE_USERINIT_DIR) $empty
} -body {
    set result [strandpi::pool::run osdi [list [list n [nmosDeck 10k]]]]
    set vlow [dict get $result n vlow]
    expr {$vlow > 0.01 && $vlow < 0.6}
} -cleanup {
    unset ::env(SPICE_USERINIT_DIR)
} -output "pool osdi: hits 0 misses 1 failures 0 wall * s\n" -match glob -result 1

test pool-6.2 {a decoy SPICE_USERINIT_DIR is not read} -setup {
    set decoy [file join $scratch decoy]
    writeFile [file join $decoy .spiceinit] "echo DECOY_SPICEINIT\n"
    set ::env(SPICE_USERINIT_DIR) $decoy
} -body {
    set deck [nmosDeck 20k]
    strandpi::pool::run decoy [list [list n $deck]]
    string first DECOY_SPICEINIT [readFile [file join [folder $deck] ngspice.log]]
} -cleanup {
    unset ::env(SPICE_USERINIT_DIR)
} -output "pool decoy: hits 0 misses 1 failures 0 wall * s\n" -match glob -result -1

# Control for 6.1: without the copy beside the deck the kit models don't load.
test pool-6.3 {PSP nmos fails without a .spiceinit} -body {
    set dir [file join $scratch bare]
    writeFile [file join $dir deck.sp] [nmosDeck 10k]
    catch {exec env -C $dir HOME=$empty SPICE_USERINIT_DIR=$empty PDK=ihp-sg13g2 \
               $realNgspice -b deck.sp 2>@1} log
    list [regexp {\mError\M} $log] [regexp {vlow\s*=} $log]
} -result {1 0}

# ---------------------------------------------------------------------------
# Stop time
# ---------------------------------------------------------------------------

# The charlib deck of sg13g2_buf_4 at 2.5074 ns into 0.0936 pF, with the
# stop moved onto a half step after the last breakpoint. There ngspice 45
# cuts its last step to 1.25e-24 s and stops with "Timestep too small" at the
# stop time. A stop 0.07 ps later runs through.
proc bufferDeck {stop} {
    global models cells
    join [list "* buffer stop $stop" \
              ".lib $models mos_tt" \
              ".include $cells" \
              "vvdd vdd 0 1.2" \
              "va a 0 pwl(0 0 100p 0 4279p 1.2 6027.8p 1.2 10206.8p 0)" \
              "xdut x a vdd 0 sg13g2_buf_4" \
              "cload x 0 0.0936p" \
              ".tran 1p $stop 0 1p" \
              ".meas tran vlow FIND v(x) AT=12000p" \
              ".end"] \n
}

proc endTime {deck} {
    set log [readFile [file join [folder $deck] ngspice.log]]
    if {![regexp -line {^pool_end\s*=\s*(\S+)} $log -> value]} { return none }
    return $value
}

test pool-7.1 {run that stops with timestep too small at its stop time fails} -body {
    set deck [bufferDeck 12054.3p]
    set result [failure halfstep $deck]
    set log [readFile [file join [folder $deck] ngspice.log]]
    list {*}[lrange $result 0 4] \
        [string match "*ngspice.log:*: doAnalyses: TRAN:  Timestep too small; time = 1.20543e-08, timestep = *" \
             [lindex $result 5]] \
        [regexp -line {^run simulation\(s\) aborted$} $log] [string match "*Measurements for*" $log]
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1 1 0}

test pool-7.2 {same run with a log cleared of the error and exit 0 still fails} -setup {
    set ::env(POOL_SED) {/[Tt]imestep too small/d;/aborted/d}
    set ::env(POOL_STATUS) 0
} -body {
    set result [failure quiet [bufferDeck 12054.3p]]
    list {*}[lrange $result 0 4] [string match "*no value for measure pool_end, the last time point" [lindex $result 5]]
} -cleanup {
    unset ::env(POOL_SED) ::env(POOL_STATUS)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

test pool-7.3 {stop 0.07 ps past the half step runs to its stop} -body {
    set deck [bufferDeck 12054.37p]
    set result [strandpi::pool::run fullstep [list [list a $deck]]]
    list [dict keys [dict get $result a]] [endTime $deck]
} -output "pool fullstep: hits 0 misses 1 failures 0 wall * s\n" -match glob -result {vlow 1.205437e-08}

# The rc decks stop at 1n, which ngspice prints as 1.000000e-09.
test pool-7.4 {end 1.5 millionths short of the stop fails} -setup {
    set ::env(POOL_SED) {s/^pool_end .*/pool_end = 9.999985e-10/}
} -body {
    set result [failure short [rcDeck 5.1k]]
    list {*}[lrange $result 0 4] \
        [string match "*ngspice.log: transient ended at 9.999985e-10 s, short of its stop time 1n" [lindex $result 5]]
} -cleanup {
    unset ::env(POOL_SED)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

test pool-7.5 {end half a millionth short of the stop passes} -setup {
    set ::env(POOL_SED) {s/^pool_end .*/pool_end = 9.999995e-10/}
} -body {
    set result [strandpi::pool::run within [list [list a [rcDeck 5.2k]]]]
    dict keys [dict get $result a]
} -cleanup {
    unset ::env(POOL_SED)
} -output "pool within: hits 0 misses 1 failures 0 wall * s\n" -match glob -result {tdelay vpeak}

test pool-7.6 {missing or garbled end time fails} -body {
    set found {}
    foreach {ohms edit} {5.3k {/^pool_end /d} 5.4k {s/^pool_end .*/pool_end = failed/}} {
        set ::env(POOL_SED) $edit
        set result [failure noend [rcDeck $ohms]]
        lappend found {*}[lrange $result 0 4] \
            [string match "*no value for measure pool_end, the last time point" [lindex $result 5]]
    }
    set found
} -cleanup {
    unset ::env(POOL_SED)
} -output "*failures 1*failures 1*" -match glob -result {1 1 0 {} 1 1 1 1 0 {} 1 1}

test pool-7.7 {stop times the pool cannot read fail} -body {
    set found {}
    foreach {name deck} [list \
            notran     [string map [list ".tran 1p 1n 0 1p\n" ""] [rcDeck 5.5k]] \
            twotran    [string map [list ".tran 1p 1n 0 1p" ".tran 1p 1n 0 1p\n.tran 1p 2n 0 1p"] [rcDeck 5.6k]] \
            expression [string map [list ".tran 1p 1n 0 1p" ".param stop=1n\n.tran 1p {stop} 0 1p"] [rcDeck 5.7k]]] {
        set result [failure $name $deck]
        lappend found [lrange $result 0 4] [regsub {^.*: } [lindex $result 5] {}]
    }
    join $found \n
} -output "*failures 1*failures 1*failures 1*" -match glob -result {1 1 0 {} 1
deck has 0 .tran lines, not one
1 1 0 {} 1
deck has 2 .tran lines, not one
1 1 0 {} 1
cannot read the stop time "{stop}" of the .tran line}

test pool-7.8 {deck with its own pool_end measure fails} -body {
    set result [failure ownend [rcDeck 5.8k rc {.meas tran pool_end MAX v(out)}]]
    list {*}[lrange $result 0 4] [string match "*deck names a measure pool_end, which the pool adds itself" [lindex $result 5]]
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

# ---------------------------------------------------------------------------
# Titles
# ---------------------------------------------------------------------------

# ngspice echoes the title in lower case on its "Circuit:" line.
set loudTitle {Error: ERROR fatal, timestep too small, unable to open, could not find, simulation(s) aborted}

test pool-8.1 {title full of error words runs and reads like a plain one} -body {
    set loud [strandpi::pool::run loud [list [list a [rcDeck 6.1k $loudTitle]]]]
    set plain [strandpi::pool::run plain [list [list a [rcDeck 6.1k]]]]
    set log [readFile [file join [folder [rcDeck 6.1k $loudTitle]] ngspice.log]]
    list [expr {$loud eq $plain}] [dict keys [dict get $loud a]] \
        [expr {"Circuit: * [string tolower $loudTitle]" in [split $log \n]}]
} -output "pool loud: * failures 0 *\npool plain: * failures 0 *\n" -match glob -result {1 {tdelay vpeak} 1}

test pool-8.2 {real ngspice error under such a title fails} -body {
    set deck [string map [list "C1 out 0 100f" "C1 out 0 zzz"] [rcDeck 6.2k $loudTitle]]
    set result [failure loudbad $deck]
    list {*}[lrange $result 0 4] [string match "*ngspice.log:*: warning, can't find model 'zzz'*" [lindex $result 5]]
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

test pool-8.3 {error line that repeats the title after its own text fails} -setup {
    set ::env(POOL_LINE) "Error: * $loudTitle"
} -body {
    set result [failure loudline [rcDeck 6.3k $loudTitle]]
    list {*}[lrange $result 0 4] [string match "*ngspice.log:*: Error: \\* $loudTitle" [lindex $result 5]]
} -cleanup {
    unset ::env(POOL_LINE)
} -output "*failures 1*" -match glob -result {1 1 0 {} 1 1}

# ---------------------------------------------------------------------------
# Two pools on one key
# ---------------------------------------------------------------------------

# A second tclsh that runs one deck through its own pool on the shared root
set twin [file join $scratch twin.tcl]
writeFile $twin [string map [list @POOL@ $poolFile] {
source @POOL@
strandpi::pool::configure -root [lindex $argv 0] -jobs 1
set channel [open [lindex $argv 1]]
set deck [read $channel]
close $channel
if {[catch {strandpi::pool::run twin [list [list a $deck]]} message]} {
    puts [list failed $message]
    exit 1
}
puts [list answer [dict get $message a]]
}]

proc startTwin {deckFile args} {
    global twin runs twinText
    set channel [open |[list env {*}$args [info nameofexecutable] $twin $runs $deckFile 2>@1] r]
    fconfigure $channel -blocking 0
    set twinText($channel) ""
    return $channel
}

# Reads what the twins print until CONDITION holds or a twin has ended
proc watch {condition} {
    global twinText
    while 1 {
        foreach channel [array names twinText] {
            append twinText($channel) [read $channel]
            if {[eof $channel]} return
        }
        if {[uplevel #0 [list expr $condition]]} return
        after 10
    }
}

# Exit code and output of a twin
proc finish {channel} {
    global twinText
    fconfigure $channel -blocking 1
    append twinText($channel) [read $channel]
    set code [catch {close $channel}]
    set text $twinText($channel)
    unset twinText($channel)
    list $code $text
}

# Lets held twins finish and reaps every twin still open
proc endTwins {} {
    global gate twinText
    writeFile $gate ""
    foreach channel [array names twinText] { finish $channel }
    closeGate
}

proc summary {text} {
    lindex [regexp -inline {hits \d+ misses \d+ failures \d+} $text] 0
}

proc answer {text} {
    lindex [regexp -inline -line {^answer .*$} $text] 0 1
}

# The first twin's ngspice is held at the gate, so it holds the key's lock
# when the second twin arrives.
test pool-9.1 {two processes on one key: ngspice runs once and the entry is whole} -setup {
    clearMarks
    closeGate
} -body {
    set deck [rcDeck 7.1k hold]
    set deckFile [file join $scratch twin71.sp]
    writeFile $deckFile $deck
    set first [startTwin $deckFile]
    watch {[blocked] >= 1}
    set second [startTwin $deckFile]
    watch {[string match *waiting* $twinText($second)] || [lindex [markCount] 0] >= 2}
    writeFile $gate ""
    lassign [finish $first] firstCode firstText
    lassign [finish $second] secondCode secondText
    set firstAnswer [answer $firstText]
    set secondAnswer [answer $secondText]
    set stored [strandpi::pool::Load [file join [folder $deck] measures.tcl]]
    list $firstCode $secondCode [markCount] [summary $firstText] [summary $secondText] \
        [string match "*pool twin: another pool is running [folder $deck], waiting*" $secondText] \
        [expr {$firstAnswer eq $secondAnswer && $stored eq $firstAnswer}] [dict keys $stored] \
        [lsort [glob -types f -tails -directory [folder $deck] * .*]] [leftovers]
} -cleanup {
    endTwins
} -result {0 0 {1 0 1} {hits 0 misses 1 failures 0} {hits 1 misses 0 failures 0} 1 1 {tdelay vpeak} {.spiceinit deck.sp measures.tcl ngspice.log} {}}

test pool-9.2 {a twin waiting on a failed run runs the key itself, never at the same time} -setup {
    clearMarks
    closeGate
} -body {
    set deck [rcDeck 7.2k hold]
    set deckFile [file join $scratch twin72.sp]
    writeFile $deckFile $deck
    set first [startTwin $deckFile POOL_STATUS=3]
    watch {[blocked] >= 1}
    set second [startTwin $deckFile]
    watch {[string match *waiting* $twinText($second)] || [lindex [markCount] 0] >= 2}
    writeFile $gate ""
    lassign [finish $first] firstCode firstText
    lassign [finish $second] secondCode secondText
    set secondAnswer [answer $secondText]
    set stored [strandpi::pool::Load [file join [folder $deck] measures.tcl]]
    list $firstCode [string match "*ngspice exited 3*" $firstText] $secondCode [markCount] \
        [summary $firstText] [summary $secondText] [expr {$stored eq $secondAnswer}] [leftovers]
} -cleanup {
    endTwins
} -result {1 1 0 {2 0 1} {hits 0 misses 1 failures 1} {hits 0 misses 1 failures 0} 1 {}}

test pool-9.3 {lock file that cannot be opened fails the run} -body {
    set deck [rcDeck 7.3k]
    file mkdir [folder $deck].lock
    set result [failure nolock $deck]
    list {*}[lrange $result 0 4] \
        [string match "*: cannot lock [folder $deck].lock: *Is a directory" [lindex $result 5]]
} -output "*failures 1*" -match glob -result {1 1 0 {} 0 1}

# ---------------------------------------------------------------------------

set ::env(PATH) $savedPath
file delete -force $scratch
cleanupTests
