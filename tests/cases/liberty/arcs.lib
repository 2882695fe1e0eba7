/* Made-up arcs for the arc table reader; no value comes from a kit.
   cell (pad_a) { pin (Y) { } } */
library (arcs) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (grid_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.7");
    index_2 ("1, 2, 5");
  }
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("1, 2");
  }
  cell (pad_a) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "A";
      three_state : "EN'";
      internal_power () {
        related_pin : "A";
        rise_power (grid_2x2) {
          values ("9, 9", "9, 9");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (grid_3x3) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("1, 2, 5");
          values ( \
            "0.11, 0.17, 0.29", \
            "0.23, 0.31, 0.47", \
            "0.41, 0.53, 0.83" \
          );
        }
        /* cell_fall (grid_2x2) { values ("7, 7", "7, 7"); } */
        cell_fall (grid_2x2) {
          values ("0.12, 0.14", "0.16, 0.19");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (grid_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (grid_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ("0.2, 0.3", "0.4, 0.5");
        }
      }
    }
  }
  cell (pad_b) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (grid_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (grid_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (pad_c) {
    pin (A) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (grid_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ("0.1, 0.2", \
                  "0.3, O.4");
        }
        rise_transition (grid_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ("0.1, 0.2", "0.3");
        }
        cell_fall (grid_2x2) {
          index_1 ("0.2, 0.1");
          index_2 ("1, 2");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        fall_transition (grid_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2");
          values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
        }
      }
    }
  }
  cell (pad_d) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (no_template) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
