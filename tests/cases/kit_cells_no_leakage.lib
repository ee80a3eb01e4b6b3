/* hand-written case: a kit Liberty whose first cell has no cell_leakage_power */
library (nokit_cells) {
  leakage_power_unit : "1pW";
  cell ("nokit_mux2_1") {
    area : 18.144;
    pin (X) {
      direction : output;
    }
  }
  cell ("nokit_mux2_2") {
    area : 19.958;
    cell_leakage_power : 300;
  }
}
