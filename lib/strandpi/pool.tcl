# ---------------------------------------------------------------------------
# pool.tcl  ngspice job pool with a content-hash cache
# ---------------------------------------------------------------------------

namespace eval strandpi::pool {
    variable here     [file dirname [file normalize [info script]]]
    variable jobs     {}
    variable root     {}
    variable memo     [dict create]
    variable tools    [dict create]
    variable simulate 1
    variable live
    array set live    {}

    # Lines that fail a run even when ngspice exits 0
    variable fatal {
        {\m(Error|ERROR)\M}
        {(?i)\merror:}
        {(?i)\mdoAnalyses:}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)simulation interrupted}
        {(?i)no simulations run}
        {(?i)unable to open}
        {(?i)could not find}
        {(?i)can't find model}
        {(?i)undefined parameter}
        {(?i)\mfatal\M}
    }

    # ngspice starts two OpenMP threads per circuit unless num_threads is set,
    # and OMP_NUM_THREADS does not override that, so the option goes into
    # every deck.sp right below the title.
    variable threads  {.options num_threads=1}

    # Last time point of the transient, added below the threads line. It is
    # printed with seven digits, so a run that ends within a millionth of its
    # stop time is taken as complete.
    variable ending    {.meas tran pool_end max time}
    variable shortfall 1e-6

    # Holds the lock of one key on descriptor 9 until the pool closes the pipe
    variable locker {
        exec 9>>"$1" || exit 1
        flock -n -E 75 9
        case $? in
            0)  ;;
            75) echo busy; flock 9 || exit 1 ;;
            *)  exit 1 ;;
        esac
        echo locked
        exec cat >/dev/null
    }
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

proc strandpi::pool::configure {args} {
    variable jobs
    variable root
    variable simulate
    if {[llength $args] % 2} {
        error "configure: options come in pairs: $args"
    }
    foreach {option value} $args {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "configure: -jobs must be a positive integer, got \"$value\""
                }
                set jobs $value
            }
            -root  { set root [file normalize $value] }
            -simulate {
                if {![string is boolean -strict $value]} {
                    error "configure: -simulate must be a boolean, got \"$value\""
                }
                set simulate [expr {!!$value}]
            }
            default { error "configure: unknown option \"$option\", must be -jobs, -root or -simulate" }
        }
    }
    list -jobs [Jobs] -root [Root] -simulate $simulate
}

proc strandpi::pool::Jobs {} {
    variable jobs
    if {$jobs ne ""} { return $jobs }
    set cores [exec nproc]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [expr {max(1, $cores / 2)}]
    }
    return $cores
}

proc strandpi::pool::Root {} {
    variable root
    variable here
    if {$root ne ""} { return $root }
    file join [file dirname [file dirname $here]] build runs
}

proc strandpi::pool::Kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "pool: PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2
}

# ---------------------------------------------------------------------------
# Content key
# ---------------------------------------------------------------------------

proc strandpi::pool::key {deck} {
    variable memo
    set memo [dict create]
    Key $deck
}

proc strandpi::pool::Key {deck} {
    variable threads
    variable ending
    set kit [Kit]
    set text [Expand $deck {} deck]
    append text \n "pool $threads" \n "pool $ending"
    append text \n "kit [Tool kit]"
    append text \n "ngspice [Tool ngspice]"
    append text \n [Slurp [file join $kit libs.tech ngspice .spiceinit]]
    Hash $text
}

# Kit release and simulator version, read once a process
proc strandpi::pool::Tool {name} {
    variable tools
    if {[dict exists $tools $name]} { return [dict get $tools $name] }
    switch -- $name {
        kit {
            set kit [Kit]
            set value [Hash "[Slurp [file join $kit CHANGELOG.md]]\n[Slurp [file join $kit versions.txt]]"]
        }
        ngspice {
            set value {}
            foreach line [split [exec ngspice -v 2>@1] \n] {
                if {[regexp {ngspice-\S+.*} $line value]} break
            }
            if {$value eq ""} { error "pool: no version line in `ngspice -v`" }
        }
    }
    dict set tools $name $value
    return $value
}

