library (small) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (buf_a) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.004;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.03", "0.04, 0.05");
        }
      }
    }
  }
  cell (buf_b) {
    pin (A) {
      direction : input;
      capacitance : 0.0O5;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, x");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.03", "0.04, 0.05");
        }
      }
    }
  }
}
