# ---------------------------------------------------------------------------
# ladder.tcl  Net files and RC ladders of pi sections
# ---------------------------------------------------------------------------

namespace eval strandpi::ladder {
    variable section_um   10.0
    variable min_sections 4
}

# ---------------------------------------------------------------------------
# Net file
# ---------------------------------------------------------------------------

proc strandpi::ladder::read_net {file} {
    if {![file readable $file]} {
        error "$file: net file not readable"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        error "$file: not a Tcl dict of keys and values"
    }
    set net [dict create {*}$body]
    dict set net file $file

    foreach key {net pad driver lengths pieces sinks} {
        if {![dict exists $net $key]} {
            error "$file: no '$key'"
        }
    }
    foreach key {instance cell input output} {
        if {![dict exists $net driver $key]} {
            error "$file: driver has no '$key'"
        }
    }

    # A pad that drives the net has its pad pin on the stimulus, so only a
    # pad sink carries a pad-pin load.
    set padDrives [expr {[dict get $net driver cell] eq [dict get $net pad cell]}]
    foreach key [expr {$padDrives ? {cell pin} : {cell pin load_pf}}] {
        if {![dict exists $net pad $key]} {
            error "$file: pad has no '$key'"
        }
    }
    lassign [dict get $net lengths] least most
    if {![string is double -strict $least] || ![string is double -strict $most] || $least <= 0 || $most <= $least} {
        error "$file: lengths must be two increasing positive numbers, not '[dict get $net lengths]'"
    }
    if {[dict exists $net pad load_pf]
            && (![string is double -strict [dict get $net pad load_pf]] || [dict get $net pad load_pf] < 0)} {
        error "$file: pad load_pf '[dict get $net pad load_pf]' is not a capacitance"
    }

    # driver and sink pins against the cells' pin roles
    set driver [dict get $net driver]
    set line [Line $text {^\s*driver\M}]
    if {[catch {strandpi::kit::cell [dict get $driver cell]} roles]} {
        error "$file:$line: $roles"
    }
    if {[dict get $roles driver] ne [list [dict get $driver input] [dict get $driver output]]} {
        error "$file:$line: [dict get $driver cell] pin [dict get $driver output] is not an output\
            driven from [dict get $driver input]"
    }
    if {$padDrives && [dict get $net pad pin] ne [dict get $driver output]} {
        error "$file:$line: the pad drives the net from [dict get $driver output], not [dict get $net pad pin]"
    }

    set index 0
    foreach piece [dict get $net pieces] {
        incr index
        if {[catch {dict size $piece}] || ![dict exists $piece from] || ![dict exists $piece to]} {
            error "$file: piece $index needs 'from' and 'to'"
        }
        if {[dict exists $piece via]} {
            if {![dict exists $piece cuts]} {
                error "$file: piece $index via has no 'cuts'"
            }
        } else {
            foreach key {layer width length} {
                if {![dict exists $piece $key]} {
                    error "$file: piece $index has no '$key'"
                }
            }
            piece_length $file $index [dict get $piece length] $least
        }
    }
    set sinksLine [Line $text {^\s*sinks\M}]
    foreach sink [dict get $net sinks] {
        foreach key {instance cell pin} {
            if {[catch {dict exists $sink $key} found] || !$found} {
                error "$file: sink '$sink' has no '$key'"
            }
        }
        set instance [dict get $sink instance]
        set line [Line $text "\\minstance\\s+[regsub -all {\W} $instance {\\&}]\\M" $sinksLine]
        if {$instance eq [dict get $driver instance]} {
            error "$file:$line: sink $instance/[dict get $sink pin] is the driver"
        }
        if {[catch {strandpi::kit::cell [dict get $sink cell]} roles]} {
            error "$file:$line: $roles"
        }
        if {[dict get $sink pin] ni [dict get $roles sinks]} {
            error "$file:$line: [dict get $sink cell] pin [dict get $sink pin] is not an input that can be a sink"
        }
    }
    return $net
}

# Number of the first line at or after FROM that matches PATTERN, or FROM
proc strandpi::ladder::Line {text pattern {from 1}} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$number >= $from && ![regexp {^\s*#} $line] && [regexp $pattern $line]} {
            return $number
        }
    }
    return $from
}

# A length is a number of um, L (the trunk length) or L-N; only the last two scale.
proc strandpi::ladder::piece_length {file index text length} {
    if {[string is double -strict $text]} {
        set value $text
    } elseif {$text eq "L"} {
        set value $length
    } elseif {[regexp {^L-([0-9.]+)$} $text -> offset] && [string is double -strict $offset]} {
        set value [expr {$length - $offset}]
    } else {
        error "$file: piece $index length '$text' is not a number, L or L-N"
    }
    if {$value <= 0} {
        error "$file: piece $index length '$text' is $value um at L = $length um"
    }
    return [expr {double($value)}]
}

