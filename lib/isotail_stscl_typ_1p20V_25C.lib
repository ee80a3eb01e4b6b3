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
      capacitance : 2.61278;
    }
    pin (A1) {
      direction : input;
      capacitance : 1.81426;
    }
    pin (A1_N) {
      direction : input;
      capacitance : 1.82607;
    }
    pin (S) {
      direction : input;
      capacitance : 2.07246;
    }
    pin (S_N) {
      direction : input;
      capacitance : 2.05132;
    }
    pin (VBN) {
      direction : input;
      capacitance : 7.13417;
    }
    pin (VBP) {
      direction : input;
      capacitance : 8.18704;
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
          values ("3734.14, 4432.58, 5668, 8478.38, 13877.7", \
            "3708.4, 4358.64, 5580.58, 8352.26, 13703.9", \
            "3838.15, 4464.6, 5617.79, 8303.98, 13616.4", \
            "4291.2, 4863.23, 5932.47, 8533.4, 13627.2", \
            "5187.08, 5729.39, 6785.37, 9237.32, 14071.7");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7763.47, 9068.9, 11486.8, 17032.8, 27442.6", \
            "7803.14, 9151.8, 11514.5, 17089, 27591.4", \
            "8122.73, 9374.76, 11748, 17142.3, 27658.6", \
            "9115.93, 10211.5, 12407.7, 17622.2, 27859.6", \
            "11983.9, 12879.5, 14685.9, 19290.1, 28905.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2288.73, 2832.1, 3821.47, 6057.68, 10244", \
            "2294.81, 2682.86, 3634.06, 5840.56, 10014.9", \
            "2641.03, 3069.94, 3853.06, 5631.55, 9722.05", \
            "2869.06, 3327.48, 4202.29, 6088.17, 9712.34", \
            "2827.69, 3351.2, 4328.67, 6375.76, 10243.2");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4854.32, 5860.21, 7664.32, 11670, 19017.9", \
            "4494.69, 5390.45, 7200.91, 11362.6, 18784.9", \
            "4301.55, 5215.11, 6897.79, 10777.4, 18435.6", \
            "5702.35, 6367.44, 7538.15, 10606.6, 17909.1", \
            "8614.03, 9029.16, 10115.2, 12795.9, 18371");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3880.53, 4555.04, 5822, 8662.32, 14079.4", \
            "3803.48, 4475.9, 5712.85, 8528.75, 13934", \
            "3881.27, 4544.37, 5694.42, 8488.76, 13774.3", \
            "4318.95, 4881.7, 5987.75, 8693.63, 13779.9", \
            "5206.61, 5764.39, 6828.01, 9249.2, 14146.7");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8061.93, 9475.08, 11846.9, 17342.9, 27821.4", \
            "8105.53, 9395.96, 11858.6, 17409.3, 27867.1", \
            "8261.16, 9625.31, 11984.5, 17455.5, 27879.6", \
            "9243.48, 10374.1, 12641.4, 17924.4, 28115.8", \
            "12097.3, 12993.7, 14836.4, 19394.4, 29049.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2186.83, 2711.83, 3674.46, 5856.53, 10019", \
            "2233.05, 2608.79, 3517.18, 5683.53, 9784.51", \
            "2581.02, 3011.73, 3774.68, 5519.96, 9545.18", \
            "2810.95, 3276.59, 4127.09, 6031.75, 9542.93", \
            "2759.76, 3322.47, 4288.89, 6330.16, 10065.6");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4273.59, 5236.29, 7383.52, 11483.1, 18886.6", \
            "4333.51, 4853.04, 6942.75, 11036.7, 18746.4", \
            "4235.83, 5079.08, 6732.13, 9876.01, 18148.6", \
            "5661.36, 6225.9, 7400.16, 10469.5, 17672.5", \
            "8430.7, 8960.14, 10032.1, 12657.3, 18041.4");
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
          values ("4543.04, 5216.82, 6446.74, 9288.07, 14677.3", \
            "4527.52, 5206.39, 6400.12, 9218.82, 14532.7", \
            "4579.42, 5226.29, 6446.3, 9259.3, 14560.2", \
            "4923.16, 5573.43, 6741.49, 9480.57, 14677", \
            "5762.46, 6423.75, 7646.11, 10311.8, 15418.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8102.64, 9403.6, 11794.6, 17275.7, 27614.6", \
            "8189.29, 9493.74, 11829.6, 17225.3, 27735.5", \
            "8488.83, 9772.05, 12091.7, 17534.7, 27948.8", \
            "9407.66, 10591.2, 12877.6, 18106.4, 28171.3", \
            "11992.5, 13035.6, 15021.3, 19802.7, 29492.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4042.7, 4604.09, 5584.44, 7788.15, 12001.2", \
            "3998.58, 4538, 5522.81, 7689.71, 11838.4", \
            "4051.38, 4565.98, 5456.52, 7631.35, 11709", \
            "4235.19, 4765.74, 5711.37, 7819.13, 11715.8", \
            "4311.74, 4915.95, 5939.01, 8209.95, 12270.4");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5137.23, 6102.89, 7648.81, 11094.7, 18018.6", \
            "5088.02, 6017.95, 7549.41, 11011.2, 17960", \
            "4960.82, 5824.84, 7266.78, 10800.9, 17808", \
            "5476.1, 6213.39, 7474.65, 10879.2, 17549.9", \
            "7371.99, 8049.56, 9195.72, 12215.3, 18098.5");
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
          values ("4370.25, 5043.8, 6269.37, 9066.28, 14369.9", \
            "4387.93, 5066.6, 6277.87, 9080.9, 14413.6", \
            "4475.06, 5112.33, 6311.6, 9096.05, 14377.6", \
            "4821.08, 5454.52, 6633.54, 9312.25, 14529.5", \
            "5654.5, 6330.51, 7511.68, 10205.9, 15251.1");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7907.42, 9305.12, 11537.9, 17024, 27399.3", \
            "8082.78, 9310.3, 11654.7, 17074.2, 27418.9", \
            "8320.8, 9558.64, 11889.7, 17282.3, 27652.2", \
            "9162, 10341.5, 12568.4, 17732.7, 27951", \
            "11665.1, 12707.6, 14679.1, 19450.7, 29140.3");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3888.72, 4421.21, 5432.1, 7652.41, 11843.7", \
            "3802.76, 4353.77, 5362, 7615.29, 11804", \
            "3894.11, 4392.69, 5290.34, 7484.39, 11630.7", \
            "4090.8, 4636.88, 5578.71, 7666.98, 11568.1", \
            "4150.3, 4756.33, 5832.28, 8048.31, 12133");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5410.58, 6195.85, 7754.73, 11207.9, 17979", \
            "5239.53, 6084.04, 7695.66, 11320.2, 17995", \
            "5035.68, 5859.73, 7469.35, 10825.1, 17932.9", \
            "5596.24, 6221.28, 7550.23, 10907.2, 17626.3", \
            "7571.48, 8195.09, 9381.56, 12247.7, 18153.1");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4543.04, 5216.82, 6446.74, 9288.07, 14677.3", \
            "4527.52, 5206.39, 6400.12, 9218.82, 14532.7", \
            "4579.42, 5226.29, 6446.3, 9259.3, 14560.2", \
            "4923.16, 5573.43, 6741.49, 9480.57, 14677", \
            "5762.46, 6423.75, 7646.11, 10311.8, 15418.3");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("8102.64, 9403.6, 11794.6, 17275.7, 27614.6", \
            "8189.29, 9493.74, 11829.6, 17225.3, 27735.5", \
            "8488.83, 9772.05, 12091.7, 17534.7, 27948.8", \
            "9407.66, 10591.2, 12877.6, 18106.4, 28171.3", \
            "11992.5, 13035.6, 15021.3, 19802.7, 29492.6");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4042.7, 4604.09, 5584.44, 7788.15, 12001.2", \
            "3998.58, 4538, 5522.81, 7689.71, 11838.4", \
            "4051.38, 4565.98, 5456.52, 7631.35, 11709", \
            "4235.19, 4765.74, 5711.37, 7819.13, 11715.8", \
            "4311.74, 4915.95, 5939.01, 8209.95, 12270.4");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5137.23, 6102.89, 7648.81, 11094.7, 18018.6", \
            "5088.02, 6017.95, 7549.41, 11011.2, 17960", \
            "4960.82, 5824.84, 7266.78, 10800.9, 17808", \
            "5476.1, 6213.39, 7474.65, 10879.2, 17549.9", \
            "7371.99, 8049.56, 9195.72, 12215.3, 18098.5");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.39659, -6.10088, -12.9725, -28.7669, -58.9245", \
            "-2.41767, -6.11482, -12.9718, -28.7684, -58.9121", \
            "-2.49187, -6.17984, -13.0264, -28.7977, -58.9457", \
            "-2.60655, -6.31373, -13.1815, -28.9386, -59.0437", \
            "-2.73315, -6.45611, -13.3554, -29.2057, -59.3467");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-5.27973, -9.01848, -15.9253, -31.7708, -61.9938", \
            "-5.30769, -9.03832, -15.9401, -31.7823, -61.98", \
            "-5.38487, -9.1157, -16.0097, -31.8217, -62.0104", \
            "-5.47205, -9.22053, -16.1442, -31.959, -62.1134", \
            "-5.67532, -9.41375, -16.3386, -32.1827, -62.3983");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.69583, -6.39431, -13.2586, -29.0462, -59.2015", \
            "-2.72385, -6.40118, -13.2655, -29.049, -59.1897", \
            "-2.75847, -6.46935, -13.3187, -29.0792, -59.2276", \
            "-2.89805, -6.59791, -13.4671, -29.218, -59.3297", \
            "-3.02632, -6.73998, -13.6387, -29.4841, -59.6242");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.03613, -6.73219, -15.6735, -31.5104, -61.7207", \
            "-5.04809, -6.74011, -15.6748, -31.5197, -61.7271", \
            "-5.12459, -8.85126, -15.7426, -29.4208, -61.7454", \
            "-5.19848, -8.95789, -15.8755, -31.7042, -61.8569", \
            "-5.41189, -9.16147, -16.0837, -31.9226, -62.1278");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.7349, -7.42838, -14.3041, -30.0965, -60.2809", \
            "-3.74395, -7.44021, -14.3164, -30.1218, -60.3129", \
            "-3.79296, -7.48134, -14.3335, -30.1259, -60.306", \
            "-3.92107, -7.6232, -14.4824, -30.2371, -60.3875", \
            "-4.07325, -7.79197, -14.6899, -30.5146, -60.6485");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.22239, -7.91635, -14.7876, -30.578, -60.7688", \
            "-4.23728, -7.92933, -14.8054, -30.6023, -60.8069", \
            "-4.28777, -7.97442, -14.837, -30.6312, -60.803", \
            "-4.41311, -8.1158, -14.9791, -30.7332, -60.8813", \
            "-4.57368, -8.29644, -15.1848, -31.0178, -61.1531");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.76983, -7.46545, -14.3418, -30.1397, -60.32", \
            "-3.80132, -7.48002, -14.3532, -30.1599, -60.3479", \
            "-3.84438, -7.52538, -14.3812, -30.1695, -60.3522", \
            "-3.96219, -7.66364, -14.5262, -30.2815, -60.4362", \
            "-4.10602, -7.83723, -14.7341, -30.5681, -60.7004");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.18284, -7.87469, -14.7483, -30.549, -60.728", \
            "-4.19071, -7.8848, -14.7659, -30.5654, -60.7592", \
            "-4.24552, -7.93118, -14.786, -30.5777, -60.7578", \
            "-4.37163, -8.07267, -14.9328, -30.6833, -60.8256", \
            "-4.52338, -8.23998, -15.1527, -30.9636, -61.1084");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.7349, -7.42838, -14.3041, -30.0965, -60.2809", \
            "-3.74395, -7.44021, -14.3164, -30.1218, -60.3129", \
            "-3.79296, -7.48134, -14.3335, -30.1259, -60.306", \
            "-3.92107, -7.6232, -14.4824, -30.2371, -60.3875", \
            "-4.07325, -7.79197, -14.6899, -30.5146, -60.6485");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.22239, -7.91635, -14.7876, -30.578, -60.7688", \
            "-4.23728, -7.92933, -14.8054, -30.6023, -60.8069", \
            "-4.28777, -7.97442, -14.837, -30.6312, -60.803", \
            "-4.41311, -8.1158, -14.9791, -30.7332, -60.8813", \
            "-4.57368, -8.29644, -15.1848, -31.0178, -61.1531");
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
          values ("3630.71, 4313.22, 5562.46, 8385.77, 13749.1", \
            "3563.01, 4216.97, 5453.7, 8231.96, 13566.2", \
            "3710.16, 4297.51, 5436.47, 8182.46, 13445", \
            "4070.17, 4655.12, 5732.43, 8371.58, 13432.7", \
            "4943.24, 5486.29, 6534.26, 8998.93, 13785.8");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7574.27, 8905.2, 11309.3, 16805, 27192.1", \
            "7646.21, 8948.63, 11321.5, 16873.5, 27246.3", \
            "7924.12, 9167.56, 11505.4, 16948.6, 27403", \
            "8852.65, 10000.8, 12171, 17443.4, 27639.4", \
            "11816.6, 12732.6, 14513.1, 19019.8, 28578.8");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("1966.88, 2481.18, 3436.4, 5621.36, 9708.98", \
            "2100.78, 2448.01, 3289, 5427.26, 9504.78", \
            "2454.57, 2856, 3600.58, 5298.33, 9264.73", \
            "2697.23, 3146.29, 3976.34, 5874.49, 9364.62", \
            "2635.08, 3196.46, 4150.57, 6220.1, 9924.45");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3928.91, 5146.73, 6917.6, 10948, 18431.1", \
            "3841.06, 4813.92, 6527.75, 10570.4, 18175", \
            "3979.67, 4609.63, 6232.91, 9994.32, 17667.2", \
            "5388.08, 5972.2, 7095.5, 10060.1, 17173.8", \
            "8193.15, 8777.6, 9660.92, 12306.7, 17688.5");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3646.92, 4319.57, 5554.36, 8391.62, 13782.7", \
            "3585.08, 4239.96, 5469.14, 8254.09, 13626.8", \
            "3711.73, 4363.83, 5478.32, 8211.21, 13488.5", \
            "4116.8, 4676.17, 5762.02, 8444.65, 13497", \
            "4951.01, 5514.23, 6578.99, 9031.3, 13876.8");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7559.34, 8887.46, 11318.8, 16824, 27381.4", \
            "7605.74, 8884.77, 11307.2, 16856.8, 27402.6", \
            "7895.21, 9181.68, 11523.7, 16979.8, 27424.5", \
            "8879.02, 9991.44, 12218.3, 17475.8, 27771.2", \
            "11814.2, 12725.8, 14465.8, 19029.7, 28707.4");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("2188.81, 2704.35, 3669.88, 5826.5, 9984.42", \
            "2230.04, 2609.58, 3508.96, 5634.95, 9751.4", \
            "2537.73, 2982.28, 3732.51, 5512.15, 9506.33", \
            "2756.02, 3224.08, 4071.43, 5975.71, 9504.81", \
            "2673.84, 3228.62, 4191.94, 6245.96, 9991.26");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4164.92, 5006.8, 6730.6, 10538, 18194.4", \
            "3840.27, 4788.99, 6295.2, 10054.2, 18389.2", \
            "3883.59, 4627.94, 6430.44, 9636.93, 17770.4", \
            "5289.94, 6073.04, 7189.93, 10160.2, 16526.1", \
            "8200.4, 8810.87, 9760.12, 12408.7, 17744.6");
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
          values ("4319.68, 4972.67, 6174.7, 8954.74, 14214.4", \
            "4332.58, 4968.31, 6188.96, 8975.31, 14265.8", \
            "4405.23, 5027.49, 6212.92, 8978.4, 14225.8", \
            "4709.19, 5352.6, 6515.05, 9207.42, 14396.5", \
            "5510.04, 6192.08, 7356.38, 10065.1, 15087.2");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7636.9, 8908.68, 11267.2, 16675.2, 27092.7", \
            "7766.02, 9001.05, 11353.1, 16771.1, 27136.6", \
            "8047.04, 9272.69, 11593.9, 16985.7, 27377.1", \
            "8885.24, 10045.4, 12287.9, 17522, 27592.5", \
            "11460, 12499.9, 14429.7, 19194.7, 28910.5");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3813.06, 4345.74, 5359.57, 7573.38, 11754.6", \
            "3734.3, 4286.07, 5286.32, 7526.68, 11717.1", \
            "3836.65, 4327.84, 5222.54, 7403.81, 11538", \
            "4024.55, 4568.24, 5507.5, 7590.96, 11479", \
            "4064.39, 4671.27, 5735.03, 7977.28, 12046.3");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("5142.41, 5917.59, 7537.07, 10909.9, 17720.9", \
            "5035.61, 5881.19, 7444.44, 11055.4, 17711.5", \
            "4808.2, 5669.89, 7158.1, 10652, 17649.8", \
            "5397.08, 6043.43, 7372.31, 10669.7, 17294.9", \
            "7391.79, 7996.45, 9144.14, 12027.5, 17913.8");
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
          values ("4331.08, 5008, 6207.63, 9027.35, 14402.6", \
            "4319.42, 4983.79, 6181.69, 8972.81, 14243.3", \
            "4377.96, 5004.78, 6206.74, 9012.74, 14292.7", \
            "4690.52, 5328.96, 6509.82, 9226.26, 14402.8", \
            "5479.85, 6147.88, 7377.97, 10034.8, 15124.5");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7637.12, 8934.65, 11285.7, 16801.1, 27254.5", \
            "7727.85, 8991.32, 11355.3, 16808.1, 27245.5", \
            "8038.52, 9301.93, 11603, 17068.2, 27471.4", \
            "8984.85, 10153.2, 12427.7, 17588.9, 27705.5", \
            "11630.3, 12693.6, 14626.2, 19377.4, 29048.3");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3889.38, 4397.75, 5395.57, 7608.06, 11820.3", \
            "3824.63, 4357.8, 5332.59, 7517.4, 11642.6", \
            "3889.83, 4389.78, 5290.22, 7445.06, 11552.1", \
            "4074.48, 4605.41, 5553.16, 7642.84, 11527.3", \
            "4122.57, 4735.98, 5766.65, 8038.37, 12082.9");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4928.97, 5635.83, 7276.6, 10830.4, 17690.8", \
            "4709.8, 5614.68, 7225.31, 10710.5, 17573.1", \
            "4633.98, 5486.56, 7001.41, 10452.5, 17463.3", \
            "5233.47, 5937.52, 7208.8, 10436.1, 17204.1", \
            "7094.8, 7726.69, 8950.46, 11905.3, 17733.8");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4331.08, 5008, 6207.63, 9027.35, 14402.6", \
            "4332.58, 4983.79, 6188.96, 8975.31, 14265.8", \
            "4405.23, 5027.49, 6212.92, 9012.74, 14292.7", \
            "4709.19, 5352.6, 6515.05, 9226.26, 14402.8", \
            "5510.04, 6192.08, 7377.97, 10065.1, 15124.5");
        }
        rise_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("7637.12, 8934.65, 11285.7, 16801.1, 27254.5", \
            "7766.02, 8991.32, 11353.1, 16771.1, 27136.6", \
            "8047.04, 9272.69, 11593.9, 17068.2, 27471.4", \
            "8885.24, 10045.4, 12287.9, 17588.9, 27705.5", \
            "11460, 12499.9, 14626.2, 19194.7, 29048.3");
        }
        cell_fall (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("3889.38, 4397.75, 5395.57, 7608.06, 11820.3", \
            "3824.63, 4357.8, 5332.59, 7526.68, 11717.1", \
            "3889.83, 4389.78, 5290.22, 7445.06, 11552.1", \
            "4074.48, 4605.41, 5553.16, 7642.84, 11527.3", \
            "4122.57, 4735.98, 5766.65, 8038.37, 12082.9");
        }
        fall_transition (delay_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("4928.97, 5635.83, 7276.6, 10830.4, 17690.8", \
            "4709.8, 5614.68, 7225.31, 11055.4, 17711.5", \
            "4633.98, 5486.56, 7001.41, 10452.5, 17463.3", \
            "5233.47, 5937.52, 7208.8, 10436.1, 17204.1", \
            "7094.8, 7726.69, 8950.46, 11905.3, 17733.8");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.22357, -6.91556, -13.7937, -29.5793, -59.7696", \
            "-3.2455, -6.93613, -13.8016, -29.5852, -59.7357", \
            "-3.32048, -7.00681, -13.8549, -29.6242, -59.7818", \
            "-3.42307, -7.13824, -14.0022, -29.7613, -59.8771", \
            "-3.56438, -7.27704, -14.178, -30.0141, -60.1595");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.39659, -8.19941, -15.1169, -30.9589, -61.1623", \
            "-4.48543, -8.22243, -15.1308, -30.9596, -61.1699", \
            "-4.56341, -8.29655, -15.1881, -30.998, -61.1933", \
            "-4.65781, -8.40415, -15.3272, -31.1463, -61.2915", \
            "-4.86002, -8.60946, -15.5184, -31.3752, -61.5772");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.03613, -6.73219, -13.6037, -29.3859, -59.5379", \
            "-3.05141, -6.74011, -13.6095, -29.3883, -59.5354", \
            "-3.12216, -6.81076, -13.6537, -29.4208, -59.5699", \
            "-3.23061, -6.93698, -13.8033, -29.5547, -59.6656", \
            "-3.35689, -7.07456, -13.971, -29.8163, -59.9625");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-2.69583, -6.39431, -13.2586, -29.0462, -61.3768", \
            "-2.72385, -6.40118, -13.2655, -29.049, -61.3703", \
            "-2.75847, -6.46935, -15.4036, -29.0792, -61.4083", \
            "-2.89805, -8.62378, -15.5439, -31.3565, -59.3297", \
            "-5.07899, -8.82621, -15.7404, -31.5874, -61.8054");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0 & A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.22239, -7.91635, -14.7876, -30.578, -60.7688", \
            "-4.23728, -7.92933, -14.8054, -30.6023, -60.8069", \
            "-4.28777, -7.97442, -14.837, -30.6312, -60.803", \
            "-4.41311, -8.1158, -14.9791, -30.7332, -60.8813", \
            "-4.57368, -8.29644, -15.1848, -31.0178, -61.1531");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.7349, -7.42838, -14.3041, -30.0965, -60.2809", \
            "-3.74395, -7.44021, -14.3164, -30.1218, -60.3129", \
            "-3.79296, -7.48134, -14.3335, -30.1259, -60.306", \
            "-3.92107, -7.6232, -14.4824, -30.2371, -60.3875", \
            "-4.07325, -7.79197, -14.6899, -30.5146, -60.6485");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0 & !A1";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.18284, -7.87469, -14.7483, -30.549, -60.728", \
            "-4.19071, -7.8848, -14.7659, -30.5654, -60.7592", \
            "-4.24552, -7.93118, -14.786, -30.5777, -60.7578", \
            "-4.37163, -8.07267, -14.9328, -30.6833, -60.8256", \
            "-4.52338, -8.23998, -15.1527, -30.9636, -61.1084");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.76983, -7.46545, -14.3418, -30.1397, -60.32", \
            "-3.80132, -7.48002, -14.3532, -30.1599, -60.3479", \
            "-3.84438, -7.52538, -14.3812, -30.1695, -60.3522", \
            "-3.96219, -7.66364, -14.5262, -30.2815, -60.4362", \
            "-4.10602, -7.83723, -14.7341, -30.5681, -60.7004");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-4.18284, -7.87469, -14.7483, -30.549, -60.728", \
            "-4.23728, -7.8848, -14.8054, -30.6023, -60.8069", \
            "-4.28777, -7.97442, -14.837, -30.5777, -60.7578", \
            "-4.41311, -8.1158, -14.9791, -30.6833, -60.8256", \
            "-4.57368, -8.29644, -15.1527, -31.0178, -61.1084");
        }
        fall_power (energy_template) {
          index_1 ("1500, 3000, 6000, 12000, 24000");
          index_2 ("2.6, 5.2, 10, 21, 42");
          values ("-3.76983, -7.46545, -14.3418, -30.1397, -60.32", \
            "-3.80132, -7.48002, -14.3532, -30.1218, -60.3129", \
            "-3.84438, -7.52538, -14.3812, -30.1695, -60.3522", \
            "-3.96219, -7.66364, -14.5262, -30.2815, -60.4362", \
            "-4.10602, -7.83723, -14.7341, -30.5681, -60.7004");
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
