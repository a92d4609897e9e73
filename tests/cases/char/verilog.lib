/* verilog.lib    a flip-flop and an inverter for the Verilog writer's test */
library (cases_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.1");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
  }
  cell (caseff) {
    area : 1;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.051, 0.052", "0.053, 0.054"); }
        cell_fall (delay_2x2) { values ("0.061, 0.062", "0.063, 0.064"); }
        rise_transition (delay_2x2) { values ("0.011, 0.012", "0.013, 0.014"); }
        fall_transition (delay_2x2) { values ("0.021, 0.022", "0.023, 0.024"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_2) { values ("0.041, 0.042"); }
        fall_constraint (width_2) { values ("0.043, 0.044"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.031, 0.032", "0.033, 0.034"); }
        fall_constraint (constraint_2x2) { values ("0.035, 0.036", "0.037, 0.038"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.021, -0.022", "-0.023, -0.024"); }
        fall_constraint (constraint_2x2) { values ("0.025, 0.026", "0.027, 0.028"); }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (caseinv) {
    area : 1;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.015, 0.016", "0.017, 0.018"); }
        cell_fall (delay_2x2) { values ("0.012, 0.013", "0.014, 0.015"); }
        rise_transition (delay_2x2) { values ("0.011, 0.012", "0.013, 0.014"); }
        fall_transition (delay_2x2) { values ("0.021, 0.022", "0.023, 0.024"); }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (nosetup) {
    area : 1;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.051, 0.052", "0.053, 0.054"); }
        cell_fall (delay_2x2) { values ("0.061, 0.062", "0.063, 0.064"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