# Replace every include by the digest of its expanded text
proc strandpi::pool::Expand {text folder origin} {
    set out {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*\.(include|inc|lib)\s+(.*?)\s*$} $line -> verb rest]
                || ![regexp {^(?:"([^"]*)"|'([^']*)'|(\S+))\s*(.*)$} $rest -> double single bare tail]} {
            lappend out $line
            continue
        }
        set verb [string tolower $verb]
        if {$verb eq "lib" && $tail eq ""} {
            lappend out $line
            continue
        }
        set path [string cat $double $single $bare]
        if {$folder eq "" && [file pathtype $path] ne "absolute"} {
            error "$origin:$number: include path \"$path\" is not absolute"
        }
        set path [file normalize [file join $folder $path]]
        if {[file readable $path] && [file isfile $path]} {
            lappend out ".$verb [Digest $path] $tail"
        } elseif {$folder eq ""} {
            error "$origin:$number: cannot read include file $path"
        } else {
            # Unused sections of a kit library may name absent files
            lappend out ".$verb missing:[file tail $path] $tail"
        }
    }
    join $out \n
}

proc strandpi::pool::Digest {path} {
    variable memo
    if {[dict exists $memo $path]} { return [dict get $memo $path] }
    dict set memo $path cycle
    set digest [Hash [Expand [Slurp $path] [file dirname $path] $path]]
    dict set memo $path $digest
    return $digest
}

proc strandpi::pool::Slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc strandpi::pool::Hash {text} {
    lindex [exec sha256sum << $text] 0
}

# ---------------------------------------------------------------------------
# Job pool
# ---------------------------------------------------------------------------

proc strandpi::pool::run {stage jobs} {
    variable memo
    variable live
    variable simulate
    if {[info exists live(waiting)]} {
        error "pool $stage: a run is already in progress"
    }
    set start [clock milliseconds]
    set memo [dict create]
    set root [Root]

    # keys and cache lookup
    set owners  [dict create]
    set cached  [dict create]
    set decks   [dict create]
    set fails   {}
    foreach job $jobs {
        lassign $job id deck
        if {[catch {Key $deck} key]} {
            lappend fails "job $id: $key"
            continue
        }
        dict lappend owners $key $id
        if {[dict exists $cached $key] || [dict exists $decks $key]} continue
        set file [file join $root $key measures.tcl]
        if {![file exists $file]} {
            dict set decks $key $deck
        } elseif {[catch {Load $file} measures]} {
            lappend fails "job $id: $measures"
        } else {
            dict set cached $key $measures
        }
    }

    # With -simulate 0 a run missing from the cache fails its job
    if {!$simulate} {
        dict for {key deck} $decks {
            foreach id [dict get $owners $key] {
                lappend fails "job $id: no cached run [file join $root $key], and ngspice is not run here"
            }
        }
        set decks [dict create]
    }

    # launch and reap
    array unset live
    array set live [list results {} failures {} late {} holders {} notes {} running 0 \
                        queue [dict keys $decks] decks $decks owners $owners root $root \
                        stage $stage limit [Jobs] waiting 1]
    if {$fails eq ""} {
        Fill
        while {$live(running) > 0} { vwait [namespace current]::live(waiting) }
    }
    set results  [dict merge $cached $live(late) $live(results)]
    set hits     [expr {[dict size $cached] + [dict size $live(late)]}]
    set misses   [expr {[dict size $decks] - [dict size $live(late)]}]
    lappend fails {*}$live(failures)
    array unset live

    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "pool %s: hits %d misses %d failures %d wall %.1f s" $stage \
              $hits $misses [llength $fails] $wall]
    if {$fails ne ""} {
        error "pool $stage: [join $fails "\n"]"
    }

    set answer [dict create]
    dict for {key ids} $owners {
        foreach id $ids { dict set answer $id [dict get $results $key] }
    }
    return $answer
}

