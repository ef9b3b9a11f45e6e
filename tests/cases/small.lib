library (small) {
  /* a one-cell library for the reader's tests */
  time_unit : "1ns";
  capacitive_load_unit (1.0, pf);
  cell ("demo_inv_1") {
    area : 5.0048;
    pin ("A") {
      direction : input;
      capacitance : 0.00175;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.05");
          values ("0.021, 0.310", \
                  "0.065, 0.402");
        }
      }
    }
  }
}