proc strandpi::ladder::scaled {net} {
    set names {}
    foreach piece [dict get $net pieces] {
        if {[dict exists $piece length] && [string match L* [dict get $piece length]]} {
            lappend names "[dict get $piece from]-[dict get $piece to]"
        }
    }
    return $names
}

# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------

proc strandpi::ladder::build {net tech corner length args} {
    variable section_um
    variable min_sections
    set options [dict merge [dict create -section $section_um -max_sections 0 -pin_caps {}] $args]
    set section [dict get $options -section]
    set limit [dict get $options -max_sections]
    set file [dict get $net file]
    strandpi::kit::corner $corner

    lassign [dict get $net lengths] least most
    if {$length < $least - 1e-9 || $length > $most + 1e-9} {
        error "$file: length $length um is outside [dict get $net lengths]"
    }

    set driverPin "[dict get $net driver instance]:[dict get $net driver output]"
    set names [dict create $driverPin w0]
    set order [list w0]
    set parent {}
    set cap [dict create w0 0.0]
    set count 0
    set pending [dict get $net pieces]

    # pieces may come in any order; each is placed once its 'from' node exists
    while {[llength $pending]} {
        set left {}
        foreach piece $pending {
            set from [dict get $piece from]
            set to [dict get $piece to]
            if {![dict exists $names $from]} {
                lappend left $piece
                continue
            }
            if {[dict exists $names $to]} {
                error "$file: node $to is reached twice, so the net is not a tree"
            }
            set node [dict get $names $from]

            if {[dict exists $piece via]} {
                set ohm [strandpi::tech::via_ohm $tech [dict get $piece via] [dict get $piece cuts] $file]
                set child w[incr count]
                dict set parent $child [list $node $ohm]
                dict set cap $child 0.0
                lappend order $child
                dict set names $to $child
                continue
            }

            set index [expr {[lsearch -exact [dict get $net pieces] $piece] + 1}]
            set span [piece_length $file $index [dict get $piece length] $length]
            lassign [strandpi::tech::per_um $tech [dict get $piece layer] [dict get $piece width] $file] ohm ff
            set sections [expr {max($min_sections, int(ceil($span / $section - 1e-9)))}]
            if {$limit > 0 && $sections > $limit} {
                set sections $limit
            }
            set r [expr {$ohm * $span / $sections}]
            set c [expr {$ff * $span / $sections}]
            for {set k 0} {$k < $sections} {incr k} {
                set child w[incr count]
                dict set parent $child [list $node $r]
                dict set cap $node [expr {[dict get $cap $node] + $c / 2.0}]
                dict set cap $child [expr {$c / 2.0}]
                lappend order $child
                set node $child
            }
            dict set names $to $node
        }
        if {[llength $left] == [llength $pending]} {
            error "$file: pieces from [lsort -unique [lmap piece $left {dict get $piece from}]] are not reached from $driverPin"
        }
        set pending $left
    }

    set sinks {}
    set used {}
    foreach sink [dict get $net sinks] {
        set pin "[dict get $sink instance]:[dict get $sink pin]"
        if {![dict exists $names $pin]} {
            error "$file: sink $pin is not the end of any piece"
        }
        set node [dict get $names $pin]
        if {$node eq "w0" || [dict exists $used $node]} {
            error "$file: sink $pin shares its node with the driver or another sink"
        }
        dict set used $node 1
        set cell [dict get $sink cell]
        if {![dict exists $options -pin_caps $cell [dict get $sink pin]]} {
            error "$file: no measured capacitance for sink pin $cell/[dict get $sink pin]"
        }
        set pinCap [dict get $options -pin_caps $cell [dict get $sink pin]]
        lappend sinks [dict create name "[dict get $sink instance]_[dict get $sink pin]" \
            instance [dict get $sink instance] cell $cell pin [dict get $sink pin] node $node \
            pin_cap_ff $pinCap kind [expr {[string match sg13g2_IOPad* $cell] ? "pad" : "cell"}]]
    }

    set driver [dict get $net driver]
    dict set driver kind [expr {[string match sg13g2_IOPad* [dict get $driver cell]] ? "pad" : "cell"}]
    return [dict create net [dict get $net net] corner $corner length [expr {double($length)}] \
        driver $driver root w0 order $order parent $parent cap $cap sinks $sinks pad [dict get $net pad]]
}

proc strandpi::ladder::wire_totals {tree} {
    set r 0.0
    dict for {node link} [dict get $tree parent] {
        set r [expr {$r + [lindex $link 1]}]
    }
    set c 0.0
    dict for {node value} [dict get $tree cap] {
        set c [expr {$c + $value}]
    }
    return [list $r $c]
}
