# ---------------------------------------------------------------------------
# design.tcl  An integrator's own net, matched to a shipped net
# ---------------------------------------------------------------------------

package require json

namespace eval strandpi::design {
    variable root    [file normalize [file join [file dirname [info script]] .. ..]]
    variable fields  {follows corner net driver pad pieces sinks}
    variable keys    {
        driver {instance cell input output}
        pad    {instance cell pin}
        sink   {instance cell pin}
        wire   {from to layer width length}
        via    {from to via cuts}
    }
    # lengths and widths in um that count as equal
    variable tolerance 1e-3
    # names as OpenSTA gives them for a flat netlist, e.g. u_io.u_pad[3].pad
    variable identifier {^[A-Za-z_$][A-Za-z0-9_.$]*(\[[0-9]+\][A-Za-z0-9_.$]*)*$}
    variable name_rule  "a flat name (letters, digits, _, . and \$, with \[N\] indices)"
    variable release    signoff/strand_pi_release.toml
    variable folders    {build/signoff/strand_pi_release build/signoff/strand_pi}
}

# A refusal names the file and the field, and leaves nothing written
proc strandpi::design::Refuse {file field reason} {
    return -code error -errorcode {STRANDPI REFUSED} "$file: $field: $reason"
}

proc strandpi::design::shipped_nets {} {
    variable root
    set names {}
    foreach file [lsort [glob -nocomplain -directory [file join $root nets] *.tcl]] {
        set name [file rootname [file tail $file]]
        if {![string match ci_* $name]} {
            lappend names $name
        }
    }
    return $names
}

# SPEF form of a flat name: a trailing [N] is a bus bit, and every other
# character but letters, digits and _ is escaped
proc strandpi::design::spef_name {name} {
    regexp {^(.*?)(\[[0-9]+\])?$} $name -> base index
    return "[regsub -all {[^A-Za-z0-9_]} $base {\\&}]$index"
}

proc strandpi::design::spef_node {node} {
    if {[regexp {^(.*):([^:]+)$} $node -> instance pin]} {
        return "[spef_name $instance]:$pin"
    }
    return $node
}

# ---------------------------------------------------------------------------
# Design net file
# ---------------------------------------------------------------------------

proc strandpi::design::Record {file field value names} {
    variable identifier
    variable name_rule
    if {[catch {dict size $value}] || [llength $value] % 2} {
        Refuse $file $field "'$value' is not a dict of [join $names {, }]"
    }
    if {[dict size $value] * 2 != [llength $value]} {
        Refuse $file $field "a key is given twice in '$value'"
    }
    foreach key [dict keys $value] {
        if {$key ni $names} {
            Refuse $file $field "unknown key '$key' (the keys are [join $names {, }])"
        }
    }
    foreach key $names {
        if {![dict exists $value $key]} {
            Refuse $file $field "no '$key'"
        }
    }
    if {[dict exists $value instance] && ![regexp $identifier [dict get $value instance]]} {
        Refuse $file $field "instance '[dict get $value instance]' is not $name_rule"
    }
    return $value
}

proc strandpi::design::Positive {file field what value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        Refuse $file $field "$what '$value' is not a positive number"
    }
    return [expr {double($value)}]
}

