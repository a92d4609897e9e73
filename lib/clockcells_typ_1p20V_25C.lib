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
    area : 21.7728;
    /* state is lost when CLK stays low for more than 100 ns */
    dont_use : true;
    cell_leakage_power : 3.48924e+06;
    leakage_power () {
      value : 497456;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 497450;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 1.29618e+07;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 250.002;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 497458;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 497447;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 250.002;
      when : "CLK&!D&!IQ";
    }
    leakage_power () {
      value : 1.29618e+07;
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
            "0.0469867, 0.0540467, 0.0751467, 0.130737, 0.322027", \
            "0.0556833, 0.0627133, 0.0837833, 0.139483, 0.330913", \
            "0.07585, 0.08278, 0.10366, 0.15951, 0.35115", \
            "0.1048, 0.11281, 0.13381, 0.19235, 0.38138", \
            "0.13525, 0.14522, 0.16739, 0.22763, 0.4199" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01634, 0.02374, 0.05039, 0.12849, 0.40339", \
            "0.0165, 0.02389, 0.0505, 0.12854, 0.40343", \
            "0.01717, 0.02437, 0.05066, 0.12861, 0.40348", \
            "0.02253, 0.02856, 0.05305, 0.12943, 0.40351", \
            "0.03582, 0.0412, 0.06064, 0.13176, 0.4049" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0882167, 0.0948267, 0.113207, 0.158847, 0.313267", \
            "0.0980567, 0.104667, 0.123007, 0.168587, 0.322967", \
            "0.114887, 0.121497, 0.139817, 0.185387, 0.339867", \
            "0.134287, 0.140927, 0.159317, 0.204967, 0.358967", \
            "0.155477, 0.162107, 0.180447, 0.225967, 0.380167" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01673, 0.02233, 0.04195, 0.10002, 0.3073", \
            "0.01679, 0.02239, 0.04202, 0.10004, 0.3073", \
            "0.01692, 0.02247, 0.04205, 0.10005, 0.3073", \
            "0.01702, 0.0226, 0.04214, 0.10025, 0.3074", \
            "0.01722, 0.02277, 0.04217, 0.1, 0.3074" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00380352, 0.00397862, 0.00426581, 0.00443168, 0.00456759", \
            "0.00360141, 0.00374792, 0.00400349, 0.00420796, 0.00430582", \
            "0.00332691, 0.00343393, 0.0036531, 0.00389565, 0.00405019", \
            "0.00312544, 0.00320057, 0.00334425, 0.00368838, 0.00377272", \
            "0.00322282, 0.00321439, 0.0032466, 0.00353517, 0.00380274" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00782493, 0.00798336, 0.00825464, 0.00851681, 0.00870467", \
            "0.00741433, 0.00755593, 0.00780755, 0.0080316, 0.0082399", \
            "0.00684524, 0.00697909, 0.00722067, 0.00742981, 0.00764158", \
            "0.00673958, 0.00687427, 0.00712338, 0.00732041, 0.00744122", \
            "0.00750992, 0.00763479, 0.00786765, 0.00808746, 0.00824331" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00789902;
      rise_capacitance : 0.00787342;
      fall_capacitance : 0.00789902;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0453125, 0.0903946, 0.152836" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0648438, 0.105603, 0.237989" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00437606, 0.00382812, 0.00302775, 0.00309855, 0.00433861" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0119162, 0.0115377, 0.0113062, 0.0114329, 0.0124587" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00233702;
      rise_capacitance : 0.0023225;
      fall_capacitance : 0.00233702;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.00546875, -0.0126953, -0.0173828", \
            "0.03125, 0.0111328, 0.00117187", \
            "0.0914063, 0.06875, 0.0320313" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0640625, 0.0865234, 0.181445", \
            "0.0871094, 0.10957, 0.199414", \
            "0.166797, 0.175977, 0.25332" \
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
            "0.0210938, 0.0482422, 0.0822266", \
            "0.00742187, 0.0339844, 0.0628906", \
            "0.00664062, 0.04375, 0.0681641" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.040625, -0.0667969, -0.120508", \
            "-0.0632813, -0.0863281, -0.134961", \
            "-0.116992, -0.132813, -0.174805" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00136131, 0.00124639, 0.00115631, 0.00120682, 0.00164894" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00639285, 0.00626829, 0.00615125, 0.00612126, 0.00634558" \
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
