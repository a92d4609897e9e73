/* clockcells_typ_1p20V_25C.lib, written by char/characterise.tcl from build/extracted/tspcdff_1.spice.
   Generated file: change the characteriser or its inputs, not this file.
   Leakage is the DC operating point of each state with the inputs held, so a
   dynamic cell's floating nodes have settled as they would with a stopped clock. */

library (clockcells_typ_1p20V_25C) {
  comment : "singlephase-clockcells at typ_1p20V_25C, process tt";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (clockcells_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : clockcells_typ_1p20V_25C;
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
    cell_leakage_power : 3.48942e+06;
    leakage_power () {
      value : 497626;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 497621;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 1.29621e+07;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 370.484;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 497634;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 497623;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 370.484;
      when : "CLK&!D&!IQ";
    }
    leakage_power () {
      value : 1.29621e+07;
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
            "0.100737, 0.107867, 0.129017, 0.184697, 0.376117", \
            "0.109323, 0.116463, 0.137603, 0.193293, 0.384713", \
            "0.12922, 0.13637, 0.15752, 0.2132, 0.40462", \
            "0.16065, 0.1678, 0.18895, 0.24465, 0.43608", \
            "0.2062, 0.21335, 0.23451, 0.29023, 0.48168" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01664, 0.02395, 0.05021, 0.12798, 0.40282", \
            "0.01662, 0.02396, 0.05021, 0.12799, 0.40283", \
            "0.01665, 0.02395, 0.05022, 0.12799, 0.40284", \
            "0.01668, 0.024, 0.05025, 0.128, 0.40284", \
            "0.01681, 0.02406, 0.05029, 0.12803, 0.40286" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.137967, 0.144607, 0.162897, 0.208407, 0.362667", \
            "0.146617, 0.153257, 0.171547, 0.217057, 0.371367", \
            "0.166797, 0.173437, 0.191727, 0.237237, 0.391467", \
            "0.198907, 0.205557, 0.223847, 0.269357, 0.423567", \
            "0.245557, 0.252197, 0.270497, 0.315967, 0.470267" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01625, 0.02181, 0.0413, 0.0992, 0.3065", \
            "0.01626, 0.02182, 0.0413, 0.0992, 0.3064", \
            "0.01627, 0.02185, 0.0413, 0.0992, 0.3064", \
            "0.0163, 0.02187, 0.04131, 0.0992, 0.3064", \
            "0.01635, 0.02192, 0.04135, 0.0993, 0.3065" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0184318, 0.0185535, 0.018785, 0.0189594, 0.019069", \
            "0.0181506, 0.0182722, 0.0185042, 0.0186938, 0.0187881", \
            "0.0178805, 0.0180041, 0.0182352, 0.0184241, 0.0185181", \
            "0.0179076, 0.0180285, 0.0182582, 0.0184502, 0.0185468", \
            "0.0186612, 0.0187762, 0.0189989, 0.0191976, 0.0193002" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0218111, 0.0219349, 0.0221419, 0.0223591, 0.0225013", \
            "0.0215333, 0.0216571, 0.0218848, 0.0220814, 0.0222445", \
            "0.0212562, 0.02138, 0.0216019, 0.0218037, 0.0219642", \
            "0.0212615, 0.0213831, 0.0216041, 0.0218024, 0.0219608", \
            "0.021968, 0.0220872, 0.022304, 0.0224984, 0.0226537" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00341345;
      rise_capacitance : 0.00341338;
      fall_capacitance : 0.00341345;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0431641, 0.0834658, 0.194283" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0980469, 0.113529, 0.245105" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0182644, 0.0180005, 0.0177206, 0.0177187, 0.0184424" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0189923, 0.01876, 0.0185664, 0.0186247, 0.0193867" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0022837;
      rise_capacitance : 0.00227378;
      fall_capacitance : 0.0022837;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0154297, -0.0677734, -0.148828", \
            "-0.00625, -0.0410156, -0.123828", \
            "0.0515625, 0.0179688, -0.0662109" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0242188, -0.00371094, -0.0667969", \
            "0.0478516, 0.0197266, -0.0441406", \
            "0.125586, 0.0955078, 0.0240234" \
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
            "0.0697266, 0.0976563, 0.173633", \
            "0.0558594, 0.0832031, 0.158984", \
            "0.0533203, 0.0763672, 0.148047" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.000976562, 0.028125, 0.0917969", \
            "-0.0207031, 0.00644531, 0.0705078", \
            "-0.0654297, -0.0376953, 0.0294922" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00162924, 0.00152909, 0.00146302, 0.00152538, 0.00196427" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00638986, 0.00634319, 0.00628893, 0.00627714, 0.00651639" \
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
