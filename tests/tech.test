# ---------------------------------------------------------------------------
# tech.test  Layer reader against hand calculation
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi kit.tcl]
source [file join $here .. lib strandpi tech.tcl]
set cases [file join $here cases tech]

# Metal3 at 0.20 um: 0.103 / 0.20 = 0.515 ohm/um,
# (1.2e-5 x 0.20 + 2 x 4.48e-5) pF/um = 0.0920 fF/um
test tech-1.1 {Metal3 per-unit values from the kit LEF} -body {
    set table [strandpi::tech::read [strandpi::kit::tech_lef]]
    lassign [strandpi::tech::per_um $table Metal3 0.20] ohm ff
    list [format %.4f $ohm] [format %.4f $ff]
} -result {0.5150 0.0920}

test tech-1.2 {via cut resistance divided by the cut count} -body {
    set table [strandpi::tech::read [strandpi::kit::tech_lef]]
    strandpi::tech::via_ohm $table Via1 2
} -result 10.0

test tech-1.3 {spacing table rows do not pass for the layer width} -body {
    set table [strandpi::tech::read [file join $cases spacing.lef]]
    list [dict get $table Metal3 width] [dict get $table Via3 resistance]
} -result {0.2 20.0}

test tech-2.1 {missing layer fails with the file} -body {
    set table [strandpi::tech::read [file join $cases spacing.lef]]
    strandpi::tech::per_um $table Metal9 0.20 spacing.lef
} -returnCodes error -result {spacing.lef: layer Metal9 not found}

test tech-2.2 {missing keyword fails with file and line} -body {
    set file [file join $cases no_edgecap.lef]
    set table [strandpi::tech::read $file]
    strandpi::tech::per_um $table Metal3 0.20 $file
} -returnCodes error -match glob -result {*no_edgecap.lef:6: layer Metal3 has no EDGECAPACITANCE}

test tech-2.3 {garbled number fails with file and line} -body {
    strandpi::tech::read [file join $cases garbled.lef]
} -returnCodes error -match glob -result {*garbled.lef:6: '0.1O3' is not a number}

test tech-2.4 {missing file fails} -body {
    strandpi::tech::read [file join $cases absent.lef]
} -returnCodes error -match glob -result {*absent.lef: technology LEF not readable}

test tech-2.5 {width below the layer minimum fails} -body {
    set table [strandpi::tech::read [strandpi::kit::tech_lef]]
    strandpi::tech::per_um $table Metal3 0.19 LEF
} -returnCodes error -result {LEF: layer Metal3 width 0.19 um is below its minimum 0.2 um}

cleanupTests
