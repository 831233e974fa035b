/* ==============================================================================
   vorsa_ss_case.lib  Two small cells for the Verilog writer
   ============================================================================== */
library (vorsa_ss_case) {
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
          values ("2.000, 2.010, 2.020", "2.100, 2.110, 2.120", "2.200, 2.210, 2.220");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ("4.000, 4.010, 4.020", "4.100, 4.110, 4.120", "4.200, 4.210, 4.220");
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
          values ("6.000, 6.010, 6.020", "6.100, 6.110, 6.120", "6.200, 6.210, 6.220");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B & RN";
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01, 0.05");
          values ("8.000, 8.010, 8.020", "8.100, 8.110, 8.120", "8.200, 8.210, 8.220");
        }
      }
    }
  }
}
