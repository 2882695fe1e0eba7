/* ---------------------------------------------------------------------------
   receiver.lib  Made-up buffer and receiver for sta.test
   --------------------------------------------------------------------------- */
library (test_receiver) {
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
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.05");
  }
  lu_table_template (receiver_2) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.5");
  }
  cell (BUF) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.03, 0.12", "0.25, 0.34"); }
        rise_transition (delay_2x2) { values ("0.01, 0.2", "0.3, 0.45"); }
        cell_fall (delay_2x2) { values ("0.028, 0.11", "0.24, 0.32"); }
        fall_transition (delay_2x2) { values ("0.009, 0.18", "0.28, 0.42"); }
      }
    }
  }
  cell (RCV) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.010;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.03, 0.12", "0.25, 0.34"); }
        rise_transition (delay_2x2) { values ("0.01, 0.2", "0.3, 0.45"); }
        cell_fall (delay_2x2) { values ("0.028, 0.11", "0.24, 0.32"); }
        fall_transition (delay_2x2) { values ("0.009, 0.18", "0.28, 0.42"); }
      }
    }
  }
}
