/* ---------------------------------------------------------------------------
   bad_index.lib  Buffer with a garbled load index and a short row
   --------------------------------------------------------------------------- */
library (bad_index) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_buf_4) {
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.09.36");
          values ("0.06, 0.13", "0.09, 0.17");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.0936");
          values ("0.05, 0.11", "0.08");
        }
      }
    }
  }
}
