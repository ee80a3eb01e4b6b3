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
    index_1 ("1200, 2400, 4700, 9400, 19000");
    index_2 ("2.5, 5, 10, 20, 40");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1200, 2400, 4700, 9400, 19000");
    index_2 ("2.5, 5, 10, 20, 40");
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
      capacitance : 2.48991;
    }
    pin (A_N) {
      direction : input;
      capacitance : 1.92462;
    }
    pin (VBN) {
      direction : input;
      capacitance : 4.54294;
    }
    pin (VBP) {
      direction : input;
      capacitance : 6.02891;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("2837.22, 3468.25, 4661.98, 7139.75, 12174", \
            "2832.87, 3442.46, 4681.05, 7131.2, 12109.2", \
            "2900.77, 3482.94, 4674.77, 7092.03, 11997.6", \
            "3145.53, 3683.79, 4820.2, 7207.96, 12025.6", \
            "3709.61, 4251.16, 5326.46, 7521.02, 12207.9");
        }
        rise_transition (delay_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("5729.99, 6959.35, 9359.75, 14279, 24061.6", \
            "5831.71, 7013.69, 9457.52, 14338.7, 24198.7", \
            "6077.3, 7236.98, 9578.02, 14416.1, 24277.4", \
            "6856.5, 7850.35, 10141, 14846, 24508.8", \
            "9155.33, 10043.6, 11905.4, 16011.3, 25288.5");
        }
        cell_fall (delay_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("2114.52, 2626.73, 3671.89, 5671.13, 9675.13", \
            "2059.27, 2557.69, 3566.41, 5570.92, 9543.01", \
            "2265.88, 2705, 3586.08, 5460.32, 9364.61", \
            "2362.98, 2840.58, 3757.42, 5570.99, 9195.05", \
            "2273.16, 2803.61, 3811.92, 5687.86, 9461.81");
        }
        fall_transition (delay_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("3944.76, 4838.31, 6526.26, 9842.92, 16108", \
            "3843.6, 4670.79, 6336.43, 9645.36, 16201.5", \
            "3781.98, 4593.45, 6184.25, 9381.28, 16162.5", \
            "4619.12, 5264.64, 6549.52, 9474.23, 15907.5", \
            "6591.14, 7139.84, 8272.95, 10828.8, 16364");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-3.6168, -7.2134, -14.4026, -28.7868, -57.5046", \
            "-3.63796, -7.22957, -14.4122, -28.7937, -57.5138", \
            "-3.71138, -7.29335, -14.4642, -28.8259, -57.5563", \
            "-3.83705, -7.43411, -14.6101, -28.9445, -57.6347", \
            "-4.00044, -7.60776, -14.8278, -29.2256, -57.9");
        }
        fall_power (energy_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-3.55231, -7.15175, -14.3457, -28.7263, -57.4821", \
            "-3.56621, -7.16581, -14.3583, -28.7436, -57.4977", \
            "-3.63753, -7.2225, -14.3987, -28.7647, -57.5125", \
            "-3.76909, -7.36419, -14.5397, -28.872, -57.5766", \
            "-3.93415, -7.54058, -14.7536, -29.1572, -57.8332");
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
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("2989.7, 3625.23, 4868.23, 7332.1, 12399.7", \
            "2981.86, 3584.01, 4822.74, 7327.39, 12348.3", \
            "3031.56, 3618.46, 4815.54, 7273.65, 12192.6", \
            "3223, 3783.77, 4935.15, 7252.48, 12122.4", \
            "3813.06, 4357.16, 5449.63, 7642.02, 12356.8");
        }
        rise_transition (delay_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("6000.36, 7198.1, 9673.72, 14543, 24348.7", \
            "6076.86, 7295.66, 9686.26, 14572.7, 24377.2", \
            "6337.85, 7514.66, 9852.28, 14712.9, 24389.7", \
            "7105.16, 8159.49, 10457.1, 15115.9, 24754.1", \
            "9394.3, 10280.1, 12171.5, 16325.8, 25577.5");
        }
        cell_fall (delay_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("2104.29, 2590.96, 3568.87, 5455.21, 9341.5", \
            "2080.92, 2550.98, 3501.18, 5418.01, 9287.85", \
            "2264.23, 2704.96, 3569.6, 5330.95, 9141.54", \
            "2398.43, 2844.81, 3754.7, 5570.62, 9130.41", \
            "2327.55, 2847.95, 3825.8, 5688.91, 9425.54");
        }
        fall_transition (delay_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("3745.75, 4544.59, 6309.18, 9579.83, 16286.6", \
            "3673.96, 4471.99, 6011.65, 9341.44, 16184", \
            "3743.53, 4501.29, 6020.35, 9193.26, 16052.3", \
            "4634.65, 5256.75, 6504.4, 9401.34, 15770.2", \
            "6723.9, 7249.2, 8330.39, 10886.6, 16317.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-3.55231, -7.15175, -14.3457, -28.7263, -57.4821", \
            "-3.56621, -7.16581, -14.3583, -28.7436, -57.4977", \
            "-3.63753, -7.2225, -14.3987, -28.7647, -57.5125", \
            "-3.76909, -7.36419, -14.5397, -28.872, -57.5766", \
            "-3.93415, -7.54058, -14.7536, -29.1572, -57.8332");
        }
        fall_power (energy_template) {
          index_1 ("1200, 2400, 4700, 9400, 19000");
          index_2 ("2.5, 5, 10, 20, 40");
          values ("-3.6168, -7.2134, -14.4026, -28.7868, -57.5046", \
            "-3.63796, -7.22957, -14.4122, -28.7937, -57.5138", \
            "-3.71138, -7.29335, -14.4642, -28.8259, -57.5563", \
            "-3.83705, -7.43411, -14.6101, -28.9445, -57.6347", \
            "-4.00044, -7.60776, -14.8278, -29.2256, -57.9");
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
