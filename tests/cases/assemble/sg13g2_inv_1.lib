/* written by hand for tests/test_assemble.py, values made up
   sg13g2_inv_1 from run tests_inv
*/
library (vemta_slow_1p08V_125C) {
  comment : "vemta liberty, profile tests, corner slow_1p08V_125C";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    process_label : "ss";
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.02, 0.3");
  }
  lu_table_template (delay_template_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.006, 0.04, 0.25");
  }
  cell (sg13g2_inv_1) {
    area : 3.6288;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_template_3x4) {
          values ("0.011, 0.014, 0.041, 0.19", \
            "0.023, 0.027, 0.058, 0.214", \
            "0.061, 0.066, 0.102, 0.273");
        }
        cell_fall (delay_template_3x4) {
          values ("0.009, 0.012, 0.033, 0.151", \
            "0.021, 0.025, 0.049, 0.172", \
            "0.058, 0.063, 0.091, 0.226");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.014, 0.082, 0.891", \
            "0.024, 0.088, 0.897", \
            "0.057, 0.113, 0.912");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.01, 0.056, 0.603", \
            "0.02, 0.063, 0.61", \
            "0.052, 0.089, 0.629");
        }
      }
    }
  }
}
