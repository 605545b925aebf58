/* made up for tests/test_proof.py, not written by vemta liberty */
library (proof_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.05, 0.4, 1.5");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.9");
    index_2 ("0.1, 0.9");
  }
  lu_table_template (pulse_1) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.2");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.2, 1");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.05");
  }
  power_lut_template (input_power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.5");
  }
  cell (sg13g2_dfrbp_1) {
    cell_leakage_power : 150;
    leakage_power () {
      when : "!CLK&D&Q";
      value : 120;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 180;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_1) {
          values ("0.15");
        }
        fall_constraint (pulse_3) {
          values ("0.1, 0.12, 0.18");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0019;
      rise_capacitance : 0.002;
      fall_capacitance : 0.00196;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.11, 0.08, 0.02", \
            "0.15, 0.118, 0.061", \
            "0.29, 0.262, 0.197");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.3, 1.2");
          index_2 ("0.01, 0.3, 1.2");
          values ("0.09, 0.07, 0.03", \
            "0.12, 0.1, 0.06", \
            "0.25, 0.23, 0.18");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.3, 0.22", \
            "0.014, 0.006");
        }
        fall_constraint (constraint_2x2) {
          values ("0.05, 0.04", \
            "0.03, 0.02");
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (input_power_2) {
          values ("0.0012, 0.0016");
        }
        fall_power (input_power_2) {
          values ("0.0011, 0.0019");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ("0.004, 0.005", \
            "0.006, 0.0072");
        }
        fall_power (power_2x2) {
          values ("0.003, 0.0038", \
            "0.0052, 0.0061");
        }
      }
    }
  }
}