# Lock queued keys up to the limit, none after a failure
proc strandpi::pool::Fill {} {
    variable live
    while {$live(running) < $live(limit) && [llength $live(queue)] && $live(failures) eq ""} {
        set live(queue) [lassign $live(queue) key]
        if {[catch {Lock $key} message]} {
            Fail $key "cannot lock: $message"
        }
    }
    set live(waiting) 1
}

# ---------------------------------------------------------------------------
# Key locks
# ---------------------------------------------------------------------------

# A pool works in a run folder only while it holds the flock of KEY.lock
# beside it, so one key never runs twice at once, and a pool that waited
# reads the stored measures rather than starting ngspice again. A key runs
# once unless its first run fails. The kernel drops the lock when its holder
# dies. Lock files are never removed, because a pool waiting on a removed
# file would not exclude one that creates a new file.
proc strandpi::pool::Lock {key} {
    variable live
    variable locker
    file mkdir $live(root)
    set holder [open |[list sh -c $locker lock [file join $live(root) $key.lock] 2>@1] r+]
    fconfigure $holder -blocking 0 -buffering line
    dict set live(holders) $key $holder
    incr live(running)
    fileevent $holder readable [list [namespace current]::Locked $key]
}

proc strandpi::pool::Locked {key} {
    variable live
    set holder [dict get $live(holders) $key]
    while {[gets $holder line] >= 0} {
        switch -- $line {
            busy {
                puts "pool $live(stage): another pool is running [file join $live(root) $key], waiting"
                flush stdout
            }
            locked {
                fileevent $holder readable {}
                Held $key
                return
            }
            default {
                dict lappend live(notes) $key $line
            }
        }
    }
    if {[eof $holder]} {
        set message [expr {[dict exists $live(notes) $key] ? [join [dict get $live(notes) $key]] : "no answer"}]
        Release $key
        Fail $key "cannot lock [file join $live(root) $key.lock]: $message"
        Fill
    }
}

# With the lock held, read what another pool stored or run ngspice
proc strandpi::pool::Held {key} {
    variable live
    set file [file join $live(root) $key measures.tcl]
    if {$live(failures) ne ""} {
        Release $key
    } elseif {[file exists $file]} {
        if {[catch {Load $file} measures]} {
            Fail $key $measures
        } else {
            dict set live(late) $key $measures
        }
        Release $key
    } elseif {[catch {Launch $key} message]} {
        Release $key
        Fail $key "cannot start ngspice: $message"
    }
    Fill
}

# The close waits for the holder to exit, so the lock is free on return.
proc strandpi::pool::Release {key} {
    variable live
    set holder [dict get $live(holders) $key]
    dict unset live(holders) $key
    fconfigure $holder -blocking 1
    catch {close $holder}
    incr live(running) -1
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc strandpi::pool::Launch {key} {
    variable live
    variable threads
    variable ending
    set folder [file join $live(root) $key]
    file delete -force $folder
    file mkdir $folder

    set deck [dict get $live(decks) $key]
    set title [lindex [split $deck \n] 0]
    set body  [join [lrange [split $deck \n] 1 end] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$title\n$threads\n$ending\n$body"
    close $channel
    file copy -force [file join [Kit] libs.tech ngspice .spiceinit] [file join $folder .spiceinit]

    # SPICE_USERINIT_DIR is dropped because the sign-off tool may point it at
    # another .spiceinit, and the copy beside the deck must be the one read.
    set log [open [file join $folder ngspice.log] w]
    set pipe [open |[list env -u SPICE_USERINIT_DIR -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
                         ngspice -b deck.sp 2>@1] r]
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $pipe readable [list [namespace current]::Drain $pipe $log $key]
}

proc strandpi::pool::Drain {pipe log key} {
    variable live
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return

    close $log
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status $message }
        }
    }

    set folder [file join $live(root) $key]
    if {[catch {Check $folder [dict get $live(decks) $key] $status} measures]} {
        Fail $key $measures
    } elseif {[catch {Store $folder $measures} message]} {
        Fail $key "cannot write measures: $message"
    } else {
        dict set live(results) $key $measures
    }
    Release $key
    Fill
}

