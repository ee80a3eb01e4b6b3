/* written by isotail char from the cells' characterisation at typ; edits are overwritten */
library (isotail_stscl_typ_1p20V_25C) {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1200, 2400, 4800, 9600, 19000");
    index_2 ("2.5, 5.1, 10, 20, 41");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1200, 2400, 4800, 9600, 19000");
    index_2 ("2.5, 5.1, 10, 20, 41");
  }
  cell (stscl_buf) {
    area : 54.432;
    cell_leakage_power : 1142.46;
    leakage_power () {
      when : "!A";
      value : 1142.46;
    }
    leakage_power () {
      when : "A";
      value : 1142.46;
    }
    pin (A) {
      direction : input;
      capacitance : 2.53885;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.54732;
    }
    pin (VBN) {
      direction : input;
      capacitance : 4.53283;
    }
    pin (VBP) {
      direction : input;
      capacitance : 6.05297;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("2875.8, 3519.25, 4691.6, 7179.82, 12457.3", \
            "2862.85, 3482.15, 4676.08, 7126.27, 12397.7", \
            "2952.06, 3535.89, 4687.53, 7084.26, 12285.7", \
            "3180.82, 3748.96, 4888.39, 7174.65, 12230.1", \
            "3755.76, 4312.93, 5374.87, 7600.85, 12585.1");
        }
        rise_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("5832.04, 7085.49, 9450.91, 14436.3, 24699.7", \
            "5927.46, 7136.34, 9512.75, 14359.7, 24864.6", \
            "6176.64, 7398.36, 9710.73, 14555.2, 24978", \
            "6978.69, 8050.42, 10314.6, 14930.6, 25047.2", \
            "9254.54, 10174, 12021.6, 16128.6, 25969.6");
        }
        cell_fall (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("2151.01, 2684.09, 3691.16, 5667.12, 9839.03", \
            "2097.89, 2611.95, 3584.03, 5577.04, 9705.08", \
            "2306.99, 2753.31, 3616.52, 5450.05, 9566.66", \
            "2400.16, 2895.94, 3801.72, 5593.08, 9393.5", \
            "2321.85, 2863.17, 3848.72, 5724.4, 9687.38");
        }
        fall_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("3927.49, 4827.99, 6578.6, 9797.66, 16631.6", \
            "3824.15, 4708.67, 6338.68, 9777.85, 16673.1", \
            "3828.4, 4640.05, 6196.4, 9474.12, 16424.9", \
            "4698.19, 5365.63, 6594.54, 9449.14, 16108.6", \
            "6633.41, 7210.84, 8334.9, 10862.3, 16754.9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.5628, -7.30622, -14.3546, -28.7296, -58.9208", \
            "-3.58346, -7.32234, -14.3702, -28.7456, -58.9082", \
            "-3.65722, -7.38354, -14.4166, -28.7801, -58.934", \
            "-3.7841, -7.52662, -14.5596, -28.8915, -59.0203", \
            "-3.94081, -7.6959, -14.7736, -29.1737, -59.2784");
        }
        fall_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.60766, -7.34676, -14.3943, -28.7786, -58.9629", \
            "-3.62493, -7.36388, -14.4127, -28.7916, -58.9709", \
            "-3.69328, -7.42257, -14.4562, -28.8242, -58.9907", \
            "-3.82673, -7.56764, -14.6009, -28.9324, -59.0672", \
            "-3.98663, -7.74017, -14.8087, -29.2165, -59.3174");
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
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("3041.44, 3690.51, 4900.64, 7441.05, 12724.5", \
            "3007.87, 3644.13, 4862.86, 7364.96, 12634", \
            "3066.37, 3666.75, 4836.98, 7275.07, 12521.6", \
            "3256.83, 3839.36, 4974.76, 7297.56, 12424.7", \
            "3829.75, 4393.92, 5466.09, 7667.64, 12644.1");
        }
        rise_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("6095.49, 7361.38, 9741.97, 14621.2, 24870.8", \
            "6154.43, 7406.85, 9762.53, 14612.8, 24893.1", \
            "6410.11, 7639.12, 9939.82, 14789.1, 25021.8", \
            "7154.66, 8246.91, 10495.8, 15118, 25242.1", \
            "9374.73, 10311.6, 12142.7, 16289.6, 26093.7");
        }
        cell_fall (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("2115.57, 2622.6, 3577.18, 5525.44, 9620.51", \
            "2081.09, 2569.63, 3513.8, 5455.49, 9533.01", \
            "2282.53, 2738.27, 3578.17, 5357.03, 9362.94", \
            "2393.92, 2871.7, 3783.32, 5543.27, 9270.27", \
            "2333.79, 2869.13, 3840.2, 5737.62, 9736.49");
        }
        fall_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("3834.94, 4680.14, 6409.78, 9567.5, 16623.5", \
            "3753.86, 4597.86, 6192.91, 9619.21, 16423.2", \
            "3813.13, 4589.29, 6113.22, 9351.63, 16303.2", \
            "4744.45, 5368.81, 6622.33, 9411.68, 16186.3", \
            "6706.62, 7260.27, 8358.16, 10892.8, 16758");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.60766, -7.34676, -14.3943, -28.7786, -58.9629", \
            "-3.62493, -7.36388, -14.4127, -28.7916, -58.9709", \
            "-3.69328, -7.42257, -14.4562, -28.8242, -58.9907", \
            "-3.82673, -7.56764, -14.6009, -28.9324, -59.0672", \
            "-3.98663, -7.74017, -14.8087, -29.2165, -59.3174");
        }
        fall_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.5628, -7.30622, -14.3546, -28.7296, -58.9208", \
            "-3.58346, -7.32234, -14.3702, -28.7456, -58.9082", \
            "-3.65722, -7.38354, -14.4166, -28.7801, -58.934", \
            "-3.7841, -7.52662, -14.5596, -28.8915, -59.0203", \
            "-3.94081, -7.6959, -14.7736, -29.1737, -59.2784");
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
