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
    cell_leakage_power : 1119.18;
    leakage_power () {
      when : "!A";
      value : 1119.19;
    }
    leakage_power () {
      when : "A";
      value : 1119.16;
    }
    pin (A) {
      direction : input;
      capacitance : 2.50843;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.51407;
    }
    pin (VBN) {
      direction : input;
      capacitance : 4.51873;
    }
    pin (VBP) {
      direction : input;
      capacitance : 5.0727;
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
          values ("2782.61, 3372.91, 4519.08, 6878.58, 11601.2", \
            "2792.73, 3349.89, 4517.18, 6832.42, 11473.6", \
            "2893.88, 3438.51, 4521.14, 6786.08, 11476.8", \
            "3190.79, 3705.24, 4735.01, 6915.6, 11437.4", \
            "3923.93, 4405.43, 5427.79, 7491.1, 11764.4");
        }
        rise_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("5580.19, 6722.7, 9040.22, 13679.4, 22970.8", \
            "5679.32, 6786.22, 9085.56, 13733.9, 23064.9", \
            "5951.91, 7061.06, 9250.16, 13840.8, 23143.6", \
            "6968.31, 7905.5, 9939, 14304.7, 23421.4", \
            "9780.71, 10545.2, 12179, 15936.2, 24344.4");
        }
        cell_fall (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("1955.41, 2409.47, 3350.8, 5167.31, 8859.67", \
            "1905.97, 2331.68, 3242.9, 5085.21, 8688.98", \
            "2076.12, 2474.15, 3278.02, 4981.27, 8607.24", \
            "2127.29, 2570.69, 3409.15, 5064.61, 8430.51", \
            "1940.85, 2435.8, 3398.78, 5149.42, 8586.47");
        }
        fall_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("3616.11, 4454.39, 5965.94, 9036, 15008.5", \
            "3564.91, 4267.91, 5807.97, 9001.7, 15066.6", \
            "3651.36, 4357.16, 5772.38, 8759.27, 14890.6", \
            "4670.21, 5250.93, 6367.6, 8932.31, 14818.5", \
            "7125.69, 7480.98, 8479.36, 10700.8, 15521");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.86746, -5.77699, -11.5919, -23.2287, -46.4848", \
            "-2.87862, -5.7846, -11.6069, -23.2293, -46.4964", \
            "-2.92377, -5.82458, -11.63, -23.2541, -46.4901", \
            "-2.98995, -5.90289, -11.7123, -23.3116, -46.5318", \
            "-3.05584, -5.96999, -11.8212, -23.4826, -46.6875");
        }
        fall_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.8971, -5.80545, -11.6263, -23.2609, -46.5154", \
            "-2.90487, -5.81179, -11.6312, -23.263, -46.5259", \
            "-2.94715, -5.84928, -11.6537, -23.2781, -46.5258", \
            "-3.01647, -5.92963, -11.738, -23.334, -46.5556", \
            "-3.08075, -6.00123, -11.8476, -23.508, -46.7105");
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
          values ("2936.47, 3501.61, 4699.74, 7052.78, 11821", \
            "2897.65, 3478.34, 4667.03, 6990.5, 11714.2", \
            "2988.38, 3530.16, 4651.96, 6964.43, 11667.2", \
            "3262.66, 3789.45, 4842.55, 7022.33, 11626.6", \
            "3991.39, 4495.95, 5519.16, 7559.3, 11906");
        }
        rise_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("5793.31, 6964.53, 9263.22, 13930.2, 23214.4", \
            "5889.7, 7013.59, 9317.49, 13955.6, 23247.9", \
            "6175.12, 7257.41, 9519.61, 14064.3, 23342.1", \
            "7105.44, 8077.4, 10134.6, 14518.8, 23614.7", \
            "9800.2, 10622.3, 12314.1, 16127.2, 24646");
        }
        cell_fall (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("1941.33, 2399.15, 3300.17, 5081.55, 8690.33", \
            "1912.81, 2327.01, 3209.91, 5018.72, 8551.15", \
            "2073.51, 2472.58, 3249.4, 4901.74, 8487.26", \
            "2131.19, 2561.44, 3391.68, 5051.89, 8340.62", \
            "1968.46, 2436.18, 3400.56, 5165.81, 8566.02");
        }
        fall_transition (delay_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("3581.83, 4350.72, 5918.54, 8808.95, 14778.1", \
            "3474.07, 4233.96, 5745.06, 8796.06, 14962.4", \
            "3650.69, 4347.5, 5760.55, 8714.58, 14800.3", \
            "4735.34, 5241.87, 6405.09, 8930.65, 14760.9", \
            "7217.55, 7625.41, 8524.93, 10734.8, 15514.3");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.8971, -5.80545, -11.6263, -23.2609, -46.5154", \
            "-2.90487, -5.81179, -11.6312, -23.263, -46.5259", \
            "-2.94715, -5.84928, -11.6537, -23.2781, -46.5258", \
            "-3.01647, -5.92963, -11.738, -23.334, -46.5556", \
            "-3.08075, -6.00123, -11.8476, -23.508, -46.7105");
        }
        fall_power (energy_template) {
          index_1 ("1100, 2300, 4500, 9000, 18000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-2.86746, -5.77699, -11.5919, -23.2287, -46.4848", \
            "-2.87862, -5.7846, -11.6069, -23.2293, -46.4964", \
            "-2.92377, -5.82458, -11.63, -23.2541, -46.4901", \
            "-2.98995, -5.90289, -11.7123, -23.3116, -46.5318", \
            "-3.05584, -5.96999, -11.8212, -23.4826, -46.6875");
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
