/* hand-written case: a kit Liberty without its leakage power unit */
library (nokit_cells) {

  cell ("nokit_mux2_1") {
    area : 18.144;
    cell_leakage_power : 246;
    pin (X) {
      direction : output;
    }
  }
  cell ("nokit_mux2_2") {
    area : 19.958;
    cell_leakage_power : 300;
  }
}
