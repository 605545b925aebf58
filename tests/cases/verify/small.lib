/* made up for the tests of the sigma gate, not written by vemta liberty */
library (verify_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (lvf_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.002, 0.02, 0.2");
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.31, 0.35, 0.52", \
            "0.38, 0.42, 0.6", \
            "0.71, 0.76, 0.95");
        }
        cell_fall (delay_3x3) {
          values ("0.29, 0.33, 0.47", \
            "0.36, 0.4, 0.55", \
            "0.69, 0.73, 0.9");
        }
        ocv_sigma_cell_rise (lvf_template_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.004, 0.005, 0.008", \
            "0.006, 0.0075, 0.011", \
            "0.01, 0.012, 0.018");
        }
        ocv_sigma_cell_fall (lvf_template_3x3) {
          sigma_type : early_and_late;
          values ("0.003, 0.0042, 0.0071", \
            "0.0052, 0.0066, 0.0102", \
            "0.0089, 0.0108, 0.0165");
        }
      }
    }
  }
}
