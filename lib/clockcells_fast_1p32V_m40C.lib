/* clockcells_fast_1p32V_m40C.lib, written by char/characterise.tcl from build/extracted/tspcdff_1.spice.
   Generated file: change the characteriser or its inputs, not this file.
   Leakage is the DC operating point of each state with the inputs held, so a
   dynamic cell's floating nodes have settled as they would with a stopped clock. */

library (clockcells_fast_1p32V_m40C) {
  comment : "singlephase-clockcells at fast_1p32V_m40C, process ff";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (clockcells_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : clockcells_fast_1p32V_m40C;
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
    area : 21.7728;
    /* state is lost when CLK stays low for more than 100 ns */
    dont_use : true;
    cell_leakage_power : 1.06489e+07;
    leakage_power () {
      value : 1.15286e+07;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 1.15286e+07;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 1.95378e+07;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 575.458;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 1.15285e+07;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 1.15286e+07;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 575.458;
      when : "CLK&!D&!IQ";
    }
    leakage_power () {
      value : 1.95378e+07;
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
            "0.0330067, 0.0377667, 0.0514667, 0.0867267, 0.207567", \
            "0.0407033, 0.0454233, 0.0590733, 0.0944133, 0.215343", \
            "0.05532, 0.06008, 0.07382, 0.10915, 0.23016", \
            "0.07127, 0.07427, 0.09054, 0.12801, 0.24688", \
            "0.06958, 0.07335, 0.08581, 0.13326, 0.2538" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01098, 0.01571, 0.03234, 0.0818, 0.25704", \
            "0.01105, 0.01577, 0.03244, 0.08182, 0.25705", \
            "0.01292, 0.01724, 0.03325, 0.08193, 0.25706", \
            "0.01792, 0.02224, 0.03591, 0.08324, 0.25748", \
            "0.02858, 0.03389, 0.04735, 0.08607, 0.25853" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0574267, 0.0618467, 0.0740267, 0.104407, 0.207367", \
            "0.0646167, 0.0690467, 0.0812267, 0.111617, 0.214467", \
            "0.0731467, 0.0776267, 0.0898867, 0.120247, 0.223067", \
            "0.0793467, 0.0837567, 0.0959367, 0.126217, 0.229167", \
            "0.0842667, 0.0887567, 0.101047, 0.131367, 0.234267" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01079, 0.0146, 0.02794, 0.06758, 0.2096", \
            "0.01095, 0.01473, 0.02796, 0.0676, 0.2095", \
            "0.01108, 0.01486, 0.02804, 0.06762, 0.2095", \
            "0.01088, 0.01462, 0.02793, 0.06754, 0.2097", \
            "0.01149, 0.01523, 0.0283, 0.0677, 0.2096" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00454084, 0.00471671, 0.00503906, 0.00524739, 0.00540873", \
            "0.00437052, 0.0045017, 0.00477647, 0.00503507, 0.00517761", \
            "0.00426782, 0.00432792, 0.00451244, 0.00476905, 0.00496371", \
            "0.0044931, 0.00437303, 0.00451759, 0.00481949, 0.0049308", \
            "0.00527511, 0.0049447, 0.0047197, 0.00503074, 0.00523717" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00948003, 0.00963304, 0.00991313, 0.0101998, 0.0103913", \
            "0.00897665, 0.00910754, 0.00936007, 0.00961938, 0.00986927", \
            "0.00875371, 0.0088831, 0.00914463, 0.00937662, 0.00958814", \
            "0.00973439, 0.00987059, 0.0101433, 0.0103693, 0.010487", \
            "0.0138949, 0.0140041, 0.0142459, 0.0145121, 0.0147054" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00667233;
      rise_capacitance : 0.00667233;
      fall_capacitance : 0.00666211;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0328125, 0.065239, 0.0645465" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0398438, 0.0718338, 0.182467" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00474666, 0.00407594, 0.00395794, 0.00550643, 0.0148723" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0123925, 0.0121434, 0.0123373, 0.0137011, 0.0176182" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00241524;
      rise_capacitance : 0.00233134;
      fall_capacitance : 0.00241524;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0132812, -0.00117187, 0.0189453", \
            "0.0265625, 0.0144531, 0.0257812", \
            "0.0650391, 0.0382813, 0.0214844" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0421875, 0.0642578, 0.125391", \
            "0.0617188, 0.0806641, 0.139063", \
            "0.111719, 0.119922, 0.175977" \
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
            "0.0125, 0.0275391, 0.0289062", \
            "0.00820312, 0.0242187, 0.0189453", \
            "0.0417969, 0.0783203, 0.0361328" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0273438, -0.0486328, -0.0365234", \
            "-0.0445313, -0.0611328, -0.0521484", \
            "-0.0771484, -0.0884766, -0.0923828" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00183716, 0.0016974, 0.00171695, 0.00220169, 0.00396765" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00770221, 0.00754085, 0.00745182, 0.00780301, 0.009309" \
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
