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
    cell_leakage_power : 3.48925e+06;
    leakage_power () {
      value : 497465;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 497462;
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
      value : 497462;
      when : "!CLK&!D&IQ";
    }
    leakage_power () {
      value : 497455;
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
            "0.0474167, 0.0545567, 0.0756767, 0.131227, 0.322507", \
            "0.0559333, 0.0630533, 0.0841533, 0.139793, 0.331173", \
            "0.07579, 0.08279, 0.10365, 0.15939, 0.35096", \
            "0.10461, 0.11197, 0.13351, 0.19215, 0.38095", \
            "0.13531, 0.14359, 0.16649, 0.22705, 0.41959" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01616, 0.02349, 0.04995, 0.12787, 0.40276", \
            "0.0163, 0.02364, 0.05005, 0.12792, 0.40279", \
            "0.01695, 0.0241, 0.05021, 0.12797, 0.40283", \
            "0.02205, 0.02826, 0.05253, 0.12876, 0.40283", \
            "0.0343, 0.04033, 0.05995, 0.1309, 0.4041" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0859867, 0.0926167, 0.110937, 0.156467, 0.310767", \
            "0.0959367, 0.102577, 0.120877, 0.166357, 0.320667", \
            "0.112397, 0.119057, 0.137377, 0.182857, 0.337267", \
            "0.130497, 0.137197, 0.155587, 0.201157, 0.355067", \
            "0.148007, 0.154677, 0.172977, 0.218467, 0.372567" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01611, 0.02176, 0.04124, 0.09916, 0.3065", \
            "0.01621, 0.02183, 0.0413, 0.09918, 0.3065", \
            "0.01639, 0.02194, 0.04137, 0.09921, 0.3065", \
            "0.01645, 0.02201, 0.04141, 0.09942, 0.3065", \
            "0.01652, 0.02206, 0.0414, 0.0992, 0.3066" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00382656, 0.00397667, 0.00422891, 0.00438243, 0.00450672", \
            "0.00371576, 0.00384237, 0.00406578, 0.00424976, 0.00433977", \
            "0.0035616, 0.00365034, 0.00383676, 0.00405107, 0.00418838", \
            "0.003469, 0.00350447, 0.00363872, 0.00395344, 0.00401195", \
            "0.00367777, 0.00360737, 0.00362866, 0.00389422, 0.00413686" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00796223, 0.00809995, 0.00833945, 0.00857158, 0.00873806", \
            "0.00762548, 0.00774752, 0.00796966, 0.00817254, 0.00836127", \
            "0.00718445, 0.00730097, 0.00751726, 0.00770813, 0.00789913", \
            "0.00717018, 0.00728806, 0.00751018, 0.00769043, 0.00780669", \
            "0.0080217, 0.00813356, 0.00834337, 0.00854122, 0.00868403" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00639957;
      rise_capacitance : 0.00637655;
      fall_capacitance : 0.00639957;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0492187, 0.0907845, 0.154081" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0632812, 0.10524, 0.222523" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00379818, 0.00343286, 0.0030339, 0.00330521, 0.00464116" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0100881, 0.00982174, 0.00967321, 0.00988195, 0.0110118" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00229387;
      rise_capacitance : 0.00224004;
      fall_capacitance : 0.00229387;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0289063, 0.0267578, 0.000195313", \
            "0.0417969, 0.0488281, 0.0154297", \
            "0.105078, 0.0810547, 0.0398438" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0648438, 0.0876953, 0.183789", \
            "0.0888672, 0.111523, 0.203125", \
            "0.170508, 0.179688, 0.25957" \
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
            "0.0179687, 0.0433594, 0.0714844", \
            "0.00605469, 0.0310547, 0.0542969", \
            "0.0144531, 0.0486328, 0.0699219" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0429688, -0.0693359, -0.125586", \
            "-0.0660156, -0.0900391, -0.142969", \
            "-0.123047, -0.140039, -0.187695" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00164917, 0.00153712, 0.00145181, 0.00150395, 0.00194415" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00629589, 0.00616321, 0.00604356, 0.00601301, 0.00629878" \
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
