# ---------------------------------------------------------------------------
# liberty.test  Pin capacitance and slew index readers
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib strandpi liberty.tcl]
set small [file join $here cases liberty small.lib]

test liberty-1.1 {mean of rise and fall capacitance, in fF} -body {
    strandpi::liberty::pin_cap_ff $small buf_a A
} -result 3.0

test liberty-1.2 {slew index of the arc into X} -body {
    strandpi::liberty::slew_index $small buf_a X A
} -result {0.01 0.1}

test liberty-2.1 {a missing cell fails} -body {
    strandpi::liberty::pin_cap_ff $small nokit_cell A
} -returnCodes error -match glob -result {*small.lib: no cell nokit_cell}

test liberty-2.2 {a missing pin fails} -body {
    strandpi::liberty::pin_cap_ff $small buf_a B
} -returnCodes error -match glob -result {*small.lib: cell buf_a has no pin B}

test liberty-2.3 {a garbled capacitance fails with its line} -body {
    strandpi::liberty::pin_cap_ff $small buf_b A
} -returnCodes error -match glob -result {*small.lib:26: buf_b/A capacitance '0.0O5' is not a number}

test liberty-2.4 {a garbled index fails} -body {
    strandpi::liberty::slew_index $small buf_b X A
} -returnCodes error -match glob -result {*buf_b/X index_1 value 'x' is not a number}

test liberty-2.5 {a missing file fails} -body {
    strandpi::liberty::pin_cap_ff [file join $here cases liberty absent.lib] buf_a A
} -returnCodes error -match glob -result {*absent.lib: Liberty not readable}

cleanupTests
