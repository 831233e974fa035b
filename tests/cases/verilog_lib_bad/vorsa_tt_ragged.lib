/* ==============================================================================
   vorsa_tt_ragged.lib  A delay table with a short first row
   ============================================================================== */
library (vorsa_tt_case) {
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
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ( "1.0, 2.0", "1.000, 1.010, 1.020", "1.100, 1.110, 1.120", "1.200, 1.210, 1.220");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ("2.000, 2.010, 2.020", "2.100, 2.110, 2.120", "2.200, 2.210, 2.220");
        }
      }
    }
  }
  cell (c2_x1) {
    area : 61.69;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B & RN";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ("3.000, 3.010, 3.020", "3.100, 3.110, 3.120", "3.200, 3.210, 3.220");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B & RN";
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ("4.000, 4.010, 4.020", "4.100, 4.110, 4.120", "4.200, 4.210, 4.220");
        }
      }
    }
  }
}
