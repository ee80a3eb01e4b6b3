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
  cell (stscl_mux2) {
    area : 58.0608;
    cell_leakage_power : 1120.67;
    leakage_power () {
      when : "!A0 & !A1 & !S";
      value : 1120.52;
    }
    leakage_power () {
      when : "!A0 & !A1 & S";
      value : 1120.52;
    }
    leakage_power () {
      when : "!A0 & A1 & !S";
      value : 1120.81;
    }
    leakage_power () {
      when : "!A0 & A1 & S";
      value : 1120.83;
    }
    leakage_power () {
      when : "A0 & !A1 & !S";
      value : 1120.81;
    }
    leakage_power () {
      when : "A0 & !A1 & S";
      value : 1120.83;
    }
    leakage_power () {
      when : "A0 & A1 & !S";
      value : 1120.52;
    }
    leakage_power () {
      when : "A0 & A1 & S";
      value : 1120.52;
    }
    pin (A0) {
      direction : input;
      capacitance : 2.56785;
    }
    pin (A0_N) {
      direction : input;
      capacitance : 2.58268;
    }
    pin (A1) {
      direction : input;
      capacitance : 1.78609;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 1.79571;
    }
    pin (S) {
      direction : input;
      capacitance : 2.04665;
    }
    pin (S_N) {
      direction : input;
      capacitance : 2.02892;
    }
    pin (VBN) {
      direction : input;
      capacitance : 6.72907;
    }
    pin (VBP) {
      direction : input;
      capacitance : 7.08603;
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
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3943.57, 4590.21, 5733.02, 8377.21, 13148.7", \
            "3913.44, 4533.28, 5682.6, 8268.29, 13090", \
            "4101.38, 4673.3, 5725.89, 8218.8, 12990.8", \
            "4625.16, 5163.46, 6202.43, 8590.56, 13011.4", \
            "5818.95, 6339.22, 7295.68, 9511.93, 13769.4");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7836.08, 9087.38, 11445.6, 16662, 26152.8", \
            "7926.99, 9190.36, 11497, 16710.2, 26222.7", \
            "8266.39, 9488.52, 11714, 16792.4, 26297.5", \
            "9621.33, 10617.9, 12668.9, 17523.8, 26548.4", \
            "13322.2, 14162.3, 15858.8, 19882.5, 28249");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("2059.14, 2553.58, 3460.61, 5542.15, 9195.31", \
            "2153.61, 2497.54, 3310.56, 5324.77, 9011.25", \
            "2454.4, 2839.07, 3563.89, 5206.5, 8799.38", \
            "2602.98, 3044.47, 3843.04, 5632.58, 8829.77", \
            "2368.38, 2890.83, 3825.28, 5753.6, 9210.05");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("5377.81, 6248.77, 7845.04, 11444.1, 17568.2", \
            "5167.25, 5996.45, 7521.85, 11056.1, 17452.5", \
            "5185.69, 5994.95, 7432.4, 10757.5, 16981.5", \
            "6665.21, 7207.54, 8191.84, 11019.3, 16880.7", \
            "10299.2, 10597.4, 11505.4, 13549.5, 18078.3");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4116.89, 4757.01, 5948.64, 8603.97, 13402.3", \
            "4058.02, 4684.78, 5854.17, 8494.97, 13301.3", \
            "4218.01, 4793.02, 5873.62, 8488.26, 13195.6", \
            "4711.39, 5272.8, 6277.09, 8706.58, 13209.3", \
            "5900.37, 6434.03, 7386.27, 9692.93, 13865.1");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8244.16, 9525.69, 11852.2, 17119.6, 26515.3", \
            "8246.31, 9536.05, 11842.3, 17127.5, 26562.3", \
            "8569.78, 9785.94, 12021.7, 17226.3, 26598.4", \
            "9778.3, 10832.1, 12879.2, 17818.3, 27049.6", \
            "13452.8, 14309, 15995.2, 20094.3, 28521.5");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("1968.57, 2448.53, 3332.92, 5340.81, 9043.83", \
            "2092.8, 2435.66, 3219.45, 5224.89, 8840.55", \
            "2399.02, 2791.5, 3509.78, 5106.82, 8644.99", \
            "2533.76, 2983.83, 3769.29, 5572.52, 8708.64", \
            "2340.68, 2880.93, 3766.62, 5738.03, 9074.03");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4024.68, 6282.7, 7868.55, 11454.7, 17542.5", \
            "5249.1, 6068.74, 7559.85, 11063.2, 17433.4", \
            "5271.87, 6112.86, 7527.09, 10799.7, 16986.1", \
            "6803.14, 7282.19, 8302.97, 11125.1, 16877.9", \
            "10550.5, 10893.3, 11513.9, 13726.6, 18034");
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
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4528.75, 5143.41, 6311.73, 8959.5, 13750.3", \
            "4548.24, 5168.47, 6339.62, 8958.99, 13760.2", \
            "4676.28, 5273.11, 6393.87, 9016.65, 13722.5", \
            "5153.85, 5758.7, 6861.55, 9401.97, 14012", \
            "6167.84, 6797.93, 7926.11, 10425.1, 15011.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8169.22, 9430.48, 11699.4, 16908.8, 26307.5", \
            "8259.41, 9517.36, 11753, 16959.8, 26355.8", \
            "8579.46, 9799.29, 11998.8, 17150.7, 26497.4", \
            "9764.17, 10881.1, 12963.4, 17886, 26996", \
            "12975.7, 13939.5, 15736.1, 20054, 28647.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3518.15, 3987.17, 4893.62, 6911.82, 10590.3", \
            "3449.1, 3935.4, 4829.86, 6874.02, 10484.6", \
            "3550.15, 4007.58, 4826.21, 6773.3, 10361.6", \
            "3717.31, 4205.76, 5081.28, 7016.49, 10411.1", \
            "3594.72, 4183.37, 5180.37, 7306.47, 10979.5");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4840.61, 5544.97, 7057.11, 10304.9, 16174", \
            "4714.18, 5492.43, 6950.5, 10276.6, 15987.9", \
            "4699.77, 5435.89, 6843.04, 10020.5, 16093.1", \
            "5695.87, 6258.91, 7471.01, 10263.2, 15883.4", \
            "8401.08, 8906.46, 9926.76, 12456.3, 17297.3");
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
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4302.57, 4953.63, 6093.9, 8685.42, 13470", \
            "4349.45, 4975.61, 6093.94, 8709.6, 13506.2", \
            "4503.77, 5104.66, 6206.68, 8796.53, 13483.6", \
            "5013.96, 5605.1, 6697.64, 9171.19, 13728.3", \
            "6028.79, 6657.05, 7788.9, 10255.7, 14822.5");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7894.33, 9104.64, 11403.8, 16616.5, 26005.7", \
            "8005.15, 9214.4, 11471.9, 16642.9, 25984.9", \
            "8310.9, 9516.8, 11704.7, 16787.5, 26161.5", \
            "9492.04, 10590.1, 12660.1, 17504.2, 26533.3", \
            "12712.8, 13649.9, 15462.1, 19728.6, 28305.7");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3333.11, 3838.43, 4733.84, 6806.22, 10494.2", \
            "3270.1, 3768.31, 4679.27, 6713.75, 10394.7", \
            "3418.29, 3874.11, 4703.35, 6650.76, 10269.2", \
            "3585.18, 4086.92, 4965.12, 6926, 10349", \
            "3471.74, 4052.59, 5060.73, 7196, 10876.8");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4898.59, 5727.89, 7083.02, 10440.6, 16179", \
            "4811.52, 5520.64, 7065.05, 10232.5, 16367.6", \
            "4774.98, 5548.82, 6911.73, 10133.8, 16240.8", \
            "5794.07, 6396.57, 7535.1, 10429.7, 15964.7", \
            "8537.68, 9024.8, 10036.3, 12552.6, 17396.9");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4528.75, 5143.41, 6311.73, 8959.5, 13750.3", \
            "4548.24, 5168.47, 6339.62, 8958.99, 13760.2", \
            "4676.28, 5273.11, 6393.87, 9016.65, 13722.5", \
            "5153.85, 5758.7, 6861.55, 9401.97, 14012", \
            "6167.84, 6797.93, 7926.11, 10425.1, 15011.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8169.22, 9430.48, 11699.4, 16908.8, 26307.5", \
            "8259.41, 9517.36, 11753, 16959.8, 26355.8", \
            "8579.46, 9799.29, 11998.8, 17150.7, 26497.4", \
            "9764.17, 10881.1, 12963.4, 17886, 26996", \
            "12975.7, 13939.5, 15736.1, 20054, 28647.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3518.15, 3987.17, 4893.62, 6911.82, 10590.3", \
            "3449.1, 3935.4, 4829.86, 6874.02, 10484.6", \
            "3550.15, 4007.58, 4826.21, 6773.3, 10361.6", \
            "3717.31, 4205.76, 5081.28, 7016.49, 10411.1", \
            "3594.72, 4183.37, 5180.37, 7306.47, 10979.5");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4840.61, 5544.97, 7057.11, 10304.9, 16174", \
            "4714.18, 5492.43, 6950.5, 10276.6, 15987.9", \
            "4699.77, 5435.89, 6843.04, 10020.5, 16093.1", \
            "5695.87, 6258.91, 7471.01, 10263.2, 15883.4", \
            "8401.08, 8906.46, 9926.76, 12456.3, 17297.3");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.51167, -4.53093, -10.1269, -22.9482, -46.2243", \
            "-1.5269, -4.5436, -10.1302, -22.934, -46.2238", \
            "-1.58097, -4.59526, -10.1667, -22.9521, -46.2327", \
            "-1.64953, -4.68093, -10.2727, -23.0554, -46.2802", \
            "-1.7057, -4.74146, -10.3527, -23.2159, -46.4982");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-4.48884, -7.51352, -13.1035, -25.909, -49.1789", \
            "-4.50925, -7.53242, -13.1172, -25.9152, -49.1824", \
            "-4.5461, -7.57156, -13.1556, -25.947, -49.1964", \
            "-4.61003, -7.64148, -13.2261, -26.0269, -49.2559", \
            "-4.68026, -7.71584, -13.3257, -26.1729, -49.4411");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.77869, -4.79333, -10.3825, -23.1869, -46.4572", \
            "-1.79121, -4.80018, -10.3764, -23.1805, -46.4585", \
            "-1.84227, -4.85166, -10.4212, -23.1995, -46.4672", \
            "-1.90859, -4.93326, -10.5175, -23.3018, -46.5303", \
            "-1.96192, -5.00693, -10.6129, -23.4678, -46.7421");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.10754, -7.26831, -12.8582, -25.6725, -48.9473", \
            "-4.26347, -7.28656, -12.8694, -25.6731, -48.9272", \
            "-4.30168, -7.32958, -12.9121, -25.6929, -48.954", \
            "-4.36201, -7.3916, -12.9733, -25.7817, -49.0182", \
            "-4.43951, -7.48151, -13.0862, -25.9272, -49.1984");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.78358, -5.79693, -11.381, -24.2001, -47.4788", \
            "-2.78526, -5.79811, -11.3901, -24.1989, -47.4902", \
            "-2.82072, -5.82761, -11.402, -24.2042, -47.4865", \
            "-2.89442, -5.91178, -11.4924, -24.2723, -47.5181", \
            "-2.94984, -5.98586, -11.5968, -24.4299, -47.6871");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.25885, -6.27989, -11.8653, -24.6824, -47.9461", \
            "-3.26402, -6.28332, -11.8732, -24.6824, -47.9819", \
            "-3.3008, -6.31106, -11.8891, -24.6881, -47.9786", \
            "-3.37318, -6.39522, -11.9808, -24.7511, -48.0037", \
            "-3.42929, -6.46764, -12.0816, -24.9155, -48.1743");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.82361, -5.84636, -11.4326, -24.2509, -47.531", \
            "-2.82749, -5.84921, -11.435, -24.2555, -47.5429", \
            "-2.86505, -5.87538, -11.4563, -24.2584, -47.54", \
            "-2.93723, -5.95978, -11.5425, -24.3246, -47.5643", \
            "-2.99375, -6.03797, -11.6504, -24.4839, -47.7458");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.21618, -6.22783, -11.8104, -24.6289, -47.9134", \
            "-3.21935, -6.23112, -11.8201, -24.627, -47.9263", \
            "-3.25623, -6.25887, -11.8336, -24.6344, -47.9231", \
            "-3.32693, -6.34462, -11.923, -24.7049, -47.9484", \
            "-3.38493, -6.414, -12.03, -24.8619, -48.1274");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.78358, -5.79693, -11.381, -24.2001, -47.4788", \
            "-2.78526, -5.79811, -11.3901, -24.1989, -47.4902", \
            "-2.82072, -5.82761, -11.402, -24.2042, -47.4865", \
            "-2.89442, -5.91178, -11.4924, -24.2723, -47.5181", \
            "-2.94984, -5.98586, -11.5968, -24.4299, -47.6871");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.25885, -6.27989, -11.8653, -24.6824, -47.9461", \
            "-3.26402, -6.28332, -11.8732, -24.6824, -47.9819", \
            "-3.3008, -6.31106, -11.8891, -24.6881, -47.9786", \
            "-3.37318, -6.39522, -11.9808, -24.7511, -48.0037", \
            "-3.42929, -6.46764, -12.0816, -24.9155, -48.1743");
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
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3823.18, 4449.44, 5639.24, 8262.27, 12993.1", \
            "3762.93, 4383.14, 5544.64, 8170.73, 12892.3", \
            "3930.81, 4512.03, 5572.63, 8104.51, 12830.4", \
            "4432.81, 4953.63, 5957.78, 8356.6, 12870.4", \
            "5546.74, 6073.56, 7034.49, 9266.43, 13488");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7682.93, 8975.88, 11250.3, 16459.9, 25865.9", \
            "7731, 9007.11, 11259.9, 16526.6, 25949", \
            "8071.46, 9296.89, 11515.8, 16659.4, 26001.6", \
            "9371.63, 10413.2, 12403.9, 17265.3, 26396.6", \
            "13217.1, 13996.7, 15666.3, 19646.3, 27974.5");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("1786.52, 2259.85, 3142.59, 5147.48, 8765.39", \
            "1977, 2302.89, 3010.88, 5011.22, 8599.82", \
            "2279.24, 2659.39, 3352.32, 4937.29, 8382.45", \
            "2417.84, 2874.09, 3683.22, 5379.71, 8489.31", \
            "2165.57, 2699.26, 3628.99, 5539.38, 8937.53");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3669.35, 5550.17, 7129.37, 10727, 16930.2", \
            "4506.73, 5325.08, 6829.03, 10333.7, 16792.8", \
            "4516.84, 5353.31, 6794.58, 10084.1, 16257.6", \
            "6299.66, 6813.75, 7723.3, 10374, 16197.5", \
            "9852.05, 10195, 11077, 13187.4, 17506.2");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3874.35, 4527.13, 5689.67, 8330.64, 13126.1", \
            "3827.22, 4448.69, 5595.95, 8237.34, 12965.9", \
            "3998.61, 4576.25, 5622.14, 8202.28, 12881.6", \
            "4494.69, 5032.18, 6029.06, 8451.4, 12924.5", \
            "5613.22, 6141.26, 7114.61, 9398.67, 13588");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7739.64, 9024.86, 11324, 16594.2, 25908.2", \
            "7770.66, 9055.82, 11366.7, 16654.3, 26112.4", \
            "8099.74, 9302.19, 11558.7, 16743.3, 26142.1", \
            "9413.93, 10448.4, 12477.5, 17308.8, 26587.3", \
            "13168, 14005.6, 15655.9, 19706.2, 28109.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("1988.18, 2463.28, 3327.25, 5316.95, 8933.42", \
            "2090.61, 2434.8, 3208.63, 5185, 8773.34", \
            "2368.65, 2753.52, 3470.76, 5094.99, 8584.92", \
            "2467.08, 2918.07, 3704.45, 5506.79, 8640.75", \
            "2215.36, 2747.89, 3659.28, 5637.14, 8977.6");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3915.1, 4716.26, 6201.61, 10934.4, 17059.7", \
            "3650.95, 4478.82, 5910.72, 10568.2, 16908.7", \
            "3994.6, 4549.7, 7056.06, 9008.99, 16489.9", \
            "6441.99, 6927.39, 7945.32, 10677.3, 16433.9", \
            "10155.2, 10463.2, 11108.7, 12389.5, 17644.5");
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
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4233.97, 4876.68, 5985.1, 8563.15, 13326.7", \
            "4272.59, 4894.96, 6025.61, 8586.66, 13378.5", \
            "4422.47, 5009.84, 6102.16, 8640.01, 13343.3", \
            "4899.76, 5494.59, 6578.62, 9059.85, 13569.5", \
            "5870.35, 6501.98, 7629.36, 10110.3, 14675.5");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7626.73, 8845.39, 11111.9, 16321.1, 25722.4", \
            "7752.36, 8945.12, 11194.6, 16366.1, 25701.2", \
            "8081.35, 9253.85, 11456.8, 16485.5, 25812.8", \
            "9255.2, 10338.7, 12423.7, 17216.5, 26216.6", \
            "12495.6, 13383.3, 15227.9, 19505.6, 28078.1");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3292.82, 3777.99, 4680.13, 6737.4, 10420.9", \
            "3223.34, 3718.21, 4621.8, 6660.29, 10315.9", \
            "3358.1, 3805.22, 4645.41, 6584.25, 10216.4", \
            "3527.65, 4028.3, 4892.51, 6861.34, 10274.9", \
            "3387.36, 3970.29, 4981.17, 7123.43, 10783.3");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4732, 5478.7, 6858.48, 10220.4, 16013.8", \
            "4641.62, 5329.92, 6845.36, 10075.1, 15908", \
            "4588.56, 5341.14, 6788.25, 9960.16, 15959", \
            "5617.82, 6217.57, 7362.38, 10205.5, 15754.6", \
            "8362.91, 8872.46, 9859.37, 12357.9, 17166.4");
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
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4314.14, 4933.65, 6090.95, 8692.6, 13471.6", \
            "4329.76, 4948.98, 6102.95, 8706.26, 13364.6", \
            "4474.7, 5060.27, 6164.61, 8747.89, 13428.6", \
            "4918.23, 5523.66, 6627.86, 9146.58, 13723.9", \
            "5882.95, 6511.76, 7651.79, 10141.1, 14732");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7718.72, 8955.44, 11222.9, 16450, 25829.5", \
            "7813.9, 9029.73, 11297.7, 16470.8, 25928.5", \
            "8173.9, 9345.08, 11522.8, 16619.2, 26052.6", \
            "9365.94, 10471.6, 12548.8, 17382.7, 26482.4", \
            "12618.2, 13557.3, 15389.4, 19665.3, 28198.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3371.91, 3855.38, 4718.6, 6731.52, 10383", \
            "3312.69, 3788.47, 4661.87, 6709.76, 10301.3", \
            "3416.03, 3875.78, 4697.84, 6613.19, 10215.8", \
            "3574.66, 4065.56, 4928.62, 6861.1, 10249", \
            "3423.72, 4015.33, 5025.04, 7146.16, 10806");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4507.77, 5304.13, 6616.72, 9941.01, 15930.1", \
            "4440.4, 5229.9, 6506.51, 9953.18, 15626", \
            "4438.61, 5178.87, 6594.97, 9762.91, 15598.2", \
            "5441.84, 6041.75, 7213.26, 9986.96, 15463", \
            "8173.39, 8684.24, 9699.55, 12168.5, 16985.7");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4314.14, 4933.65, 6090.95, 8692.6, 13471.6", \
            "4329.76, 4948.98, 6102.95, 8706.26, 13378.5", \
            "4474.7, 5060.27, 6164.61, 8747.89, 13428.6", \
            "4918.23, 5523.66, 6627.86, 9146.58, 13723.9", \
            "5882.95, 6511.76, 7651.79, 10141.1, 14732");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7718.72, 8955.44, 11222.9, 16450, 25829.5", \
            "7813.9, 9029.73, 11297.7, 16470.8, 25701.2", \
            "8173.9, 9345.08, 11522.8, 16619.2, 26052.6", \
            "9365.94, 10471.6, 12548.8, 17382.7, 26482.4", \
            "12618.2, 13557.3, 15389.4, 19665.3, 28198.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3371.91, 3855.38, 4718.6, 6737.4, 10420.9", \
            "3312.69, 3788.47, 4661.87, 6709.76, 10315.9", \
            "3416.03, 3875.78, 4697.84, 6613.19, 10216.4", \
            "3574.66, 4065.56, 4928.62, 6861.34, 10274.9", \
            "3423.72, 4015.33, 5025.04, 7146.16, 10806");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4507.77, 5304.13, 6616.72, 10220.4, 16013.8", \
            "4440.4, 5229.9, 6506.51, 9953.18, 15908", \
            "4438.61, 5178.87, 6594.97, 9762.91, 15959", \
            "5441.84, 6041.75, 7213.26, 10205.5, 15754.6", \
            "8173.39, 8684.24, 9699.55, 12168.5, 16985.7");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.29335, -5.31633, -10.9079, -23.7149, -46.9936", \
            "-2.31019, -5.32438, -10.9065, -23.7208, -46.9988", \
            "-2.3629, -5.377, -10.9457, -23.7344, -47.0015", \
            "-2.42804, -5.45654, -11.0454, -23.8333, -47.0569", \
            "-2.48776, -5.51859, -11.1305, -23.982, -47.2592");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.51167, -6.75287, -12.3406, -25.1499, -48.424", \
            "-3.74457, -6.7694, -12.3524, -25.1557, -48.4145", \
            "-3.7812, -6.80839, -12.3912, -25.1768, -48.4251", \
            "-3.84913, -6.88364, -12.4701, -25.2592, -48.4967", \
            "-3.91163, -6.95013, -12.561, -25.4107, -48.6744");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.10754, -5.12117, -10.7032, -23.5166, -46.786", \
            "-2.12183, -5.13172, -10.7095, -23.5128, -46.7896", \
            "-2.17209, -5.18105, -10.7482, -23.5281, -46.7971", \
            "-2.23309, -5.25767, -10.8446, -23.6276, -46.86", \
            "-2.29396, -5.32037, -10.9349, -23.7871, -47.0619");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.77869, -4.79333, -10.3825, -25.3507, -48.6108", \
            "-1.79121, -4.80018, -10.3764, -25.3512, -48.6166", \
            "-1.84227, -4.85166, -12.5916, -23.1995, -48.6241", \
            "-4.0443, -7.07456, -12.6574, -25.4606, -48.697", \
            "-4.1139, -7.15299, -12.7656, -23.4678, -48.8625");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.25885, -6.27989, -11.8653, -24.6824, -47.9461", \
            "-3.26402, -6.28332, -11.8732, -24.6824, -47.9819", \
            "-3.3008, -6.31106, -11.8891, -24.6881, -47.9786", \
            "-3.37318, -6.39522, -11.9808, -24.7511, -48.0037", \
            "-3.42929, -6.46764, -12.0816, -24.9155, -48.1743");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.78358, -5.79693, -11.381, -24.2001, -47.4788", \
            "-2.78526, -5.79811, -11.3901, -24.1989, -47.4902", \
            "-2.82072, -5.82761, -11.402, -24.2042, -47.4865", \
            "-2.89442, -5.91178, -11.4924, -24.2723, -47.5181", \
            "-2.94984, -5.98586, -11.5968, -24.4299, -47.6871");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.21618, -6.22783, -11.8104, -24.6289, -47.9134", \
            "-3.21935, -6.23112, -11.8201, -24.627, -47.9263", \
            "-3.25623, -6.25887, -11.8336, -24.6344, -47.9231", \
            "-3.32693, -6.34462, -11.923, -24.7049, -47.9484", \
            "-3.38493, -6.414, -12.03, -24.8619, -48.1274");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.82361, -5.84636, -11.4326, -24.2509, -47.531", \
            "-2.82749, -5.84921, -11.435, -24.2555, -47.5429", \
            "-2.86505, -5.87538, -11.4563, -24.2584, -47.54", \
            "-2.93723, -5.95978, -11.5425, -24.3246, -47.5643", \
            "-2.99375, -6.03797, -11.6504, -24.4839, -47.7458");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.21618, -6.22783, -11.8104, -24.6289, -47.9134", \
            "-3.21935, -6.23112, -11.8201, -24.627, -47.9819", \
            "-3.25623, -6.25887, -11.8336, -24.6344, -47.9231", \
            "-3.32693, -6.34462, -11.923, -24.7049, -47.9484", \
            "-3.38493, -6.414, -12.03, -24.8619, -48.1274");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.82361, -5.84636, -11.4326, -24.2001, -47.4788", \
            "-2.82749, -5.84921, -11.435, -24.2555, -47.4902", \
            "-2.86505, -5.87538, -11.4563, -24.2584, -47.4865", \
            "-2.93723, -5.95978, -11.5425, -24.2723, -47.5181", \
            "-2.99375, -6.03797, -11.6504, -24.4839, -47.7458");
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
