/* made up for the tests of vemta audit, not written by vemta liberty */
library (audit_case) {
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
  lu_table_template (lvf_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1");
    index_2 ("0.001, 0.01, 0.1");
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
        cell_rise (delay_3x4) {
          values ("0.201, 0.224, 0.3, 0.398", \
            "0.223, 0.246, 0.322, 0.421", \
            "0.305, 0.327, 0.404, 0.502");
        }
        cell_fall (delay_3x4) {
          values ("0.19, 0.212, 0.281, 0.37", \
            "0.214, 0.236, 0.305, 0.394", \
            "0.296, 0.318, 0.387, 0.476");
        }
        ocv_sigma_cell_rise (lvf_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0061, 0.0078, 0.0152", \
            "0.0094, 0.0123, 0.0188", \
            "0.0121, 0.014, 0.021");
        }
        ocv_sigma_cell_fall (lvf_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0052, 0.0071, 0.0148", \
            "0.0083, 0.0119, 0.0211", \
            "0.0135, 0.0171, 0.0262");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x4) {
          values ("0.251, 0.27, 0.35, 0.447", \
            "0.272, 0.291, 0.372, 0.468", \
            "0.354, 0.373, 0.453, 0.551");
        }
        cell_fall (delay_3x4) {
          values ("0.24, 0.262, 0.338, 0.431", \
            "0.262, 0.284, 0.36, 0.452", \
            "0.343, 0.365, 0.441, 0.533");
        }
        ocv_sigma_cell_rise (lvf_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0101, 0.0117, 0.0313", \
            "0.0108, 0.0125, 0.0226", \
            "0.0139, 0.0158, 0.0262");
        }
        ocv_sigma_cell_fall (lvf_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0079, 0.0095, 0.0171", \
            "0.0098, 0.0114, 0.0197", \
            "0.0149, 0.0166, 0.0249");
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_fall (delay_3x4) {
          values ("0.021, 0.043, 0.12, 0.215", \
            "0.04, 0.062, 0.139, 0.233", \
            "0.095, 0.118, 0.195, 0.29");
        }
        ocv_sigma_cell_fall (lvf_2x3) {
          sigma_type : early_and_late;
          values ("0.0009, 0.0017, 0.0081", \
            "0.0061, 0.0068, 0.013");
        }
      }
    }
  }
}
