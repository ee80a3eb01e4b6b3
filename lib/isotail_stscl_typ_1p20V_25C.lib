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
    cell_leakage_power : 1138.57;
    leakage_power () {
      when : "!A0 & !A1 & !S";
      value : 1138.56;
    }
    leakage_power () {
      when : "!A0 & !A1 & S";
      value : 1138.56;
    }
    leakage_power () {
      when : "!A0 & A1 & !S";
      value : 1138.57;
    }
    leakage_power () {
      when : "!A0 & A1 & S";
      value : 1138.57;
    }
    leakage_power () {
      when : "A0 & !A1 & !S";
      value : 1138.57;
    }
    leakage_power () {
      when : "A0 & !A1 & S";
      value : 1138.57;
    }
    leakage_power () {
      when : "A0 & A1 & !S";
      value : 1138.56;
    }
    leakage_power () {
      when : "A0 & A1 & S";
      value : 1138.56;
    }
    pin (A0) {
      direction : input;
      capacitance : 2.60083;
    }
    pin (A0_N) {
      direction : input;
      capacitance : 2.61277;
    }
    pin (A1) {
      direction : input;
      capacitance : 1.81919;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 1.82609;
    }
    pin (S) {
      direction : input;
      capacitance : 2.07247;
    }
    pin (S_N) {
      direction : input;
      capacitance : 2.05132;
    }
    pin (VBN) {
      direction : input;
      capacitance : 7.1343;
    }
    pin (VBP) {
      direction : input;
      capacitance : 8.18714;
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
          values ("3736.11, 4435.34, 5667.63, 8481.7, 13881.2", \
            "3711.35, 4361.7, 5583.34, 8355.41, 13708.1", \
            "3841.28, 4467.17, 5620.79, 8307.08, 13619.7", \
            "4293.26, 4867.79, 5935.62, 8537.66, 13630.7", \
            "5189.88, 5732.26, 6788.38, 9232.17, 14075.8");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7768.29, 9076.03, 11494.6, 17038.8, 27462.6", \
            "7808.65, 9157.86, 11521.8, 17095.1, 27598", \
            "8128.27, 9379.5, 11753.9, 17148.7, 27665.3", \
            "9120.72, 10218.5, 12413.7, 17628.1, 27866.4", \
            "11988.3, 12883.3, 14689.7, 19291.7, 28913.3");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2290.65, 2833.97, 3824.55, 6059.6, 10276.7", \
            "2296.16, 2684.51, 3636.01, 5842.3, 10017.8", \
            "2642.66, 3071.5, 3854.53, 5633.34, 9723.93", \
            "2870.89, 3329.19, 4203.73, 6090.05, 9713.53", \
            "2829.74, 3353.09, 4330.53, 6378.34, 10244.8");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4857.38, 5865.59, 7644.5, 11670, 18942.7", \
            "4497.68, 5393.88, 7207.43, 11366.4, 18783.6", \
            "4304.47, 5218.47, 6900.81, 10781.7, 18439.9", \
            "5706.21, 6370.81, 7540.65, 10610.9, 17918.1", \
            "8616.49, 9031.89, 10117.1, 12797.6, 18375.2");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3877.86, 4555.19, 5819.12, 8653.96, 14064.8", \
            "3801.08, 4474.2, 5715.54, 8521.78, 13931.9", \
            "3875.6, 4541.69, 5692.64, 8488.17, 13771.1", \
            "4319.22, 4882.32, 5986.4, 8690.9, 13784", \
            "5207.26, 5764.89, 6828.41, 9255.51, 14146.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8066.88, 9477.76, 11853.9, 17366.5, 27822", \
            "8108.35, 9400.42, 11859.5, 17397.5, 27870.8", \
            "8263.87, 9631.23, 11986.6, 17464.9, 27837.7", \
            "9244.83, 10375.9, 12644.6, 17927.2, 28189.7", \
            "12099.6, 12996.1, 14837.4, 19394.6, 29051.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2184.25, 2709.34, 3672.14, 5854.26, 10018", \
            "2231.17, 2606.72, 3514.88, 5680.84, 9781.85", \
            "2580.43, 3010.82, 3773.5, 5517.73, 9542.55", \
            "2811.42, 3277.26, 4126.99, 6030.88, 9540.86", \
            "2760.84, 3322.79, 4289.59, 6332.98, 10065.3");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4285.98, 5238.09, 7353.28, 11487.6, 18841.6", \
            "4329.36, 4849.48, 6968.4, 11036.9, 18748.5", \
            "4235.6, 5079.27, 6732.72, 9876.92, 18150.8", \
            "5662.38, 6221.41, 7400.68, 10470.2, 17671", \
            "8432.58, 8956.87, 10033.7, 12652.9, 18041.6");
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
          values ("4545.69, 5217.86, 6449.71, 9288.77, 14678.8", \
            "4529.46, 5208.3, 6401, 9219.72, 14535.7", \
            "4581.23, 5228.08, 6446.61, 9261.33, 14562.1", \
            "4924.98, 5564.62, 6743.34, 9482.12, 14683.2", \
            "5764.53, 6425.75, 7660.28, 10314, 15420.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8104.59, 9406.8, 11799.8, 17276.5, 27616.8", \
            "8194.1, 9498.3, 11835.5, 17229, 27739.8", \
            "8492.89, 9776.44, 12123, 17538.7, 27953.2", \
            "9411.92, 10601.5, 12880.6, 18110.3, 28199.6", \
            "11996.1, 13039.3, 15051.3, 19807.2, 29499");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4044.81, 4605.71, 5586.27, 7789.58, 12004.6", \
            "4000.21, 4539.62, 5524.52, 7691.39, 11840.3", \
            "4052.8, 4573.71, 5458.08, 7632.86, 11710.7", \
            "4236.85, 4767.79, 5712.59, 7820.87, 11717.2", \
            "4313.78, 4917.9, 5940.94, 8209.92, 12272");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5141.71, 6105.59, 7652.5, 11096.9, 18036.2", \
            "5091.13, 6020.55, 7552.92, 11014.6, 17963.6", \
            "4963.22, 5817.22, 7262.41, 10803.2, 17810.6", \
            "5478.7, 6214.84, 7476.94, 10882.4, 17558.5", \
            "7373.76, 8052.13, 9195.66, 12216.2, 18101.2");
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
          values ("4373.8, 5046.71, 6274.08, 9069.9, 14377.8", \
            "4393.5, 5061.57, 6281.52, 9084.43, 14417", \
            "4479.48, 5115.63, 6314.88, 9098.82, 14381.2", \
            "4824.26, 5457.38, 6637.38, 9315.2, 14531.9", \
            "5657.65, 6333.52, 7515.11, 10206.6, 15254.9");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7913.69, 9310.39, 11546.2, 17030.4, 27404.4", \
            "8089.35, 9305.04, 11661.1, 17080.3, 27424.4", \
            "8325.87, 9566.09, 11895.2, 17288.6, 27658.5", \
            "9167.48, 10347, 12566, 17745.1, 27953.3", \
            "11670.4, 12712.9, 14685.7, 19452.7, 29146.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3892.15, 4429.21, 5433.84, 7653.49, 11843.3", \
            "3806.29, 4357.01, 5365.34, 7618.8, 11807", \
            "3897.24, 4395.69, 5293.45, 7487.48, 11633.9", \
            "4093.54, 4639.04, 5581.62, 7670.17, 11571.2", \
            "4153.68, 4759.61, 5834.56, 8051.51, 12136.2");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5415.49, 6213.63, 7751.19, 11225.2, 18003.6", \
            "5241.67, 6086.6, 7699.96, 11324.4, 17996", \
            "5040.7, 5865.05, 7468.7, 10825.3, 17937.1", \
            "5600.15, 6239.42, 7552.9, 10910.8, 17619.4", \
            "7573.69, 8198.23, 9380.84, 12251.6, 18157");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4545.69, 5217.86, 6449.71, 9288.77, 14678.8", \
            "4529.46, 5208.3, 6401, 9219.72, 14535.7", \
            "4581.23, 5228.08, 6446.61, 9261.33, 14562.1", \
            "4924.98, 5564.62, 6743.34, 9482.12, 14683.2", \
            "5764.53, 6425.75, 7660.28, 10314, 15420.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8104.59, 9406.8, 11799.8, 17276.5, 27616.8", \
            "8194.1, 9498.3, 11835.5, 17229, 27739.8", \
            "8492.89, 9776.44, 12123, 17538.7, 27953.2", \
            "9411.92, 10601.5, 12880.6, 18110.3, 28199.6", \
            "11996.1, 13039.3, 15051.3, 19807.2, 29499");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4044.81, 4605.71, 5586.27, 7789.58, 12004.6", \
            "4000.21, 4539.62, 5524.52, 7691.39, 11840.3", \
            "4052.8, 4573.71, 5458.08, 7632.86, 11710.7", \
            "4236.85, 4767.79, 5712.59, 7820.87, 11717.2", \
            "4313.78, 4917.9, 5940.94, 8209.92, 12272");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5141.71, 6105.59, 7652.5, 11096.9, 18036.2", \
            "5091.13, 6020.55, 7552.92, 11014.6, 17963.6", \
            "4963.22, 5817.22, 7262.41, 10803.2, 17810.6", \
            "5478.7, 6214.84, 7476.94, 10882.4, 17558.5", \
            "7373.76, 8052.13, 9195.66, 12216.2, 18101.2");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.39149, -6.09584, -12.9671, -28.7618, -58.9195", \
            "-2.41271, -6.10982, -12.9668, -28.7631, -58.9069", \
            "-2.48694, -6.17488, -13.0214, -28.7928, -58.9407", \
            "-2.60166, -6.30874, -13.1765, -28.9336, -59.0485", \
            "-2.72838, -6.45099, -13.3505, -29.1983, -59.342");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-5.285, -9.02371, -15.9346, -31.7753, -61.9949", \
            "-5.3129, -9.0434, -15.9455, -31.7863, -61.992", \
            "-5.39032, -9.12057, -16.0152, -31.8247, -62.0133", \
            "-5.47703, -9.22624, -16.1494, -31.965, -62.1163", \
            "-5.6807, -9.41839, -16.3434, -32.1887, -62.3986");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.6965, -6.3948, -13.2596, -29.0468, -59.2044", \
            "-2.72328, -6.40231, -13.266, -29.0507, -59.1908", \
            "-2.75912, -6.47031, -13.3168, -29.0802, -59.2284", \
            "-2.89929, -6.59921, -13.4679, -29.219, -59.3218", \
            "-3.02746, -6.74143, -13.64, -29.481, -59.6255");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.03515, -6.73104, -15.6682, -31.506, -61.7513", \
            "-5.04702, -6.7391, -15.6777, -31.5236, -61.746", \
            "-5.12398, -8.85076, -15.7398, -29.4194, -61.7608", \
            "-5.19819, -8.95708, -15.8787, -31.6888, -61.8589", \
            "-5.41105, -9.1555, -16.0774, -31.9284, -62.1525");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.72567, -7.42603, -14.3009, -30.0944, -60.2779", \
            "-3.74088, -7.43706, -14.3127, -30.1193, -60.3097", \
            "-3.78987, -7.47822, -14.3322, -30.1227, -60.3028", \
            "-3.91826, -7.61875, -14.4817, -30.2342, -60.3838", \
            "-4.07011, -7.78908, -14.7006, -30.5114, -60.6452");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.22542, -7.91991, -14.7941, -30.5784, -60.7617", \
            "-4.2405, -7.9323, -14.8088, -30.6089, -60.8175", \
            "-4.29053, -7.97818, -14.8397, -30.6324, -60.8086", \
            "-4.41718, -8.1186, -14.9803, -30.734, -60.894", \
            "-4.5769, -8.29983, -15.183, -31.0174, -61.1651");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.76469, -7.46029, -14.3342, -30.1345, -60.3153", \
            "-3.79629, -7.4741, -14.348, -30.1547, -60.3427", \
            "-3.8393, -7.51994, -14.3759, -30.1645, -60.3468", \
            "-3.957, -7.65846, -14.521, -30.2749, -60.431", \
            "-4.10068, -7.83184, -14.7289, -30.5631, -60.6948");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.18833, -7.88115, -14.7534, -30.5534, -60.734", \
            "-4.19599, -7.89013, -14.7669, -30.5702, -60.7635", \
            "-4.2507, -7.93648, -14.792, -30.5768, -60.762", \
            "-4.37618, -8.07728, -14.9382, -30.6875, -60.8334", \
            "-4.52826, -8.24551, -15.158, -30.9685, -61.1049");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.72567, -7.42603, -14.3009, -30.0944, -60.2779", \
            "-3.74088, -7.43706, -14.3127, -30.1193, -60.3097", \
            "-3.78987, -7.47822, -14.3322, -30.1227, -60.3028", \
            "-3.91826, -7.61875, -14.4817, -30.2342, -60.3838", \
            "-4.07011, -7.78908, -14.7006, -30.5114, -60.6452");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.22542, -7.91991, -14.7941, -30.5784, -60.7617", \
            "-4.2405, -7.9323, -14.8088, -30.6089, -60.8175", \
            "-4.29053, -7.97818, -14.8397, -30.6324, -60.8086", \
            "-4.41718, -8.1186, -14.9803, -30.734, -60.894", \
            "-4.5769, -8.29983, -15.183, -31.0174, -61.1651");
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
          values ("3629.15, 4313.53, 5574.54, 8385.48, 13752", \
            "3562.72, 4216.64, 5453.36, 8231.68, 13567.6", \
            "3709.82, 4297.23, 5435.98, 8188.07, 13441.8", \
            "4069.42, 4658.69, 5732.24, 8371.94, 13433.4", \
            "4942.34, 5486.1, 6534.17, 9001.87, 13784.8");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7569.09, 8884.25, 11318.1, 16805.2, 27201.2", \
            "7645.36, 8948, 11321.5, 16872.2, 27250.4", \
            "7923.35, 9166.79, 11503.8, 16955, 27398.3", \
            "8853.45, 10002, 12169.9, 17443.4, 27642.3", \
            "11856, 12733.1, 14513, 19020.3, 28589.1");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("1966.78, 2481.12, 3438.18, 5622.08, 9700.18", \
            "2100.73, 2447.96, 3288.94, 5427.2, 9504.95", \
            "2454.49, 2855.96, 3600.54, 5298.13, 9285.6", \
            "2697.25, 3146.14, 3976.31, 5873.95, 9364.23", \
            "2635.1, 3195.23, 4150.68, 6215.36, 9924.73");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3929.36, 5148.45, 6891.8, 10939.4, 18450", \
            "3841.41, 4812.94, 6526.53, 10568, 18176.9", \
            "3979.72, 4609.73, 6232.91, 10001, 17577.5", \
            "5387.63, 5974.08, 7095.08, 10060, 17143.4", \
            "8193.04, 8768.85, 9661.43, 12323.8, 17688.9");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3648.33, 4319.78, 5555.51, 8391.29, 13781.7", \
            "3585.57, 4239.81, 5469.59, 8253.59, 13626.1", \
            "3711.83, 4364.34, 5478.29, 8210.31, 13489.4", \
            "4116.75, 4677.37, 5762.13, 8444.52, 13497", \
            "4950.76, 5514.21, 6578.93, 9035.45, 13880.2");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7561.03, 8887.39, 11318.3, 16822.6, 27373.5", \
            "7604.89, 8886.68, 11306, 16848.9, 27398.5", \
            "7895.23, 9181.17, 11523.5, 16975.8, 27441.9", \
            "8876.95, 9991.95, 12218.6, 17476, 27772.8", \
            "11813.9, 12726.1, 14465.6, 19027.1, 28665.1");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2189.41, 2705.75, 3670.01, 5829.07, 9980", \
            "2230.3, 2610.04, 3509.28, 5640.64, 9751.87", \
            "2534.73, 2982.14, 3732.41, 5512.27, 9507.33", \
            "2756.37, 3222.66, 4071.26, 5975.78, 9503.86", \
            "2673.71, 3231.65, 4191.82, 6248.9, 9991.65");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4167.5, 5006.77, 6723.29, 10537.5, 18201.4", \
            "3840.96, 4788.55, 6309.57, 10068.9, 18389.1", \
            "3885.17, 4627.51, 6433.3, 9623.62, 17760.6", \
            "5290.04, 6067.59, 7190.22, 10160.3, 16590.6", \
            "8200.94, 8817.4, 9761, 12402.5, 17745.2");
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
          values ("4319.58, 4972.46, 6175.91, 8954.44, 14214.8", \
            "4332.35, 4968.17, 6188.77, 8975.42, 14265.8", \
            "4404.99, 5025.73, 6212.66, 8978.21, 14225.7", \
            "4708.96, 5352.16, 6515.49, 9206.75, 14395.9", \
            "5509.28, 6191.87, 7356.11, 10062.1, 15084.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7636.12, 8908.12, 11256.7, 16674.6, 27075.9", \
            "7765.29, 9000.69, 11352.5, 16771.7, 27144.6", \
            "8046.29, 9276.24, 11592.9, 16983.4, 27379.9", \
            "8884.86, 10044.1, 12302, 17513.3, 27588.1", \
            "11459, 12498.9, 14428.2, 19190.2, 28879.3");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3807.73, 4343.9, 5358.83, 7571.55, 11754", \
            "3734.31, 4286.05, 5286.44, 7526.98, 11717", \
            "3836.63, 4327.83, 5223.42, 7403.79, 11538", \
            "4024.28, 4546.44, 5507.28, 7591.02, 11478.4", \
            "4064.32, 4671.2, 5751.59, 7977.35, 12046.4");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5107.55, 5908.59, 7533.92, 10898.7, 17721.6", \
            "5035.08, 5880.63, 7445.12, 11055.6, 17708.7", \
            "4807.71, 5669.35, 7210.97, 10651, 17649.9", \
            "5398.16, 6098.46, 7371.69, 10667.8, 17322.3", \
            "7391.17, 7996.64, 9217.22, 12026.9, 17913.8");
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
          values ("4332.37, 5007.59, 6210.8, 9027.09, 14402.4", \
            "4319.38, 4984.32, 6181.15, 8972.3, 14244.8", \
            "4378.13, 5004.92, 6206.66, 9013.1, 14292.1", \
            "4691.01, 5331.01, 6510.06, 9226.22, 14401", \
            "5479.93, 6148.14, 7377.32, 10035.2, 15125.2");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7638.65, 8938.02, 11289.2, 16806, 27249.7", \
            "7727.57, 8991.8, 11368.2, 16807.8, 27253.7", \
            "8039.11, 9302.35, 11603.3, 17075.1, 27449.5", \
            "8985.53, 10152.1, 12427.8, 17590.2, 27703.2", \
            "11630.5, 12693.4, 14624.7, 19378, 29077.7");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3889.35, 4394.83, 5394.74, 7608.04, 11819", \
            "3826.18, 4362.77, 5332.46, 7517.35, 11642.5", \
            "3891.95, 4390.38, 5290.17, 7444.9, 11552.1", \
            "4074.39, 4605.89, 5553.06, 7642.91, 11527.4", \
            "4122.34, 4735.67, 5766.78, 8037.09, 12082.8");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4929.18, 5634.78, 7272.44, 10830.4, 17692.6", \
            "4710.05, 5676.75, 7225.14, 10710.6, 17573", \
            "4634.28, 5488.71, 6999.52, 10455.5, 17463.3", \
            "5233.43, 5937, 7206.61, 10421, 17198.7", \
            "7095.39, 7725.66, 8949.65, 11907, 17733.7");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4332.37, 5007.59, 6210.8, 9027.09, 14402.4", \
            "4332.35, 4984.32, 6188.77, 8975.42, 14265.8", \
            "4404.99, 5025.73, 6212.66, 9013.1, 14292.1", \
            "4708.96, 5352.16, 6515.49, 9226.22, 14401", \
            "5509.28, 6191.87, 7377.32, 10062.1, 15125.2");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7638.65, 8938.02, 11289.2, 16806, 27249.7", \
            "7765.29, 8991.8, 11352.5, 16771.7, 27144.6", \
            "8046.29, 9276.24, 11592.9, 17075.1, 27449.5", \
            "8884.86, 10044.1, 12302, 17590.2, 27703.2", \
            "11459, 12498.9, 14624.7, 19190.2, 29077.7");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3889.35, 4394.83, 5394.74, 7608.04, 11819", \
            "3826.18, 4362.77, 5332.46, 7526.98, 11717", \
            "3891.95, 4390.38, 5290.17, 7444.9, 11552.1", \
            "4074.39, 4605.89, 5553.06, 7642.91, 11527.4", \
            "4122.34, 4735.67, 5766.78, 8037.09, 12082.8");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4929.18, 5634.78, 7272.44, 10830.4, 17692.6", \
            "4710.05, 5676.75, 7225.14, 11055.6, 17708.7", \
            "4634.28, 5488.71, 6999.52, 10455.5, 17463.3", \
            "5233.43, 5937, 7206.61, 10421, 17198.7", \
            "7095.39, 7725.66, 8949.65, 11907, 17733.7");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.22708, -6.92312, -13.7966, -29.5808, -59.7708", \
            "-3.24876, -6.93888, -13.8059, -29.5881, -59.7481", \
            "-3.32365, -7.00981, -13.8579, -29.6249, -59.7835", \
            "-3.42589, -7.14298, -14.0057, -29.7608, -59.8804", \
            "-3.56037, -7.28182, -14.1826, -30.0232, -60.1541");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.39149, -8.19637, -15.1134, -30.9557, -61.1603", \
            "-4.48223, -8.21917, -15.1276, -30.9563, -61.1667", \
            "-4.56023, -8.2934, -15.185, -30.995, -61.1934", \
            "-4.65464, -8.40088, -15.3225, -31.1434, -61.288", \
            "-4.85692, -8.60639, -15.5153, -31.3689, -61.5743");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.03515, -6.73104, -13.6026, -29.3841, -59.5362", \
            "-3.04987, -6.7391, -13.6082, -29.3881, -59.5344", \
            "-3.12096, -6.8094, -13.6533, -29.4194, -59.5692", \
            "-3.2287, -6.93419, -13.8019, -29.5535, -59.6643", \
            "-3.35598, -7.07337, -13.9696, -29.8153, -59.9662");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.6965, -6.3948, -13.2596, -29.0468, -61.3864", \
            "-2.72328, -6.40231, -13.266, -29.0507, -61.3716", \
            "-2.75912, -6.47031, -15.4049, -29.0802, -61.4101", \
            "-2.89929, -8.62458, -15.5451, -31.3577, -59.3218", \
            "-5.08026, -8.82728, -15.7415, -31.5888, -61.8062");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.22542, -7.91991, -14.7941, -30.5784, -60.7617", \
            "-4.2405, -7.9323, -14.8088, -30.6089, -60.8175", \
            "-4.29053, -7.97818, -14.8397, -30.6324, -60.8086", \
            "-4.41718, -8.1186, -14.9803, -30.734, -60.894", \
            "-4.5769, -8.29983, -15.183, -31.0174, -61.1651");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.72567, -7.42603, -14.3009, -30.0944, -60.2779", \
            "-3.74088, -7.43706, -14.3127, -30.1193, -60.3097", \
            "-3.78987, -7.47822, -14.3322, -30.1227, -60.3028", \
            "-3.91826, -7.61875, -14.4817, -30.2342, -60.3838", \
            "-4.07011, -7.78908, -14.7006, -30.5114, -60.6452");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.18833, -7.88115, -14.7534, -30.5534, -60.734", \
            "-4.19599, -7.89013, -14.7669, -30.5702, -60.7635", \
            "-4.2507, -7.93648, -14.792, -30.5768, -60.762", \
            "-4.37618, -8.07728, -14.9382, -30.6875, -60.8334", \
            "-4.52826, -8.24551, -15.158, -30.9685, -61.1049");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.76469, -7.46029, -14.3342, -30.1345, -60.3153", \
            "-3.79629, -7.4741, -14.348, -30.1547, -60.3427", \
            "-3.8393, -7.51994, -14.3759, -30.1645, -60.3468", \
            "-3.957, -7.65846, -14.521, -30.2749, -60.431", \
            "-4.10068, -7.83184, -14.7289, -30.5631, -60.6948");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.18833, -7.88115, -14.7534, -30.5534, -60.734", \
            "-4.2405, -7.89013, -14.8088, -30.6089, -60.8175", \
            "-4.29053, -7.97818, -14.8397, -30.5768, -60.762", \
            "-4.41718, -8.1186, -14.9803, -30.6875, -60.8334", \
            "-4.5769, -8.29983, -15.158, -31.0174, -61.1049");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.76469, -7.46029, -14.3342, -30.1345, -60.3153", \
            "-3.79629, -7.4741, -14.348, -30.1193, -60.3097", \
            "-3.8393, -7.51994, -14.3759, -30.1645, -60.3468", \
            "-3.957, -7.65846, -14.521, -30.2749, -60.431", \
            "-4.10068, -7.83184, -14.7289, -30.5631, -60.6948");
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
