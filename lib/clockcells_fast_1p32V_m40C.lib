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
      value : 1.95379e+07;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 575.458;
      when : "CLK&!D&IQ";
    }
    leakage_power () {
      value : 1.15286e+07;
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
            "0.0329867, 0.0376867, 0.0513567, 0.0866467, 0.207487", \
            "0.0409133, 0.0455733, 0.0591933, 0.0945833, 0.215543", \
            "0.05601, 0.0607, 0.07435, 0.11043, 0.23081", \
            "0.07161, 0.07544, 0.09039, 0.1286, 0.24682", \
            "0.07105, 0.07516, 0.08859, 0.13402, 0.25443" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01116, 0.01589, 0.03264, 0.08222, 0.25749", \
            "0.01125, 0.01597, 0.03276, 0.08226, 0.2575", \
            "0.01314, 0.01753, 0.03356, 0.08237, 0.25752", \
            "0.0186, 0.02264, 0.03642, 0.08379, 0.25799", \
            "0.02996, 0.03496, 0.04776, 0.08671, 0.25919" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0594067, 0.0638167, 0.0760467, 0.106497, 0.209467", \
            "0.0667067, 0.0711167, 0.0833267, 0.113777, 0.216767", \
            "0.0757967, 0.0802567, 0.0925267, 0.122937, 0.225867", \
            "0.0832267, 0.0876167, 0.0998367, 0.130177, 0.233167", \
            "0.0902567, 0.0947367, 0.107057, 0.137467, 0.240367" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01125, 0.01502, 0.0284, 0.0681, 0.2101", \
            "0.01125, 0.01507, 0.02843, 0.06811, 0.2102", \
            "0.01146, 0.0152, 0.02853, 0.06817, 0.2101", \
            "0.01131, 0.01512, 0.0284, 0.06805, 0.2102", \
            "0.01202, 0.01576, 0.02879, 0.0682, 0.21" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00444413, 0.00465013, 0.00501453, 0.00524146, 0.00541914", \
            "0.0041376, 0.00429002, 0.00460316, 0.00489438, 0.00504919", \
            "0.00389718, 0.00397588, 0.00419262, 0.00456652, 0.00471208", \
            "0.00397486, 0.00389748, 0.0040119, 0.00440162, 0.0044837", \
            "0.00465062, 0.00439374, 0.00415689, 0.00446246, 0.004735" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00929917, 0.0094771, 0.0097956, 0.0101211, 0.0103347", \
            "0.00868706, 0.0088371, 0.00912525, 0.00941292, 0.0096934", \
            "0.0083044, 0.00845216, 0.00874463, 0.00900185, 0.00923706", \
            "0.00918835, 0.0093412, 0.0096463, 0.00989783, 0.0100205", \
            "0.0131708, 0.013293, 0.0135622, 0.0138598, 0.0140731" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00820341;
      rise_capacitance : 0.00820341;
      fall_capacitance : 0.00816371;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.03125, 0.0658813, 0.0709532" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.040625, 0.0749817, 0.193425" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00549086, 0.00438985, 0.0037621, 0.00535348, 0.0128688" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0145413, 0.0141589, 0.0142324, 0.0154562, 0.0191984" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00250995;
      rise_capacitance : 0.00241303;
      fall_capacitance : 0.00250995;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.00234375, -0.00703125, 0.00820313", \
            "0.0205078, 0.00800781, 0.0169922", \
            "0.0533203, 0.0310547, 0.0173828" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0414063, 0.0634766, 0.122656", \
            "0.0605469, 0.0792969, 0.134961", \
            "0.10957, 0.117969, 0.171094" \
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
            "0.0148438, 0.0314453, 0.0371094", \
            "0.00878906, 0.0261719, 0.0248047", \
            "0.0347656, 0.0730469, 0.0361328" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0257812, -0.0466797, -0.0298828", \
            "-0.0421875, -0.0580078, -0.0417969", \
            "-0.0728516, -0.0832031, -0.0822266" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00147942, 0.00133471, 0.00135029, 0.00183655, 0.00360807" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00780738, 0.00765263, 0.00756733, 0.0079453, 0.00949661" \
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
