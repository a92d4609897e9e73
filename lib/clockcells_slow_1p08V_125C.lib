/* clockcells_slow_1p08V_125C.lib, written by char/characterise.tcl from build/extracted/tspcdff_1.spice.
   Generated file: change the characteriser or its inputs, not this file.
   Leakage is the DC operating point of each state with the inputs held, so a
   dynamic cell's floating nodes have settled as they would with a stopped clock. */

library (clockcells_slow_1p08V_125C) {
  comment : "singlephase-clockcells at slow_1p08V_125C, process ss";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 0.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (clockcells_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : clockcells_slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.08, 0.5");
    index_2 ("0.01, 0.08, 0.5");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.08, 0.5");
  }
  cell (tspcdff_1) {
    area : 30.8448;
    /* state is lost when CLK stays low for more than 100 ns */
    dont_use : true;
    cell_leakage_power : 769191;
    leakage_power () {
      value : 8445.19;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 8651.04;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 3.05811e+06;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 1555.29;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 8445.19;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 8651.03;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 1555.29;
      when : "CLK&!D&!IQ";
    }
    leakage_power () {
      value : 3.05811e+06;
      when : "CLK&D&!IQ";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.159917, 0.171087, 0.204247, 0.291737, 0.592757", \
            "0.168623, 0.179793, 0.212963, 0.300443, 0.601473", \
            "0.19097, 0.20214, 0.23531, 0.32279, 0.62382", \
            "0.2348, 0.24598, 0.27916, 0.36666, 0.66769", \
            "0.30344, 0.31463, 0.34782, 0.43535, 0.73641" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02626, 0.03764, 0.07854, 0.19945, 0.62655", \
            "0.02626, 0.03764, 0.07855, 0.19945, 0.62656", \
            "0.02629, 0.03766, 0.07855, 0.19945, 0.62656", \
            "0.02633, 0.0377, 0.07858, 0.19947, 0.62657", \
            "0.02644, 0.0378, 0.07864, 0.1995, 0.62659" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.219777, 0.230437, 0.260317, 0.336007, 0.593967", \
            "0.228617, 0.239277, 0.269157, 0.344847, 0.602767", \
            "0.251267, 0.261927, 0.291807, 0.367497, 0.625467", \
            "0.296147, 0.306817, 0.336697, 0.412387, 0.670367", \
            "0.366877, 0.377547, 0.407437, 0.483067, 0.741067" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02604, 0.03523, 0.06764, 0.16413, 0.5081", \
            "0.02604, 0.03523, 0.06764, 0.16414, 0.5082", \
            "0.02605, 0.03523, 0.06764, 0.16413, 0.5082", \
            "0.02609, 0.03527, 0.06766, 0.16414, 0.5082", \
            "0.02618, 0.03534, 0.06771, 0.1641, 0.5082" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0147502, 0.014847, 0.0150235, 0.0151513, 0.0152312", \
            "0.0145899, 0.0146869, 0.0148634, 0.0150034, 0.0150703", \
            "0.0143539, 0.0144521, 0.0146286, 0.0147672, 0.0148347", \
            "0.0142193, 0.0143162, 0.014492, 0.014633, 0.0147015", \
            "0.0143882, 0.0144823, 0.0146556, 0.0148005, 0.0148711" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0175535, 0.0176532, 0.0178156, 0.0179858, 0.0181033", \
            "0.0173975, 0.0174973, 0.0176761, 0.01783, 0.0179641", \
            "0.0171692, 0.0172689, 0.0174437, 0.017602, 0.0177342", \
            "0.0170277, 0.0171261, 0.0173011, 0.0174586, 0.0175905", \
            "0.0171778, 0.0172747, 0.0174466, 0.0176021, 0.0177316" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00330255;
      rise_capacitance : 0.00330244;
      fall_capacitance : 0.00330255;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0691406, 0.110007, 0.281152" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.157227, 0.159766, 0.338237" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0145992, 0.0144533, 0.0142209, 0.0140695, 0.0142243" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0152444, 0.0150813, 0.0149006, 0.0147823, 0.0149269" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00220624;
      rise_capacitance : 0.00219362;
      fall_capacitance : 0.00220624;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0179687, -0.0566406, -0.210742", \
            "0.0113281, -0.0300781, -0.177148", \
            "0.0714844, 0.034375, -0.0882812" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0394531, 0.0078125, -0.0888672", \
            "0.0666016, 0.0349609, -0.0619141", \
            "0.181055, 0.148437, 0.0435547" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.112891, 0.143164, 0.254492", \
            "0.0910156, 0.121094, 0.232227", \
            "0.0707031, 0.0972656, 0.201367" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.000976562, 0.0294922, 0.126953", \
            "-0.0269531, 0.003125, 0.0998047", \
            "-0.10625, -0.0753906, 0.0257812" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00143691, 0.00136771, 0.0013043, 0.00127873, 0.00139525" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0051316, 0.00510318, 0.00505775, 0.00502249, 0.00502911" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
