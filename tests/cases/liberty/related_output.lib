/* Test case for tests/python/test_opensta_related_output.py: one cell whose output Y2 has an
   arc from A with a table over the load of its other output Y1 (related_output_pin), and one
   whose Y2 has an arc from its output Y1. Made-up figures. */
library (related_output) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (related_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.3");
    index_3 ("0.001, 0.3");
  }
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.3");
  }
  cell (RELATED) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y1) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2) { values ("0.1, 0.5", "0.2, 0.6"); }
        rise_transition (delay_2) { values ("0.05, 0.5", "0.1, 0.6"); }
        cell_fall (delay_2) { values ("0.1, 0.5", "0.2, 0.6"); }
        fall_transition (delay_2) { values ("0.05, 0.5", "0.1, 0.6"); }
      }
    }
    pin (Y2) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        related_output_pin : "Y1";
        timing_sense : positive_unate;
        cell_rise (related_3) { values ("0.3, 1.3", "0.4, 1.4", "0.35, 1.35", "0.45, 1.45"); }
        rise_transition (related_3) { values ("0.05, 0.5", "0.1, 0.6", "0.05, 0.5", "0.1, 0.6"); }
        cell_fall (delay_2) { values ("0.1, 0.5", "0.2, 0.6"); }
        fall_transition (delay_2) { values ("0.05, 0.5", "0.1, 0.6"); }
      }
    }
  }
  cell (FROM_OUTPUT) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y1) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2) { values ("0.1, 0.5", "0.2, 0.6"); }
        rise_transition (delay_2) { values ("0.05, 0.5", "0.1, 0.6"); }
        cell_fall (delay_2) { values ("0.1, 0.5", "0.2, 0.6"); }
        fall_transition (delay_2) { values ("0.05, 0.5", "0.1, 0.6"); }
      }
    }
    pin (Y2) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "Y1";
        timing_sense : negative_unate;
        cell_rise (delay_2) { values ("0.3, 1.3", "0.8, 1.8"); }
        rise_transition (delay_2) { values ("0.05, 0.5", "0.1, 0.6"); }
        cell_fall (delay_2) { values ("0.1, 0.5", "0.2, 0.6"); }
        fall_transition (delay_2) { values ("0.05, 0.5", "0.1, 0.6"); }
      }
    }
  }
}