# Readers see either no measures file or a whole one
proc strandpi::pool::Store {folder measures} {
    set temporary [file join $folder measures.tcl.[pid]]
    set channel [open $temporary w]
    dict for {name value} $measures { puts $channel [list $name $value] }
    close $channel
    file rename -force $temporary [file join $folder measures.tcl]
}

proc strandpi::pool::Fail {key reason} {
    variable live
    set ids [join [dict get $live(owners) $key] ", "]
    lappend live(failures) "job $ids failed in [file join $live(root) $key]: $reason"
}

# ---------------------------------------------------------------------------
# Result checks
# ---------------------------------------------------------------------------

proc strandpi::pool::Check {folder deck status} {
    variable fatal
    set log [file join $folder ngspice.log]
    set title [Echo [lindex [split $deck \n] 0]]
    set values [dict create]
    set section 0
    set number 0
    foreach line [split [Slurp $log] \n] {
        incr number

        # ngspice overwrites its progress line with \r, and an error can
        # follow on the same line
        foreach part [split $line \r] {
            if {[Echo $part] eq $title || [Echo [regsub {^\s*Circuit:} $part {}]] eq $title} continue
            foreach pattern $fatal {
                if {[regexp $pattern $part]} {
                    error "$log:$number: [string trim $part]"
                }
            }
        }
        if {[string match "*Measurements for*" $line]} { set section 1 }
        if {$section && [regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {![dict exists $values $name]} { dict set values $name $value }
        }
    }

    if {$status ne "0"} {
        error "ngspice exited $status"
    }
    Ended $log $deck $values

    set measures [dict create]
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\S+\s+(\S+)} $line -> name]} {
            set name [string tolower $name]
            if {$name eq "pool_end"} {
                error "deck names a measure pool_end, which the pool adds itself"
            }
            if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                error "$log: no value for measure $name"
            }
            dict set measures $name [dict get $values $name]
        }
    }
    if {![dict size $measures]} {
        error "deck has no .meas line"
    }
    return $measures
}

# Title as ngspice echoes it, in lower case with single spaces
proc strandpi::pool::Echo {text} {
    string tolower [regsub -all {\s+} [string trim [encoding convertto utf-8 $text]] " "]
}

# The transient must reach its stop time, whatever the log says
proc strandpi::pool::Ended {log deck values} {
    variable shortfall
    set stops [regexp -all -inline -nocase -line {^\s*\.tran\s+\S+\s+(\S+)} $deck]
    if {[llength $stops] != 2} {
        error "deck has [expr {[llength $stops] / 2}] .tran lines, not one"
    }
    set stop [Seconds [lindex $stops 1]]
    if {![dict exists $values pool_end] || ![string is double -strict [dict get $values pool_end]]} {
        error "$log: no value for measure pool_end, the last time point"
    }
    set end [dict get $values pool_end]
    if {$end < $stop * (1.0 - $shortfall)} {
        error "$log: transient ended at $end s, short of its stop time [lindex $stops 1]"
    }
}

# SPICE number with an optional scale factor; further letters are units
proc strandpi::pool::Seconds {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number unit]} {
        error "cannot read the stop time \"$text\" of the .tran line"
    }
    scan $number %g value
    set unit [string tolower $unit]
    foreach {prefix scale} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $unit]} {
            return [expr {$value * $scale}]
        }
    }
    return $value
}

proc strandpi::pool::Load {file} {
    set measures [dict create]
    set number 0
    foreach line [split [string trimright [Slurp $file] \n] \n] {
        incr number
        if {[catch {llength $line} size] || $size != 2
                || ![string is double -strict [lindex $line 1]]} {
            error "$file:$number: garbled measure line"
        }
        dict set measures {*}$line
    }
    if {![dict size $measures]} { error "$file:1: no measures" }
    return $measures
}
