/* Stand-in for a pad Liberty of the project, made-up numbers */
library (ownlike) {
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
        cell_rise (grid_2x2) {
          index_1 ("0.05, 0.1, 0.6, 1.1");
          index_2 ("0.5, 1, 2, 3");
          values ( \
            "0.9, 0.95, 1.05, 1.15", \
            "0.95, 1.0, 1.0, 1.25", \
            "1.1, 1.25, 1.3, 1.25", \
            "1.3, 1.3, 1.6, 1.5" \
          );
        }
        rise_transition (grid_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("1, 2, 3, 4");
          values ("0.5, 0.7, 1.0, 1.2", "0.64, 0.9, 1.05, 1.3");
        }
        cell_fall (grid_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("0.25, 0.5");
          values ("0.8, 0.9", "1.0, 1.1");
        }
        fall_transition (grid_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("1, 3");
          values ("0.011, 0.012", "0.014, 0.0155");
        }
      }
    }
  }
  cell (pady) {
    pin (pad) {
      direction : input;
      capacitance : 0.2;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        cell_rise (grid_2x2) {
          index_1 ("0.2, 2.0");
          index_2 ("0.01, 0.1");
          values ("0.30, 0.38", "0.50, 0.60");
        }
      }
    }
  }
}
