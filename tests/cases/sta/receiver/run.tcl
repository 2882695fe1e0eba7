# ---------------------------------------------------------------------------
# run.tcl  Slews and arrivals under every delay calculator
# ---------------------------------------------------------------------------
# LIB names the Liberty file to read.

read_liberty $::env(LIB)
read_verilog [file join [file dirname [info script]] top.v]
link_design top
read_spef [file join [file dirname [info script]] top.spef]
set_input_transition 0.1 [get_ports in]
foreach calculator {arnoldi ccs_ceff dmp_ceff_elmore dmp_ceff_two_pole lumped_cap prima} {
    set_delay_calculator $calculator
    sta::find_timing
    foreach pin {u1/X u2/A} {
        foreach edge {rise fall} {
            puts "result $calculator $pin $edge [get_property [get_pins $pin] slew_max_$edge]\
                [get_property [get_pins $pin] arrival_max_$edge]"
        }
    }
}
