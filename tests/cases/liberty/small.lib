/* A small Liberty for the reader's tests: comments, quoted and bare values, continued lines,
   tables indexed by their template or by themselves. */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1, 1.0");
  }
  cell (INV) {
    area : 3.6288; /* after a value */
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      internal_power () {
        rise_power (passive_3) {
          values ("0.001, 0.002, 0.003");
        }
      }
    }
    statetable ("A", "IQ") {
      table : "H : - : L, \
               L : - : H";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ( \
            "0.011, 0.012", \
            "0.021, 0.022", \
            "0.031, 0.032");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.02, 0.2");
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
}
