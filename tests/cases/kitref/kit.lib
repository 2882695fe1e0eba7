/* Stand-in for the kit's io Liberty, made-up numbers */
library (kitlike) {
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
          index_1 ("0.1, 1.1");
          index_2 ("1, 3");
          values ("1.0, 1.2", "1.4, 1.6");
        }
        rise_transition (grid_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("1, 3");
          values ("0.5, 0.9", "0.7, 1.1");
        }
        cell_fall (grid_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("1, 3");
          values ("1.1, 1.3", "1.5, 1.7");
        }
        fall_transition (grid_2x2) {
          index_1 ("0.1, 1.1");
          index_2 ("1, 3");
          values ("0.010, 0.012", "0.014, 0.016");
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
          values ("0.30, 0.40", "0.50, 0.60");
        }
      }
      timing () {
        related_pin : "pad";
        timing_type : three_state_disable;
        cell_rise (grid_2x2) {
          index_1 ("0.2, 2.0");
          index_2 ("0.01, 0.1");
          values ("0.7, 0.8", "0.9, 1.0");
        }
      }
    }
  }
}
