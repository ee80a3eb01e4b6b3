/* a three by three buffer library whose points are easy to interpolate by hand */
library (blocksim_nokit) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200, 400");
    index_2 ("1, 2, 4");
  }
  cell (stscl_buf) {
    pin (A) {
      direction : input;
      capacitance : 2;
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("10, 20, 40", \
            "30, 40, 60", \
            "70, 80, 100");
        }
        rise_transition (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("100, 200, 400", "100, 200, 400", "100, 200, 400");
        }
        cell_fall (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("5, 10, 20", "15, 20, 30", "35, 40, 50");
        }
        fall_transition (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("50, 100, 200", "50, 100, 200", "50, 100, 200");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("10, 20, 40", "30, 40, 60", "70, 80, 100");
        }
        rise_transition (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("100, 200, 400", "100, 200, 400", "100, 200, 400");
        }
        cell_fall (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("5, 10, 20", "15, 20, 30", "35, 40, 50");
        }
        fall_transition (delay_template) {
          index_1 ("100, 200, 400");
          index_2 ("1, 2, 4");
          values ("50, 100, 200", "50, 100, 200", "50, 100, 200");
        }
      }
    }
  }
}
