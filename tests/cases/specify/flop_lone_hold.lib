/* made-up tables of a falling-edge flip-flop, every value distinct so that a wrong index shows */
library (zarth_case_flop_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (TVDD, 1.2);
  voltage_map (TVSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.001, 0.0648");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.0186, 0.3294");
  }
  cell (zarth_rdff_1) {
    area : 359.856;
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0116;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("0.192"); }
        fall_constraint (scalar) { values ("0.148"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0337;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) { values ("0.0050, 0.0388", "0.1836, -0.0047"); }
        fall_constraint (constraint_2x2) { values ("0.0162, 0.0693", "0.1756, 0.2094"); }
      }
    }
    pin (RESTORE) { direction : input; capacitance : 0.0112; }
    pin (SAVE) { direction : input; capacitance : 0.0084; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.1823, 0.3916", "0.3122, 0.5250"); }
        rise_transition (delay_2x2) { values ("0.0628, 0.3137", "0.0701, 0.3202"); }
        cell_fall (delay_2x2) { values ("0.1808, 0.3512", "0.2872, 0.5012"); }
        fall_transition (delay_2x2) { values ("0.0511, 0.2417", "0.0602, 0.2488"); }
      }
    }
  }
  cell (zarth_tap) {
    area : 1.44;
  }
}
