# ---------------------------------------------------------------------------
# netlist.tcl  Pad netlist from the kit's sg13g2_io SPICE
# ---------------------------------------------------------------------------

if {[info commands ::strandpi::deck::corner] eq ""} {
    source [file join [file dirname [file normalize [info script]]] deck.tcl]
}

namespace eval strandpi::netlist {
    variable io_spice   ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
    variable models     ihp-sg13g2/libs.tech/ngspice/models
    variable antennas   {dantenna strandpi_dantenna dpantenna strandpi_dpantenna}
    variable variants   {tt0 rs0}
    variable prefix     strandpi_
}

# ---------------------------------------------------------------------------
# Reading SPICE
# ---------------------------------------------------------------------------

proc strandpi::netlist::shown {path} {
    set root [file normalize [strandpi::deck::pdk_root]]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return "\$PDK_ROOT[string range $path [string length $root] end]"
    }
    return $path
}

# Cards as {line text}, continuation lines joined, comments and blanks dropped
proc strandpi::netlist::cards {file} {
    if {[catch {open $file r} channel]} {
        error "$file: cannot be read"
    }
    set lines [split [read $channel] \n]
    close $channel

    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$file:$number: continuation line with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Subcircuits in file order: name -> dict {line ports body}, body a list of
# {line text}. A netlist holds nothing else, a model library may.
proc strandpi::netlist::subcircuits {file {library 0}} {
    set found [dict create]
    set current ""
    foreach card [cards $file] {
        lassign $card number text
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        switch -- $keyword {
            .subckt {
                if {$current ne ""} {
                    error "$file:$number: .subckt inside $current"
                }
                if {[llength $words] < 2} {
                    error "$file:$number: .subckt without a name"
                }
                set current [lindex $words 1]
                if {[dict exists $found $current]} {
                    error "$file:$number: subcircuit $current is defined twice"
                }
                dict set found $current [dict create line $number ports [lrange $words 2 end] body {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$file:$number: .ends outside a subcircuit"
                }
                if {[llength $words] > 1 && [lindex $words 1] ne $current} {
                    error "$file:$number: .ends [lindex $words 1] closes $current"
                }
                set current ""
            }
            default {
                if {$current eq ""} {
                    if {$library} {
                        continue
                    }
                    error "$file:$number: card outside a subcircuit: $text"
                }
                dict set found $current body [linsert [dict get $found $current body] end $card]
            }
        }
    }
    if {$current ne ""} {
        error "$file: subcircuit $current has no .ends"
    }
    return $found
}

# Instance words split into name, nodes, callee and parameters
proc strandpi::netlist::instance {file number text} {
    set words [regexp -all -inline {\S+} $text]
    set first [lsearch -regexp $words =]
    if {$first < 0} {
        set first [llength $words]
    }
    if {$first < 3} {
        error "$file:$number: instance without nodes or subcircuit: $text"
    }
    return [list [lindex $words 0] [lrange $words 1 $first-2] [lindex $words $first-1] \
        [lrange $words $first end]]
}

# ---------------------------------------------------------------------------
# Diode model cards
# ---------------------------------------------------------------------------

# Include files of each section of cornerDIO.lib
proc strandpi::netlist::dio_sections {file} {
    set sections [dict create]
    set current ""
    foreach card [cards $file] {
        lassign $card number text
        set words [regexp -all -inline {\S+} $text]
        switch -- [string tolower [lindex $words 0]] {
            .lib {
                set current [lindex $words 1]
                dict set sections $current {}
            }
            .endl {
                set current ""
            }
            .include {
                if {$current ne ""} {
                    dict lappend sections $current [string trim [lindex $words 1] {"'}]
                }
            }
        }
    }
    return $sections
}

# The diodes.lib that a corner's diode section includes, and whether every
# dio_tt, dio_ss and dio_ff section includes that same file
proc strandpi::netlist::diode_file {corner} {
    variable models
    set folder [file join [strandpi::deck::pdk_root] $models]
    set cornerFile [file join $folder cornerDIO.lib]
    set sections [dio_sections $cornerFile]

    set process [dict get [strandpi::deck::corner $corner] process]
    set section dio_[expr {$process in {ss ff} ? $process : "tt"}]
    set files {}
    foreach name {dio_tt dio_ss dio_ff} {
        if {![dict exists $sections $name]} {
            error "$cornerFile: no section $name"
        }
        set include [lsearch -inline -glob [dict get $sections $name] *diodes.lib]
        if {$include eq ""} {
            error "$cornerFile: section $name includes no diodes.lib"
        }
        dict set files $name [file normalize [file join $folder $include]]
    }
    set same [expr {[llength [lsort -unique [dict values $files]]] == 1}]
    return [list [dict get $files $section] $section $same]
}

# Parameters of a .model card as an ordered dict with lower-case keys
proc strandpi::netlist::model_parameters {file number text} {
    if {![regexp -nocase {^\.model\s+(\S+)\s+(\w+)\s*\(?(.*?)\)?\s*$} $text -> name type body]} {
        error "$file:$number: unparsed model card: $text"
    }
    regsub -all {\s*=\s*} $body = body
    set parameters [dict create]
    foreach word [regexp -all -inline {\S+} $body] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "$file:$number: unparsed parameter '$word' of model $name"
        }
        if {![string is double -strict $value]} {
            error "$file:$number: parameter $key of model $name is not a plain number: $value"
        }
        dict set parameters [string tolower $key] $value
    }
    return [list $name $type $parameters]
}

# Copies of the kit's antenna subcircuits and their model cards, renamed and
# changed for the variant
proc strandpi::netlist::antenna_cards {file variant} {
    variable antennas
    variable prefix

    set lines {}
    set transit [dict create]
    set subcircuits [subcircuits $file 1]
    set wanted {}
    set bodies {}
    foreach {kit own} $antennas {
        if {![dict exists $subcircuits $kit]} {
            error "$file: no subcircuit $kit"
        }
        set body {}
        foreach card [dict get $subcircuits $kit body] {
            lassign $card number text
            set words [regexp -all -inline {\S+} $text]
            if {[string match -nocase d* [lindex $words 0]]} {
                if {[llength $words] < 4} {
                    error "$file:$number: diode without a model: $text"
                }
                set model [lindex $words 3]
                if {$model ni $wanted} {
                    lappend wanted $model
                }
                set words [lreplace $words 3 3 $prefix$model]
            }
            lappend body [join $words]
        }
        lappend bodies $own [dict get $subcircuits $kit ports] $body
    }

    # model cards sit outside the subcircuits
    set cards [dict create]
    foreach card [cards $file] {
        lassign $card number text
        if {[regexp -nocase {^\.model\s+(\S+)} $text -> name] && $name in $wanted} {
            dict set cards $name [model_parameters $file $number $text]
        }
    }
    foreach model $wanted {
        if {![dict exists $cards $model]} {
            error "$file: no model card $model"
        }
        lassign [dict get $cards $model] name type parameters
        if {[dict exists $parameters tt]} {
            dict lappend transit [dict get $parameters tt] $name
        }
        switch -- $variant {
            tt0 { dict set parameters tt 0 }
            rs0 { dict set parameters rs 0 }
        }
        set pairs [lmap {key value} $parameters {string cat $key = $value}]
        lappend lines ".model $prefix$name $type ([join $pairs])"
    }
    lappend lines ""
    foreach {own ports body} $bodies {
        lappend lines ".subckt $own [join $ports]" {*}$body ".ends $own" ""
    }
    return [list $lines $wanted $transit]
}

# ---------------------------------------------------------------------------
# Writing the pad netlist
# ---------------------------------------------------------------------------

proc strandpi::netlist::write {pad corner outfile args} {
    variable io_spice
    variable antennas
    variable variants

    set options [dict create -variant tt0]
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach {key value} $args {
        if {$key ni [dict keys $options]} {
            error "unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set variant [dict get $options -variant]
    if {$variant ni $variants} {
        error "unknown variant $variant (known: $variants)"
    }

    set spice [file join [strandpi::deck::pdk_root] $io_spice]
    set subcircuits [subcircuits $spice]
    if {![dict exists $subcircuits $pad]} {
        error "$spice: no subcircuit $pad"
    }
    lassign [diode_file $corner] diodes section same

    # subcircuits the pad calls, transitively
    set keep [dict create $pad 1]
    set pending [list $pad]
    while {[llength $pending]} {
        set pending [lassign $pending name]
        foreach card [dict get $subcircuits $name body] {
            lassign $card number text
            if {![string match -nocase x* $text]} {
                continue
            }
            set callee [lindex [instance $spice $number $text] 2]
            if {[dict exists $subcircuits $callee] && ![dict exists $keep $callee]} {
                dict set keep $callee 1
                lappend pending $callee
            }
        }
    }

    # kept subcircuits in file order, with the two work-rounds
    set body {}
    set swapped 0
    set tied 0
    dict for {name subcircuit} $subcircuits {
        if {![dict exists $keep $name]} {
            continue
        }
        set ports [dict get $subcircuit ports]
        set tie [expr {$name eq "sg13g2_SecondaryProtection" && "iovss" in $ports}]
        lappend body "* $name" ".subckt $name [join $ports]"
        foreach card [dict get $subcircuit body] {
            lassign $card number text
            if {[string match -nocase x* $text]} {
                lassign [instance $spice $number $text] instance nodes callee parameters
                if {[dict exists $antennas $callee]} {
                    set callee [dict get $antennas $callee]
                    incr swapped
                }
                if {$tie && "sub!" in $nodes} {
                    set nodes [lmap node $nodes {expr {$node eq "sub!" ? "iovss" : $node}}]
                    incr tied
                }
                set text [join [list $instance {*}$nodes $callee {*}$parameters]]
            }
            lappend body $text
        }
        lappend body ".ends $name" ""
    }

    lassign [antenna_cards $diodes $variant] models names transit
    set kitTransit [join [lmap {value list} $transit {string cat "tt=$value ([join $list {, }])"}] {, }]
    set change [dict get {tt0 "tt=0" rs0 "rs=0, the kit's tt kept"} $variant]

    # title
    set title [list \
        "* $pad, pad netlist for $corner, variant $variant" \
        "* Generated by strandpi::netlist::write from [shown $spice]." \
        "* Deviations from the kit netlist:"]
    if {$swapped} {
        lappend title \
            "*   $swapped dantenna and dpantenna instances call strandpi_dantenna and strandpi_dpantenna," \
            "*   copies of the kit's subcircuits whose diode cards are read from" \
            "*   [shown $diodes] ($section) with $change." \
            "*   Cards: [join $names {, }]. The kit's carry $kitTransit." \
            "*   With the kit's tt, ngspice 45 stopped Out4mA and IOPadIn runs with 'timestep too" \
            "*   small' at the internal node of a dantenna diode, or crawled at femtosecond steps."
    }
    if {$tied} {
        lappend title \
            "*   sub! is tied to iovss in sg13g2_SecondaryProtection ($tied [expr {$tied == 1 ? "instance" : "instances"}])," \
            "*   because the rppd body node floats there and makes the operating point singular."
    }
    if {!$swapped && !$tied} {
        lappend title "*   none, $pad calls no antenna diode and no floating sub!"
    }
    if {$same} {
        lappend title "* Sections dio_tt, dio_ss and dio_ff of cornerDIO.lib include the same diodes.lib," \
            "* so the copied cards are those of every corner."
    } else {
        lappend title "* Sections dio_tt, dio_ss and dio_ff of cornerDIO.lib include different diode files," \
            "* so the cards hold for the $section corners only."
    }
    lappend title ""

    file mkdir [file dirname $outfile]
    set channel [open $outfile w]
    puts -nonewline $channel [join [concat $title $models $body] \n]
    close $channel
    return $outfile
}
