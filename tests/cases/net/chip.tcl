# ---------------------------------------------------------------------------
# chip.tcl  Worked example: the chip's transmit net in OpenSTA
# ---------------------------------------------------------------------------
# Run from the kit's folder after make build and
#   tclsh bin/strandpi net tests/cases/net/tx_data.tcl
# as: sta -no_init -exit tests/cases/net/chip.tcl

read_verilog tests/cases/net/chip.v
set strand_pi_corner typ_1p2V_3p3V_25C
set strand_pi_top    chip
set strand_pi_views  {build/net/tx_data.spef}
source sta/read_views.tcl

# constraints, in ns and pF
create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports din]
set_input_transition 0.1 [get_ports din]
set_load 0.5 [get_ports pad_tx]
set_output_delay 1.0 -clock clk [get_ports pad_tx]

report_checks -to [get_ports pad_tx] -fields {slew cap input_pins} -digits 3
report_checks -to [get_pins u_tx_reg/D] -fields {slew cap input_pins} -digits 3
