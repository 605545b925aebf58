/* made up for the tests of the audit's drive swap, not written by vemta liberty */
library (swap_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.01, 0.05, 0.1");
  }
  lu_table_template (lvf_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (delay_wide_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5, 1.2");
    index_2 ("0.001, 0.02, 0.07, 0.12");
  }
  lu_table_template (lvf_wide_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5, 1.2");
    index_2 ("0.001, 0.02, 0.12");
  }
  cell (sg13g2_dfrbpq_1) {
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
        cell_rise (delay_3x4) {
          values ("0.212, 0.236, 0.318, 0.421", \
            "0.234, 0.258, 0.34, 0.443", \
            "0.318, 0.342, 0.425, 0.528");
        }
        ocv_sigma_cell_rise (lvf_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0082, 0.0093, 0.0187", \
            "0.0098, 0.0142, 0.0206", \
            "0.0139, 0.0163, 0.0301");
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_2) {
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
        cell_rise (delay_wide_3x4) {
          values ("0.221, 0.247, 0.305, 0.362", \
            "0.268, 0.294, 0.352, 0.41", \
            "0.351, 0.378, 0.437, 0.495");
        }
        ocv_sigma_cell_rise (lvf_wide_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.5, 1.2");
          index_2 ("0.001, 0.02, 0.12");
          values ("0.0091, 0.0104, 0.0168", \
            "0.0112, 0.0127, 0.0215", \
            "0.0143, 0.0163, 0.0262");
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    pin (GATE) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x4) {
          values ("0.141, 0.163, 0.238, 0.331", \
            "0.158, 0.18, 0.255, 0.348", \
            "0.229, 0.251, 0.327, 0.42");
        }
        ocv_sigma_cell_rise (lvf_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0049, 0.0061, 0.0142", \
            "0.0058, 0.0071, 0.0151", \
            "0.0097, 0.0112, 0.0228");
        }
      }
    }
  }
}
