/* Made-up tables of tests/cases/liberty/icg_characterisation.json for the clock gate path tests. */
library (gated_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  default_max_transition : 320;
  lu_table_template (ramp_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (ramp_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (ramp_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  cell (ICGx3_ASAP7_75t_R) {
    area : 0.29;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 2;
      rise_capacitance : 1.9;
      fall_capacitance : 2;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (ramp_pulse) {
          index_1 ("5, 20, 80, 320");
          values ("31, 38, 75, 290");
        }
        fall_constraint (ramp_pulse) {
          index_1 ("5, 20, 80, 320");
          values ("27, 33, 66, 270");
        }
      }
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.43;
      rise_capacitance : 0.41;
      fall_capacitance : 0.43;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        rise_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "40, 33, 18", \
            "44, 36, 20", \
            "61, 52, 31" \
          );
        }
        fall_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "35, 29, 12", \
            "39, 31, 15", \
            "57, 47, 26" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        rise_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-9, -4, 11", \
            "-12, -6, 8", \
            "-25, -18, -2" \
          );
        }
        fall_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "7, 13, 30", \
            "3, 10, 26", \
            "-10, -2, 17" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.44;
      rise_capacitance : 0.44;
      fall_capacitance : 0.42;
      max_transition : 320;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!ENA";
        rise_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "42, 35, 21", \
            "46, 38, 23", \
            "63, 55, 34" \
          );
        }
        fall_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "37, 31, 14", \
            "41, 33, 17", \
            "59, 49, 28" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!ENA";
        rise_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "-8, -3, 12", \
            "-11, -5, 9", \
            "-24, -17, -1" \
          );
        }
        fall_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "8, 14, 31", \
            "4, 11, 27", \
            "-9, -1, 18" \
          );
        }
      }
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      max_capacitance : 46.08;
      state_function : "CLK & IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ramp_delay) {
          index_1 ("5, 20, 80, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "13.1352, 25.2816, 122.453", \
            "14.3568, 26.6544, 125.035", \
            "19.2432, 32.1456, 135.365", \
            "38.7888, 54.1104, 176.683" \
          );
        }
        rise_transition (ramp_delay) {
          index_1 ("5, 20, 80, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "11.8908, 32.1264, 194.011", \
            "20.9232, 41.3856, 205.085", \
            "57.0528, 78.4224, 249.379", \
            "201.571, 226.57, 426.557" \
          );
        }
        cell_fall (ramp_delay) {
          index_1 ("5, 20, 80, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "11.871, 22.518, 107.694", \
            "12.948, 23.784, 110.472", \
            "17.256, 28.848, 121.584", \
            "34.488, 49.104, 166.032" \
          );
        }
        fall_transition (ramp_delay) {
          index_1 ("5, 20, 80, 320");
          index_2 ("0.72, 5.76, 46.08");
          values ( \
            "9.8166, 26.0328, 155.762", \
            "17.3544, 33.8352, 165.682", \
            "47.5056, 65.0448, 205.358", \
            "168.11, 189.883, 364.066" \
          );
        }
      }
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
  }
}