proc strandpi::design::read_design {file} {
    variable fields
    variable keys
    variable identifier
    variable name_rule
    if {![file readable $file]} {
        Refuse $file file "not readable"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    set body [regsub -all -line {^\s*#.*$} $text ""]
    if {[catch {llength $body} count] || $count % 2} {
        Refuse $file file "not a Tcl dict of fields and values"
    }
    set design [dict create {*}$body]
    if {[dict size $design] * 2 != $count} {
        Refuse $file file "a field is given twice"
    }
    foreach field [dict keys $design] {
        if {$field ni $fields} {
            Refuse $file $field "unknown field (the fields are [join $fields {, }])"
        }
    }
    foreach field $fields {
        if {![dict exists $design $field]} {
            Refuse $file $field "missing"
        }
    }

    set follows [dict get $design follows]
    if {$follows ni [shipped_nets]} {
        Refuse $file follows "'$follows' is not a shipped net (nets: [join [shipped_nets] {, }])"
    }
    set corner [dict get $design corner]
    if {$corner ni [strandpi::kit::corner_names]} {
        Refuse $file corner "'$corner' is not a corner of the ihp-sg13g2 kit (corners: [join [strandpi::kit::corner_names] {, }])"
    }
    if {![regexp $identifier [dict get $design net]]} {
        Refuse $file net "'[dict get $design net]' is not $name_rule"
    }
    Record $file driver [dict get $design driver] [dict get $keys driver]
    Record $file pad [dict get $design pad] [dict get $keys pad]

    set index 0
    foreach piece [dict get $design pieces] {
        incr index
        set kind [expr {![catch {dict exists $piece via} found] && $found ? "via" : "wire"}]
        Record $file "pieces: piece $index" $piece [dict get $keys $kind]
        if {$kind eq "via"} {
            set cuts [dict get $piece cuts]
            if {![string is integer -strict $cuts] || $cuts < 1} {
                Refuse $file "pieces: piece $index" "cuts '$cuts' is not a positive integer"
            }
        } else {
            Positive $file "pieces: piece $index" width [dict get $piece width]
            Positive $file "pieces: piece $index" length [dict get $piece length]
        }
    }
    if {!$index} {
        Refuse $file pieces "no piece"
    }
    set index 0
    foreach sink [dict get $design sinks] {
        Record $file "sinks: sink [incr index]" $sink [dict get $keys sink]
    }
    if {!$index} {
        Refuse $file sinks "no sink"
    }
    dict set design file $file
    return $design
}

# ---------------------------------------------------------------------------
# Match against the shipped net
# ---------------------------------------------------------------------------

proc strandpi::design::Tree {file net driverPin} {
    set parents {}
    set index 0
    foreach piece [dict get $net pieces] {
        incr index
        set to [dict get $piece to]
        if {[dict exists $parents $to]} {
            Refuse $file pieces "node $to is the end of piece [lindex [dict get $parents $to] 1] and of piece $index,\
                so the net is not a tree"
        }
        if {$to eq $driverPin} {
            Refuse $file pieces "piece $index ends at the driver pin $driverPin"
        }
        dict set parents $to [list $piece $index]
    }
    return $parents
}

# Pieces from the driver pin to PIN, as {piece index} pairs
proc strandpi::design::Path {file parents driverPin pin} {
    set path {}
    set node $pin
    while {$node ne $driverPin} {
        if {![dict exists $parents $node]} {
            Refuse $file pieces "no chain of pieces joins $pin to the driver pin $driverPin (it stops at $node)"
        }
        set link [dict get $parents $node]
        if {[llength $path] > [dict size $parents]} {
            Refuse $file pieces "the pieces to $pin form a loop"
        }
        set path [linsert $path 0 $link]
        set node [dict get [lindex $link 0] from]
    }
    return $path
}

proc strandpi::design::Describe {piece} {
    if {[dict exists $piece via]} {
        return "[dict get $piece via] with [dict get $piece cuts] cuts"
    }
    return "[dict get $piece layer] [dict get $piece width] um wide"
}

proc strandpi::design::Same {piece bench} {
    variable tolerance
    if {[dict exists $piece via] != [dict exists $bench via]} {
        return 0
    }
    if {[dict exists $piece via]} {
        return [expr {[dict get $piece via] eq [dict get $bench via] && [dict get $piece cuts] == [dict get $bench cuts]}]
    }
    return [expr {[dict get $piece layer] eq [dict get $bench layer]
                  && abs([dict get $piece width] - [dict get $bench width]) <= $tolerance}]
}

# Trunk length L that makes PIECE's length TEXT equal to VALUE, or {} for a
# fixed length that VALUE matches
proc strandpi::design::Scale {file field text value shippedName} {
    variable tolerance
    if {[string is double -strict $text]} {
        if {abs($value - $text) > $tolerance} {
            Refuse $file $field "is [format %.6g $value] um long, and $shippedName fixes it at $text um\
                (only the pieces of length L or L-N follow the trunk)"
        }
        return {}
    }
    if {$text eq "L"} {
        return $value
    }
    if {[regexp {^L-([0-9.]+)$} $text -> offset]} {
        return [expr {$value + $offset}]
    }
    error "$shippedName: piece length '$text' is not a number, L or L-N"
}

# Shipped instance to design instance, and the trunk length L
proc strandpi::design::match {design shipped} {
    variable tolerance
    set file [dict get $design file]
    set name [dict get $shipped net]

    foreach key {cell input output} {
        if {[dict get $design driver $key] ne [dict get $shipped driver $key]} {
            Refuse $file driver "$key is [dict get $design driver $key], and $name's driver has\
                [dict get $shipped driver $key]"
        }
    }
    foreach key {cell pin} {
        if {[dict get $design pad $key] ne [dict get $shipped pad $key]} {
            Refuse $file pad "$key is [dict get $design pad $key], and $name's pad has [dict get $shipped pad $key]"
        }
    }

    # sinks by cell and pin
    set instances [dict create [dict get $shipped driver instance] [dict get $design driver instance]]
    set wanted {}
    foreach sink [dict get $shipped sinks] {
        set key [list [dict get $sink cell] [dict get $sink pin]]
        if {[dict exists $wanted $key]} {
            error "$name: two sinks are $key, so sinks cannot be matched by cell and pin"
        }
        dict set wanted $key [dict get $sink instance]
    }
    set seen [dict create [dict get $design driver instance] driver]
    set pins {}
    foreach sink [dict get $design sinks] {
        set key [list [dict get $sink cell] [dict get $sink pin]]
        set instance [dict get $sink instance]
        if {![dict exists $wanted $key]} {
            Refuse $file sinks "$instance is [join $key { pin }], which is no sink of $name\
                ([join [lmap entry [dict keys $wanted] {join $entry { pin }}] {, }])"
        }
        if {[dict exists $seen $instance]} {
            Refuse $file sinks "instance $instance is named twice among the driver and sinks"
        }
        dict set seen $instance sink
        set bench [dict get $wanted $key]
        if {[dict exists $instances $bench]} {
            Refuse $file sinks "two sinks are [join $key { pin }], and $name has one"
        }
        dict set instances $bench $instance
        lappend pins [list "$instance:[dict get $sink pin]" "$bench:[dict get $sink pin]"]
    }
    set missing {}
    dict for {key bench} $wanted {
        if {![dict exists $instances $bench]} {
            lappend missing [join $key { pin }]
        }
    }
    if {[llength $missing]} {
        Refuse $file sinks "no sink is [join $missing {, }], which $name has"
    }

    # the pad instance, on the driver or on its sink
    set padCell [dict get $shipped pad cell]
    if {[dict get $shipped driver cell] eq $padCell} {
        set expected [dict get $design driver instance]
    } else {
        set expected [dict get $instances [dict get $wanted [list $padCell [dict get $shipped pad pin]]]]
    }
    if {[dict get $design pad instance] ne $expected} {
        Refuse $file pad "instance is [dict get $design pad instance], and the net reaches $padCell through $expected"
    }

    # each sink's chain of pieces, piece by piece
    set designDriver "[dict get $design driver instance]:[dict get $design driver output]"
    set shippedDriver "[dict get $shipped driver instance]:[dict get $shipped driver output]"
    set designParents [Tree $file $design $designDriver]
    set shippedParents [Tree [dict get $shipped file] $shipped $shippedDriver]
    set lengths {}
    set paths {}
    set used {}
    foreach pair $pins {
        lassign $pair pin benchPin
        set ours [Path $file $designParents $designDriver $pin]
        set theirs [Path [dict get $shipped file] $shippedParents $shippedDriver $benchPin]
        if {[llength $ours] != [llength $theirs]} {
            Refuse $file pieces "$pin is reached through [llength $ours] pieces, and $name reaches $benchPin\
                through [llength $theirs]"
        }
        foreach link $ours other $theirs {
            lassign $link piece index
            lassign $other bench benchIndex
            set field "pieces: piece $index ([dict get $piece from] to [dict get $piece to])"
            if {![Same $piece $bench]} {
                Refuse $file $field "is [Describe $piece], and $name has [Describe $bench] there\
                    (its piece $benchIndex, [dict get $bench from] to [dict get $bench to])"
            }
            if {[dict exists $piece length]} {
                set trunk [Scale $file $field [dict get $bench length] [dict get $piece length] $name]
                if {$trunk ne ""} {
                    dict set lengths $index $trunk
                }
            }
            dict set used $index 1
        }
        lappend paths [list $pin [lmap link $ours {lindex $link 1}] [lmap link $theirs {lindex $link 1}]]
    }
    set index 0
    foreach piece [dict get $design pieces] {
        if {![dict exists $used [incr index]]} {
            Refuse $file "pieces: piece $index ([dict get $piece from] to [dict get $piece to])" \
                "leads to no sink, and every piece of $name does"
        }
    }

    # branch points: each pair of sinks shares as many pieces as in the shipped net
    foreach first $paths {
        foreach second $paths {
            lassign $first pinA oursA theirsA
            lassign $second pinB oursB theirsB
            if {[string compare $pinA $pinB] >= 0} continue
            set shared 0
            while {$shared < [llength $oursA] && [lindex $oursA $shared] eq [lindex $oursB $shared]} {
                incr shared
            }
            set benchShared 0
            while {$benchShared < [llength $theirsA] && [lindex $theirsA $benchShared] eq [lindex $theirsB $benchShared]} {
                incr benchShared
            }
            if {$shared != $benchShared} {
                Refuse $file pieces "the chains to $pinA and $pinB part after $shared shared pieces, and in $name\
                    after $benchShared"
            }
        }
    }

    # one trunk length
    if {![dict size $lengths]} {
        error "$name: no piece follows the trunk length L"
    }
    set trunk {}
    dict for {index value} $lengths {
        if {$trunk eq ""} {
            set trunk $value
            set first $index
        } elseif {abs($value - $trunk) > $tolerance} {
            Refuse $file pieces [format "piece %d gives a trunk length L of %.6g um and piece %d of %.6g um" \
                $first $trunk $index $value]
        }
    }
    return [dict create length $trunk instances $instances pieces [dict keys $lengths]]
}

# ---------------------------------------------------------------------------
# Sign-off evidence
# ---------------------------------------------------------------------------

# [[TABLE]] blocks of a sign-off configuration and the files it includes,
# each as a dict of its string and number keys
proc strandpi::design::config_blocks {file table {seen {}}} {
    variable root
    set path [file join $root $file]
    if {![file readable $path]} {
        error "$path: sign-off configuration not readable"
    }
    if {$path in $seen} {
        error "$path: included twice"
    }
    lappend seen $path
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set blocks {}
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            if {$current ne ""} {
                lappend blocks [list $current $block]
            }
            set current $name
            set block {}
            continue
        }
        if {$current eq ""} continue
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*(#.*)?$} $line -> key value]} {
            dict set block $key $value
        }
    }
    if {$current ne ""} {
        lappend blocks [list $current $block]
    }

    set found {}
    foreach include [strandpi::kit::config_includes $path $text] {
        lappend found {*}[config_blocks $include $table $seen]
    }
    foreach entry $blocks {
        if {[lindex $entry 0] eq $table} {
            lappend found [lindex $entry 1]
        }
    }
    return $found
}

proc strandpi::design::judged_corners {} {
    variable release
    return [lmap block [config_blocks $release corner] {dict get $block name}]
}

# Per-net figures and the nets of one bench log: {figures nets}
proc strandpi::design::bench_log {file} {
    if {![file readable $file]} {
        error "$file: bench log not readable"
    }
    set channel [open $file]
    set figures {}
    set nets {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[regexp {^net (\w+): pi window (\S+) to (\S+) um, (written (\S+) to (\S+) um|written nowhere),} \
                $line -> net low reach range from to]} {
            dict set nets $net [list $low $reach $from $to]
        }
    }
    close $channel
    return [list $figures $nets]
}

