# ---------------------------------------------------------------------------
# netlist.test  Pad netlist generation from the kit's sg13g2_io SPICE
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi netlist.tcl]

set build [file join $here .. build tests netlist]
file delete -force $build
file mkdir $build
set corner typ_1p2V_3p3V_25C
set kitRoot $::env(PDK_ROOT)

proc slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Body lines of one subcircuit in a netlist text
proc subcircuit_lines {text name} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            return $lines
        } elseif {$inside} {
            lappend lines $line
        }
    }
    error "no subcircuit $name"
}

proc subcircuit_names {text} {
    return [lmap {all name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {set name}]
}

proc model_cards {text} {
    return [regexp -all -inline -line {^\.model .*$} $text]
}

# A copy of the kit's files under a scratch PDK_ROOT, with edits
proc fake_kit {name {edits {}}} {
    global build kitRoot
    set root [file join $build $name]
    file delete -force $root
    foreach path {
        ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi
        ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib
        ihp-sg13g2/libs.tech/ngspice/models/diodes.lib
    } {
        set text [slurp [file join $kitRoot $path]]
        foreach {file from to} $edits {
            if {$file eq [file tail $path]} {
                set count [regsub -all -line $from $text $to text]
                if {!$count} {
                    error "fake kit $name: '$from' is not in $file"
                }
            }
        }
        spill [file join $root $path] $text
    }
    return $root
}

proc with_kit {root script} {
    global kitRoot
    set ::env(PDK_ROOT) $root
    set status [catch {uplevel 1 $script} result options]
    set ::env(PDK_ROOT) $kitRoot
    return -options $options $result
}

set out4 [strandpi::netlist::write sg13g2_IOPadOut4mA $corner [file join $build $corner sg13g2_IOPadOut4mA.sp]]
set in [strandpi::netlist::write sg13g2_IOPadIn $corner [file join $build $corner sg13g2_IOPadIn.sp]]
set rs0 [strandpi::netlist::write sg13g2_IOPadOut4mA $corner [file join $build rs0.sp] -variant rs0]
set out4Text [slurp $out4]
set inText [slurp $in]
set rs0Text [slurp $rs0]

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------

test netlist-1.1 {Out4mA keeps exactly the subcircuits it calls} -body {
    lsort [subcircuit_names $out4Text]
} -result [lsort {
    strandpi_dantenna strandpi_dpantenna
    sg13g2_IOPadOut4mA sg13g2_Clamp_N2N2D sg13g2_Clamp_P2N2D sg13g2_DCNDiode sg13g2_DCPDiode
    sg13g2_GateLevelUpInv sg13g2_LevelUpInv
    sg13g2_GuardRing_N16000W1980HFF sg13g2_GuardRing_P15280W1260HFF
    sg13g2_GuardRing_P16000W3852HFF sg13g2_GuardRing_N15280W3132HTF
    sg13g2_GuardRing_N7276W2716HFF sg13g2_GuardRing_P7276W2716HFF
}]

test netlist-1.2 {no instance calls the kit's antenna diodes} -body {
    set left {}
    foreach text [list $out4Text $inText $rs0Text] {
        foreach line [split $text \n] {
            if {[regexp {^[Xx]} $line] && [regexp {\s(dantenna|dpantenna)(\s|$)} $line]} {
                lappend left $line
            }
        }
    }
    list $left [regexp -all {strandpi_dantenna l=} $out4Text] [regexp -all {strandpi_dpantenna l=} $out4Text]
} -result {{} 3 3}

test netlist-1.3 {tt=0 on every copied card, renamed, other values as in the kit} -body {
    set cards [model_cards $out4Text]
    list [llength $cards] [lsearch -all -inline -not -regexp $cards {^\.model strandpi_\w+ D \(.* tt=0\)$}] \
        [regexp {strandpi_darea D \(.*rs=2.193E\+005 } $out4Text]
} -result {6 {} 1}

test netlist-1.4 {rs0 keeps the kit's tt and zeroes rs} -body {
    set cards [model_cards $rs0Text]
    list [llength [lsearch -all -regexp $cards { rs=0( |\))}]] \
        [regexp {strandpi_darea D \(.* tt=7.009E-007\)} $rs0Text] \
        [regexp { tt=0\)} $rs0Text]
} -result {6 1 0}

test netlist-1.5 {sub! is tied to iovss in sg13g2_SecondaryProtection} -body {
    set lines [subcircuit_lines $inText sg13g2_SecondaryProtection]
    list [lsearch -all -inline -regexp $lines {sub!}] [lsearch -inline -regexp $lines {^XR }]
} -result {{} {XR pad core iovss rppd l=2.0um w=1.0um}}

