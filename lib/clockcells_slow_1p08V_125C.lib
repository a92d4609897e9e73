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
      value : 8445.2;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 8651.03;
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
      value : 8445.18;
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
            "0.159787, 0.170977, 0.204147, 0.291617, 0.592497", \
            "0.168943, 0.180143, 0.213333, 0.300823, 0.601853", \
            "0.19135, 0.203, 0.23731, 0.32489, 0.62599", \
            "0.23552, 0.24667, 0.2797, 0.36636, 0.66784", \
            "0.30154, 0.31501, 0.34515, 0.43292, 0.73331" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02627, 0.03769, 0.07856, 0.19947, 0.62658", \
            "0.02628, 0.0377, 0.07857, 0.19947, 0.62658", \
            "0.02632, 0.03768, 0.07858, 0.19948, 0.62659", \
            "0.02634, 0.03772, 0.07861, 0.19949, 0.6266", \
            "0.02645, 0.0378, 0.07865, 0.19951, 0.6266" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.220327, 0.231027, 0.261017, 0.336917, 0.595867", \
            "0.229067, 0.239767, 0.269797, 0.345847, 0.603867", \
            "0.251727, 0.262457, 0.292637, 0.368847, 0.626267", \
            "0.296557, 0.307237, 0.337237, 0.412937, 0.670967", \
            "0.367577, 0.378237, 0.408157, 0.483867, 0.741967" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02605, 0.03524, 0.06765, 0.16414, 0.5082", \
            "0.02607, 0.03524, 0.06766, 0.16415, 0.5082", \
            "0.02608, 0.03526, 0.06768, 0.16415, 0.5082", \
            "0.02609, 0.0353, 0.06768, 0.16416, 0.5082", \
            "0.02619, 0.03537, 0.06771, 0.1641, 0.5082" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01475, 0.0148507, 0.0150332, 0.0151581, 0.0152518", \
            "0.0146323, 0.01473, 0.0149082, 0.015035, 0.0151027", \
            "0.0143955, 0.01452, 0.014762, 0.0149031, 0.0149804", \
            "0.0143113, 0.0143927, 0.014544, 0.014637, 0.0147738", \
            "0.0142932, 0.0144838, 0.0145276, 0.0146795, 0.014732" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0175268, 0.0176269, 0.017806, 0.0179847, 0.018196", \
            "0.0174087, 0.0175071, 0.017683, 0.0178525, 0.0179633", \
            "0.0172302, 0.0173308, 0.0175072, 0.0176661, 0.0177471", \
            "0.0170444, 0.0171471, 0.0173326, 0.01749, 0.0175901", \
            "0.0170757, 0.0171677, 0.0173349, 0.0175033, 0.0176522" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00330601;
      rise_capacitance : 0.00330318;
      fall_capacitance : 0.00330601;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0695313, 0.10993, 0.27837" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.160937, 0.154297, 0.338316" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0146037, 0.0144797, 0.0141331, 0.0142459, 0.0145072" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0152665, 0.0150964, 0.0149143, 0.0148135, 0.0149286" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00220794;
      rise_capacitance : 0.00219709;
      fall_capacitance : 0.00220794;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0203125, -0.0591797, -0.210742", \
            "0.00957031, -0.0355469, -0.175195", \
            "0.0693359, 0.0355469, -0.0912109" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.04375, 0.0103516, -0.0865234", \
            "0.0712891, 0.0369141, -0.0597656", \
            "0.187695, 0.150195, 0.0433594" \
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
            "0.113281, 0.142969, 0.254687", \
            "0.090625, 0.120703, 0.231641", \
            "0.0683594, 0.0951172, 0.199805" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.00859375, 0.0203125, 0.116406", \
            "-0.0355469, -0.00566406, 0.0894531", \
            "-0.127539, -0.0970703, 0.003125" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00143002, 0.00136639, 0.00130446, 0.0012784, 0.0013958" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00514619, 0.00511078, 0.00506143, 0.00502536, 0.00503033" \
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
