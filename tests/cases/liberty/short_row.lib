/* Made-up numbers. A cell_fall values row is one number short. */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (FLOP) {
    area : 0.1;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("2, 30");
          index_2 ("1, 8");
          values ("11, 17", \
                  "14, 21");
        }
        rise_transition (delay_2x2) {
          index_1 ("2, 30");
          index_2 ("1, 8");
          values ("6, 13", \
                  "9, 16");
        }
        cell_fall (delay_2x2) {
          index_1 ("2, 30");
          index_2 ("1, 8");
          values ("10, 15", \
                  "12");
        }
        fall_transition (delay_2x2) {
          index_1 ("2, 30");
          index_2 ("1, 8");
          values ("5, 12", \
                  "8, 14");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.3;
    }
    pin (D) {
      direction : input;
      capacitance : 0.2;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
  }
}
