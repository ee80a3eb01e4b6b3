/* hand-written: a buffer and a 2:1 mux in the form of isotail char, with flat tables that differ by arc */
library (blocksim_mux_nokit) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200");
    index_2 ("1, 2");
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
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("40, 40", "40, 40"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("20, 20", "20, 20"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("40, 40", "40, 40"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("20, 20", "20, 20"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
    }
  }
  cell (stscl_mux2) {
    pin (A0) {
      direction : input;
      capacitance : 3;
    }
    pin (A0_N) {
      direction : input;
      capacitance : 3;
    }
    pin (A1) {
      direction : input;
      capacitance : 3.5;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 3.5;
    }
    pin (S) {
      direction : input;
      capacitance : 4;
    }
    pin (S_N) {
      direction : input;
      capacitance : 4;
    }
    pin (Y) {
      direction : output;
      function : "(!S & A0) | (S & A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("60, 60", "60, 60"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("30, 30", "30, 30"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("600, 600", "600, 600"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("300, 300", "300, 300"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0 & A1";
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("700, 700", "700, 700"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("350, 350", "350, 350"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0 & !A1";
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("800, 800", "800, 800"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("400, 400", "400, 400"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("800, 800", "800, 800"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("400, 400", "400, 400"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!((!S & A0) | (S & A1))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("60, 60", "60, 60"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("30, 30", "30, 30"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("600, 600", "600, 600"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("300, 300", "300, 300"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0 & A1";
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("700, 700", "700, 700"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("350, 350", "350, 350"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0 & !A1";
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("800, 800", "800, 800"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("400, 400", "400, 400"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("800, 800", "800, 800"); }
        rise_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("200, 200", "200, 200"); }
        cell_fall (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("400, 400", "400, 400"); }
        fall_transition (delay_template) { index_1 ("100, 200"); index_2 ("1, 2"); values ("100, 100", "100, 100"); }
      }
    }
  }
}
