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
    cell_leakage_power : 768504;
    leakage_power () {
      value : 7546.08;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 7751.93;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 3.05768e+06;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 1038.53;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 7546.09;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 7751.94;
      when : "!CLK&D&IQ";
    }
    leakage_power () {
      value : 1038.53;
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
            "0.0732067, 0.0842167, 0.117197, 0.204487, 0.505287", \
            "0.0824933, 0.0934933, 0.126503, 0.213903, 0.514823", \
            "0.1045, 0.11539, 0.14827, 0.23591, 0.53708", \
            "0.14778, 0.15996, 0.19248, 0.28132, 0.58154", \
            "0.20675, 0.22243, 0.25596, 0.34667, 0.64733" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02569, 0.03722, 0.07873, 0.20015, 0.62734", \
            "0.02581, 0.03738, 0.07885, 0.20023, 0.6274", \
            "0.02613, 0.03765, 0.07902, 0.20034, 0.6275", \
            "0.02994, 0.04055, 0.08026, 0.20048, 0.62758", \
            "0.04428, 0.05212, 0.08679, 0.20353, 0.62823" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.138387, 0.149097, 0.179097, 0.254077, 0.512267", \
            "0.149917, 0.160557, 0.190557, 0.265887, 0.523967", \
            "0.171837, 0.182477, 0.212447, 0.288177, 0.546167", \
            "0.207477, 0.218157, 0.248307, 0.324107, 0.581967", \
            "0.249227, 0.259877, 0.289827, 0.365567, 0.623767" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02678, 0.03602, 0.06871, 0.16545, 0.5095", \
            "0.02684, 0.03611, 0.06876, 0.16546, 0.5095", \
            "0.02698, 0.03622, 0.06882, 0.16548, 0.5096", \
            "0.02729, 0.03644, 0.06893, 0.16551, 0.5096", \
            "0.02745, 0.03662, 0.06899, 0.1656, 0.5099" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00316853, 0.00330851, 0.00352464, 0.00363798, 0.00373703", \
            "0.00305195, 0.0031784, 0.00338146, 0.00351377, 0.0035655", \
            "0.00285924, 0.00296163, 0.00314498, 0.00330009, 0.00338653", \
            "0.00264782, 0.00274453, 0.00287908, 0.00309322, 0.00319009", \
            "0.0025407, 0.00260939, 0.00269718, 0.00291499, 0.00308236" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00646098, 0.00658745, 0.0068014, 0.00700549, 0.00716807", \
            "0.00620686, 0.00632328, 0.00652559, 0.00670224, 0.00687662", \
            "0.00579759, 0.00591006, 0.00610193, 0.00626455, 0.00643983", \
            "0.00548304, 0.00559056, 0.00578262, 0.00594285, 0.00606694", \
            "0.00552204, 0.00562753, 0.00581676, 0.00598221, 0.00611441" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0076539;
      rise_capacitance : 0.00764361;
      fall_capacitance : 0.0076539;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0703125, 0.11842, 0.259716" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.101562, 0.143945, 0.338372" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00352078, 0.00329002, 0.00273756, 0.00242609, 0.00267625" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00965838, 0.0093573, 0.00910379, 0.00897609, 0.00919356" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00225244;
      rise_capacitance : 0.00224195;
      fall_capacitance : 0.00225244;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0125, -0.0150391, -0.0423828", \
            "0.0429687, 0.0169922, -0.0166016", \
            "0.137891, 0.111133, 0.0453125" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0992188, 0.120703, 0.252734", \
            "0.125391, 0.147461, 0.275195", \
            "0.242578, 0.256055, 0.358984" \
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
            "0.034375, 0.0667969, 0.139258", \
            "0.0119141, 0.0449219, 0.114258", \
            "-0.00664062, 0.0298828, 0.103906" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0625, -0.0912109, -0.192773", \
            "-0.0896484, -0.117383, -0.2125", \
            "-0.178711, -0.199609, -0.275781" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00122383, 0.00114918, 0.0010665, 0.00102534, 0.00113801" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00516215, 0.00507559, 0.00497733, 0.00490195, 0.00488972" \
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
