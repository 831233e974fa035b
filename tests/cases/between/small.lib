/* ==============================================================================
   small.lib  One inverter with 2 by 2 tables for the between-point check
   ============================================================================== */
library (vorsa_tt_small) {
  time_unit : "1ns";
  cell (inv_x1) {
    area : 18.144;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.010, 0.020", "0.030, 0.080");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.020, 0.040", "0.060, 0.100");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.100, 0.200", "0.300, 0.400");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.040, 0.080", "0.120, 0.200");
        }
      }
    }
  }
}
