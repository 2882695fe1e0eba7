/* setup.lib  Made-up setup tables for the setup table reader */
library (setup) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (data_by_clock) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.02, 0.1");
  }
  lu_table_template (clock_by_data) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.1");
    index_2 ("0.01, 0.05, 0.2");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05");
    index_2 ("0.001, 0.01");
  }
  cell (ff_a) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (data_by_clock) {
          values ( \
            "0.031, 0.022", \
            "0.045, 0.037", \
            "0.081, 0.066" \
          );
        }
        fall_constraint (clock_by_data) {
          values ( \
            "0.033, 0.047, 0.083", \
            "0.024, 0.039, 0.068" \
          );
        }
      }
    }
  }
  cell (ff_b) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x2) {
          values ("0.03, 0.02", "0.04, 0.03");
        }
      }
    }
  }
}
