/* Stand-in for a pad Liberty of the project, made-up numbers */
library (ownlike_ps) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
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
    index_1 ("1000, 2000");
    index_2 ("1000, 2000");
  }
  cell (pady) {
    pin (pad) {
      direction : input;
      capacitance : 200;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        cell_rise (grid_2x2) {
          index_1 ("200, 2000");
          index_2 ("10, 100");
          values ("300, 380", "500, 600");
        }
      }
    }
  }
}
