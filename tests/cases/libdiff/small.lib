/* ------------------------------------------------------------------
   small.lib    one buffer and one flop for the tpad.libdiff tests
   ------------------------------------------------------------------ */
library (small_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (buf) {
    area : 5.4432;
    cell_leakage_power : 100;
    leakage_power () {
      when : "A";
      value : 120;
    }
    leakage_power () {
      when : "!A";
      value : 80;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (t2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.1");
          values ("0.05, 0.5", "0.1, 0.6");
        }
        rise_transition (t2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.1");
          values ("0.02, 0.3", "0.04, 0.32");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.002, 0.1");
          values ("0.002, 0.0021", "0.0025, 0.0026");
        }
      }
    }
  }
  cell (flop) {
    area : 43.5456;
    cell_leakage_power : 260;
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (t2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.02, 0.4");
          values ("-0.005, 0.02", "0.2, 0.3");
        }
      }
    }
  }
}