# The sign-off run that judged NET at CORNER: its report, bench log and rows
proc strandpi::design::evidence {shipped corner entry folders} {
    variable root
    set net [dict get $shipped net]
    set pad [dict get $shipped pad cell]
    set looked {}
    set found {}
    foreach folder $folders {
        set folder [file join $root $folder]
        set reportFile [file join $folder report.json]
        if {![file readable $reportFile]} {
            lappend looked "$reportFile (none)"
            continue
        }
        set channel [open $reportFile]
        set text [::read $channel]
        close $channel
        if {[catch {::json::json2dict $text} report]} {
            error "$reportFile: not JSON: $report"
        }
        foreach key {name verdict checks} {
            if {![dict exists $report $key]} {
                error "$reportFile: no '$key'"
            }
        }
        if {![dict exists $report checks spec items]} {
            error "$reportFile: no spec check"
        }
        set config "signoff/[dict get $report name].toml"
        set bench ""
        foreach block [config_blocks $config bench] {
            if {[dict exists $block command] && [regexp "proof --pad $pad\\M" [dict get $block command]]} {
                set bench [dict get $block name]
            }
        }
        if {$bench eq ""} {
            lappend looked "$reportFile (no bench of $pad)"
            continue
        }
        set logFile [file join $folder spec $bench $corner command.log]
        if {![file readable $logFile]} {
            lappend looked "$reportFile (no bench log at $corner)"
            continue
        }
        lassign [bench_log $logFile] figures nets
        if {![dict exists $nets $net]} {
            lappend looked "$reportFile (bench $bench did not judge $net)"
            continue
        }
        lappend found [list [file mtime $reportFile] $report $reportFile $config $bench $logFile $figures $nets]
    }
    if {![llength $found]} {
        return -code error -errorcode {STRANDPI UNJUDGED} "no sign-off run has judged $net at $corner: [join $looked {, }]"
    }

    # the latest run that judged the net, on the Liberty that is read beside the view
    lassign [lindex [lsort -integer -decreasing -index 0 $found] 0] time report reportFile config bench logFile figures nets
    foreach library [list [strandpi::kit::own_io_lib $corner] [strandpi::kit::own_lib $corner]] {
        set key [Relative $library]
        if {![dict exists $report inputs $key]} {
            return -code error -errorcode {STRANDPI UNJUDGED} "$reportFile: the run read no $key"
        }
        if {![file readable $library] || [dict get $report inputs $key] ne [Digest $library]} {
            return -code error -errorcode {STRANDPI UNJUDGED} "$library differs from the file that the run of\
                $reportFile judged; run sign-off again"
        }
    }
    return [Rows $report $reportFile $config $bench $logFile $figures $nets $net $entry [Needed $shipped]]
}

