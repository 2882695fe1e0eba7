/* ---------------------------------------------------------------------------
   inverting_pad.lib  Made-up inverting output pad for sta.test
   --------------------------------------------------------------------------- */
library (test_inverting_pad) {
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
  cell (sg13g2_IOPadOut4mA) {
    area : 1;
    pin (c2p) {
      direction : input;
      capacitance : 0.03;
    }
    pin (pad) {
      direction : output;
      function : "!c2p";
      max_capacitance : 2;
      timing () {
        related_pin : "c2p";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("1.0, 3.0", "1.5, 3.5"); }
        rise_transition (delay_2x2) { values ("0.5, 4.0", "0.6, 4.1"); }
        cell_fall (delay_2x2) { values ("0.9, 2.5", "1.3, 2.9"); }
        fall_transition (delay_2x2) { values ("0.4, 3.5", "0.5, 3.6"); }
      }
    }
  }
}
