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
    index_1 ("1100, 2200, 4400, 8900, 18000");
    index_2 ("2.5, 4.9, 9.8, 20, 39");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1100, 2200, 4400, 8900, 18000");
    index_2 ("2.5, 4.9, 9.8, 20, 39");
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
      capacitance : 2.46039;
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.89369;
    }
    pin (VBN) {
      direction : input;
      capacitance : 4.52372;
    }
    pin (VBP) {
      direction : input;
      capacitance : 5.04369;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("2768.46, 3317.3, 4445.9, 6861.68, 11340.9", \
            "2753.82, 3305.53, 4455.32, 6824.16, 11310", \
            "2847.54, 3375.16, 4445.3, 6754.44, 11177.8", \
            "3143.59, 3635.69, 4656.16, 6858.9, 11196.1", \
            "3859.58, 4347.05, 5360.18, 7436.48, 11514.8");
        }
        rise_transition (delay_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("5489.76, 6595.11, 8859.5, 13575, 22426.5", \
            "5582.31, 6664.08, 8894.7, 13596, 22487.3", \
            "5837.72, 6901.99, 9067.33, 13729.8, 22573.4", \
            "6849.22, 7741.31, 9719.97, 14220, 22855.4", \
            "9711.14, 10339.3, 12073.3, 15814.2, 23855.7");
        }
        cell_fall (delay_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("1916.78, 2368.99, 3293.45, 5170.46, 8646.28", \
            "1866.5, 2283.81, 3193.8, 5056.48, 8542.09", \
            "2036.67, 2420.72, 3212.84, 4937.88, 8428.81", \
            "2092.57, 2518.95, 3343.04, 5036.26, 8219.81", \
            "1887.04, 2375.01, 3315.59, 5143.27, 8364.91");
        }
        fall_transition (delay_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("3600.12, 4381.89, 5881.96, 9048.94, 14744", \
            "3528.29, 4267.75, 5758.11, 8976.73, 14745.6", \
            "3605.59, 4299.36, 5751.26, 8732.74, 14481.8", \
            "4644.43, 5171.59, 6271.85, 8895.45, 14304.9", \
            "7013.79, 7416.18, 8449.48, 10567.2, 15168.6");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("-2.91228, -5.70406, -11.4051, -23.2709, -45.3559", \
            "-2.92099, -5.70838, -11.4163, -23.2755, -45.3625", \
            "-2.967, -5.74973, -11.4402, -23.291, -45.3741", \
            "-3.03319, -5.83027, -11.5249, -23.3525, -45.4096", \
            "-3.09256, -5.89552, -11.6384, -23.5269, -45.5716");
        }
        fall_power (energy_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("-2.85271, -5.64586, -11.3502, -23.2167, -45.3145", \
            "-2.85937, -5.65154, -11.3536, -23.2212, -45.3209", \
            "-2.89993, -5.68654, -11.3741, -23.2377, -45.3259", \
            "-2.97125, -5.767, -11.4584, -23.2869, -45.3471", \
            "-3.02736, -5.83919, -11.5712, -23.4632, -45.5053");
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
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("2913.32, 3465.63, 4617.49, 7025.84, 11532.5", \
            "2890, 3429.93, 4578.58, 6961.79, 11416.3", \
            "2968.33, 3490.25, 4584.56, 6892.63, 11406.8", \
            "3235.2, 3743.19, 4773.17, 6994.86, 11338.7", \
            "3963.57, 4458.53, 5458.11, 7561.35, 11627");
        }
        rise_transition (delay_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("5701.85, 6818.08, 9093.48, 13877.4, 22657.4", \
            "5828.27, 6922.76, 9160.64, 13889, 22750", \
            "6114.93, 7134.17, 9368.18, 14005.7, 22809.1", \
            "7073.64, 8003.3, 10014.2, 14497.1, 23014.5", \
            "9864.19, 10591.4, 12238.8, 16079.4, 24161.5");
        }
        cell_fall (delay_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("1942.98, 2374.4, 3247.64, 5048.66, 8418.07", \
            "1908.41, 2315.31, 3173.54, 4980.28, 8365.21", \
            "2064.83, 2447.98, 3206.63, 4882.84, 8201.42", \
            "2117.27, 2528.34, 3346.72, 5008.28, 8146.5", \
            "1918.69, 2410.59, 3348.02, 5146.84, 8354.12");
        }
        fall_transition (delay_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("3483.92, 4234.09, 5760.75, 8757.12, 14605.5", \
            "3431.56, 4132.48, 5595.63, 8605.55, 14503.5", \
            "3585.4, 4237.16, 5637.31, 8590.67, 14440.7", \
            "4670.96, 5177.73, 6288.38, 8844.22, 14393", \
            "7123.66, 7553.88, 8587.38, 10668.9, 15166.8");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("-2.85271, -5.64586, -11.3502, -23.2167, -45.3145", \
            "-2.85937, -5.65154, -11.3536, -23.2212, -45.3209", \
            "-2.89993, -5.68654, -11.3741, -23.2377, -45.3259", \
            "-2.97125, -5.767, -11.4584, -23.2869, -45.3471", \
            "-3.02736, -5.83919, -11.5712, -23.4632, -45.5053");
        }
        fall_power (energy_template) {
          index_1 ("1100, 2200, 4400, 8900, 18000");
          index_2 ("2.5, 4.9, 9.8, 20, 39");
          values ("-2.91228, -5.70406, -11.4051, -23.2709, -45.3559", \
            "-2.92099, -5.70838, -11.4163, -23.2755, -45.3625", \
            "-2.967, -5.74973, -11.4402, -23.291, -45.3741", \
            "-3.03319, -5.83027, -11.5249, -23.3525, -45.4096", \
            "-3.09256, -5.89552, -11.6384, -23.5269, -45.5716");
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
