library (starts_sample_bsimcmg_tt_SDFHx2) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  lu_table_template (ramp_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 40, 320");
    index_2 ("5, 40, 320");
  }
  lu_table_template (ramp_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 40, 320");
  }
  cell (SDFHx2_ASAP7_75t_R) {
    area : 0.37908;
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (ramp_pulse) {
          index_1 ("5, 40, 320");
          values ("36.5, 41.75, 103");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        rise_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "10.75, 4, -11.75", \
            "18, 10.625, -5.375", \
            "42.75, 32.5, 10.75" \
          );
        }
        fall_constraint (ramp_constraint) {
          index_1 ("5, 40, 320");
          index_2 ("5, 40, 320");
          values ( \
            "2.75, -8.25, -47", \
            "10.375, -0.5, -40.5", \
            "42.625, 31.125, -14.375" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
    }
    pin (SI) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SE & SI) | (!SE & D)";
    }
  }
}
