/* ---------------------------------------------------------------------------
   macro.lib  Made-up macro library read beside the kit's, for net.test
   --------------------------------------------------------------------------- */
library (test_macro) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  cell (test_macro) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
