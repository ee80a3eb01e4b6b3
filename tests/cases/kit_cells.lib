/* hand-written case: two cells in the form of a kit Liberty, so that a figure is taken from the named cell */
library (nokit_cells) {
  leakage_power_unit : "1pW";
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
