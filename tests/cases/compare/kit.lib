/* a two-cell library for tests/test_compare.py */
library (kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 4000;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        when : "!B"; timing_sense : positive_unate;
        cell_rise (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.90, 0.90", "0.90, 0.90"); }
        cell_fall (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.90, 0.90", "0.90, 0.90"); }
        rise_transition (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.90, 0.90", "0.90, 0.90"); }
        fall_transition (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.90, 0.90", "0.90, 0.90"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.20, 0.40", "0.60, 0.80"); }
        cell_fall (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.05, 0.07", "0.09, 0.11"); }
        rise_transition (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.02, 0.04", "0.06, 0.08"); }
        fall_transition (t2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("0.01, 0.03", "0.05, 0.07"); }
      }
    }
  }
}
