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
    area : 30.8448;
    /* state is lost when CLK stays low for more than 100 ns */
    dont_use : true;
    cell_leakage_power : 1.06491e+07;
    leakage_power () {
      value : 1.15288e+07;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 1.15288e+07;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 1.95379e+07;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 836.46;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 1.15289e+07;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 1.15289e+07;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 836.46;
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
            "0.0678267, 0.0725767, 0.0863067, 0.121627, 0.242547", \
            "0.0758533, 0.0806033, 0.0943333, 0.129653, 0.250573", \
            "0.09089, 0.09564, 0.10937, 0.14471, 0.26563", \
            "0.11167, 0.11642, 0.13016, 0.1655, 0.28643", \
            "0.13924, 0.144, 0.15774, 0.19311, 0.31406" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01134, 0.01594, 0.03255, 0.08187, 0.25705", \
            "0.01131, 0.01599, 0.03254, 0.08186, 0.25705", \
            "0.01136, 0.01599, 0.03255, 0.08187, 0.25706", \
            "0.01139, 0.01603, 0.03257, 0.08188, 0.25707", \
            "0.01155, 0.01611, 0.03265, 0.0819, 0.25708" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0911367, 0.0955667, 0.107777, 0.138157, 0.241067", \
            "0.0992067, 0.103637, 0.115847, 0.146227, 0.249167", \
            "0.114477, 0.118907, 0.131117, 0.161497, 0.264367", \
            "0.135647, 0.140077, 0.152287, 0.182657, 0.285567", \
            "0.163467, 0.167897, 0.180117, 0.210467, 0.313367" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01094, 0.0147, 0.02797, 0.06759, 0.2096", \
            "0.01095, 0.01472, 0.02798, 0.06759, 0.2096", \
            "0.01095, 0.01471, 0.02797, 0.0676, 0.2095", \
            "0.01098, 0.01475, 0.02798, 0.0676, 0.2096", \
            "0.01102, 0.01478, 0.02802, 0.0676, 0.2096" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0226546, 0.0227961, 0.0230864, 0.0233096, 0.0234503", \
            "0.022262, 0.0224037, 0.0226934, 0.022935, 0.0230583", \
            "0.0222079, 0.0223508, 0.0226395, 0.0228819, 0.0230054", \
            "0.0230129, 0.0231506, 0.0234346, 0.0236813, 0.0238104", \
            "0.0260683, 0.026194, 0.0264638, 0.0267206, 0.0268619" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0267266, 0.026864, 0.0271156, 0.0273928, 0.0275755", \
            "0.0263328, 0.026471, 0.0267479, 0.0269998, 0.027208", \
            "0.0262475, 0.026384, 0.0266525, 0.026909, 0.0271128", \
            "0.0270123, 0.0271468, 0.0274129, 0.0276635, 0.0278635", \
            "0.030004, 0.0301353, 0.0303956, 0.0306396, 0.0308345" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00353209;
      rise_capacitance : 0.00353161;
      fall_capacitance : 0.00353209;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0292969, 0.0622494, 0.126757" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0607422, 0.0824118, 0.176177" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0226169, 0.0222425, 0.0221544, 0.0229234, 0.0259278" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0233551, 0.0230876, 0.0231289, 0.0240226, 0.0271283" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00237219;
      rise_capacitance : 0.00236426;
      fall_capacitance : 0.00237219;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0251953, -0.0509766, -0.100195", \
            "-0.00644531, -0.0322266, -0.0841797", \
            "0.0300781, 0.00253906, -0.0529297" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0126953, -0.00898437, -0.0460937", \
            "0.0318359, 0.00957031, -0.0292969", \
            "0.0792969, 0.0548828, 0.0101563" \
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
            "0.0457031, 0.0681641, 0.115625", \
            "0.0392578, 0.0611328, 0.108398", \
            "0.0566406, 0.0736328, 0.119531" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.00371094, 0.0248047, 0.0628906", \
            "-0.0105469, 0.0109375, 0.05", \
            "-0.0345703, -0.0126953, 0.028125" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00181226, 0.00169424, 0.00173329, 0.00222151, 0.00397837" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00785625, 0.00778917, 0.00776536, 0.0080719, 0.00964708" \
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
