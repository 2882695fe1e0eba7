library (cut) {
  time_unit : "1ns";
  cell (pad_a) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (grid_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
