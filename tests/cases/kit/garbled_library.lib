libary zulu_made_up_header {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P75V_40C) {
    process : 1;
    temperature : 40;
    voltage : 0.75;
  }
  default_operating_conditions : PVT_0P75V_40C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("4, 8, 16, 32, 64, 128, 256");
    index_2 ("4, 8, 16, 32, 64, 128, 256");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 8, 16, 32, 64, 128, 256");
    index_2 ("0.5, 1, 2, 4, 8, 16, 32");
  }
  cell (ZULU_MADE_UP_CELL) {
    area : 0.1;
  }
}
