# ---------------------------------------------------------------------------
# strandpi.tcl  Loads every stage of the kit
# ---------------------------------------------------------------------------

namespace eval strandpi {
    variable home [file dirname [file normalize [info script]]]
}

foreach stage {kit liberty tech ladder reduce spef netlist deck pool pincap charlib kitref padlib sta interp refnet proof histogram design padcheck} {
    source [file join $strandpi::home $stage.tcl]
}
