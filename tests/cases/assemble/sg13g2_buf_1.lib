/* written by hand for tests/test_assemble.py, values made up
   sg13g2_buf_1 from run tests_buf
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
    index_2 ("0.001, 0.01, 0.05, 0.3");
  }
  lu_table_template (lvf_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1");
    index_2 ("0.001, 0.3");
  }
  cell (sg13g2_buf_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_3x4) {
          values ("0.031, 0.036, 0.052, 0.149", \
            "0.044, 0.049, 0.066, 0.165", \
            "0.083, 0.089, 0.108, 0.212");
        }
        cell_fall (delay_template_3x4) {
          values ("0.035, 0.039, 0.054, 0.138", \
            "0.051, 0.055, 0.071, 0.157", \
            "0.097, 0.102, 0.119, 0.208");
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.012, 0.047, 0.431", \
            "0.019, 0.052, 0.436", \
            "0.043, 0.071, 0.447");
        }
        fall_transition (TIMING_DELAY_3x3) {
          values ("0.011, 0.039, 0.352", \
            "0.018, 0.044, 0.358", \
            "0.041, 0.063, 0.371");
        }
        ocv_sigma_cell_rise (lvf_template_2x2) {
          sigma_type : early_and_late;
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.3");
          values ("0.0011, 0.0052", \
            "0.0029, 0.0074");
        }
      }
    }
  }
}
