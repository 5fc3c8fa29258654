/* made-up tables, every value distinct so that a wrong index shows */
library (zarth_case_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648");
  }
  cell (zarth_inv_1) {
    area : 9.072;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    leakage_power () { when : "A"; value : 12.3; related_pg_pin : VDD; }
    leakage_power () { when : "!A"; value : 9.87; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0020;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0211, 0.0532, 0.0743, 0.1094", \
            "0.0385, 0.0867, 0.1128, 0.1519", \
            "0.0512, 0.1176, 0.1437, 0.1858" \
          );
        }
        rise_transition (delay_3x4) {
          values ("0.0131, 0.0822, 0.1313, 0.2104", \
                  "0.0295, 0.0916, 0.1397, 0.2178", \
                  "0.0409, 0.1281, 0.1502, 0.2269");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0189, 0.0461, 0.0652, 0.0973", \
            "0.0342, 0.0724, 0.0946, 0.1287", \
            "0.0468, 0.0994, 0.1215, 0.1616" \
          );
        }
        }
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0107, 0.0658, 0.1069, 0.1741", \
            "0.0253, 0.0774, 0.1145, 0.1776", \
            "0.0361, 0.0952, 0.1303, 0.1904" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_3x4) {
          values ("0.00151, 0.00195, 0.00194, 0.00190", \
                  "0.00152, 0.00171, 0.00178, 0.00174", \
                  "0.00170, 0.00165, 0.00172, 0.00173");
        }
        fall_power (delay_3x4) {
          values ("0.00154, 0.00200, 0.00198, 0.00193", \
                  "0.00142, 0.00175, 0.00180, 0.00184", \
                  "0.00159, 0.00168, 0.00176, 0.00181");
        }
      }
    }
  }
  cell (zarth_tap) {
    area : 9.072;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
  cell (zarth_fill_1) {
    area : 2.268;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
  }
}
