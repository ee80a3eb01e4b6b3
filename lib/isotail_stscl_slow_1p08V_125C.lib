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
      capacitance : 2.58267;
    }
    pin (A1) {
      direction : input;
      capacitance : 1.78129;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 1.79572;
    }
    pin (S) {
      direction : input;
      capacitance : 2.04664;
    }
    pin (S_N) {
      direction : input;
      capacitance : 2.02893;
    }
    pin (VBN) {
      direction : input;
      capacitance : 6.72892;
    }
    pin (VBP) {
      direction : input;
      capacitance : 7.08592;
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
          values ("3939.81, 4586.89, 5732.18, 8373.81, 13142.9", \
            "3910.25, 4529.94, 5679.59, 8265.44, 13086.4", \
            "4098.14, 4670.08, 5722.65, 8215.3, 12987.4", \
            "4622.29, 5160.34, 6199.53, 8587.31, 13007.4", \
            "5815.76, 6336.02, 7292.61, 9502.37, 13766.5");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7830.84, 9081.25, 11436.9, 16655.9, 26144.2", \
            "7920.5, 9184.09, 11490.8, 16694, 26215.2", \
            "8259.88, 9482.46, 11708, 16786.3, 26290.9", \
            "9616.66, 10613.7, 12666.4, 17517.4, 26539.9", \
            "13316.1, 14154.8, 15830.3, 19880.3, 28243.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("2057.31, 2551.79, 3458.55, 5541.26, 9192.46", \
            "2152.46, 2496.28, 3308.76, 5323.02, 9007.56", \
            "2452.78, 2837.21, 3562.18, 5204.83, 8797.79", \
            "2601.16, 3042.15, 3841.34, 5631.17, 8827.97", \
            "2365.72, 2887.93, 3822.72, 5751.01, 9208.05");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("5372.02, 6243.04, 7839.21, 11438.8, 17563.2", \
            "5162.59, 5990.99, 7516.39, 11050.5, 17447.3", \
            "5179.81, 5989.05, 7427.28, 10752.2, 16976.4", \
            "6661.95, 7203.37, 8188.06, 11014.8, 16874.5", \
            "10295.2, 10593.4, 11502.8, 13542.6, 18074.3");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4116.32, 4755.73, 5945.24, 8605.71, 13404.6", \
            "4059.36, 4687.74, 5856.45, 8500.19, 13302.4", \
            "4219.42, 4794.74, 5874.73, 8487.63, 13198.6", \
            "4711.76, 5271.3, 6277.22, 8690.96, 13210.4", \
            "5914.56, 6435.91, 7385.69, 9665.87, 13865.7");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8238.74, 9519.74, 11837.6, 17115.7, 26508.7", \
            "8242.78, 9534.82, 11837.5, 17108.2, 26559.3", \
            "8568.2, 9783.42, 12016.1, 17215.4, 26606.8", \
            "9777.32, 10826, 12878.4, 17782.9, 27053.3", \
            "13467.4, 14323.5, 15992.8, 20071.3, 28519.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("1971, 2450.75, 3334.74, 5345.38, 9046.16", \
            "2093.63, 2437.49, 3222.07, 5227.29, 8845.81", \
            "2399.52, 2791.98, 3510.37, 5108.74, 8646.04", \
            "2533.53, 2983.5, 3769.41, 5573.5, 8710.07", \
            "2339.83, 2880.08, 3766.01, 5730.76, 9074.1");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4028.36, 6279.92, 7865.95, 11449.6, 17538.5", \
            "5242.97, 6066.87, 7558.97, 11062, 17436.7", \
            "5272.17, 6113.2, 7525.88, 10798.6, 16984.5", \
            "6802.92, 7280.98, 8302.83, 11124.3, 16875", \
            "10549.9, 10892, 11512.4, 13741.4, 18033.5");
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
          values ("4526.12, 5139.85, 6307.96, 8957.15, 13747.9", \
            "4546.42, 5166.71, 6337.73, 8957.56, 13678.1", \
            "4674.55, 5271.18, 6391.92, 9014.92, 13707.7", \
            "5152.23, 5757.35, 6859.85, 9400.09, 14009.9", \
            "6165.93, 6796.04, 7924.36, 10423, 15010");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8165.46, 9420.54, 11701.6, 16906.3, 26269.8", \
            "8255.82, 9513.41, 11749.5, 16954.5, 26394.1", \
            "8576.78, 9798.57, 11998.9, 17146.3, 26507.7", \
            "9760.75, 10877.9, 12959.9, 17882.2, 26960.3", \
            "12972.3, 13935.1, 15733.2, 20050.3, 28643.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3516.68, 3985.81, 4893.12, 6910.39, 10590.3", \
            "3447.62, 3933.95, 4828.45, 6872.62, 10483.2", \
            "3548.69, 4006.24, 4824.86, 6772, 10360.2", \
            "3715.74, 4204, 5079.91, 7015.3, 10409.7", \
            "3592.76, 4181.76, 5178.83, 7304.99, 10978.2");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4837.96, 5542.97, 7056.5, 10302.1, 16183.1", \
            "4711.24, 5490.29, 6948.27, 10274.8, 15985.9", \
            "4697.51, 5433.98, 6839.34, 10012.1, 16089.8", \
            "5693.94, 6257.92, 7469.07, 10260.5, 15784.3", \
            "8399.27, 8904.5, 9924.98, 12455.2, 17295.5");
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
          values ("4298.95, 4950.16, 6090.65, 8682.11, 13463.2", \
            "4346.05, 4972.14, 6090.78, 8706.04, 13502.7", \
            "4500.35, 5101.38, 6203.39, 8793.07, 13480.2", \
            "5010.71, 5601.9, 6694.32, 9167.47, 13722", \
            "6025.49, 6653.96, 7785.77, 10251.6, 14819.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7888.15, 9098.91, 11396.8, 16610.2, 26000.9", \
            "7999.07, 9208.38, 11465.3, 16636.8, 25977.7", \
            "8304.58, 9510.62, 11698.1, 16780.4, 26154.7", \
            "9486.57, 10584.4, 12654.5, 17499, 26561.1", \
            "12708.1, 13645.7, 15457.3, 19725.7, 28300.2");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3328.69, 3834.05, 4728.19, 6803.3, 10485.3", \
            "3267.12, 3762.5, 4676.36, 6711.85, 10398.6", \
            "3415.62, 3871.62, 4700.82, 6647.87, 10266.7", \
            "3582.33, 4084.25, 4962.35, 6923.32, 10346.6", \
            "3468.53, 4049.76, 5057.79, 7192.99, 10868.1");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4890.52, 5718.88, 7095.62, 10438.8, 16137.3", \
            "4808.76, 5612.75, 7061.66, 10219.8, 16357.8", \
            "4773.87, 5545.07, 6910.54, 10131.3, 16236.2", \
            "5791.3, 6393.48, 7532.91, 10426.2, 15970.7", \
            "8535.39, 9021.53, 10033.9, 12550.8, 17386.8");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4526.12, 5139.85, 6307.96, 8957.15, 13747.9", \
            "4546.42, 5166.71, 6337.73, 8957.56, 13678.1", \
            "4674.55, 5271.18, 6391.92, 9014.92, 13707.7", \
            "5152.23, 5757.35, 6859.85, 9400.09, 14009.9", \
            "6165.93, 6796.04, 7924.36, 10423, 15010");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8165.46, 9420.54, 11701.6, 16906.3, 26269.8", \
            "8255.82, 9513.41, 11749.5, 16954.5, 26394.1", \
            "8576.78, 9798.57, 11998.9, 17146.3, 26507.7", \
            "9760.75, 10877.9, 12959.9, 17882.2, 26960.3", \
            "12972.3, 13935.1, 15733.2, 20050.3, 28643.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3516.68, 3985.81, 4893.12, 6910.39, 10590.3", \
            "3447.62, 3933.95, 4828.45, 6872.62, 10483.2", \
            "3548.69, 4006.24, 4824.86, 6772, 10360.2", \
            "3715.74, 4204, 5079.91, 7015.3, 10409.7", \
            "3592.76, 4181.76, 5178.83, 7304.99, 10978.2");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4837.96, 5542.97, 7056.5, 10302.1, 16183.1", \
            "4711.24, 5490.29, 6948.27, 10274.8, 15985.9", \
            "4697.51, 5433.98, 6839.34, 10012.1, 16089.8", \
            "5693.94, 6257.92, 7469.07, 10260.5, 15784.3", \
            "8399.27, 8904.5, 9924.98, 12455.2, 17295.5");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.51641, -4.53571, -10.1313, -22.953, -46.229", \
            "-1.53164, -4.54834, -10.1348, -22.9434, -46.2285", \
            "-1.58569, -4.6, -10.1715, -22.9569, -46.2374", \
            "-1.65425, -4.68573, -10.2775, -23.0602, -46.285", \
            "-1.71039, -4.74494, -10.362, -23.2199, -46.503");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-4.48387, -7.50867, -13.0982, -25.9033, -49.1832", \
            "-4.50437, -7.52796, -13.1124, -25.9107, -49.1822", \
            "-4.5415, -7.56783, -13.151, -25.9426, -49.1992", \
            "-4.60538, -7.63676, -13.2219, -26.0213, -49.2531", \
            "-4.67534, -7.71202, -13.32, -26.1678, -49.434");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.77783, -4.79248, -10.3819, -23.1861, -46.4562", \
            "-1.79029, -4.80033, -10.3756, -23.1827, -46.4576", \
            "-1.84128, -4.85066, -10.4202, -23.2003, -46.4666", \
            "-1.90756, -4.93159, -10.5165, -23.3002, -46.529", \
            "-1.97335, -5.00743, -10.6121, -23.4605, -46.7411");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.10864, -7.26956, -12.8586, -25.6693, -48.937", \
            "-4.26416, -7.28752, -12.8709, -25.6718, -48.937", \
            "-4.30368, -7.33018, -12.9122, -25.7002, -48.9668", \
            "-4.36311, -7.39276, -12.9777, -25.7845, -49.02", \
            "-4.44112, -7.48576, -13.0869, -25.9253, -49.175");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.78629, -5.79872, -11.3842, -24.2029, -47.484", \
            "-2.78806, -5.80089, -11.393, -24.2017, -47.4994", \
            "-2.82353, -5.82724, -11.4051, -24.2069, -47.4903", \
            "-2.89721, -5.91456, -11.4952, -24.275, -47.509", \
            "-2.95267, -5.98853, -11.5995, -24.4329, -47.6899");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.25611, -6.27708, -11.8631, -24.6774, -47.94", \
            "-3.26116, -6.28071, -11.8716, -24.6847, -47.9731", \
            "-3.29812, -6.30792, -11.8838, -24.6878, -47.9758", \
            "-3.37006, -6.39258, -11.9756, -24.7476, -47.998", \
            "-3.42656, -6.46353, -12.0765, -24.9252, -48.1692");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.82842, -5.85116, -11.4374, -24.2557, -47.5358", \
            "-2.83233, -5.85405, -11.4398, -24.2603, -47.5477", \
            "-2.86991, -5.88019, -11.4612, -24.2632, -47.5448", \
            "-2.94202, -5.96458, -11.5473, -24.3294, -47.5801", \
            "-2.99855, -6.04279, -11.6551, -24.4887, -47.7506");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.21143, -6.22311, -11.8061, -24.6249, -47.9117", \
            "-3.21452, -6.2277, -11.8154, -24.6218, -47.9208", \
            "-3.25052, -6.25425, -11.8289, -24.6302, -47.918", \
            "-3.32224, -6.33978, -11.9182, -24.7001, -47.9333", \
            "-3.38037, -6.40646, -12.025, -24.8569, -48.121");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.78629, -5.79872, -11.3842, -24.2029, -47.484", \
            "-2.78806, -5.80089, -11.393, -24.2017, -47.4994", \
            "-2.82353, -5.82724, -11.4051, -24.2069, -47.4903", \
            "-2.89721, -5.91456, -11.4952, -24.275, -47.509", \
            "-2.95267, -5.98853, -11.5995, -24.4329, -47.6899");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.25611, -6.27708, -11.8631, -24.6774, -47.94", \
            "-3.26116, -6.28071, -11.8716, -24.6847, -47.9731", \
            "-3.29812, -6.30792, -11.8838, -24.6878, -47.9758", \
            "-3.37006, -6.39258, -11.9756, -24.7476, -47.998", \
            "-3.42656, -6.46353, -12.0765, -24.9252, -48.1692");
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
          values ("3823.39, 4448.54, 5639.51, 8262.31, 12994.2", \
            "3763.36, 4377.46, 5544.73, 8170.29, 12898.1", \
            "3931.21, 4512.65, 5573.13, 8104.58, 12829.5", \
            "4433.28, 4954.15, 5958.39, 8357.63, 12870.8", \
            "5547.1, 6074.55, 7034.52, 9266.72, 13492");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7682.44, 8976.2, 11251.6, 16459.4, 25871.4", \
            "7732.21, 8987.99, 11260.7, 16523, 25954.5", \
            "8073.1, 9298.6, 11516.5, 16651.5, 26034.7", \
            "9371.81, 10414.8, 12404.7, 17254.8, 26419.1", \
            "13216.5, 13977.4, 15666.7, 19649.1, 27987.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("1786.58, 2259.96, 3142.44, 5163.17, 8758.28", \
            "1977.05, 2302.92, 3010.97, 4996.12, 8597.8", \
            "2279.27, 2659.55, 3352.33, 4937.4, 8382.51", \
            "2417.96, 2872.56, 3683.78, 5379.2, 8489.4", \
            "2165.8, 2699.41, 3629.37, 5538.53, 8938.55");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3669.31, 5550.56, 7129.58, 10739.4, 16935.2", \
            "4507.07, 5325.4, 6829.46, 10347.8, 16792.8", \
            "4517.12, 5353.64, 6794.98, 10084.5, 16257.5", \
            "6299.72, 6813.41, 7723.7, 10373.3, 16199.1", \
            "9852.23, 10198.5, 11081, 13182.3, 17506.5");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3869.28, 4525.88, 5689.22, 8330.43, 13125.9", \
            "3826.36, 4448.59, 5598.21, 8237.78, 12966.5", \
            "3998.3, 4575.88, 5622.12, 8203.42, 12880.1", \
            "4494.65, 5032.21, 6028.96, 8450.77, 12924.3", \
            "5613.44, 6141.46, 7114.67, 9391.93, 13586.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7743.17, 9026.58, 11325.8, 16601.3, 25905.7", \
            "7781.54, 9056.29, 11367.9, 16642.8, 26120.6", \
            "8100.06, 9302.03, 11559.2, 16755.8, 26155.5", \
            "9413.93, 10448.8, 12477.5, 17307.6, 26574.9", \
            "13168.7, 14010.9, 15656.6, 19708.2, 28079.9");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("1987.46, 2462.72, 3330.41, 5318.3, 8953.48", \
            "2090.32, 2434.52, 3208.24, 5163.18, 8780.43", \
            "2368.76, 2754.28, 3471.19, 5093.84, 8587.13", \
            "2467.12, 2919.26, 3704.36, 5506.68, 8642.31", \
            "2215.41, 2749.25, 3659.22, 5620.44, 8977.55");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3914.38, 4716.82, 6203.51, 10935.5, 17073.9", \
            "3650.78, 4475.62, 5910.31, 9171.93, 16896.7", \
            "3995.28, 5650.77, 7057.32, 9006.45, 16491", \
            "6440.96, 6924.52, 7945.22, 10677.9, 16431.3", \
            "10157, 10470.4, 11107.6, 13335.2, 17644.7");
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
          values ("4234.17, 4876.85, 5984.14, 8562.85, 13325.8", \
            "4272.83, 4895.22, 6025.9, 8586.9, 13378.2", \
            "4422.66, 5010.06, 6102.36, 8641.15, 13343.8", \
            "4900.05, 5494.78, 6579.19, 9059.07, 13578", \
            "5870.97, 6502.54, 7629.12, 10112.2, 14678.7");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7627.37, 8845.58, 11114.4, 16319.7, 25735.1", \
            "7753.05, 8945.4, 11195.3, 16362.2, 25710.8", \
            "8081.92, 9254.2, 11457.2, 16483.6, 25815.7", \
            "9255.76, 10339.3, 12424.9, 17215.4, 26182.8", \
            "12496.3, 13384.5, 15226.3, 19511.2, 28085.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3292.38, 3786.32, 4677.33, 6737.43, 10415.3", \
            "3223.38, 3718.24, 4621.83, 6661.18, 10316.2", \
            "3358.07, 3805.71, 4645.51, 6584.34, 10195.2", \
            "3527.78, 4028.5, 4892.57, 6861.38, 10275.2", \
            "3387.53, 3970.67, 4981.34, 7122.54, 10783.6");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4730.51, 5520.59, 6846.49, 10222.1, 15971", \
            "4641.94, 5331.12, 6845.64, 10079.5, 16119.1", \
            "4589.09, 5310.87, 6787.97, 9960.64, 15974.6", \
            "5617.94, 6217.26, 7363.13, 10206.1, 15700.6", \
            "8363, 8869.63, 9859.91, 12358.3, 17167.1");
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
          values ("4314.99, 4934.8, 6089.68, 8691.7, 13472.3", \
            "4329.6, 4957.01, 6102.67, 8706.53, 13381.5", \
            "4474.45, 5060.19, 6165.39, 8747.92, 13428.6", \
            "4918.15, 5523.76, 6627.8, 9146.33, 13725.8", \
            "5882.87, 6511.93, 7651.83, 10140.7, 14728.4");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7718.67, 8956.07, 11217.4, 16443.8, 25793.3", \
            "7814.26, 9034.93, 11297.7, 16472.5, 25922.2", \
            "8174.5, 9344.19, 11523.7, 16618.9, 26051.2", \
            "9365.76, 10471.8, 12548.7, 17383.5, 26424.9", \
            "12618.1, 13558.7, 15389.5, 19665.9, 28217.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3371.93, 3855.41, 4718.97, 6731.62, 10385.6", \
            "3312.78, 3788.51, 4661.91, 6709.79, 10301.3", \
            "3416.2, 3875.83, 4697.89, 6613.23, 10215.8", \
            "3574.55, 4065.18, 4928.76, 6861.32, 10249", \
            "3423.87, 4015.67, 5025.33, 7146.41, 10806.3");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4507.74, 5304, 6617.85, 9941.27, 15933.5", \
            "4440.69, 5229.9, 6506.35, 9953.12, 15625.7", \
            "4438.39, 5178.79, 6594.95, 9762.99, 15598.6", \
            "5442.05, 6040.31, 7213.32, 9987.55, 15492.6", \
            "8173.36, 8684.34, 9699.63, 12170.3, 16986.3");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4314.99, 4934.8, 6089.68, 8691.7, 13472.3", \
            "4329.6, 4957.01, 6102.67, 8706.53, 13381.5", \
            "4474.45, 5060.19, 6165.39, 8747.92, 13428.6", \
            "4918.15, 5523.76, 6627.8, 9146.33, 13725.8", \
            "5882.87, 6511.93, 7651.83, 10140.7, 14728.4");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7718.67, 8956.07, 11217.4, 16443.8, 25793.3", \
            "7814.26, 9034.93, 11297.7, 16472.5, 25922.2", \
            "8174.5, 9344.19, 11523.7, 16618.9, 26051.2", \
            "9365.76, 10471.8, 12548.7, 17383.5, 26424.9", \
            "12618.1, 13558.7, 15389.5, 19665.9, 28217.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3371.93, 3855.41, 4718.97, 6737.43, 10415.3", \
            "3312.78, 3788.51, 4661.91, 6709.79, 10316.2", \
            "3416.2, 3875.83, 4697.89, 6613.23, 10215.8", \
            "3574.55, 4065.18, 4928.76, 6861.38, 10275.2", \
            "3423.87, 4015.67, 5025.33, 7146.41, 10806.3");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4507.74, 5304, 6617.85, 10222.1, 15971", \
            "4440.69, 5229.9, 6506.35, 9953.12, 16119.1", \
            "4438.39, 5178.79, 6594.95, 9762.99, 15598.6", \
            "5442.05, 6040.31, 7213.32, 10206.1, 15700.6", \
            "8173.36, 8684.34, 9699.63, 12170.3, 16986.3");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.29052, -5.313, -10.9044, -23.7139, -46.9989", \
            "-2.30735, -5.32315, -10.9049, -23.7082, -46.9976", \
            "-2.36119, -5.3748, -10.9439, -23.7341, -47.007", \
            "-2.42528, -5.45375, -11.0421, -23.8274, -47.0619", \
            "-2.48415, -5.51589, -11.1283, -23.9842, -47.2645");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.51641, -6.75547, -12.3436, -25.1514, -48.4245", \
            "-3.74745, -6.77225, -12.3553, -25.1548, -48.4174", \
            "-3.78405, -6.81125, -12.394, -25.1797, -48.4278", \
            "-3.85215, -6.88636, -12.4738, -25.262, -48.4995", \
            "-3.91453, -6.9526, -12.5641, -25.4132, -48.6773");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.10864, -5.12303, -10.7042, -23.5152, -46.7864", \
            "-2.12312, -5.13276, -10.7098, -23.5134, -46.7898", \
            "-2.173, -5.18275, -10.7486, -23.5297, -46.7972", \
            "-2.23476, -5.25897, -10.8455, -23.6288, -46.8596", \
            "-2.2949, -5.32109, -10.9361, -23.7851, -47.0641");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.77783, -4.79248, -10.3819, -25.3499, -48.6083", \
            "-1.79029, -4.80033, -10.3756, -23.1827, -48.6136", \
            "-1.84128, -7.00647, -12.5921, -23.2003, -48.623", \
            "-4.04326, -7.07371, -12.6563, -25.4597, -48.6966", \
            "-4.11309, -7.16193, -12.7646, -25.607, -48.8615");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.25611, -6.27708, -11.8631, -24.6774, -47.94", \
            "-3.26116, -6.28071, -11.8716, -24.6847, -47.9731", \
            "-3.29812, -6.30792, -11.8838, -24.6878, -47.9758", \
            "-3.37006, -6.39258, -11.9756, -24.7476, -47.998", \
            "-3.42656, -6.46353, -12.0765, -24.9252, -48.1692");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.78629, -5.79872, -11.3842, -24.2029, -47.484", \
            "-2.78806, -5.80089, -11.393, -24.2017, -47.4994", \
            "-2.82353, -5.82724, -11.4051, -24.2069, -47.4903", \
            "-2.89721, -5.91456, -11.4952, -24.275, -47.509", \
            "-2.95267, -5.98853, -11.5995, -24.4329, -47.6899");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.21143, -6.22311, -11.8061, -24.6249, -47.9117", \
            "-3.21452, -6.2277, -11.8154, -24.6218, -47.9208", \
            "-3.25052, -6.25425, -11.8289, -24.6302, -47.918", \
            "-3.32224, -6.33978, -11.9182, -24.7001, -47.9333", \
            "-3.38037, -6.40646, -12.025, -24.8569, -48.121");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.82842, -5.85116, -11.4374, -24.2557, -47.5358", \
            "-2.83233, -5.85405, -11.4398, -24.2603, -47.5477", \
            "-2.86991, -5.88019, -11.4612, -24.2632, -47.5448", \
            "-2.94202, -5.96458, -11.5473, -24.3294, -47.5801", \
            "-2.99855, -6.04279, -11.6551, -24.4887, -47.7506");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.21143, -6.22311, -11.8061, -24.6249, -47.9117", \
            "-3.21452, -6.2277, -11.8154, -24.6218, -47.9208", \
            "-3.25052, -6.25425, -11.8289, -24.6302, -47.918", \
            "-3.32224, -6.33978, -11.9182, -24.7001, -47.9333", \
            "-3.38037, -6.40646, -12.025, -24.8569, -48.121");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.82842, -5.85116, -11.4374, -24.2029, -47.484", \
            "-2.83233, -5.85405, -11.4398, -24.2603, -47.4994", \
            "-2.86991, -5.88019, -11.4612, -24.2632, -47.5448", \
            "-2.94202, -5.96458, -11.5473, -24.275, -47.509", \
            "-2.99855, -6.04279, -11.6551, -24.4887, -47.7506");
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
