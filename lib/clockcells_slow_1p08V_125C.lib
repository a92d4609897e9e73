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
    area : 21.7728;
    /* state is lost when CLK stays low for more than 100 ns */
    dont_use : true;
    cell_leakage_power : 768519;
    leakage_power () {
      value : 7577.42;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 7783.27;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 3.05768e+06;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 1038.61;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 7577.43;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 7783.27;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 1038.61;
      when : "CLK&!D&!IQ";
    }
    leakage_power () {
      value : 3.05768e+06;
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
            "0.0750367, 0.0862367, 0.119347, 0.206557, 0.507337", \
            "0.0840533, 0.0952333, 0.128373, 0.215703, 0.516583", \
            "0.1055, 0.11658, 0.14957, 0.2371, 0.53821", \
            "0.14779, 0.16019, 0.19291, 0.28233, 0.58177", \
            "0.20645, 0.2221, 0.25587, 0.34739, 0.64872" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02554, 0.03699, 0.07813, 0.19924, 0.6264", \
            "0.0257, 0.03715, 0.07825, 0.19931, 0.62646", \
            "0.02598, 0.03742, 0.0784, 0.1994, 0.62653", \
            "0.02965, 0.04025, 0.07965, 0.19953, 0.62657", \
            "0.04324, 0.05149, 0.08605, 0.20241, 0.62715" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.135367, 0.146117, 0.176047, 0.250687, 0.508767", \
            "0.147037, 0.157727, 0.187697, 0.262777, 0.520667", \
            "0.168887, 0.179607, 0.209607, 0.285227, 0.543167", \
            "0.203187, 0.213987, 0.244237, 0.319967, 0.577667", \
            "0.241057, 0.251797, 0.281737, 0.357367, 0.615467" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02584, 0.03507, 0.06753, 0.16405, 0.5081", \
            "0.02595, 0.03517, 0.06758, 0.16408, 0.5081", \
            "0.02614, 0.03534, 0.06768, 0.1641, 0.5081", \
            "0.02658, 0.03564, 0.06784, 0.16415, 0.5081", \
            "0.02659, 0.03567, 0.06784, 0.1642, 0.5085" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00317251, 0.00329177, 0.00348517, 0.00359287, 0.00368378", \
            "0.00310754, 0.00321631, 0.00339586, 0.0035149, 0.00356538", \
            "0.00300063, 0.00309096, 0.00324761, 0.00338088, 0.00345975", \
            "0.00286574, 0.0029484, 0.00306172, 0.00326752, 0.00332946", \
            "0.00283964, 0.00289001, 0.00295558, 0.00316107, 0.0033215" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00658892, 0.00669851, 0.00688779, 0.00706904, 0.00721484", \
            "0.00638717, 0.00648775, 0.00666701, 0.00682798, 0.00698494", \
            "0.00604869, 0.006146, 0.00631742, 0.00646975, 0.00662824", \
            "0.00583464, 0.00592828, 0.00610074, 0.00625045, 0.00636795", \
            "0.00594259, 0.00603562, 0.00620628, 0.00635833, 0.00648145" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00615568;
      rise_capacitance : 0.00614261;
      fall_capacitance : 0.00615568;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0789063, 0.119678, 0.259332" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.1, 0.143164, 0.319851" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00305608, 0.00291371, 0.00260307, 0.00253329, 0.0028891" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00813532, 0.00791838, 0.00773983, 0.00767515, 0.00795824" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0021705;
      rise_capacitance : 0.00215902;
      fall_capacitance : 0.0021705;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0484375, 0.0589844, -0.0113281", \
            "0.0773438, 0.0886719, 0.00878906", \
            "0.157227, 0.132617, 0.0662109" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.101562, 0.122656, 0.254688", \
            "0.128125, 0.150195, 0.278516", \
            "0.247656, 0.260352, 0.365625" \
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
            "0.0289063, 0.0607422, 0.124609", \
            "0.00878906, 0.040625, 0.101367", \
            "0.00136719, 0.0357422, 0.102734" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0664062, -0.0947266, -0.197852", \
            "-0.0931641, -0.121094, -0.219336", \
            "-0.185547, -0.207422, -0.287109" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00145213, 0.00137861, 0.00129981, 0.00126147, 0.00137402" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0050784, 0.00498484, 0.00488392, 0.00480832, 0.00479696" \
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