proc strandpi::design::Digest {file} {
    lindex [exec sha256sum $file] 0
}

# Per-net figures that a row must cover: the models and the whole paths
proc strandpi::design::Needed {shipped} {
    set figures {interp_excess pi_excess}
    if {[dict get $shipped driver cell] eq [dict get $shipped pad cell]} {
        return [concat $figures p2c_path_pct wire_stage_excess]
    }
    lappend figures stage_path_pct
    set pin [dict get $shipped pad pin]
    if {$pin in [dict get [strandpi::kit::cell [dict get $shipped pad cell]] arcs]} {
        lappend figures pad_path_pct pad_slew_excess
    }
    return $figures
}

proc strandpi::design::Rows {report reportFile config bench logFile figures nets net entry needed} {
    set verdict [dict get $report verdict]
    if {$verdict ni {PASS OPEN}} {
        return -code error -errorcode {STRANDPI UNJUDGED} "$reportFile: sign-off's verdict is $verdict"
    }

    # the run must have judged the range that the frozen grid writes
    lassign [dict get $nets $net] low reach from to
    set high [expr {min([dict get $entry path_high], [dict get $entry reach])}]
    set frozen [list [format %.0f [dict get $entry low]] [format %.0f [dict get $entry reach]] \
        [format %.0f [dict get $entry path_low]] [format %.0f $high]]
    if {[list $low $reach $from $to] ne $frozen} {
        return -code error -errorcode {STRANDPI UNJUDGED} "$logFile: sign-off judged $net with pi window $low to $reach um\
            and written range $from to $to um, and nets/ci_grid.tcl now gives [lrange $frozen 0 1] and [lrange $frozen 2 3];\
            run sign-off again"
    }

    set status {}
    foreach item [dict get $report checks spec items] {
        dict set status [dict get $item name] [dict get $item status]
    }
    set others [lsearch -all -inline -not -exact [dict keys $nets] $net]
    set rows {}
    foreach block [config_blocks $config spec] {
        if {![regexp "^[regsub -all {\W} $bench {\\&}]\\.(\\w+)$" [dict get $block figure] -> figure]} continue
        set name [dict get $block name]
        if {![dict exists $figures $figure]} {
            error "$logFile: no figure $figure for row $name"
        }
        set value [dict get $figures $figure]
        if {[dict exists $figures ${figure}_$net]} {
            set own [dict get $figures ${figure}_$net]
        } elseif {[string match *_$net $figure]} {
            set own $value
        } else {
            set elsewhere 0
            foreach other $others {
                if {[dict exists $figures ${figure}_$other] || [string match *_$other $figure]} {
                    set elsewhere 1
                }
            }
            if {$elsewhere} continue
            set own ""
        }
        if {![dict exists $status $name]} {
            error "$reportFile: row $name has no item in the spec check"
        }
        if {[dict get $status $name] ne "pass"} {
            return -code error -errorcode {STRANDPI UNJUDGED} "$reportFile: row $name is [dict get $status $name]"
        }
        set limit [expr {[dict exists $block max] ? "at most [dict get $block max]" : "at least [dict get $block min]"}]
        set unit [expr {[dict exists $block unit] ? [dict get $block unit] : ""}]
        lappend rows [dict create name $name limit $limit unit $unit own $own worst $value figure $figure]
    }
    foreach figure $needed {
        if {![dict exists $figures ${figure}_$net]} {
            return -code error -errorcode {STRANDPI UNJUDGED} "$logFile: no $figure of $net"
        }
        set covered 0
        foreach row $rows {
            if {[dict get $row figure] in [list $figure ${figure}_$net]} {
                set covered 1
            }
        }
        if {!$covered} {
            return -code error -errorcode {STRANDPI UNJUDGED} "no row of $config judges $figure of $net"
        }
    }
    set slew [expr {[dict exists $figures sta_slew_excess_$net] ? [dict get $figures sta_slew_excess_$net] : ""}]
    return [dict create report $reportFile config $config bench $bench log $logFile verdict $verdict \
        date [clock format [file mtime $reportFile] -format "%Y-%m-%d %H:%M UTC" -gmt 1] rows $rows slew $slew]
}