test netlist-1.6 {title names the proc, the kit file by $PDK_ROOT and the deviations} -body {
    set title [lrange [split $inText \n] 0 12]
    list [string match "\\* sg13g2_IOPadIn, *" [lindex $title 0]] \
        [string match {*strandpi::netlist::write from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi*} $inText] \
        [string match {*with tt=0*} $inText] [string match {*sub! is tied to iovss*} $inText] \
        [string match {*include the same diodes.lib*} $inText] \
        [string first $kitRoot $inText] [string match {*sub! is tied*} $out4Text]
} -result {1 1 1 1 1 -1 0}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

test netlist-2.1 {a pad name the kit does not have fails with the file name} -body {
    strandpi::netlist::write sg13g2_IOPadNokit $corner [file join $build nokit.sp]
} -returnCodes error -match glob -result {*/sg13g2_io.spi: no subcircuit sg13g2_IOPadNokit}

test netlist-2.2 {an unknown variant or corner fails} -body {
    list [catch {strandpi::netlist::write sg13g2_IOPadIn $corner [file join $build x.sp] -variant tt1} one] $one \
        [catch {strandpi::netlist::write sg13g2_IOPadIn nokit_corner [file join $build x.sp]} two] $two
} -result {1 {unknown variant tt1 (known: tt0 rs0)} 1 {unknown corner 'nokit_corner' (known: typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C)}}

test netlist-2.3 {a missing diode model card fails with the file name} -body {
    set root [fake_kit no_dperim {diodes.lib {^\.MODEL dperim .*$} {}}]
    with_kit $root {
        strandpi::netlist::write sg13g2_IOPadOut4mA $corner [file join $build no_dperim.sp]
    }
} -returnCodes error -match glob -result {*/no_dperim/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib: no model card dperim}

test netlist-2.4 {a garbled model parameter fails with file and line} -body {
    set root [fake_kit garbled {diodes.lib {tt=7.009E-007\)$} {tt=fast)}}]
    with_kit $root {
        strandpi::netlist::write sg13g2_IOPadOut4mA $corner [file join $build garbled.sp]
    }
} -returnCodes error -match glob -result {*/diodes.lib:19: parameter tt of model darea is not a plain number: fast}

test netlist-2.5 {a subcircuit without .ends fails} -body {
    set root [fake_kit open {sg13g2_io.spi {^\.ends sg13g2_Corner$} {}}]
    with_kit $root {
        strandpi::netlist::write sg13g2_IOPadIn $corner [file join $build open.sp]
    }
} -returnCodes error -match glob -result {*/sg13g2_io.spi:114: .subckt inside sg13g2_Corner}

test netlist-2.6 {a missing kit file fails with its name} -body {
    set root [file join $build empty_kit]
    file mkdir $root
    with_kit $root {
        strandpi::netlist::write sg13g2_IOPadIn $corner [file join $build empty.sp]
    }
} -returnCodes error -match glob -result {*/empty_kit/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi: cannot be read}

# ---------------------------------------------------------------------------
# Limits of the work-rounds
# ---------------------------------------------------------------------------

test netlist-3.1 {sub! stays where sg13g2_SecondaryProtection has no iovss port} -body {
    set root [fake_kit no_iovss {sg13g2_io.spi {^\.subckt sg13g2_SecondaryProtection iovdd iovss pad core$}
        {.subckt sg13g2_SecondaryProtection iovdd vsub pad core}}]
    set file [with_kit $root {
        strandpi::netlist::write sg13g2_IOPadIn $corner [file join $build no_iovss.sp]
    }]
    set text [slurp $file]
    list [lsearch -inline -regexp [subcircuit_lines $text sg13g2_SecondaryProtection] {^XR }] \
        [string match {*sub! is tied*} $text]
} -result {{XR pad core sub! rppd l=2.0um w=1.0um} 0}

test netlist-3.2 {diode sections that include different files are reported so} -body {
    set root [fake_kit split_dio]
    set folder [file join $root ihp-sg13g2/libs.tech/ngspice/models]
    set text [slurp [file join $folder cornerDIO.lib]]
    set at [string first ".LIB dio_ff" $text]
    set tail [string map {diodes.lib other/diodes.lib} [string range $text $at end]]
    spill [file join $folder cornerDIO.lib] [string replace $text $at end $tail]
    file mkdir [file join $folder other]
    file copy [file join $folder diodes.lib] [file join $folder other diodes.lib]
    set text [slurp [with_kit $root {
        strandpi::netlist::write sg13g2_IOPadIn $corner [file join $build split_dio.sp]
    }]]
    list [string match {*include different diode files*dio_tt corners only*} $text] \
        [string match {*include the same*} $text]
} -result {1 0}

cleanupTests
