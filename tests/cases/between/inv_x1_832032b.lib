/* ==============================================================================
   inv_x1_832032b.lib  inv_x1 timing of lib/vorsa_tt_3p30V_25C.lib at 832032b
   ============================================================================== */
library (vorsa_tt_3p30V_25C) {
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
        cell_rise (delay_inv_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.02263, 0.03771, 0.06286, 0.1048, 0.1746, 0.291");
          values ( \
            "0.031464, 0.120288, 0.178989, 0.275885, 0.437164, 0.70522, 1.1517", \
            "0.05155, 0.14375, 0.20261, 0.30015, 0.46205, 0.73044, 1.17642", \
            "0.06498, 0.17055, 0.22868, 0.32567, 0.48701, 0.75639, 1.20227", \
            "0.08728, 0.2214, 0.28424, 0.37992, 0.54023, 0.80833, 1.25439", \
            "0.12383, 0.29673, 0.37823, 0.4912, 0.65143, 0.91671, 1.361", \
            "0.1842, 0.41347, 0.51794, 0.66312, 0.86539, 1.1421, 1.582", \
            "0.28727, 0.5955, 0.73433, 0.92311, 1.1824, 1.543, 2.0367" \
          );
        }
        rise_transition (delay_inv_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.02263, 0.03771, 0.06286, 0.1048, 0.1746, 0.291");
          values ( \
            "0.021692, 0.139507, 0.222442, 0.359259, 0.587926, 0.96954, 1.60594", \
            "0.03617, 0.13973, 0.22235, 0.36017, 0.58928, 0.97165, 1.60584", \
            "0.04689, 0.14677, 0.22369, 0.36012, 0.58898, 0.97182, 1.60579", \
            "0.0651, 0.17699, 0.24327, 0.36659, 0.58833, 0.97135, 1.60446", \
            "0.09582, 0.23607, 0.30778, 0.41384, 0.61301, 0.97372, 1.6049", \
            "0.14611, 0.32861, 0.4149, 0.54218, 0.72449, 1.0383, 1.6171", \
            "0.22963, 0.48043, 0.59053, 0.74382, 0.9684, 1.2803, 1.7901" \
          );
        }
        cell_fall (delay_inv_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.02263, 0.03771, 0.06286, 0.1048, 0.1746, 0.291");
          values ( \
            "0.029037, 0.103591, 0.152853, 0.234748, 0.3711, 0.597688, 0.97385", \
            "0.041226, 0.12311, 0.172446, 0.25459, 0.39092, 0.6173, 0.99537", \
            "0.04543, 0.14526, 0.19393, 0.27562, 0.41194, 0.63846, 1.01537", \
            "0.04889, 0.17757, 0.23722, 0.32021, 0.45511, 0.68104, 1.05796", \
            "0.04787, 0.21622, 0.29382, 0.4007, 0.54674, 0.76951, 1.145", \
            "0.03333, 0.25717, 0.35928, 0.49857, 0.69014, 0.95131, 1.3259", \
            "-0.01254, 0.28727, 0.42348, 0.60845, 0.86023, 1.2015, 1.6715" \
          );
        }
        fall_transition (delay_inv_x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.02263, 0.03771, 0.06286, 0.1048, 0.1746, 0.291");
          values ( \
            "0.016249, 0.110576, 0.176744, 0.286917, 0.470515, 0.776393, 1.28609", \
            "0.030113, 0.111404, 0.176731, 0.28695, 0.47061, 0.77618, 1.28524", \
            "0.04169, 0.12329, 0.18102, 0.28674, 0.47032, 0.77624, 1.28574", \
            "0.06122, 0.15986, 0.21005, 0.30204, 0.47274, 0.77517, 1.28537", \
            "0.094, 0.22179, 0.28216, 0.3682, 0.51543, 0.78821, 1.2848", \
            "0.14757, 0.32282, 0.39875, 0.50593, 0.65917, 0.89207, 1.3304", \
            "0.23792, 0.48628, 0.58905, 0.72695, 0.91612, 1.1859, 1.5738" \
          );
        }
      }
    }
  }
}
