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
  cell (stscl_mux2) {
    area : 58.0608;
    cell_leakage_power : 1139.6;
    leakage_power () {
      when : "!A0 & !A1 & !S";
      value : 1139.6;
    }
    leakage_power () {
      when : "!A0 & !A1 & S";
      value : 1139.6;
    }
    leakage_power () {
      when : "!A0 & A1 & !S";
      value : 1139.61;
    }
    leakage_power () {
      when : "!A0 & A1 & S";
      value : 1139.61;
    }
    leakage_power () {
      when : "A0 & !A1 & !S";
      value : 1139.61;
    }
    leakage_power () {
      when : "A0 & !A1 & S";
      value : 1139.61;
    }
    leakage_power () {
      when : "A0 & A1 & !S";
      value : 1139.6;
    }
    leakage_power () {
      when : "A0 & A1 & S";
      value : 1139.6;
    }
    pin (A0) {
      direction : input;
      capacitance : 2.60513;
    }
    pin (A0_N) {
      direction : input;
      capacitance : 2.61984;
    }
    pin (A1) {
      direction : input;
      capacitance : 1.85819;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 1.85893;
    }
    pin (S) {
      direction : input;
      capacitance : 1.97163;
    }
    pin (S_N) {
      direction : input;
      capacitance : 1.9024;
    }
    pin (VBN) {
      direction : input;
      capacitance : 7.3194;
    }
    pin (VBP) {
      direction : input;
      capacitance : 7.6256;
    }
    pin (Y) {
      direction : output;
      function : "(!S & A0) | (S & A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3708.86, 4383.27, 5604.67, 8370.64, 13734.1", \
            "3676.9, 4326.87, 5519.85, 8303.61, 13579.7", \
            "3831.68, 4438.09, 5561.68, 8273.22, 13552.6", \
            "4253.43, 4843.37, 5898.11, 8489.18, 13562.4", \
            "5169.45, 5736.52, 6755.81, 9203.2, 14051.4");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7637.01, 8937.33, 11331, 16853.7, 27271.5", \
            "7760.59, 9037.13, 11445.9, 16896.8, 27395.1", \
            "8061.87, 9332.04, 11627.1, 17044.4, 27412.3", \
            "9089.37, 10189.9, 12393.9, 17566.6, 27744.3", \
            "11905.3, 12816.4, 14675.1, 19183.9, 28858.3");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2336.4, 2884.52, 3888.61, 6097.26, 10382.4", \
            "2316.32, 2722.46, 3681.31, 5926.79, 10124", \
            "2659.02, 3098.08, 3861.58, 5743.2, 9864.45", \
            "2877.03, 3359, 4222.5, 6114.42, 9767.08", \
            "2873.83, 3452.17, 4385.81, 6482.75, 10297.6");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4968.55, 6025.39, 7840.79, 11911.5, 19046.6", \
            "4658.52, 5643.07, 7452.02, 11571.8, 18990.1", \
            "4426.11, 5395.64, 7070.01, 11109.8, 18642.3", \
            "5883.36, 6465.47, 7665.34, 10913.6, 18251.8", \
            "8768.74, 9331.02, 10328.4, 13015.4, 18687.4");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3949.77, 4647.5, 5878.18, 8729.18, 14137.1", \
            "3905.18, 4580.14, 5810.49, 8629.03, 13994.5", \
            "3988.42, 4608.97, 5791.59, 8512.34, 13838.8", \
            "4348.26, 4961.69, 6017.16, 8668.57, 13747.1", \
            "5221.91, 5792.12, 6838.45, 9239.17, 14179.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8139.85, 9452.86, 11872.6, 17394, 27776.7", \
            "8178.07, 9449.36, 11915.9, 17424.3, 27838.4", \
            "8391.04, 9647.62, 12016.5, 17430.1, 27972.3", \
            "9286.59, 10435.9, 12648.3, 17873.7, 28110", \
            "12094.5, 13008.8, 14887, 19445.6, 29163.9");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2294.88, 2814.58, 3771.12, 5955.74, 10092.2", \
            "2320.64, 2740.38, 3670.03, 5805.24, 9889.63", \
            "2651.5, 3072.89, 3873.5, 5676.27, 9651.32", \
            "2868.15, 3336.03, 4162.68, 6072.3, 9624.41", \
            "2816.66, 3356.57, 4329.43, 6379.48, 10163.7");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4802.98, 5710.99, 7585.62, 11417.4, 18808.2", \
            "4529.86, 5388.22, 7125.14, 11187.5, 18827.9", \
            "4456.79, 5301.89, 6913.82, 10580.5, 18291.6", \
            "5842.18, 6452.34, 7608.53, 10630.3, 17856.8", \
            "8592.88, 9136.71, 10176.7, 12867.3, 18336.7");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0 & A1";
        sdf_cond : "!A0 & A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4495.3, 5151.42, 6431.18, 9250.95, 14640.6", \
            "4500.45, 5181.45, 6418.57, 9231.34, 14502.2", \
            "4582.52, 5236.94, 6457.49, 9251.17, 14559.2", \
            "4916.48, 5557.38, 6763.47, 9468.02, 14722.6", \
            "5697.69, 6374.64, 7575.01, 10255.9, 15389.4");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8211.7, 9468.87, 11844.9, 17297.1, 27627.7", \
            "8322.29, 9609.04, 11925.5, 17311.8, 27627.1", \
            "8611.79, 9877, 12166.8, 17506.1, 27920.5", \
            "9491.38, 10676.1, 12911.4, 18074.2, 28239.8", \
            "12065.1, 13087, 15068.9, 19765.7, 29524.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3834.59, 4364.32, 5319.53, 7493.14, 11673.1", \
            "3767.18, 4283.63, 5236.83, 7425.99, 11538.2", \
            "3863.32, 4346.19, 5210.05, 7336.63, 11442.4", \
            "4069.35, 4578.45, 5510.21, 7578.6, 11433.9", \
            "4177.6, 4749.33, 5789.66, 8019.69, 12011.7");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5102.55, 5923.59, 7410.28, 10955.2, 17765", \
            "4978.56, 5806.08, 7253.73, 10857.6, 17515.6", \
            "4806.66, 5660.23, 7066.97, 10649.6, 17639.5", \
            "5358.25, 6113.01, 7357.97, 10631.4, 17247.7", \
            "7400.58, 8028.47, 9174.86, 12125.8, 17965.7");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0 & !A1";
        sdf_cond : "A0 & !A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4131.23, 4772.67, 5974.75, 8784.84, 14141.5", \
            "4146.12, 4797.85, 5995.62, 8783.27, 14092", \
            "4260.2, 4877.69, 6059.95, 8840.13, 14077.7", \
            "4653.59, 5280.09, 6438.12, 9112.23, 14267.9", \
            "5548.07, 6205.33, 7365.97, 10006.8, 15040.8");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7723.87, 9002.8, 11351.3, 16811.3, 27226.6", \
            "7834.78, 9100.56, 11403.3, 16847.7, 27242.1", \
            "8111.44, 9354.95, 11654.9, 17037.3, 27445.8", \
            "9022.62, 10171.5, 12383.6, 17540.4, 27744", \
            "11555.7, 12593.6, 14541.2, 19245.2, 28930");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3762.68, 4350.31, 5367.92, 7692.12, 11922.6", \
            "3697.68, 4269.62, 5321.88, 7637.74, 11900.7", \
            "3813.49, 4333, 5267, 7516.23, 11692.1", \
            "4040.26, 4587.15, 5560.77, 7712.93, 11707.7", \
            "4083.17, 4695.32, 5762.22, 8030.19, 12168.9");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5602.29, 6583.11, 8027.75, 11526.8, 18283.3", \
            "5504.24, 6384.29, 8006.92, 11567.7, 18264.5", \
            "5305.37, 6194.72, 7743.19, 11326.9, 18166", \
            "5844.66, 6547.42, 7799.81, 11183.6, 17812.8", \
            "7730, 8356.4, 9468.7, 12390.6, 18329.9");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4495.3, 5151.42, 6431.18, 9250.95, 14640.6", \
            "4500.45, 5181.45, 6418.57, 9231.34, 14502.2", \
            "4582.52, 5236.94, 6457.49, 9251.17, 14559.2", \
            "4916.48, 5557.38, 6763.47, 9468.02, 14722.6", \
            "5697.69, 6374.64, 7575.01, 10255.9, 15389.4");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8211.7, 9468.87, 11844.9, 17297.1, 27627.7", \
            "8322.29, 9609.04, 11925.5, 17311.8, 27627.1", \
            "8611.79, 9877, 12166.8, 17506.1, 27920.5", \
            "9491.38, 10676.1, 12911.4, 18074.2, 28239.8", \
            "12065.1, 13087, 15068.9, 19765.7, 29524.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3834.59, 4364.32, 5367.92, 7692.12, 11922.6", \
            "3767.18, 4283.63, 5321.88, 7637.74, 11900.7", \
            "3863.32, 4346.19, 5267, 7516.23, 11692.1", \
            "4069.35, 4587.15, 5560.77, 7712.93, 11707.7", \
            "4177.6, 4749.33, 5789.66, 8030.19, 12168.9");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5102.55, 5923.59, 8027.75, 11526.8, 18283.3", \
            "4978.56, 5806.08, 8006.92, 11567.7, 18264.5", \
            "4806.66, 5660.23, 7743.19, 11326.9, 18166", \
            "5358.25, 6547.42, 7799.81, 11183.6, 17812.8", \
            "7400.58, 8028.47, 9174.86, 12390.6, 18329.9");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.17664, -5.89468, -12.7918, -28.6362, -58.856", \
            "-2.20204, -5.90739, -12.8025, -28.6284, -58.8427", \
            "-2.28395, -5.99042, -12.8602, -28.6701, -58.8837", \
            "-2.42072, -6.14586, -13.0317, -28.8298, -58.9969", \
            "-2.57704, -6.31853, -13.2469, -29.1224, -59.328");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-5.57986, -9.34122, -16.2793, -32.1736, -62.4549", \
            "-5.61379, -9.36691, -16.3, -32.1827, -62.4594", \
            "-5.69634, -9.44815, -16.372, -32.226, -62.4881", \
            "-5.80517, -9.57018, -16.5133, -32.3806, -62.5912", \
            "-6.02999, -9.80344, -16.7434, -32.6282, -62.8888");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.7122, -6.43643, -13.3333, -29.1559, -59.3679", \
            "-2.73657, -6.44154, -13.3379, -29.1676, -59.366", \
            "-2.81231, -6.5233, -13.3934, -29.2041, -59.407", \
            "-2.9455, -6.67087, -13.5589, -29.3593, -59.5197", \
            "-3.10836, -6.84522, -13.7672, -29.653, -59.856");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-5.09586, -8.84824, -15.7914, -31.6828, -61.9675", \
            "-5.11404, -8.86859, -15.7982, -31.687, -61.9553", \
            "-5.19764, -8.94721, -15.866, -31.7274, -61.9843", \
            "-5.29785, -9.06929, -16.018, -31.8767, -62.0929", \
            "-5.53832, -9.3016, -16.2473, -32.1302, -62.4081");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.93601, -7.65646, -14.546, -30.3885, -60.6346", \
            "-3.9499, -7.66304, -14.5677, -30.4125, -60.6629", \
            "-4.0119, -7.71948, -14.5978, -30.4458, -60.6606", \
            "-4.15792, -7.8795, -14.7659, -30.56, -60.7803", \
            "-4.33282, -8.06495, -15.0077, -30.8763, -61.0741");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.07552, -7.78731, -14.6814, -30.5362, -60.7564", \
            "-4.09707, -7.80677, -14.6983, -30.5546, -60.7939", \
            "-4.16157, -7.86088, -14.7502, -30.586, -60.8254", \
            "-4.30273, -8.02017, -14.906, -30.7069, -60.9248", \
            "-4.49075, -8.21736, -15.1474, -31.0208, -61.2193");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.47019, -7.18122, -14.0797, -29.9244, -60.1659", \
            "-3.48384, -7.20227, -14.0967, -29.9428, -60.1875", \
            "-3.55459, -7.25181, -14.142, -29.9691, -60.213", \
            "-3.69425, -7.41389, -14.3024, -30.1038, -60.3082", \
            "-3.86912, -7.606, -14.5312, -30.4101, -60.6159");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.52531, -8.25398, -15.1473, -30.985, -61.2321", \
            "-4.54646, -8.25951, -15.1635, -30.9959, -61.2649", \
            "-4.60932, -8.31825, -15.2057, -31.0431, -61.2884", \
            "-4.75659, -8.47923, -15.3647, -31.1629, -61.3748", \
            "-4.93877, -8.66864, -15.611, -31.4785, -61.6751");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.93601, -7.65646, -14.546, -30.3885, -60.6346", \
            "-3.9499, -7.66304, -14.5677, -30.4125, -60.6629", \
            "-4.0119, -7.71948, -14.5978, -30.4458, -60.6606", \
            "-4.15792, -7.8795, -14.7659, -30.56, -60.7803", \
            "-4.33282, -8.06495, -15.0077, -30.8763, -61.0741");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.07552, -7.78731, -15.1473, -30.985, -61.2321", \
            "-4.09707, -7.80677, -15.1635, -30.9959, -61.2649", \
            "-4.16157, -7.86088, -15.2057, -31.0431, -61.2884", \
            "-4.30273, -8.47923, -15.3647, -31.1629, -61.3748", \
            "-4.49075, -8.21736, -15.1474, -31.4785, -61.6751");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!((!S & A0) | (S & A1))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3538.24, 4216.08, 5467.63, 8206.1, 13570.2", \
            "3482.41, 4126.7, 5329.42, 8114.92, 13428.4", \
            "3622, 4231.98, 5337.47, 8074.8, 13268.4", \
            "4004.97, 4567.09, 5692.36, 8212.92, 13296.5", \
            "4869.65, 5452.37, 6461.04, 8891.01, 13678.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7386.83, 8696.68, 11074.3, 16474.7, 26934", \
            "7454.83, 8762.95, 11141.9, 16572.1, 27004.6", \
            "7752.52, 9011.85, 11299.4, 16648.9, 27126.8", \
            "8766.31, 9855.37, 12019.5, 17160.1, 27401.2", \
            "11695.2, 12634.7, 14337.7, 18891.6, 28402.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("1957.31, 2481.65, 3431.35, 5611.76, 9780.03", \
            "2089.87, 2444.69, 3293.42, 5422.8, 9554.33", \
            "2438.21, 2842.88, 3571.91, 5296.62, 9367.44", \
            "2672.53, 3147.41, 3957.61, 5827.27, 9377.05", \
            "2627.92, 3209.12, 4122.7, 6209.59, 9965.84");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4165.51, 5124, 6982.63, 11105, 18385.9", \
            "3917.76, 4853.17, 6580.46, 10619, 18401.4", \
            "3972.91, 4670.21, 6337.8, 10246.4, 17671.2", \
            "5414.74, 6004.45, 7184.22, 10213.7, 17525.2", \
            "8251.79, 8860.99, 9752.19, 12471, 17950.8");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3675.94, 4359.66, 5581.62, 8379.35, 13729.7", \
            "3633.63, 4289.25, 5506.48, 8251.02, 13618.8", \
            "3738.04, 4348.6, 5504.17, 8171.68, 13500.1", \
            "4089.33, 4696.22, 5730.45, 8363.42, 13413.7", \
            "4905.55, 5477.43, 6533.88, 8981.49, 13849.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7474.69, 8779.34, 11182.7, 16728.8, 27167.8", \
            "7565.08, 8841.19, 11242.7, 16793.5, 27280.2", \
            "7861.84, 9119.18, 11467.3, 16837.6, 27365.5", \
            "8837.51, 9973.98, 12126.9, 17396.9, 27624.4", \
            "11726.3, 12617.1, 14438.6, 18996.3, 28574.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2279.39, 2792.65, 3733.29, 5894.96, 10042.3", \
            "2302.75, 2715.89, 3629.2, 5756.14, 9826.26", \
            "2601.36, 3021.21, 3826.58, 5631.05, 9594.5", \
            "2781.56, 3254.16, 4086.19, 6000.62, 9565.95", \
            "2706.81, 3238.96, 4200.56, 6239.77, 10063.2");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4233.63, 5100.51, 6654.18, 11019.3, 18165.1", \
            "3985.25, 4850.3, 6800.31, 10689.3, 18287.2", \
            "4238.34, 4995.88, 6574.15, 10180.7, 17788", \
            "5565.88, 6163.46, 7337.95, 10258.6, 17402.8", \
            "8346.43, 8820.61, 9857.47, 12544.9, 17925.3");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0 & A1";
        sdf_cond : "!A0 & A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4031.69, 4671.05, 5843.08, 8622.15, 13841.4", \
            "4040.22, 4685.47, 5872.9, 8600.76, 13920", \
            "4149.06, 4752.95, 5913.95, 8658.99, 13904.6", \
            "4495.98, 5133.07, 6289.62, 8930.91, 14048.6", \
            "5348.96, 5998.39, 7162.02, 9834.5, 14831.5");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7358.62, 8628.67, 10953.4, 16392.8, 26741.5", \
            "7471.13, 8731.07, 11056.9, 16472.3, 26886", \
            "7761.93, 8996.48, 11293.1, 16610.7, 26952.5", \
            "8666.41, 9792.55, 12015.4, 17203, 27305", \
            "11269.3, 12306.8, 14232.7, 18905.6, 28546.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3660.54, 4234.19, 5261.88, 7567.4, 11798.3", \
            "3592.59, 4160.75, 5205.49, 7517.49, 11779.6", \
            "3715.82, 4248.51, 5165.91, 7397.39, 11638.3", \
            "3938.41, 4476.58, 5459.09, 7593.85, 11573.8", \
            "3950.97, 4564.38, 5635.62, 7906.09, 12041.6");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5365.59, 6252.22, 7756.59, 11262.7, 17890.6", \
            "5217.34, 5998.57, 7711.42, 11287.9, 18002.1", \
            "5015.83, 5890.68, 7511.23, 10916.5, 17603.2", \
            "5550.72, 6298.31, 7539, 10774.1, 17512.4", \
            "7462.56, 8077.52, 9210.6, 12090.5, 18023.8");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0 & !A1";
        sdf_cond : "A0 & !A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4229.5, 4898.17, 6141.54, 8921.7, 14272.5", \
            "4230.15, 4907.27, 6112.53, 8903.25, 14172.1", \
            "4301.16, 4948.71, 6144.12, 8899.15, 14217.4", \
            "4617.59, 5263.95, 6450.79, 9146.92, 14396.9", \
            "5351.01, 6035.9, 7232.04, 9919.31, 15024.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7662.26, 8938.84, 11257.2, 16658.9, 27078.2", \
            "7756.59, 9034, 11373.9, 16786.5, 27045", \
            "8061.05, 9271.17, 11593.3, 16876, 27181.3", \
            "8987.04, 10132.8, 12346.5, 17552.8, 27647.7", \
            "11619.7, 12638, 14570.1, 19244, 28982.1");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3606.88, 4136.38, 5089.21, 7231.4, 11363.1", \
            "3554.42, 4072.07, 5018.03, 7154.03, 11289.7", \
            "3661.37, 4142.15, 5004.03, 7112.59, 11194.8", \
            "3872.52, 4383.37, 5304.86, 7362.49, 11190.4", \
            "3943.08, 4531.56, 5559.89, 7781.28, 11783.8");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4596.39, 5501.26, 7001.68, 10349.6, 17042", \
            "4495.63, 5337.7, 6924.9, 10336.3, 17114.1", \
            "4421.71, 5197.82, 6639.97, 10104.9, 17121", \
            "5064.9, 5735.48, 7053.67, 10206.3, 16968.3", \
            "7014.92, 7659.58, 8783.4, 11743.9, 17530.4");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4229.5, 4898.17, 6141.54, 8921.7, 14272.5", \
            "4230.15, 4907.27, 6112.53, 8903.25, 14172.1", \
            "4301.16, 4948.71, 6144.12, 8899.15, 14217.4", \
            "4617.59, 5263.95, 6450.79, 9146.92, 14396.9", \
            "5351.01, 6035.9, 7232.04, 9919.31, 15024.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7662.26, 8938.84, 11257.2, 16658.9, 27078.2", \
            "7756.59, 9034, 11373.9, 16786.5, 27045", \
            "8061.05, 9271.17, 11593.3, 16876, 27181.3", \
            "8987.04, 10132.8, 12346.5, 17552.8, 27647.7", \
            "11619.7, 12638, 14570.1, 19244, 28982.1");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3660.54, 4234.19, 5261.88, 7567.4, 11798.3", \
            "3592.59, 4160.75, 5205.49, 7517.49, 11779.6", \
            "3715.82, 4248.51, 5165.91, 7397.39, 11638.3", \
            "3938.41, 4476.58, 5459.09, 7593.85, 11573.8", \
            "3950.97, 4564.38, 5635.62, 7906.09, 12041.6");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5365.59, 6252.22, 7756.59, 11262.7, 17890.6", \
            "5217.34, 5998.57, 7711.42, 11287.9, 18002.1", \
            "5015.83, 5890.68, 7511.23, 10916.5, 17603.2", \
            "5550.72, 6298.31, 7539, 10774.1, 17512.4", \
            "7462.56, 8077.52, 9210.6, 12090.5, 18023.8");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.17278, -6.88327, -13.7843, -29.6166, -59.8445", \
            "-3.19941, -6.89793, -13.7957, -29.6157, -59.8542", \
            "-3.28048, -6.98137, -13.8575, -29.6606, -59.8787", \
            "-3.40554, -7.13279, -14.0215, -29.8192, -59.9956", \
            "-3.57276, -7.29488, -14.2086, -30.1063, -60.3116");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.60211, -8.36418, -15.3057, -31.1989, -61.467", \
            "-4.63521, -8.39, -15.3233, -31.2041, -61.4704", \
            "-4.71378, -8.47072, -15.3931, -31.2442, -61.4994", \
            "-4.83275, -8.59752, -15.5327, -31.398, -61.6064", \
            "-5.05504, -8.82912, -15.7622, -31.6539, -61.91");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.14142, -6.86435, -13.7642, -29.5992, -59.8045", \
            "-3.16518, -6.87515, -13.762, -29.6051, -59.8067", \
            "-3.24054, -6.94881, -13.8221, -29.6385, -59.842", \
            "-3.36612, -7.09783, -13.9846, -29.7862, -59.9501", \
            "-3.52722, -7.26254, -14.1824, -30.0785, -60.2805");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.7122, -6.43643, -13.3333, -31.2425, -61.5009", \
            "-2.73657, -6.44154, -15.3787, -31.2566, -61.4983", \
            "-4.77047, -8.52253, -15.4416, -31.2951, -61.5456", \
            "-4.87759, -8.64991, -15.5953, -31.4534, -61.6436", \
            "-5.11597, -8.87738, -15.82, -31.7057, -61.9783");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.07552, -7.78731, -14.6814, -30.5362, -60.7564", \
            "-4.09707, -7.80677, -14.6983, -30.5546, -60.7939", \
            "-4.16157, -7.86088, -14.7502, -30.586, -60.8254", \
            "-4.30273, -8.02017, -14.906, -30.7069, -60.9248", \
            "-4.49075, -8.21736, -15.1474, -31.0208, -61.2193");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.93601, -7.65646, -14.546, -30.3885, -60.6346", \
            "-3.9499, -7.66304, -14.5677, -30.4125, -60.6629", \
            "-4.0119, -7.71948, -14.5978, -30.4458, -60.6606", \
            "-4.15792, -7.8795, -14.7659, -30.56, -60.7803", \
            "-4.33282, -8.06495, -15.0077, -30.8763, -61.0741");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.52531, -8.25398, -15.1473, -30.985, -61.2321", \
            "-4.54646, -8.25951, -15.1635, -30.9959, -61.2649", \
            "-4.60932, -8.31825, -15.2057, -31.0431, -61.2884", \
            "-4.75659, -8.47923, -15.3647, -31.1629, -61.3748", \
            "-4.93877, -8.66864, -15.611, -31.4785, -61.6751");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.47019, -7.18122, -14.0797, -29.9244, -60.1659", \
            "-3.48384, -7.20227, -14.0967, -29.9428, -60.1875", \
            "-3.55459, -7.25181, -14.142, -29.9691, -60.213", \
            "-3.69425, -7.41389, -14.3024, -30.1038, -60.3082", \
            "-3.86912, -7.606, -14.5312, -30.4101, -60.6159");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.52531, -8.25398, -15.1473, -30.985, -61.2321", \
            "-4.54646, -8.25951, -15.1635, -30.9959, -61.2649", \
            "-4.60932, -8.31825, -15.2057, -31.0431, -61.2884", \
            "-4.75659, -8.47923, -15.3647, -31.1629, -61.3748", \
            "-4.93877, -8.66864, -15.611, -31.4785, -61.6751");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.93601, -7.65646, -14.546, -30.3885, -60.6346", \
            "-3.9499, -7.66304, -14.5677, -30.4125, -60.6629", \
            "-4.0119, -7.71948, -14.5978, -30.4458, -60.6606", \
            "-4.15792, -7.8795, -14.7659, -30.56, -60.7803", \
            "-4.33282, -8.06495, -15.0077, -30.8763, -61.0741");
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
