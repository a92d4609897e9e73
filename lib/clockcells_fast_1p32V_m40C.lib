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
      value : 1.15289e+07;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 1.15289e+07;
      when : "!CLK&D&!IQ";
    }
    leakage_power () {
      value : 1.95379e+07;
      when : "CLK&D&IQ";
    }
    leakage_power () {
      value : 836.459;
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
      value : 1.9538e+07;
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
            "0.0678467, 0.0730067, 0.0867667, 0.122107, 0.242937", \
            "0.0760033, 0.0807633, 0.0945133, 0.129843, 0.250743", \
            "0.09072, 0.0955, 0.10931, 0.14466, 0.26558", \
            "0.11074, 0.11562, 0.12959, 0.16425, 0.28617", \
            "0.13934, 0.14404, 0.15767, 0.19247, 0.31353" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01128, 0.01599, 0.03256, 0.08188, 0.25709", \
            "0.01131, 0.01593, 0.03254, 0.08189, 0.25709", \
            "0.01132, 0.01597, 0.03257, 0.08189, 0.25709", \
            "0.01139, 0.01603, 0.03258, 0.08191, 0.25709", \
            "0.01159, 0.0162, 0.03273, 0.08193, 0.25709" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0911767, 0.0955867, 0.107817, 0.138167, 0.241167", \
            "0.0992467, 0.103667, 0.115897, 0.146247, 0.249167", \
            "0.114557, 0.118977, 0.131187, 0.161587, 0.264567", \
            "0.135837, 0.140267, 0.152507, 0.182907, 0.286067", \
            "0.163307, 0.167837, 0.180287, 0.210667, 0.313667" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.01092, 0.01474, 0.02802, 0.06761, 0.2096", \
            "0.01097, 0.01474, 0.02798, 0.06762, 0.2096", \
            "0.01095, 0.01473, 0.02802, 0.06762, 0.2096", \
            "0.01098, 0.0147, 0.02798, 0.06761, 0.2096", \
            "0.01099, 0.01475, 0.02801, 0.0676, 0.2096" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.02266, 0.0228761, 0.0231884, 0.0234319, 0.023577", \
            "0.0223129, 0.0224542, 0.0227426, 0.0230018, 0.0231454", \
            "0.0222677, 0.0224257, 0.0227349, 0.022974, 0.023074", \
            "0.0230459, 0.0230363, 0.0233558, 0.0234617, 0.0237629", \
            "0.0267218, 0.0266303, 0.0269994, 0.0268736, 0.0270717" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0268092, 0.0269508, 0.0272252, 0.0274793, 0.0275873", \
            "0.0264432, 0.026578, 0.0268402, 0.0271013, 0.0273194", \
            "0.0262756, 0.0264159, 0.0266837, 0.0269385, 0.0271574", \
            "0.0268017, 0.0269366, 0.0272109, 0.0274934, 0.0277692", \
            "0.0302991, 0.0303361, 0.0301622, 0.0304335, 0.0306744" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0035352;
      rise_capacitance : 0.00353106;
      fall_capacitance : 0.0035352;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0296875, 0.0621841, 0.126073" \
          );
        }
        fall_constraint (width_3) {
          index_1 ("0.01, 0.08, 0.5");
          values ( \
            "0.0609375, 0.0821976, 0.176148" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0225963, 0.0222267, 0.0225126, 0.0230106, 0.0289675" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0233902, 0.0231044, 0.0231582, 0.024028, 0.0273447" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00244282;
      rise_capacitance : 0.00236833;
      fall_capacitance : 0.00244282;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.0257812, -0.0517578, -0.103516", \
            "-0.00703125, -0.0330078, -0.101562", \
            "0.0294922, 0.000585938, -0.0664062" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.0140625, -0.00898438, -0.04375", \
            "0.0328125, 0.00957031, -0.0285156", \
            "0.0808594, 0.0546875, 0.0115234" \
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
            "0.0460938, 0.0681641, 0.115234", \
            "0.0390625, 0.0609375, 0.108203", \
            "0.059375, 0.0730469, 0.119531" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0, 0.0201172, 0.0552734", \
            "-0.0166016, 0.00507812, 0.0369141", \
            "-0.0486328, -0.0269531, 0.00800781" \
          );
        }
      }
      internal_power () {
        rise_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.00180532, 0.00169351, 0.00173287, 0.00222106, 0.00397933" \
          );
        }
        fall_power (passive_5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          values ( \
            "0.0078785, 0.0077968, 0.00776746, 0.008173, 0.00968739" \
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
