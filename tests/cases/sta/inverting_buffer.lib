/* ---------------------------------------------------------------------------
   inverting_buffer.lib  Made-up buffers, sg13g2_buf_1 inverting, for sta.test
   --------------------------------------------------------------------------- */
library (test_inverting_buffer) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("0.1, 2");
  }
  cell (sg13g2_buf_4) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.1, 0.3", "0.15, 0.35"); }
        rise_transition (delay_2x2) { values ("0.05, 0.4", "0.06, 0.41"); }
        cell_fall (delay_2x2) { values ("0.09, 0.25", "0.13, 0.29"); }
        fall_transition (delay_2x2) { values ("0.04, 0.35", "0.05, 0.36"); }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "!A";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.1, 0.3", "0.15, 0.35"); }
        rise_transition (delay_2x2) { values ("0.05, 0.4", "0.06, 0.41"); }
        cell_fall (delay_2x2) { values ("0.09, 0.25", "0.13, 0.29"); }
        fall_transition (delay_2x2) { values ("0.04, 0.35", "0.05, 0.36"); }
      }
    }
  }
}
