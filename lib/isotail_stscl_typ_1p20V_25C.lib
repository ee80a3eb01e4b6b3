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
      capacitance : 2.53878;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.54729;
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
          values ("2874.95, 3519.04, 4692.41, 7182.73, 12451.1", \
            "2863.09, 3482.83, 4677.75, 7109.93, 12372.3", \
            "2953.78, 3538.07, 4689.91, 7086.45, 12259.1", \
            "3181.66, 3750.09, 4890.59, 7175.44, 12226.9", \
            "3755.42, 4312.59, 5374.23, 7598.15, 12581.1");
        }
        rise_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("5837.91, 7093.75, 9461.36, 14419.8, 24710", \
            "5934.07, 7144.46, 9522.43, 14423.1, 24810.1", \
            "6183.14, 7405.22, 9718.11, 14505.7, 24914.6", \
            "6984.06, 8053.9, 10319.5, 14929.9, 25056.8", \
            "9259.42, 10178.7, 12024.5, 16126.1, 25967.3");
        }
        cell_fall (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("2150.4, 2684.22, 3691.7, 5668.4, 9846.35", \
            "2097.52, 2612.48, 3585.52, 5580.16, 9716.96", \
            "2307.69, 2754.92, 3618.89, 5454.28, 9577.63", \
            "2402.4, 2898.85, 3804.87, 5596.75, 9393.34", \
            "2324.01, 2865.62, 3851.36, 5723.77, 9684.8");
        }
        fall_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("3929.64, 4830.7, 6579.38, 9784.02, 16591.3", \
            "3826.38, 4714.15, 6338.96, 9770.95, 16599.7", \
            "3832.96, 4649.37, 6200.76, 9493.57, 16300.7", \
            "4701.99, 5371.22, 6593.7, 9441.5, 16136.2", \
            "6635.23, 7211.38, 8331.6, 10858.3, 16740.8");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.56278, -7.30617, -14.3546, -28.7336, -58.923", \
            "-3.58374, -7.32273, -14.3708, -28.749, -58.928", \
            "-3.65813, -7.38387, -14.417, -28.7816, -58.9477", \
            "-3.78585, -7.52708, -14.5607, -28.8916, -59.0217", \
            "-3.94382, -7.69784, -14.7765, -29.1752, -59.2792");
        }
        fall_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.60725, -7.34676, -14.394, -28.7797, -58.9661", \
            "-3.62377, -7.36363, -14.4126, -28.7925, -58.977", \
            "-3.69398, -7.42273, -14.4571, -28.8211, -58.9968", \
            "-3.82838, -7.5678, -14.601, -28.9335, -59.0703", \
            "-3.98956, -7.74161, -14.8121, -29.2175, -59.3194");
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
          values ("3042.01, 3690.74, 4899.26, 7436.88, 12708.8", \
            "3008.71, 3644.27, 4861.35, 7364.67, 12647.3", \
            "3067.17, 3667.27, 4836.12, 7272.17, 12520.1", \
            "3256.03, 3838.18, 4972.96, 7294.81, 12419.7", \
            "3828.17, 4392.32, 5465.86, 7663.1, 12638.3");
        }
        rise_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("6092.18, 7356.7, 9735.83, 14617.5, 24866", \
            "6144.9, 7399.9, 9754.54, 14615, 24919.3", \
            "6407.12, 7635.09, 9931.89, 14768.5, 25050.9", \
            "7154.7, 8243.44, 10488.9, 15112.8, 25252.1", \
            "9376.88, 10312.5, 12156.5, 16288.8, 26087.5");
        }
        cell_fall (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("2115.66, 2623.32, 3578.93, 5528.14, 9632.83", \
            "2081.34, 2571.03, 3516.62, 5454.75, 9537.99", \
            "2283.81, 2740.99, 3581.87, 5364.16, 9368.5", \
            "2396.86, 2875.73, 3788.68, 5549.7, 9273.77", \
            "2336.94, 2872.13, 3843, 5738.48, 9735.64");
        }
        fall_transition (delay_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("3836.91, 4686.56, 6414.12, 9569.18, 16576.3", \
            "3757.38, 4605.02, 6201, 9598.38, 16528.5", \
            "3819.21, 4601.47, 6123.4, 9332.5, 16389.8", \
            "4750.72, 5376.91, 6629.56, 9412.03, 16142.9", \
            "6710.19, 7264.23, 8360.58, 10889.6, 16746.8");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.60725, -7.34676, -14.394, -28.7797, -58.9661", \
            "-3.62377, -7.36363, -14.4126, -28.7925, -58.977", \
            "-3.69398, -7.42273, -14.4571, -28.8211, -58.9968", \
            "-3.82838, -7.5678, -14.601, -28.9335, -59.0703", \
            "-3.98956, -7.74161, -14.8121, -29.2175, -59.3194");
        }
        fall_power (energy_template) {
          index_1 ("1200, 2400, 4800, 9600, 19000");
          index_2 ("2.5, 5.1, 10, 20, 41");
          values ("-3.56278, -7.30617, -14.3546, -28.7336, -58.923", \
            "-3.58374, -7.32273, -14.3708, -28.749, -58.928", \
            "-3.65813, -7.38387, -14.417, -28.7816, -58.9477", \
            "-3.78585, -7.52708, -14.5607, -28.8916, -59.0217", \
            "-3.94382, -7.69784, -14.7765, -29.1752, -59.2792");
        }
      }
    }
  }
  cell (stscl_rbias) {
    area : 224.9856;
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
