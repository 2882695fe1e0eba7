/* Stand-in for a pad Liberty of the project, made-up numbers */
library (outside) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (padx) {
    pin (c2p) {
      direction : input;
      capacitance : 0.01;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_fall (grid_2x2) {
          index_1 ("0.05, 1.2");
          index_2 ("1, 3");
          values ("0.8, 0.9", "1.0, 1.1");
        }
      }
    }
  }
}
