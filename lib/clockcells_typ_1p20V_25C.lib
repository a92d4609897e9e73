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
    cell_leakage_power : 3.48941e+06;
    leakage_power () {
      value : 497638;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 497606;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 1.2962e+07;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 370.485;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 497627;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 497613;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 370.484;
      when : "CLK&!D&!IQ";
    }
    leakage_power () {
      value : 1.2962e+07;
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
            "0.100847, 0.107997, 0.129157, 0.184837, 0.376117", \
            "0.110503, 0.117663, 0.138853, 0.194613, 0.386103", \
            "0.12896, 0.13624, 0.15789, 0.2136, 0.40506", \
            "0.15972, 0.16633, 0.18779, 0.24268, 0.4347", \
            "0.20563, 0.21254, 0.23326, 0.28884, 0.48041" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01663, 0.02394, 0.05022, 0.12802, 0.40286", \
            "0.01662, 0.02395, 0.05025, 0.12801, 0.40286", \
            "0.01666, 0.02397, 0.05026, 0.12802, 0.40287", \
            "0.01669, 0.02398, 0.05026, 0.12801, 0.40287", \
            "0.01688, 0.02418, 0.05031, 0.12804, 0.40288" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.138977, 0.145617, 0.163917, 0.209387, 0.363267", \
            "0.147217, 0.153857, 0.172147, 0.217687, 0.372067", \
            "0.167537, 0.174177, 0.192467, 0.237987, 0.392067", \
            "0.199407, 0.206037, 0.224347, 0.269897, 0.423967", \
            "0.245957, 0.252597, 0.270797, 0.316367, 0.470467" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01627, 0.02184, 0.04132, 0.09921, 0.3064", \
            "0.0163, 0.02185, 0.04133, 0.09921, 0.3064", \
            "0.01625, 0.02187, 0.04132, 0.09921, 0.3065", \
            "0.01626, 0.02187, 0.04132, 0.09921, 0.3065", \
            "0.01639, 0.02191, 0.04137, 0.0992, 0.3064" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0184539, 0.0185776, 0.01881, 0.0189986, 0.0191314", \
            "0.0182831, 0.0184031, 0.0186418, 0.0188589, 0.0189741", \
            "0.0179176, 0.0180714, 0.0183929, 0.0185811, 0.0186777", \
            "0.0178303, 0.0179032, 0.0181514, 0.0182472, 0.0184016", \
            "0.0189024, 0.0189851, 0.0189519, 0.0191983, 0.0193458" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0218525, 0.0219796, 0.0222017, 0.0224056, 0.0225205", \
            "0.0215069, 0.021628, 0.0218486, 0.0220533, 0.0223519", \
            "0.0213435, 0.0214671, 0.0216839, 0.0218678, 0.0219821", \
            "0.0211879, 0.0212794, 0.0214792, 0.0216869, 0.0219764", \
            "0.0217918, 0.0219221, 0.0222588, 0.0224464, 0.0226629" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00341699;
      rise_capacitance : 0.00341521;
      fall_capacitance : 0.00341699;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.04375, 0.0835266, 0.196433" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.096875, 0.110358, 0.245211" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0183312, 0.01795, 0.0180898, 0.0179824, 0.0201321" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0190206, 0.0187792, 0.0186189, 0.018628, 0.0195337" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00233459;
      rise_capacitance : 0.00227768;
      fall_capacitance : 0.00233459;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0164062, -0.0707031, -0.156641", \
            "-0.00878906, -0.0417969, -0.131055", \
            "0.05, 0.0121094, -0.0736328" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.025, -0.00292969, -0.0669922", \
            "0.0478516, 0.0203125, -0.0445313", \
            "0.125781, 0.0960938, 0.0230469" \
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
            "0.0703125, 0.0978516, 0.173437", \
            "0.0556641, 0.0828125, 0.158398", \
            "0.0517578, 0.0746094, 0.147266" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0046875, 0.0205078, 0.0796875", \
            "-0.0277344, -0.00078125, 0.0589844", \
            "-0.0841797, -0.059375, 0.00761719" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00162165, 0.00152788, 0.0014632, 0.00152492, 0.00196504" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00641062, 0.0063519, 0.00629216, 0.00629367, 0.00660885" \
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
