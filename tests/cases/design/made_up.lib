/* Every number in this library is made up for tests/test_design.py; none is measured or taken from another
   library. It holds the cells that the design uses, with scalar tables. sg13g2_dfrbpq_1 has a smaller area than
   sg13g2_dfrbp_1, as in lib/slow_1p08V_125C.lib, so dfflibmap picks the same flop from both. */
library (made_up) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (made_up) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : made_up;
  cell (sg13g2_dfrbp_1) {
    area : 50;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.3");
        }
        fall_constraint (scalar) {
          values ("0.35");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.05");
        }
        fall_constraint (scalar) {
          values ("-0.04");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("-0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("0.4");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.38");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
        ocv_sigma_cell_rise (scalar) {
          sigma_type : early_and_late;
          values ("0.02");
        }
        ocv_sigma_cell_fall (scalar) {
          sigma_type : early_and_late;
          values ("0.018");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) {
          values ("0.45");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("0.35");
        }
        rise_transition (scalar) {
          values ("0.11");
        }
        cell_fall (scalar) {
          values ("0.33");
        }
        fall_transition (scalar) {
          values ("0.09");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.4");
        }
        rise_transition (scalar) {
          values ("0.11");
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 49;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.3");
        }
        fall_constraint (scalar) {
          values ("0.35");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.05");
        }
        fall_constraint (scalar) {
          values ("-0.04");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("-0.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("0.41");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.39");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
        ocv_sigma_cell_rise (scalar) {
          sigma_type : early_and_late;
          values ("0.021");
        }
        ocv_sigma_cell_fall (scalar) {
          sigma_type : early_and_late;
          values ("0.018");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) {
          values ("0.46");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
      }
    }
  }
  cell (sg13g2_sdfbbp_1) {
    area : 64;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D & !SCE) | (SCD & SCE)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.32");
        }
        fall_constraint (scalar) {
          values ("0.36");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.06");
        }
        fall_constraint (scalar) {
          values ("-0.05");
        }
      }
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.34");
        }
        fall_constraint (scalar) {
          values ("0.37");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.07");
        }
        fall_constraint (scalar) {
          values ("-0.06");
        }
      }
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.42");
        }
        fall_constraint (scalar) {
          values ("0.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.08");
        }
        fall_constraint (scalar) {
          values ("-0.07");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.31");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("-0.21");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.29");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("-0.19");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("0.44");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.42");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
        ocv_sigma_cell_rise (scalar) {
          sigma_type : early_and_late;
          values ("0.022");
        }
        ocv_sigma_cell_fall (scalar) {
          sigma_type : early_and_late;
          values ("0.021");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) {
          values ("0.47");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.43");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("0.37");
        }
        rise_transition (scalar) {
          values ("0.11");
        }
        cell_fall (scalar) {
          values ("0.36");
        }
        fall_transition (scalar) {
          values ("0.09");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.42");
        }
        rise_transition (scalar) {
          values ("0.11");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) {
          values ("0.41");
        }
        fall_transition (scalar) {
          values ("0.09");
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 31;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.2");
        }
        fall_constraint (scalar) {
          values ("0.25");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.03");
        }
        fall_constraint (scalar) {
          values ("-0.02");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("0.3");
        }
        rise_transition (scalar) {
          values ("0.09");
        }
        cell_fall (scalar) {
          values ("0.28");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("0.33");
        }
        rise_transition (scalar) {
          values ("0.09");
        }
        cell_fall (scalar) {
          values ("0.31");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
        ocv_sigma_cell_rise (scalar) {
          sigma_type : early_and_late;
          values ("0.015");
        }
        ocv_sigma_cell_fall (scalar) {
          sigma_type : early_and_late;
          values ("0.014");
        }
      }
    }
  }
  cell (sg13g2_slgcp_1) {
    area : 31;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H - : - : H, \
               H - - : - : N";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.003;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.15");
        }
        fall_constraint (scalar) {
          values ("0.18");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.04");
        }
        fall_constraint (scalar) {
          values ("-0.03");
        }
      }
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.16");
        }
        fall_constraint (scalar) {
          values ("0.19");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.05");
        }
        fall_constraint (scalar) {
          values ("-0.04");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & int_GATE";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("0.17");
        }
        rise_transition (scalar) {
          values ("0.09");
        }
        cell_fall (scalar) {
          values ("0.16");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
        ocv_sigma_cell_rise (scalar) {
          sigma_type : early_and_late;
          values ("0.009");
        }
        ocv_sigma_cell_fall (scalar) {
          sigma_type : early_and_late;
          values ("0.008");
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.06");
        }
        rise_transition (scalar) {
          values ("0.07");
        }
        cell_fall (scalar) {
          values ("0.05");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
        ocv_sigma_cell_rise (scalar) {
          sigma_type : early_and_late;
          values ("0.004");
        }
        ocv_sigma_cell_fall (scalar) {
          sigma_type : early_and_late;
          values ("0.0035");
        }
      }
    }
  }
}
