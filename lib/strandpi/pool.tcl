# ---------------------------------------------------------------------------
# pool.tcl  ngspice job pool with a content-hash cache
# ---------------------------------------------------------------------------

namespace eval strandpi::pool {
    variable here     [file dirname [file normalize [info script]]]
    variable jobs     {}
    variable root     {}
    variable memo     [dict create]
    variable tools    [dict create]
    variable live
    array set live    {}

    # Lines that fail a run even when ngspice exits 0
    variable fatal {
        {\m(Error|ERROR)\M}
        {(?i)\merror:}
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
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

proc strandpi::pool::configure {args} {
    variable jobs
    variable root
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
            default { error "configure: unknown option \"$option\", must be -jobs or -root" }
        }
    }
    list -jobs [Jobs] -root [Root]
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
    set kit [Kit]
    set text [Expand $deck {} deck]
    append text \n "pool $threads"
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

    # launch and reap
    array unset live
    array set live [list results {} failures {} running 0 queue [dict keys $decks] \
                        decks $decks owners $owners root $root limit [Jobs] waiting 1]
    if {$fails eq ""} {
        Fill
        while {$live(running) > 0} { vwait [namespace current]::live(waiting) }
    }
    set results  [dict merge $cached $live(results)]
    lappend fails {*}$live(failures)
    array unset live

    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "pool %s: hits %d misses %d failures %d wall %.1f s" $stage \
              [dict size $cached] [dict size $decks] [llength $fails] $wall]
    if {$fails ne ""} {
        error "pool $stage: [join $fails "\n"]"
    }

    set answer [dict create]
    dict for {key ids} $owners {
        foreach id $ids { dict set answer $id [dict get $results $key] }
    }
    return $answer
}

# Start queued runs up to the limit, none after a failure
proc strandpi::pool::Fill {} {
    variable live
    while {$live(running) < $live(limit) && [llength $live(queue)] && $live(failures) eq ""} {
        set live(queue) [lassign $live(queue) key]
        if {[catch {Launch $key} message]} {
            Fail $key "cannot start ngspice: $message"
        }
    }
    set live(waiting) 1
}

proc strandpi::pool::Launch {key} {
    variable live
    variable threads
    set folder [file join $live(root) $key]
    file delete -force $folder
    file mkdir $folder

    set deck [dict get $live(decks) $key]
    set title [lindex [split $deck \n] 0]
    set body  [join [lrange [split $deck \n] 1 end] \n]
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$title\n$threads\n$body"
    close $channel
    file copy -force [file join [Kit] libs.tech ngspice .spiceinit] [file join $folder .spiceinit]

    # SPICE_USERINIT_DIR is dropped because the sign-off tool may point it at
    # another .spiceinit, and the copy beside the deck must be the one read.
    set log [open [file join $folder ngspice.log] w]
    set pipe [open |[list env -u SPICE_USERINIT_DIR -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
                         ngspice -b deck.sp 2>@1] r]
    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log -translation binary
    incr live(running)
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
    incr live(running) -1

    set folder [file join $live(root) $key]
    if {[catch {Check $folder [dict get $live(decks) $key] $status} measures]} {
        Fail $key $measures
    } elseif {[catch {Store $folder $measures} message]} {
        Fail $key "cannot write measures: $message"
    } else {
        dict set live(results) $key $measures
    }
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
    set values [dict create]
    set section 0
    set number 0
    foreach line [split [Slurp $log] \n] {
        incr number
        foreach pattern $fatal {
            if {[regexp $pattern $line]} {
                error "$log:$number: [string trim $line]"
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

    set measures [dict create]
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.meas(?:ure)?\s+\S+\s+(\S+)} $line -> name]} {
            set name [string tolower $name]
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