# ---------------------------------------------------------------------------
# View and report
# ---------------------------------------------------------------------------

proc strandpi::design::Relative {file} {
    variable root
    set parts [file split [file normalize $file]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return [file normalize $file]
}

proc strandpi::design::Bands {entry length shipped instances} {
    set lines {}
    if {![dict size [dict get $entry band]]} {
        return {}
    }
    set quantities {}
    dict for {scanned paths} [dict get $entry band] {
        lappend quantities {*}[dict keys $paths]
    }
    set pins {}
    foreach sink [dict get $shipped sinks] {
        set instance [dict get $sink instance]
        dict set pins [string tolower "path_${instance}_[dict get $sink pin]"] \
            "[dict get $instances $instance]:[dict get $sink pin]"
    }
    foreach quantity [lsort -unique $quantities] {
        if {![regexp {^(path_.+)_(rise|fall)$} $quantity -> path edge] || ![dict exists $pins $path]} {
            error "band of an unknown path $quantity"
        }
        set range [strandpi::proof::band_at [dict get $entry band] $length $quantity]
        if {[llength $range]} {
            lassign $range low high
            lappend lines [format "left-out band of the %s path through %s: slews of %g to %g ns at the pad pin (10/90),\
                an input transition of %g to %g ns on the pad port (20/80)" $edge [dict get $pins $path] $low $high \
                [expr {$low * 0.75}] [expr {$high * 0.75}]]
        }
    }
    return $lines
}

proc strandpi::design::report_text {design shipped match entry evidence form viewFile} {
    set length [dict get $match length]
    set high [expr {min([dict get $entry path_high], [dict get $entry reach])}]
    set sinks [lmap sink [dict get $design sinks] {
        format "%s:%s (%s)" [dict get $sink instance] [dict get $sink pin] [dict get $sink cell]}]
    set names [lmap {bench ours} [dict get $match instances] {expr {"$bench as $ours"}}]
    set window [format "%.6g to %.6g um" [dict get $entry low] [dict get $entry reach]]

    set lines [list "strand-pi view of a design net, written by strandpi net" ""]
    foreach {label value} [list \
            "design net file" [Relative [dict get $design file]] \
            view              "[Relative $viewFile] ($form D_NET)" \
            net               [dict get $design net] \
            driver            "[dict get $design driver instance]:[dict get $design driver output] ([dict get $design driver cell])" \
            sinks             [join $sinks {, }] \
            follows           "[dict get $shipped net] (nets/[dict get $shipped net].tcl), with [join $names {, }]" \
            corner            [dict get $design corner] \
            "trunk length L"  [format "%.6g um" $length] \
            "written range"   [format "%.6g to %.6g um (nets/ci_grid.tcl)" [dict get $entry path_low] $high] \
            "pi window"       "$window (reduced D_NET inside, coarse ladder outside)"] {
        lappend lines [format "%-16s %s" $label $value]
    }

    lappend lines "" "Rows that cover it, from signoff run [dict get $evidence config] ([Relative [dict get $evidence report]],\
        [dict get $evidence date], verdict [dict get $evidence verdict])" ""
    lappend lines [format "  %-32s %-12s %-10s %-10s %s" row limit "this net" "row worst" status]
    foreach row [dict get $evidence rows] {
        set own [expr {[dict get $row own] eq "" ? "all nets" : "[dict get $row own][dict get $row unit]"}]
        lappend lines [format "  %-32s %-12s %-10s %-10s %s" [dict get $row name] \
            "[dict get $row limit][dict get $row unit]" $own "[dict get $row worst][dict get $row unit]" pass]
    }
    lappend lines "" "The row worst is the worst over the nets of bench [dict get $evidence bench];\
        'this net' is the bench's figure of [dict get $shipped net] ([Relative [dict get $evidence log]])."

    lappend lines "" "Not claimed"
    set slew [dict get $evidence slew]
    lappend lines "  OpenSTA's own slews at the driver pin and the sink pins[expr {$slew eq "" ? "" :
        " (sta_slew_excess of this net: $slew, printed and not gated)"}]"
    foreach band [Bands $entry $length $shipped [dict get $match instances]] {
        lappend lines "  the $band"
    }
    set padPin [dict get $shipped pad pin]
    if {[dict exists $shipped pad load_pf]} {
        lappend lines "  paths to the pad pin at a pad-pin load other than [dict get $shipped pad load_pf] pF,\
            which the benches use (the pad arcs themselves are sign-off's)"
    }
    if {$padPin eq "c2p_en"} {
        lappend lines "  the path from $padPin through the pad's enable arcs to its pad pin"
    }
    lappend lines "  SDF of the interpolant, which is not written yet" ""
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Writes DIR/NAME.spef and DIR/NAME.txt for the design net file DIR/NAME.tcl
# or refuses; on a refusal both are removed, so no earlier output stands.
proc strandpi::design::write {file args} {
    variable root
    variable folders
    set options [dict merge [dict create -out [file join $root build net] -signoff $folders] $args]
    set stem [file join [dict get $options -out] [file rootname [file tail $file]]]
    set outputs [list $stem.spef $stem.txt]
    file delete {*}$outputs

    set design [read_design $file]
    set corner [dict get $design corner]
    set judged [judged_corners]
    if {$corner ni $judged} {
        Refuse $file corner "sign-off does not judge $corner (it judges [join $judged {, }]), so no view is written"
    }
    set shippedFile [file join $root nets [dict get $design follows].tcl]
    set shipped [strandpi::ladder::read_net $shippedFile]
    set match [match $design $shipped]
    set length [dict get $match length]

    set grid [file join $root nets ci_grid.tcl]
    set name [dict get $shipped net]
    if {[catch {strandpi::refnet::grid_entry $grid $name $corner} entry]} {
        Refuse $file corner $entry
    }
    if {[dict get $entry path_low] eq ""} {
        Refuse $file follows "$name is written nowhere at $corner (signoff/pending)"
    }
    set high [expr {min([dict get $entry path_high], [dict get $entry reach])}]
    if {$length < [dict get $entry path_low] || $length > $high} {
        set pieces [lmap index [dict get $match pieces] {expr {"piece $index"}}]
        Refuse $file pieces [format "%s make%s the trunk length L %.6g um, outside the written range of %s at %s,\
            %.6g to %.6g um" [join $pieces { and }] [expr {[llength $pieces] == 1 ? "s" : ""}] $length $name \
            $corner [dict get $entry path_low] $high]
    }
    if {[catch {evidence $shipped $corner $entry [dict get $options -signoff]} evidence caught]} {
        if {[dict get $caught -errorcode] eq {STRANDPI UNJUDGED}} {
            Refuse $file follows $evidence
        }
        return -options $caught $evidence
    }

    # the design's own ladder at its length, with the measured pin capacitances
    set ctx [strandpi::refnet::context $shippedFile $corner]
    set driver [dict get $design driver]
    dict set driver instance [spef_name [dict get $driver instance]]
    set pieces [lmap piece [dict get $design pieces] {
        dict replace $piece from [spef_node [dict get $piece from]] to [spef_node [dict get $piece to]]}]
    set sinks [lmap sink [dict get $design sinks] {dict replace $sink instance [spef_name [dict get $sink instance]]}]
    set netName [spef_name [dict get $design net]]
    set net [dict merge $shipped [dict create net $netName driver $driver pieces $pieces sinks $sinks file $file]]
    dict set net pad instance [spef_name [dict get $design pad instance]]
    dict set ctx net $net
    set tree [strandpi::refnet::tree ctx $length]
    set record [strandpi::reduce::record $tree]
    lassign [strandpi::spef::view $tree [strandpi::refnet::tree ctx $length 1] $record "" \
        [list [dict get $entry low] [dict get $entry reach]] $netName] form text

    set head [format "// generated by strandpi net from %s: net %s, follows %s, corner %s, L %.6g um" \
        [Relative $file] [dict get $design net] $name $corner $length]
    set body "$head\n[strandpi::spef::file_text $netName [list $text]]"
    set report [report_text $design $shipped $match $entry $evidence $form $stem.spef]
    file mkdir [dict get $options -out]
    if {[catch {
        foreach output $outputs content [list $body $report] {
            set channel [open $output.part w]
            puts -nonewline $channel $content
            close $channel
        }
        foreach output $outputs {
            file rename -force $output.part $output
        }
    } message]} {
        file delete {*}$outputs {*}[lmap output $outputs {expr {"$output.part"}}]
        error $message
    }
    return [dict create spef $stem.spef report $stem.txt form $form length $length]
}
