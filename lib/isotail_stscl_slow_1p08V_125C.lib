/* written by isotail char from the cells' characterisation at slow; edits are overwritten */
library (isotail_stscl_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1nA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1100, 2300, 4500, 9000, 18000");
    index_2 ("2.5, 5, 10, 20, 40");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1100, 2300, 4500, 9000, 18000");
    index_2 ("2.5, 5, 10, 20, 40");
  }
  cell (stscl_buf) {
    area : 54.432;
    cell_leakage_power : 1119.2;
    leakage_power () {
      when : "!A";
      value : 1119.21;
    }
    leakage_power () {
      when : "A";
      value : 1119.18;
    }
    pin (A) {
      direction : input;
      capacitance : 2.50842;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.51409;
    }
    pin (VBN) {
      direction : input;
      capacitance : 4.51872;
    }
    pin (VBP) {
      direction : input;
      capacitance : 5.07277;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("2784.68, 3374.44, 4520.57, 6879.16, 11599.6", \
            "2793.8, 3351.01, 4517.79, 6832.41, 11499.7", \
            "2893.82, 3438.31, 4520.9, 6785.79, 11486.6", \
            "3190.26, 3704.56, 4734.25, 6915.04, 11437.9", \
            "3929.16, 4405.24, 5427.2, 7490.83, 11765.4");
        }
        rise_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("5578.35, 6719.43, 9033.9, 13674.8, 22967.4", \
            "5677.17, 6781.56, 9080.71, 13727.3, 23077.1", \
            "5949.15, 7057.71, 9246.75, 13838.5, 23146.4", \
            "6964.99, 7902.6, 9935.84, 14303.3, 23426.6", \
            "9800.22, 10543, 12177.7, 15935.4, 24363.6");
        }
        cell_fall (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("1955.74, 2409.78, 3350.93, 5171.97, 8861.79", \
            "1906.21, 2331.84, 3242.74, 5083.39, 8698.23", \
            "2076.18, 2473.99, 3277.65, 4980.52, 8601.19", \
            "2126.98, 2570.01, 3408.33, 5063.59, 8430.71", \
            "1941.72, 2424.02, 3397.82, 5148.47, 8586.23");
        }
        fall_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("3615.45, 4454.18, 5965.71, 9025.65, 15009.7", \
            "3564.31, 4268.41, 5807.51, 9002.42, 15077.4", \
            "3650.55, 4355.29, 5770.71, 8758.89, 14859.3", \
            "4668.89, 5248.98, 6364.92, 8932.04, 14846.6", \
            "7141.43, 7557.01, 8472.75, 10700.8, 15524.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.86828, -5.77722, -11.5918, -23.2252, -46.4853", \
            "-2.87933, -5.78475, -11.607, -23.2287, -46.4911", \
            "-2.92451, -5.82456, -11.6299, -23.2523, -46.4916", \
            "-2.99033, -5.90275, -11.7124, -23.311, -46.532", \
            "-3.05346, -5.96901, -11.8206, -23.482, -46.6836");
        }
        fall_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.89816, -5.8056, -11.6264, -23.2607, -46.5153", \
            "-2.90575, -5.81186, -11.6315, -23.2629, -46.5226", \
            "-2.94774, -5.84911, -11.6537, -23.277, -46.5264", \
            "-3.01664, -5.92966, -11.7377, -23.3336, -46.5547", \
            "-3.08113, -5.99863, -11.8454, -23.5076, -46.7101");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("2935.86, 3501.64, 4699.99, 7063.52, 11824.7", \
            "2896.83, 3477.9, 4667.45, 6992.3, 11704.2", \
            "2987.61, 3529.49, 4651.83, 6965.94, 11674.5", \
            "3262.46, 3789.33, 4842.42, 7023.42, 11630.1", \
            "3994.19, 4483.96, 5519.05, 7560.4, 11907.9");
        }
        rise_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("5795.36, 6966.45, 9264.75, 13923.2, 23212.3", \
            "5891.13, 7015.66, 9319.38, 13959.6, 23264.4", \
            "6176.33, 7259.35, 9522.6, 14066.7, 23333.3", \
            "7105.61, 8078.93, 10138.8, 14521.8, 23628", \
            "9809.52, 10668.9, 12307.7, 16128.6, 24645.3");
        }
        cell_fall (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("1940.96, 2398.69, 3299.32, 5080.69, 8690.29", \
            "1912.52, 2326.56, 3208.78, 5017.21, 8562.8", \
            "2072.9, 2471.75, 3248.24, 4899.53, 8479.19", \
            "2130.14, 2560.01, 3389.97, 5049.48, 8338.12", \
            "1975.47, 2434.34, 3398.57, 5163.88, 8564.67");
        }
        fall_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("3579.91, 4350.12, 5917.51, 8810.17, 14782.1", \
            "3470.95, 4229.39, 5742.93, 8795.94, 14947.1", \
            "3647.94, 4343.44, 5756.4, 8711.88, 14766.2", \
            "4732.5, 5238.69, 6401.09, 8926.99, 14776.6", \
            "7191.57, 7622.4, 8521.4, 10732.3, 15515.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.89816, -5.8056, -11.6264, -23.2607, -46.5153", \
            "-2.90575, -5.81186, -11.6315, -23.2629, -46.5226", \
            "-2.94774, -5.84911, -11.6537, -23.277, -46.5264", \
            "-3.01664, -5.92966, -11.7377, -23.3336, -46.5547", \
            "-3.08113, -5.99863, -11.8454, -23.5076, -46.7101");
        }
        fall_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.86828, -5.77722, -11.5918, -23.2252, -46.4853", \
            "-2.87933, -5.78475, -11.607, -23.2287, -46.4911", \
            "-2.92451, -5.82456, -11.6299, -23.2523, -46.4916", \
            "-2.99033, -5.90275, -11.7124, -23.311, -46.532", \
            "-3.05346, -5.96901, -11.8206, -23.482, -46.6836");
        }
      }
    }
  }
  cell (stscl_rbias) {
    area : 254.016;
    dont_use : true;
    /* its inputs carry analog references; their capacitance is not characterised and is written as 0 */
    pin (IREF) {
      direction : input;
      capacitance : 0;
    }
    pin (VREF) {
      direction : input;
      capacitance : 0;
    }
    pin (VBN) {
      direction : output;
    }
    pin (VBP) {
      direction : output;
    }
  }
}
