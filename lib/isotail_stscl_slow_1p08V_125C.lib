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
      capacitance : 2.57146;
    }
    pin (A0_N) {
      direction : input;
      capacitance : 2.58926;
    }
    pin (A1) {
      direction : input;
      capacitance : 1.82435;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 1.82925;
    }
    pin (S) {
      direction : input;
      capacitance : 1.93758;
    }
    pin (S_N) {
      direction : input;
      capacitance : 1.87803;
    }
    pin (VBN) {
      direction : input;
      capacitance : 6.9696;
    }
    pin (VBP) {
      direction : input;
      capacitance : 6.46145;
    }
    pin (Y) {
      direction : output;
      function : "(!S & A0) | (S & A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3837.01, 4462.42, 5601.78, 8195.83, 12964.8", \
            "3819.49, 4418.54, 5548.23, 8146.86, 12843.1", \
            "4011.9, 4565.37, 5620.8, 8148.41, 12776", \
            "4552.46, 5087.44, 6094.06, 8422.42, 12885.7", \
            "5763.96, 6294.67, 7227.01, 9445.43, 13658.1");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7609.75, 8826.05, 11152.7, 16364, 25783.3", \
            "7727.56, 8963.92, 11232.3, 16409.8, 25844.2", \
            "8069.52, 9267.91, 11460.5, 16570.3, 25893", \
            "9490.04, 10479.2, 12463.1, 17208.4, 26278.5", \
            "13241.1, 14101.7, 15696.1, 19711.1, 28001.2");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("2111.21, 2608.92, 3536.93, 5623.91, 9325.2", \
            "2183.3, 2531.03, 3370.43, 5422.31, 9110.32", \
            "2477.21, 2875.13, 3586.56, 5251.49, 8898.42", \
            "2640.69, 3073.89, 3887.32, 5693.85, 8909.66", \
            "2398.36, 2950.3, 3881.54, 5800.51, 9253.63");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("5369.84, 6267.7, 7888.56, 11529.6, 17725.1", \
            "5167.61, 6016.21, 7580.02, 11161.2, 17592.1", \
            "5150.12, 5987.77, 7463.17, 10882.1, 17167.4", \
            "6635.6, 7167.18, 8194.64, 11100.8, 17019.9", \
            "10188.7, 10657.4, 11491.4, 13611.5, 18163.1");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4165.14, 4779.82, 5971.43, 8598.91, 13415.4", \
            "4122.71, 4759.15, 5911.16, 8542.48, 13316.6", \
            "4250.59, 4829.1, 5923.43, 8437.04, 13181.7", \
            "4729.33, 5296.6, 6312.89, 8717.5, 13193.7", \
            "5918.62, 6435.45, 7392.26, 9602.21, 13886.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8208.13, 9469.2, 11769.8, 17017.4, 26430", \
            "8263.79, 9537.2, 11807.2, 17088.3, 26435", \
            "8575.15, 9750.49, 11997.9, 17182.5, 26619.9", \
            "9775.68, 10823.4, 12900.6, 17775, 26959.9", \
            "13430.7, 14383.1, 16001.6, 20090.1, 28463.5");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("2083.62, 2565.26, 3438.5, 5487.9, 9102.45", \
            "2162.56, 2518.23, 3351.02, 5321.69, 8932.52", \
            "2437.68, 2838.79, 3578.34, 5217.17, 8726.8", \
            "2585.7, 3052.86, 3837.13, 5620.46, 8809.08", \
            "2376.46, 2905.99, 3824.53, 5758.65, 9176.97");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("5573.26, 6413.58, 7962.85, 11461.4, 17579.5", \
            "5421.33, 6213.57, 7695.96, 11124.3, 17437.9", \
            "5538.91, 6286.31, 7640.74, 10873.8, 16970.3", \
            "6970.29, 7487.65, 8436.98, 11199.6, 16922.1", \
            "10486.9, 10941.7, 11592.3, 13770.9, 18080.6");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0 & A1";
        sdf_cond : "!A0 & A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4464.31, 5073.94, 6231.62, 8908.58, 13698.8", \
            "4487.03, 5127.38, 6288.5, 8895.43, 13678.4", \
            "4637.92, 5245.99, 6375.37, 8949.64, 13703.4", \
            "5136.98, 5731.65, 6822.19, 9344.37, 13945.6", \
            "6129.87, 6749.61, 7846.81, 10360.9, 14859.2");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8208.96, 9449.84, 11738.4, 16920.5, 26282.8", \
            "8308.06, 9528.08, 11786.6, 16983.3, 26342.3", \
            "8624.21, 9838.43, 12023.2, 17097.7, 26383.4", \
            "9792.19, 10891.5, 12949.4, 17856.4, 26941", \
            "12982.7, 13897, 15748.4, 20035.7, 28539");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3339.67, 3820.26, 4701.99, 6679.13, 10286.9", \
            "3267.04, 3740.29, 4627.38, 6622.32, 10260.8", \
            "3386.81, 3826.29, 4636.95, 6555.31, 10120.7", \
            "3584.27, 4055.31, 4928.48, 6820.19, 10226.8", \
            "3491.58, 4080.61, 5066.36, 7207.71, 10751.8");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4688.03, 5448.98, 6825.34, 9885.61, 15879.3", \
            "4549.73, 5320.57, 6733.61, 10012.4, 15919.5", \
            "4550.94, 5286.04, 6696.15, 9937.32, 15782.3", \
            "5636.23, 6202.52, 7338.08, 10133.9, 15796.8", \
            "8382.11, 8860.55, 9835.81, 12317.4, 17135.3");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0 & !A1";
        sdf_cond : "A0 & !A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4052.57, 4665.78, 5819.42, 8398.18, 13146", \
            "4088.77, 4691.45, 5818.11, 8386.02, 13124.1", \
            "4279.08, 4851.41, 5940.9, 8499.14, 13179.5", \
            "4829.95, 5409.86, 6498.03, 8929.89, 13477.7", \
            "5894.65, 6521.25, 7626.5, 10102.9, 14559.9");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7624.89, 8848.54, 11092.5, 16286.5, 25648.1", \
            "7710.62, 8943.5, 11176, 16332.2, 25697.5", \
            "8058.21, 9194.09, 11414, 16466.4, 25776.4", \
            "9284.39, 10359.9, 12372.8, 17204, 26203.9", \
            "12498.7, 13402.3, 15242.1, 19517.4, 27985.2");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3209.33, 3728.35, 4677.68, 6781.32, 10501.4", \
            "3155.8, 3666.31, 4607.13, 6698.65, 10462.6", \
            "3325.44, 3784.28, 4634.8, 6631.94, 10316.4", \
            "3533.43, 4020.38, 4904.64, 6883.12, 10364.5", \
            "3427.66, 3996.39, 4989.07, 7157.41, 10824.3");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4997.74, 5923.27, 7426.06, 10643.5, 16594.2", \
            "4892.95, 5800.38, 7254.93, 10444.6, 16478.1", \
            "4915.76, 5714.54, 7169.9, 10468.1, 16135.5", \
            "5952.65, 6584.6, 7715.98, 10538.1, 16275.7", \
            "8776.56, 9122.99, 10168, 12676.1, 17490.3");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4464.31, 5073.94, 6231.62, 8908.58, 13698.8", \
            "4487.03, 5127.38, 6288.5, 8895.43, 13678.4", \
            "4637.92, 5245.99, 6375.37, 8949.64, 13703.4", \
            "5136.98, 5731.65, 6822.19, 9344.37, 13945.6", \
            "6129.87, 6749.61, 7846.81, 10360.9, 14859.2");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("8208.96, 9449.84, 11738.4, 16920.5, 26282.8", \
            "8308.06, 9528.08, 11786.6, 16983.3, 26342.3", \
            "8624.21, 9838.43, 12023.2, 17097.7, 26383.4", \
            "9792.19, 10891.5, 12949.4, 17856.4, 26941", \
            "12982.7, 13897, 15748.4, 20035.7, 28539");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3339.67, 3820.26, 4701.99, 6781.32, 10501.4", \
            "3267.04, 3740.29, 4627.38, 6698.65, 10462.6", \
            "3386.81, 3826.29, 4636.95, 6631.94, 10316.4", \
            "3584.27, 4055.31, 4928.48, 6883.12, 10364.5", \
            "3491.58, 4080.61, 5066.36, 7207.71, 10824.3");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4688.03, 5448.98, 6825.34, 10643.5, 16594.2", \
            "4549.73, 5320.57, 6733.61, 10444.6, 16478.1", \
            "4550.94, 5286.04, 6696.15, 10468.1, 16135.5", \
            "5636.23, 6202.52, 7338.08, 10538.1, 16275.7", \
            "8382.11, 8860.55, 9835.81, 12317.4, 17490.3");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.24281, -4.26712, -9.87294, -22.6934, -45.9784", \
            "-1.26024, -4.28419, -9.87077, -22.6906, -45.965", \
            "-1.31479, -4.33544, -9.9073, -22.6981, -45.9779", \
            "-1.38973, -4.42526, -10.0178, -22.8041, -46.0284", \
            "-1.45632, -4.49909, -10.1046, -22.9702, -46.254");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-4.71811, -7.74246, -13.3289, -26.1356, -49.4139", \
            "-4.73772, -7.75982, -13.3429, -26.1436, -49.4222", \
            "-4.77273, -7.79718, -13.3788, -26.1722, -49.4329", \
            "-4.83807, -7.86777, -13.4547, -26.25, -49.4962", \
            "-4.91211, -7.94812, -13.5628, -26.4006, -49.6618");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.75876, -4.78083, -10.3659, -23.1745, -46.4464", \
            "-1.77309, -4.78501, -10.3708, -23.1739, -46.4444", \
            "-1.82295, -4.83253, -10.3999, -23.1914, -46.4539", \
            "-1.88896, -4.91615, -10.5041, -23.2865, -46.5141", \
            "-1.94776, -4.98467, -10.5981, -23.4463, -46.7319");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-4.25775, -7.28431, -12.8729, -25.682, -48.9504", \
            "-4.27677, -7.29963, -12.8832, -25.6888, -48.9579", \
            "-4.31295, -7.34094, -12.9224, -25.7117, -48.967", \
            "-4.37511, -7.40584, -12.9885, -25.7889, -49.022", \
            "-4.45223, -7.49129, -13.097, -25.9354, -49.1949");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.93691, -5.94742, -11.5373, -24.3545, -47.6338", \
            "-2.94021, -5.95106, -11.5446, -24.356, -47.6438", \
            "-2.97403, -5.98127, -11.5556, -24.3554, -47.6391", \
            "-3.05496, -6.07026, -11.6498, -24.4242, -47.6787", \
            "-3.1163, -6.1456, -11.7478, -24.5888, -47.8501");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.08814, -6.11015, -11.7011, -24.5105, -47.7999", \
            "-3.09614, -6.11736, -11.7058, -24.5197, -47.8171", \
            "-3.13278, -6.14702, -11.7213, -24.5304, -47.8212", \
            "-3.20632, -6.2318, -11.819, -24.5975, -47.8504", \
            "-3.27336, -6.30242, -11.9151, -24.7613, -48.022");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.51189, -5.53384, -11.1283, -23.9495, -47.2319", \
            "-2.51915, -5.53805, -11.1292, -23.954, -47.245", \
            "-2.55581, -5.57311, -11.1545, -23.9589, -47.2416", \
            "-2.62884, -5.65684, -11.2459, -24.0258, -47.2792", \
            "-2.6959, -5.73032, -11.3499, -24.1897, -47.4534");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.49617, -6.50813, -12.0963, -24.9134, -48.1974", \
            "-3.50034, -6.51107, -12.1041, -24.9115, -48.2083", \
            "-3.53769, -6.54275, -12.1216, -24.9243, -48.2184", \
            "-3.61691, -6.63326, -12.2146, -24.9892, -48.2426", \
            "-3.67993, -6.70692, -12.3137, -25.1557, -48.4158");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.93691, -5.94742, -11.5373, -24.3545, -47.6338", \
            "-2.94021, -5.95106, -11.5446, -24.356, -47.6438", \
            "-2.97403, -5.98127, -11.5556, -24.3554, -47.6391", \
            "-3.05496, -6.07026, -11.6498, -24.4242, -47.6787", \
            "-3.1163, -6.1456, -11.7478, -24.5888, -47.8501");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.08814, -6.11015, -11.7011, -24.9134, -48.1974", \
            "-3.09614, -6.11736, -11.7058, -24.9115, -48.2083", \
            "-3.13278, -6.14702, -11.7213, -24.9243, -48.2184", \
            "-3.20632, -6.2318, -11.819, -24.9892, -48.2426", \
            "-3.27336, -6.30242, -11.9151, -24.7613, -48.4158");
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
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3656.48, 4297.71, 5414.11, 8055.56, 12808.8", \
            "3627.74, 4233.37, 5371.95, 7962.31, 12663.1", \
            "3800.98, 4360.02, 5399.35, 7905.71, 12577", \
            "4308.79, 4834.34, 5818.78, 8174.86, 12724.2", \
            "5423.59, 5949.52, 6910.92, 9191.8, 13340.1");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7398.28, 8629.05, 10896.4, 15991.2, 25316.1", \
            "7473.56, 8695.64, 10906.9, 16066.7, 25472.6", \
            "7818.67, 9010.4, 11184.9, 16268.8, 25588.7", \
            "9168.22, 10196.2, 12175.5, 16961.3, 26038.9", \
            "13066.8, 13816.9, 15424.2, 19433.4, 27654.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("1790.41, 2277.19, 3155.76, 5198.86, 8839.75", \
            "1973.09, 2311.8, 3031.95, 5015.16, 8680.14", \
            "2268.02, 2649.71, 3347.74, 4949.99, 8431.62", \
            "2410.18, 2859.51, 3654.9, 5380.62, 8523.08", \
            "2172.67, 2708.64, 3623.7, 5581.44, 8946.46");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4589.79, 5459.1, 7066.19, 10727.1, 16924.5", \
            "4405.57, 5233.49, 6757.78, 10284.2, 16828.2", \
            "4429.63, 5247.69, 6694.8, 10073.2, 16386.9", \
            "6181.67, 6728.95, 7670.22, 10394.4, 16289.7", \
            "9868.91, 10228, 11027.5, 13128.3, 17510.9");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3878.2, 4509.96, 5642.84, 8275.48, 13015.2", \
            "3839.37, 4451.42, 5605.54, 8183.64, 12901.3", \
            "3979.8, 4556.7, 5621.1, 8120.1, 12817.7", \
            "4446.64, 5003.57, 6014.04, 8406.78, 12857", \
            "5560.36, 6087.24, 7059.52, 9286.85, 13527.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7573.13, 8843.02, 11125, 16334.9, 25789.5", \
            "7651.26, 8909.02, 11200, 16362.8, 25881.4", \
            "8005.15, 9193.7, 11434.7, 16509.6, 25982.8", \
            "9385.22, 10353.8, 12392.7, 17205.8, 26361.3", \
            "13112.4, 13930.4, 15604.2, 19660.3, 27978.9");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("2071.46, 2534.21, 3393.55, 5413.19, 8999.19", \
            "2137.99, 2498.1, 3311.78, 5260.7, 8839.88", \
            "2389.23, 2803.38, 3522.75, 5166.97, 8642.79", \
            "2492.4, 2959.31, 3749.65, 5530.75, 8724.32", \
            "2219.55, 2767.83, 3683.37, 5623.27, 8994.19");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3806.4, 4679.82, 7316.44, 10802.8, 16927.8", \
            "3710.18, 5581.26, 7063.7, 10486.6, 16797.8", \
            "4912.96, 5719.73, 7048.04, 10253.3, 16375.2", \
            "6520.6, 7028.59, 7978.16, 10654.5, 16342.3", \
            "9961.48, 10480.8, 11143.6, 13337.8, 17608.6");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A0 & A1";
        sdf_cond : "!A0 & A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3948.13, 4556.95, 5681.89, 8292.24, 13043.2", \
            "3985.18, 4582.29, 5710.42, 8280.79, 12932.5", \
            "4152.64, 4724.76, 5795.84, 8328.86, 13023.7", \
            "4693.89, 5263.64, 6332.72, 8775.86, 13291.8", \
            "5689.1, 6319.28, 7429.86, 9945.04, 14368.6");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7297.26, 8508.9, 10750.4, 15904, 25228.1", \
            "7402.57, 8595.04, 10817, 15894.4, 25323.2", \
            "7733.16, 8899.5, 11040.4, 16109.6, 25317.6", \
            "9009.28, 10041.9, 12053.3, 16826.2, 25803.6", \
            "12269.1, 13123.5, 14937.2, 19203.5, 27647.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3134.62, 3628.8, 4584.32, 6673.93, 10375.6", \
            "3079.65, 3585.08, 4511.64, 6628.54, 10343.6", \
            "3245.8, 3704.33, 4555.61, 6546.98, 10206.3", \
            "3438.77, 3928.04, 4813.73, 6780.9, 10254.5", \
            "3307.7, 3874.44, 4880.52, 7045.34, 10691.4");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4804.01, 5579.08, 7122.11, 10362, 16239.7", \
            "4665.87, 5528.36, 6949.89, 10351.5, 16194.7", \
            "4675.17, 5445.69, 6908.96, 9982.91, 15790.5", \
            "5713.61, 6361.66, 7479.51, 10282.2, 15891.6", \
            "8558.99, 8909.83, 9960.26, 12414.2, 17185.6");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A0 & !A1";
        sdf_cond : "A0 & !A1";
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4199.82, 4808.6, 5954.68, 8583.74, 13354.8", \
            "4213.13, 4835.52, 5989.58, 8613.42, 13326.9", \
            "4373.82, 4962.24, 6076.03, 8641.89, 13395.5", \
            "4843.89, 5430.27, 6506.31, 9019.52, 13604.6", \
            "5773.56, 6398.92, 7514.02, 10038.2, 14551.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7636.57, 8857.61, 11111.5, 16337.3, 25671.8", \
            "7761.03, 8972.06, 11222, 16378.3, 25754.6", \
            "8087.38, 9283.66, 11469.3, 16530, 25790.3", \
            "9307.95, 10389.7, 12406.9, 17280.2, 26309.1", \
            "12548, 13409.9, 15318.8, 19554.3, 28061.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3154.99, 3619.59, 4496.4, 6456.73, 10114.2", \
            "3096.18, 3563.72, 4427.21, 6435.92, 9982.13", \
            "3215.87, 3661.27, 4459.45, 6359.9, 9903.13", \
            "3394.51, 3872.65, 4748.12, 6617.73, 10012.2", \
            "3261.29, 3861.68, 4845.04, 6989.15, 10532.8");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4322.52, 4999.91, 6415.16, 9569.6, 15510", \
            "4198.92, 4957.79, 6247.27, 9624.59, 15381.3", \
            "4216.52, 4910.7, 6308.58, 9527.22, 15305.9", \
            "5302.59, 5898.25, 6973.2, 9725.1, 15412.4", \
            "8101.09, 8572.17, 9561.01, 11998.4, 16781.9");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4199.82, 4808.6, 5954.68, 8583.74, 13354.8", \
            "4213.13, 4835.52, 5989.58, 8613.42, 13326.9", \
            "4373.82, 4962.24, 6076.03, 8641.89, 13395.5", \
            "4843.89, 5430.27, 6506.31, 9019.52, 13604.6", \
            "5773.56, 6398.92, 7514.02, 10038.2, 14551.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("7636.57, 8857.61, 11111.5, 16337.3, 25671.8", \
            "7761.03, 8972.06, 11222, 16378.3, 25754.6", \
            "8087.38, 9283.66, 11469.3, 16530, 25790.3", \
            "9307.95, 10389.7, 12406.9, 17280.2, 26309.1", \
            "12548, 13409.9, 15318.8, 19554.3, 28061.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("3154.99, 3628.8, 4584.32, 6673.93, 10375.6", \
            "3096.18, 3585.08, 4511.64, 6628.54, 10343.6", \
            "3245.8, 3704.33, 4555.61, 6546.98, 10206.3", \
            "3438.77, 3928.04, 4813.73, 6780.9, 10254.5", \
            "3307.7, 3874.44, 4880.52, 7045.34, 10691.4");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("4322.52, 5579.08, 7122.11, 10362, 16239.7", \
            "4198.92, 5528.36, 6949.89, 10351.5, 16194.7", \
            "4675.17, 5445.69, 6908.96, 9982.91, 15790.5", \
            "5713.61, 6361.66, 7479.51, 10282.2, 15891.6", \
            "8558.99, 8909.83, 9960.26, 12414.2, 17185.6");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.18246, -5.2048, -10.7963, -23.6146, -46.8973", \
            "-2.20008, -5.21914, -10.8029, -23.6157, -46.8972", \
            "-2.25263, -5.27083, -10.8408, -23.6284, -46.9057", \
            "-2.32078, -5.35213, -10.9441, -23.7326, -46.9645", \
            "-2.38186, -5.41611, -11.0325, -23.8933, -47.167");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.81603, -6.84168, -12.4268, -25.234, -48.5211", \
            "-3.83498, -6.85967, -12.4395, -25.2366, -48.5175", \
            "-3.87115, -6.89421, -12.4788, -25.2686, -48.5234", \
            "-3.93734, -6.97239, -12.5566, -25.3448, -48.5859", \
            "-4.0053, -7.04819, -12.6594, -25.5059, -48.76");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.17681, -5.19623, -10.7802, -23.5941, -46.8712", \
            "-2.18922, -5.2043, -10.7874, -23.5918, -46.8662", \
            "-2.23876, -5.25058, -10.8188, -23.607, -46.8766", \
            "-2.30262, -5.33128, -10.9178, -23.7011, -46.9342", \
            "-2.35769, -5.39129, -11.0072, -23.856, -47.1379");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-1.75876, -4.78083, -12.4697, -25.2776, -48.5323", \
            "-1.77309, -6.89269, -12.4775, -25.28, -48.5346", \
            "-3.90513, -6.9356, -12.5163, -25.3046, -48.5546", \
            "-3.97098, -7.00214, -12.5836, -25.3885, -48.6127", \
            "-4.04163, -7.08375, -12.6903, -25.534, -48.7905");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.08814, -6.11015, -11.7011, -24.5105, -47.7999", \
            "-3.09614, -6.11736, -11.7058, -24.5197, -47.8171", \
            "-3.13278, -6.14702, -11.7213, -24.5304, -47.8212", \
            "-3.20632, -6.2318, -11.819, -24.5975, -47.8504", \
            "-3.27336, -6.30242, -11.9151, -24.7613, -48.022");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.93691, -5.94742, -11.5373, -24.3545, -47.6338", \
            "-2.94021, -5.95106, -11.5446, -24.356, -47.6438", \
            "-2.97403, -5.98127, -11.5556, -24.3554, -47.6391", \
            "-3.05496, -6.07026, -11.6498, -24.4242, -47.6787", \
            "-3.1163, -6.1456, -11.7478, -24.5888, -47.8501");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.49617, -6.50813, -12.0963, -24.9134, -48.1974", \
            "-3.50034, -6.51107, -12.1041, -24.9115, -48.2083", \
            "-3.53769, -6.54275, -12.1216, -24.9243, -48.2184", \
            "-3.61691, -6.63326, -12.2146, -24.9892, -48.2426", \
            "-3.67993, -6.70692, -12.3137, -25.1557, -48.4158");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.51189, -5.53384, -11.1283, -23.9495, -47.2319", \
            "-2.51915, -5.53805, -11.1292, -23.954, -47.245", \
            "-2.55581, -5.57311, -11.1545, -23.9589, -47.2416", \
            "-2.62884, -5.65684, -11.2459, -24.0258, -47.2792", \
            "-2.6959, -5.73032, -11.3499, -24.1897, -47.4534");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-3.49617, -6.50813, -12.0963, -24.9134, -48.1974", \
            "-3.50034, -6.51107, -12.1041, -24.9115, -48.2083", \
            "-3.53769, -6.54275, -12.1216, -24.9243, -48.2184", \
            "-3.61691, -6.63326, -12.2146, -24.9892, -48.2426", \
            "-3.67993, -6.70692, -12.3137, -25.1557, -48.4158");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 5900, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 41");
          values ("-2.51189, -5.94742, -11.5373, -24.3545, -47.6338", \
            "-2.51915, -5.95106, -11.5446, -24.356, -47.6438", \
            "-2.97403, -5.98127, -11.5556, -24.3554, -47.6391", \
            "-3.05496, -6.07026, -11.6498, -24.4242, -47.6787", \
            "-3.1163, -6.1456, -11.7478, -24.5888, -47.8501");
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
