/* Test data for the datasheet tests, in the form of `make lib`'s output; the figures
   are not measured. */
library (kocgen_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (C2_1) {
    area : 12.7008;
    cell_leakage_power : 55.78;
    leakage_power () {
      when : "!A & !B";
      value : 61.2;
    }
    leakage_power () {
      when : "A & B";
      value : 48.7;
    }
    leakage_power () {
      when : "A & !B";
      value : 55.3;
    }
    leakage_power () {
      when : "!A & B";
      value : 57.9;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00236;
      fall_capacitance : 0.00226;
      internal_power () {
        rise_power (passive_7) {
          values ("0.000920, 0.001006, 0.001091, 0.001262, 0.001605, 0.002289, 0.003658");
        }
        fall_power (passive_7) {
          values ("0.001120, 0.001206, 0.001291, 0.001462, 0.001805, 0.002489, 0.003858");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00236;
      rise_capacitance : 0.00241;
      fall_capacitance : 0.00231;
      internal_power () {
        rise_power (passive_7) {
          values ("0.001020, 0.001106, 0.001191, 0.001362, 0.001705, 0.002389, 0.003758");
        }
        fall_power (passive_7) {
          values ("0.001220, 0.001306, 0.001391, 0.001562, 0.001905, 0.002589, 0.003958");
        }
      }
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_7x7) {
          values ( \
            "0.0500, 0.1591, 0.2350, 0.3607, 0.5711, 0.9217, 1.5061", \
            "0.0664, 0.1754, 0.2514, 0.3771, 0.5874, 0.9381, 1.5225", \
            "0.0826, 0.1917, 0.2677, 0.3933, 0.6037, 0.9543, 1.5387", \
            "0.1152, 0.2243, 0.3003, 0.4259, 0.6363, 0.9870, 1.5714", \
            "0.1806, 0.2897, 0.3657, 0.4913, 0.7017, 1.0524, 1.6368", \
            "0.3113, 0.4204, 0.4964, 0.6220, 0.8324, 1.1830, 1.7674", \
            "0.5726, 0.6817, 0.7577, 0.8833, 1.0937, 1.4444, 2.0288");
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0304, 0.2009, 0.3196, 0.5160, 0.8447, 1.3926, 2.3058", \
            "0.0398, 0.2103, 0.3290, 0.5253, 0.8541, 1.4020, 2.3152", \
            "0.0491, 0.2196, 0.3383, 0.5346, 0.8634, 1.4113, 2.3245", \
            "0.0677, 0.2382, 0.3569, 0.5533, 0.8820, 1.4299, 2.3431", \
            "0.1051, 0.2756, 0.3943, 0.5906, 0.9194, 1.4673, 2.3805", \
            "0.1798, 0.3502, 0.4689, 0.6653, 0.9940, 1.5420, 2.4552", \
            "0.3291, 0.4996, 0.6183, 0.8146, 1.1434, 1.6913, 2.6045");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_fall (delay_7x7) {
          values ( \
            "0.0465, 0.1556, 0.2315, 0.3572, 0.5676, 0.9182, 1.5026", \
            "0.0629, 0.1719, 0.2479, 0.3736, 0.5839, 0.9346, 1.5190", \
            "0.0791, 0.1882, 0.2642, 0.3898, 0.6002, 0.9508, 1.5352", \
            "0.1117, 0.2208, 0.2968, 0.4224, 0.6328, 0.9835, 1.5679", \
            "0.1771, 0.2862, 0.3622, 0.4878, 0.6982, 1.0489, 1.6333", \
            "0.3078, 0.4169, 0.4929, 0.6185, 0.8289, 1.1795, 1.7639", \
            "0.5691, 0.6782, 0.7542, 0.8798, 1.0902, 1.4409, 2.0253");
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0287, 0.1992, 0.3179, 0.5142, 0.8430, 1.3909, 2.3041", \
            "0.0381, 0.2085, 0.3272, 0.5236, 0.8523, 1.4002, 2.3134", \
            "0.0473, 0.2178, 0.3365, 0.5329, 0.8616, 1.4095, 2.3227", \
            "0.0660, 0.2365, 0.3552, 0.5515, 0.8803, 1.4282, 2.3414", \
            "0.1034, 0.2738, 0.3925, 0.5889, 0.9176, 1.4655, 2.3787", \
            "0.1780, 0.3485, 0.4672, 0.6635, 0.9923, 1.5402, 2.4534", \
            "0.3273, 0.4978, 0.6165, 0.8129, 1.1416, 1.6895, 2.6027");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_7x7) {
          values ( \
            "0.0519, 0.1610, 0.2369, 0.3626, 0.5730, 0.9236, 1.5080", \
            "0.0683, 0.1773, 0.2533, 0.3790, 0.5893, 0.9400, 1.5244", \
            "0.0845, 0.1936, 0.2696, 0.3952, 0.6056, 0.9562, 1.5406", \
            "0.1171, 0.2262, 0.3022, 0.4278, 0.6382, 0.9889, 1.5733", \
            "0.1825, 0.2916, 0.3676, 0.4932, 0.7036, 1.0543, 1.6387", \
            "0.3132, 0.4223, 0.4983, 0.6239, 0.8343, 1.1849, 1.7693", \
            "0.5745, 0.6836, 0.7596, 0.8852, 1.0956, 1.4463, 2.0307");
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0314, 0.2019, 0.3206, 0.5169, 0.8457, 1.3936, 2.3068", \
            "0.0408, 0.2112, 0.3299, 0.5263, 0.8550, 1.4029, 2.3161", \
            "0.0500, 0.2205, 0.3392, 0.5356, 0.8643, 1.4122, 2.3254", \
            "0.0687, 0.2392, 0.3579, 0.5542, 0.8830, 1.4309, 2.3441", \
            "0.1061, 0.2765, 0.3952, 0.5916, 0.9203, 1.4682, 2.3814", \
            "0.1807, 0.3512, 0.4699, 0.6662, 0.9950, 1.5429, 2.4561", \
            "0.3300, 0.5005, 0.6192, 0.8156, 1.1443, 1.6922, 2.6054");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_fall (delay_7x7) {
          values ( \
            "0.0483, 0.1574, 0.2333, 0.3590, 0.5694, 0.9200, 1.5044", \
            "0.0647, 0.1737, 0.2497, 0.3754, 0.5857, 0.9364, 1.5208", \
            "0.0809, 0.1900, 0.2660, 0.3916, 0.6020, 0.9526, 1.5370", \
            "0.1135, 0.2226, 0.2986, 0.4242, 0.6346, 0.9853, 1.5697", \
            "0.1789, 0.2880, 0.3640, 0.4896, 0.7000, 1.0507, 1.6351", \
            "0.3096, 0.4187, 0.4947, 0.6203, 0.8307, 1.1813, 1.7657", \
            "0.5709, 0.6800, 0.7560, 0.8816, 1.0920, 1.4427, 2.0271");
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0296, 0.2001, 0.3188, 0.5151, 0.8439, 1.3918, 2.3050", \
            "0.0390, 0.2094, 0.3281, 0.5245, 0.8532, 1.4011, 2.3143", \
            "0.0482, 0.2187, 0.3374, 0.5338, 0.8625, 1.4104, 2.3236", \
            "0.0669, 0.2374, 0.3561, 0.5524, 0.8812, 1.4291, 2.3423", \
            "0.1043, 0.2747, 0.3934, 0.5898, 0.9185, 1.4664, 2.3796", \
            "0.1789, 0.3494, 0.4681, 0.6644, 0.9932, 1.5411, 2.4543", \
            "0.3282, 0.4987, 0.6174, 0.8138, 1.1425, 1.6904, 2.6036");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (power_7x7) {
          values ( \
            "0.003150, 0.003403, 0.003580, 0.003871, 0.004359, 0.005173, 0.006529", \
            "0.003314, 0.003567, 0.003744, 0.004035, 0.004523, 0.005337, 0.006693", \
            "0.003477, 0.003730, 0.003906, 0.004198, 0.004686, 0.005499, 0.006855", \
            "0.003803, 0.004056, 0.004232, 0.004524, 0.005012, 0.005826, 0.007182", \
            "0.004457, 0.004710, 0.004886, 0.005178, 0.005666, 0.006480, 0.007836", \
            "0.005764, 0.006017, 0.006193, 0.006485, 0.006973, 0.007786, 0.009142", \
            "0.008377, 0.008630, 0.008806, 0.009098, 0.009586, 0.010400, 0.011756");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_7x7) {
          values ( \
            "0.002750, 0.003003, 0.003180, 0.003471, 0.003959, 0.004773, 0.006129", \
            "0.002914, 0.003167, 0.003344, 0.003635, 0.004123, 0.004937, 0.006293", \
            "0.003077, 0.003330, 0.003506, 0.003798, 0.004286, 0.005099, 0.006455", \
            "0.003403, 0.003656, 0.003832, 0.004124, 0.004612, 0.005426, 0.006782", \
            "0.004057, 0.004310, 0.004486, 0.004778, 0.005266, 0.006080, 0.007436", \
            "0.005364, 0.005617, 0.005793, 0.006085, 0.006573, 0.007386, 0.008742", \
            "0.007977, 0.008230, 0.008406, 0.008698, 0.009186, 0.010000, 0.011356");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (power_7x7) {
          values ( \
            "0.003350, 0.003603, 0.003780, 0.004071, 0.004559, 0.005373, 0.006729", \
            "0.003514, 0.003767, 0.003944, 0.004235, 0.004723, 0.005537, 0.006893", \
            "0.003677, 0.003930, 0.004106, 0.004398, 0.004886, 0.005699, 0.007055", \
            "0.004003, 0.004256, 0.004432, 0.004724, 0.005212, 0.006026, 0.007382", \
            "0.004657, 0.004910, 0.005086, 0.005378, 0.005866, 0.006680, 0.008036", \
            "0.005964, 0.006217, 0.006393, 0.006685, 0.007173, 0.007986, 0.009342", \
            "0.008577, 0.008830, 0.009006, 0.009298, 0.009786, 0.010600, 0.011956");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_7x7) {
          values ( \
            "0.002950, 0.003203, 0.003380, 0.003671, 0.004159, 0.004973, 0.006329", \
            "0.003114, 0.003367, 0.003544, 0.003835, 0.004323, 0.005137, 0.006493", \
            "0.003277, 0.003530, 0.003706, 0.003998, 0.004486, 0.005299, 0.006655", \
            "0.003603, 0.003856, 0.004032, 0.004324, 0.004812, 0.005626, 0.006982", \
            "0.004257, 0.004510, 0.004686, 0.004978, 0.005466, 0.006280, 0.007636", \
            "0.005564, 0.005817, 0.005993, 0.006285, 0.006773, 0.007586, 0.008942", \
            "0.008177, 0.008430, 0.008606, 0.008898, 0.009386, 0.010200, 0.011556");
        }
      }
    }
  }
  cell (C2R_1) {
    area : 17.2368;
    cell_leakage_power : 70.5;
    leakage_power () {
      when : "!A & !B & !R";
      value : 72.4;
    }
    leakage_power () {
      when : "A & B & !R";
      value : 60.1;
    }
    leakage_power () {
      when : "A & !B & !R";
      value : 66;
    }
    leakage_power () {
      when : "!A & B & !R";
      value : 68.3;
    }
    leakage_power () {
      when : "R";
      value : 81.9;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00232;
      rise_capacitance : 0.00237;
      fall_capacitance : 0.00227;
      internal_power () {
        rise_power (passive_7) {
          values ("0.000920, 0.001006, 0.001091, 0.001262, 0.001605, 0.002289, 0.003658");
        }
        fall_power (passive_7) {
          values ("0.001120, 0.001206, 0.001291, 0.001462, 0.001805, 0.002489, 0.003858");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : recovery_falling;
        when : "B";
        fall_constraint (constraint_4x4) {
          values ( \
            "0.0530, 0.0615, 0.0741, 0.0953", \
            "0.0684, 0.0769, 0.0896, 0.1107", \
            "0.0916, 0.1000, 0.1127, 0.1339", \
            "0.1301, 0.1386, 0.1513, 0.1725");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : removal_falling;
        when : "B";
        fall_constraint (constraint_4x4) {
          values ( \
            "-0.0104, -0.0019, 0.0107, 0.0319", \
            "0.0050, 0.0135, 0.0262, 0.0473", \
            "0.0282, 0.0366, 0.0493, 0.0705", \
            "0.0667, 0.0752, 0.0879, 0.1091");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00237;
      rise_capacitance : 0.00242;
      fall_capacitance : 0.00232;
      internal_power () {
        rise_power (passive_7) {
          values ("0.001020, 0.001106, 0.001191, 0.001362, 0.001705, 0.002389, 0.003758");
        }
        fall_power (passive_7) {
          values ("0.001220, 0.001306, 0.001391, 0.001562, 0.001905, 0.002589, 0.003958");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : recovery_falling;
        when : "A";
        fall_constraint (constraint_4x4) {
          values ( \
            "0.0530, 0.0615, 0.0741, 0.0953", \
            "0.0684, 0.0769, 0.0896, 0.1107", \
            "0.0916, 0.1000, 0.1127, 0.1339", \
            "0.1301, 0.1386, 0.1513, 0.1725");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : removal_falling;
        when : "A";
        fall_constraint (constraint_4x4) {
          values ( \
            "-0.0104, -0.0019, 0.0107, 0.0319", \
            "0.0050, 0.0135, 0.0262, 0.0473", \
            "0.0282, 0.0366, 0.0493, 0.0705", \
            "0.0667, 0.0752, 0.0879, 0.1091");
        }
      }
    }
    pin (R) {
      direction : input;
      capacitance : 0.00301;
      rise_capacitance : 0.00307;
      fall_capacitance : 0.00295;
      internal_power () {
        rise_power (passive_7) {
          values ("0.001220, 0.001306, 0.001391, 0.001562, 0.001905, 0.002589, 0.003958");
        }
        fall_power (passive_7) {
          values ("0.001420, 0.001506, 0.001591, 0.001762, 0.002105, 0.002789, 0.004158");
        }
      }
    }
    statetable ("A B R", "IQ") {
      table : "- - H : - : L, \
               L L L : - : L, \
               H H L : - : H, \
               L H L : - : N, \
               H L L : - : N";
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B & !R";
        sdf_cond : "B & ~R";
        cell_rise (delay_7x7) {
          values ( \
            "0.0540, 0.1631, 0.2390, 0.3647, 0.5751, 0.9257, 1.5101", \
            "0.0704, 0.1794, 0.2554, 0.3811, 0.5914, 0.9421, 1.5265", \
            "0.0866, 0.1957, 0.2717, 0.3973, 0.6077, 0.9583, 1.5427", \
            "0.1192, 0.2283, 0.3043, 0.4299, 0.6403, 0.9910, 1.5754", \
            "0.1846, 0.2937, 0.3697, 0.4953, 0.7057, 1.0564, 1.6408", \
            "0.3153, 0.4244, 0.5004, 0.6260, 0.8364, 1.1870, 1.7714", \
            "0.5766, 0.6857, 0.7617, 0.8873, 1.0977, 1.4484, 2.0328");
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0324, 0.2029, 0.3216, 0.5180, 0.8467, 1.3946, 2.3078", \
            "0.0418, 0.2123, 0.3310, 0.5273, 0.8561, 1.4040, 2.3172", \
            "0.0511, 0.2216, 0.3403, 0.5366, 0.8654, 1.4133, 2.3265", \
            "0.0697, 0.2402, 0.3589, 0.5553, 0.8840, 1.4319, 2.3451", \
            "0.1071, 0.2776, 0.3963, 0.5926, 0.9214, 1.4693, 2.3825", \
            "0.1818, 0.3522, 0.4709, 0.6673, 0.9960, 1.5440, 2.4572", \
            "0.3311, 0.5016, 0.6203, 0.8166, 1.1454, 1.6933, 2.6065");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & !R";
        sdf_cond : "~B & ~R";
        cell_fall (delay_7x7) {
          values ( \
            "0.0495, 0.1586, 0.2345, 0.3602, 0.5706, 0.9212, 1.5056", \
            "0.0659, 0.1749, 0.2509, 0.3766, 0.5869, 0.9376, 1.5220", \
            "0.0821, 0.1912, 0.2672, 0.3928, 0.6032, 0.9538, 1.5382", \
            "0.1147, 0.2238, 0.2998, 0.4254, 0.6358, 0.9865, 1.5709", \
            "0.1801, 0.2892, 0.3652, 0.4908, 0.7012, 1.0519, 1.6363", \
            "0.3108, 0.4199, 0.4959, 0.6215, 0.8319, 1.1825, 1.7669", \
            "0.5721, 0.6812, 0.7572, 0.8828, 1.0932, 1.4439, 2.0283");
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0302, 0.2007, 0.3194, 0.5157, 0.8445, 1.3924, 2.3056", \
            "0.0396, 0.2100, 0.3287, 0.5251, 0.8538, 1.4017, 2.3149", \
            "0.0488, 0.2193, 0.3380, 0.5344, 0.8631, 1.4110, 2.3242", \
            "0.0675, 0.2380, 0.3567, 0.5530, 0.8818, 1.4297, 2.3429", \
            "0.1049, 0.2753, 0.3940, 0.5904, 0.9191, 1.4670, 2.3802", \
            "0.1795, 0.3500, 0.4687, 0.6650, 0.9938, 1.5417, 2.4549", \
            "0.3288, 0.4993, 0.6180, 0.8144, 1.1431, 1.6910, 2.6042");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & !R";
        sdf_cond : "A & ~R";
        cell_rise (delay_7x7) {
          values ( \
            "0.0559, 0.1650, 0.2409, 0.3666, 0.5770, 0.9276, 1.5120", \
            "0.0723, 0.1813, 0.2573, 0.3830, 0.5933, 0.9440, 1.5284", \
            "0.0885, 0.1976, 0.2736, 0.3992, 0.6096, 0.9602, 1.5446", \
            "0.1211, 0.2302, 0.3062, 0.4318, 0.6422, 0.9929, 1.5773", \
            "0.1865, 0.2956, 0.3716, 0.4972, 0.7076, 1.0583, 1.6427", \
            "0.3172, 0.4263, 0.5023, 0.6279, 0.8383, 1.1889, 1.7733", \
            "0.5785, 0.6876, 0.7636, 0.8892, 1.0996, 1.4503, 2.0347");
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0334, 0.2039, 0.3226, 0.5189, 0.8477, 1.3956, 2.3088", \
            "0.0428, 0.2132, 0.3319, 0.5283, 0.8570, 1.4049, 2.3181", \
            "0.0520, 0.2225, 0.3412, 0.5376, 0.8663, 1.4142, 2.3274", \
            "0.0707, 0.2412, 0.3599, 0.5562, 0.8850, 1.4329, 2.3461", \
            "0.1081, 0.2785, 0.3972, 0.5936, 0.9223, 1.4702, 2.3834", \
            "0.1827, 0.3532, 0.4719, 0.6682, 0.9970, 1.5449, 2.4581", \
            "0.3320, 0.5025, 0.6212, 0.8176, 1.1463, 1.6942, 2.6074");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & !R";
        sdf_cond : "~A & ~R";
        cell_fall (delay_7x7) {
          values ( \
            "0.0513, 0.1604, 0.2363, 0.3620, 0.5724, 0.9230, 1.5074", \
            "0.0677, 0.1767, 0.2527, 0.3784, 0.5887, 0.9394, 1.5238", \
            "0.0839, 0.1930, 0.2690, 0.3946, 0.6050, 0.9556, 1.5400", \
            "0.1165, 0.2256, 0.3016, 0.4272, 0.6376, 0.9883, 1.5727", \
            "0.1819, 0.2910, 0.3670, 0.4926, 0.7030, 1.0537, 1.6381", \
            "0.3126, 0.4217, 0.4977, 0.6233, 0.8337, 1.1843, 1.7687", \
            "0.5739, 0.6830, 0.7590, 0.8846, 1.0950, 1.4457, 2.0301");
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0311, 0.2016, 0.3203, 0.5166, 0.8454, 1.3933, 2.3065", \
            "0.0405, 0.2109, 0.3296, 0.5260, 0.8547, 1.4026, 2.3158", \
            "0.0497, 0.2202, 0.3389, 0.5353, 0.8640, 1.4119, 2.3251", \
            "0.0684, 0.2389, 0.3576, 0.5539, 0.8827, 1.4306, 2.3438", \
            "0.1058, 0.2762, 0.3949, 0.5913, 0.9200, 1.4679, 2.3811", \
            "0.1804, 0.3509, 0.4696, 0.6659, 0.9947, 1.5426, 2.4558", \
            "0.3297, 0.5002, 0.6189, 0.8153, 1.1440, 1.6919, 2.6051");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A & B";
        sdf_cond : "A & B";
        cell_rise (delay_7x7) {
          values ( \
            "0.0706, 0.1797, 0.2556, 0.3813, 0.5917, 0.9423, 1.5267", \
            "0.0870, 0.1960, 0.2720, 0.3977, 0.6080, 0.9587, 1.5431", \
            "0.1032, 0.2123, 0.2883, 0.4139, 0.6243, 0.9749, 1.5593", \
            "0.1358, 0.2449, 0.3209, 0.4466, 0.6569, 1.0076, 1.5920", \
            "0.2012, 0.3103, 0.3863, 0.5119, 0.7223, 1.0730, 1.6574", \
            "0.3319, 0.4410, 0.5170, 0.6426, 0.8530, 1.2036, 1.7880", \
            "0.5932, 0.7023, 0.7783, 0.9039, 1.1143, 1.4650, 2.0494");
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0407, 0.2112, 0.3299, 0.5263, 0.8550, 1.4029, 2.3161", \
            "0.0501, 0.2206, 0.3393, 0.5356, 0.8644, 1.4123, 2.3255", \
            "0.0594, 0.2299, 0.3486, 0.5449, 0.8737, 1.4216, 2.3348", \
            "0.0780, 0.2485, 0.3672, 0.5636, 0.8923, 1.4402, 2.3534", \
            "0.1154, 0.2859, 0.4046, 0.6009, 0.9297, 1.4776, 2.3908", \
            "0.1901, 0.3605, 0.4792, 0.6756, 1.0043, 1.5523, 2.4655", \
            "0.3394, 0.5099, 0.6286, 0.8249, 1.1537, 1.7016, 2.6148");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_7x7) {
          values ( \
            "0.0621, 0.1712, 0.2471, 0.3728, 0.5832, 0.9338, 1.5182", \
            "0.0785, 0.1875, 0.2635, 0.3892, 0.5995, 0.9502, 1.5346", \
            "0.0947, 0.2038, 0.2798, 0.4054, 0.6158, 0.9664, 1.5508", \
            "0.1273, 0.2364, 0.3124, 0.4380, 0.6484, 0.9991, 1.5835", \
            "0.1927, 0.3018, 0.3778, 0.5034, 0.7138, 1.0645, 1.6489", \
            "0.3234, 0.4325, 0.5085, 0.6341, 0.8445, 1.1951, 1.7795", \
            "0.5847, 0.6938, 0.7698, 0.8954, 1.1058, 1.4565, 2.0409");
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0365, 0.2070, 0.3257, 0.5220, 0.8508, 1.3987, 2.3119", \
            "0.0459, 0.2163, 0.3350, 0.5314, 0.8601, 1.4080, 2.3212", \
            "0.0551, 0.2256, 0.3443, 0.5407, 0.8694, 1.4173, 2.3305", \
            "0.0738, 0.2443, 0.3630, 0.5593, 0.8881, 1.4360, 2.3492", \
            "0.1112, 0.2816, 0.4003, 0.5967, 0.9254, 1.4733, 2.3865", \
            "0.1858, 0.3563, 0.4750, 0.6713, 1.0001, 1.5480, 2.4612", \
            "0.3351, 0.5056, 0.6243, 0.8207, 1.1494, 1.6973, 2.6105");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B & !R";
        rise_power (power_7x7) {
          values ( \
            "0.003550, 0.003803, 0.003980, 0.004271, 0.004759, 0.005573, 0.006929", \
            "0.003714, 0.003967, 0.004144, 0.004435, 0.004923, 0.005737, 0.007093", \
            "0.003877, 0.004130, 0.004306, 0.004598, 0.005086, 0.005899, 0.007255", \
            "0.004203, 0.004456, 0.004632, 0.004924, 0.005412, 0.006226, 0.007582", \
            "0.004857, 0.005110, 0.005286, 0.005578, 0.006066, 0.006880, 0.008236", \
            "0.006164, 0.006417, 0.006593, 0.006885, 0.007373, 0.008186, 0.009542", \
            "0.008777, 0.009030, 0.009206, 0.009498, 0.009986, 0.010800, 0.012156");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B & !R";
        fall_power (power_7x7) {
          values ( \
            "0.003050, 0.003303, 0.003480, 0.003771, 0.004259, 0.005073, 0.006429", \
            "0.003214, 0.003467, 0.003644, 0.003935, 0.004423, 0.005237, 0.006593", \
            "0.003377, 0.003630, 0.003806, 0.004098, 0.004586, 0.005399, 0.006755", \
            "0.003703, 0.003956, 0.004132, 0.004424, 0.004912, 0.005726, 0.007082", \
            "0.004357, 0.004610, 0.004786, 0.005078, 0.005566, 0.006380, 0.007736", \
            "0.005664, 0.005917, 0.006093, 0.006385, 0.006873, 0.007686, 0.009042", \
            "0.008277, 0.008530, 0.008706, 0.008998, 0.009486, 0.010300, 0.011656");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A & !R";
        rise_power (power_7x7) {
          values ( \
            "0.003650, 0.003903, 0.004080, 0.004371, 0.004859, 0.005673, 0.007029", \
            "0.003814, 0.004067, 0.004244, 0.004535, 0.005023, 0.005837, 0.007193", \
            "0.003977, 0.004230, 0.004406, 0.004698, 0.005186, 0.005999, 0.007355", \
            "0.004303, 0.004556, 0.004732, 0.005024, 0.005512, 0.006326, 0.007682", \
            "0.004957, 0.005210, 0.005386, 0.005678, 0.006166, 0.006980, 0.008336", \
            "0.006264, 0.006517, 0.006693, 0.006985, 0.007473, 0.008286, 0.009642", \
            "0.008877, 0.009130, 0.009306, 0.009598, 0.010086, 0.010900, 0.012256");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A & !R";
        fall_power (power_7x7) {
          values ( \
            "0.003150, 0.003403, 0.003580, 0.003871, 0.004359, 0.005173, 0.006529", \
            "0.003314, 0.003567, 0.003744, 0.004035, 0.004523, 0.005337, 0.006693", \
            "0.003477, 0.003730, 0.003906, 0.004198, 0.004686, 0.005499, 0.006855", \
            "0.003803, 0.004056, 0.004232, 0.004524, 0.005012, 0.005826, 0.007182", \
            "0.004457, 0.004710, 0.004886, 0.005178, 0.005666, 0.006480, 0.007836", \
            "0.005764, 0.006017, 0.006193, 0.006485, 0.006973, 0.007786, 0.009142", \
            "0.008377, 0.008630, 0.008806, 0.009098, 0.009586, 0.010400, 0.011756");
        }
      }
      internal_power () {
        related_pin : "R";
        when : "A & B";
        rise_power (power_7x7) {
          values ( \
            "0.004150, 0.004403, 0.004580, 0.004871, 0.005359, 0.006173, 0.007529", \
            "0.004314, 0.004567, 0.004744, 0.005035, 0.005523, 0.006337, 0.007693", \
            "0.004477, 0.004730, 0.004906, 0.005198, 0.005686, 0.006499, 0.007855", \
            "0.004803, 0.005056, 0.005232, 0.005524, 0.006012, 0.006826, 0.008182", \
            "0.005457, 0.005710, 0.005886, 0.006178, 0.006666, 0.007480, 0.008836", \
            "0.006764, 0.007017, 0.007193, 0.007485, 0.007973, 0.008786, 0.010142", \
            "0.009377, 0.009630, 0.009806, 0.010098, 0.010586, 0.011400, 0.012756");
        }
      }
      internal_power () {
        related_pin : "R";
        fall_power (power_7x7) {
          values ( \
            "0.003850, 0.004103, 0.004280, 0.004571, 0.005059, 0.005873, 0.007229", \
            "0.004014, 0.004267, 0.004444, 0.004735, 0.005223, 0.006037, 0.007393", \
            "0.004177, 0.004430, 0.004606, 0.004898, 0.005386, 0.006199, 0.007555", \
            "0.004503, 0.004756, 0.004932, 0.005224, 0.005712, 0.006526, 0.007882", \
            "0.005157, 0.005410, 0.005586, 0.005878, 0.006366, 0.007180, 0.008536", \
            "0.006464, 0.006717, 0.006893, 0.007185, 0.007673, 0.008486, 0.009842", \
            "0.009077, 0.009330, 0.009506, 0.009798, 0.010286, 0.011100, 0.012456");
        }
      }
    }
  }
  cell (MUTEX2_1) {
    area : 24.1920;
    cell_leakage_power : 93.4;
    leakage_power () {
      when : "!R1 & !R2";
      value : 95.1;
    }
    leakage_power () {
      when : "R1 & !R2";
      value : 88.4;
    }
    leakage_power () {
      when : "!R1 & R2";
      value : 88.9;
    }
    leakage_power () {
      when : "R1 & R2";
      value : 101.3;
    }
    pin (R1) {
      direction : input;
      capacitance : 0.00412;
      rise_capacitance : 0.00420;
      fall_capacitance : 0.00404;
      internal_power () {
        rise_power (passive_7) {
          values ("0.001420, 0.001506, 0.001591, 0.001762, 0.002105, 0.002789, 0.004158");
        }
        fall_power (passive_7) {
          values ("0.001620, 0.001706, 0.001791, 0.001962, 0.002305, 0.002989, 0.004358");
        }
      }
    }
    pin (R2) {
      direction : input;
      capacitance : 0.00415;
      rise_capacitance : 0.00423;
      fall_capacitance : 0.00407;
      internal_power () {
        rise_power (passive_7) {
          values ("0.001420, 0.001506, 0.001591, 0.001762, 0.002105, 0.002789, 0.004158");
        }
        fall_power (passive_7) {
          values ("0.001620, 0.001706, 0.001791, 0.001962, 0.002305, 0.002989, 0.004358");
        }
      }
    }
    statetable ("R1 R2", "G1Q G2Q") {
      table : "L L : - - : L L, \
               H L : - - : H L, \
               L H : - - : L H, \
               H H : H L : H L, \
               H H : L H : L H, \
               H H : L L : X X";
    }
    pin (G1) {
      direction : output;
      function : "G1Q";
      internal_node : "G1Q";
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R2";
        sdf_cond : "~R2";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0790, 0.1881, 0.2640, 0.3897, 0.6001, 0.9507, 1.5351", \
            "0.0954, 0.2044, 0.2804, 0.4061, 0.6164, 0.9671, 1.5515", \
            "0.1116, 0.2207, 0.2967, 0.4223, 0.6327, 0.9833, 1.5677", \
            "0.1442, 0.2533, 0.3293, 0.4549, 0.6653, 1.0160, 1.6004", \
            "0.2096, 0.3187, 0.3947, 0.5203, 0.7307, 1.0814, 1.6658", \
            "0.3403, 0.4494, 0.5254, 0.6510, 0.8614, 1.2120, 1.7964", \
            "0.6016, 0.7107, 0.7867, 0.9123, 1.1227, 1.4734, 2.0578");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0449, 0.2154, 0.3341, 0.5305, 0.8592, 1.4071, 2.3203", \
            "0.0543, 0.2248, 0.3435, 0.5398, 0.8686, 1.4165, 2.3297", \
            "0.0636, 0.2341, 0.3528, 0.5491, 0.8779, 1.4258, 2.3390", \
            "0.0822, 0.2527, 0.3714, 0.5678, 0.8965, 1.4444, 2.3576", \
            "0.1196, 0.2901, 0.4088, 0.6051, 0.9339, 1.4818, 2.3950", \
            "0.1943, 0.3647, 0.4834, 0.6798, 1.0085, 1.5565, 2.4697", \
            "0.3436, 0.5141, 0.6328, 0.8291, 1.1579, 1.7058, 2.6190");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0820, 0.1911, 0.2670, 0.3927, 0.6031, 0.9537, 1.5381", \
            "0.0984, 0.2074, 0.2834, 0.4091, 0.6194, 0.9701, 1.5545", \
            "0.1146, 0.2237, 0.2997, 0.4253, 0.6357, 0.9863, 1.5707", \
            "0.1472, 0.2563, 0.3323, 0.4579, 0.6683, 1.0190, 1.6034", \
            "0.2126, 0.3217, 0.3977, 0.5233, 0.7337, 1.0844, 1.6688", \
            "0.3433, 0.4524, 0.5284, 0.6540, 0.8644, 1.2150, 1.7994", \
            "0.6046, 0.7137, 0.7897, 0.9153, 1.1257, 1.4764, 2.0608");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0469, 0.2174, 0.3361, 0.5325, 0.8612, 1.4091, 2.3223", \
            "0.0563, 0.2268, 0.3455, 0.5418, 0.8706, 1.4185, 2.3317", \
            "0.0656, 0.2361, 0.3548, 0.5511, 0.8799, 1.4278, 2.3410", \
            "0.0842, 0.2547, 0.3734, 0.5698, 0.8985, 1.4464, 2.3596", \
            "0.1216, 0.2921, 0.4108, 0.6071, 0.9359, 1.4838, 2.3970", \
            "0.1963, 0.3667, 0.4854, 0.6818, 1.0105, 1.5585, 2.4717", \
            "0.3456, 0.5161, 0.6348, 0.8311, 1.1599, 1.7078, 2.6210");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0900, 0.1991, 0.2750, 0.4007, 0.6111, 0.9617, 1.5461", \
            "0.1064, 0.2154, 0.2914, 0.4171, 0.6274, 0.9781, 1.5625", \
            "0.1226, 0.2317, 0.3077, 0.4333, 0.6437, 0.9943, 1.5787", \
            "0.1552, 0.2643, 0.3403, 0.4659, 0.6763, 1.0270, 1.6114", \
            "0.2206, 0.3297, 0.4057, 0.5313, 0.7417, 1.0924, 1.6768", \
            "0.3513, 0.4604, 0.5364, 0.6620, 0.8724, 1.2230, 1.8074", \
            "0.6126, 0.7217, 0.7977, 0.9233, 1.1337, 1.4844, 2.0688");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0504, 0.2209, 0.3396, 0.5360, 0.8647, 1.4126, 2.3258", \
            "0.0598, 0.2303, 0.3490, 0.5453, 0.8741, 1.4220, 2.3352", \
            "0.0691, 0.2396, 0.3583, 0.5546, 0.8834, 1.4313, 2.3445", \
            "0.0877, 0.2582, 0.3769, 0.5733, 0.9020, 1.4499, 2.3631", \
            "0.1251, 0.2956, 0.4143, 0.6106, 0.9394, 1.4873, 2.4005", \
            "0.1998, 0.3702, 0.4889, 0.6853, 1.0140, 1.5620, 2.4752", \
            "0.3491, 0.5196, 0.6383, 0.8346, 1.1634, 1.7113, 2.6245");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1020, 0.2111, 0.2870, 0.4127, 0.6231, 0.9737, 1.5581", \
            "0.1184, 0.2274, 0.3034, 0.4291, 0.6394, 0.9901, 1.5745", \
            "0.1346, 0.2437, 0.3197, 0.4453, 0.6557, 1.0063, 1.5907", \
            "0.1672, 0.2763, 0.3523, 0.4779, 0.6883, 1.0390, 1.6234", \
            "0.2326, 0.3417, 0.4177, 0.5433, 0.7537, 1.1044, 1.6888", \
            "0.3633, 0.4724, 0.5484, 0.6740, 0.8844, 1.2350, 1.8194", \
            "0.6246, 0.7337, 0.8097, 0.9353, 1.1457, 1.4964, 2.0808");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0564, 0.2269, 0.3456, 0.5420, 0.8707, 1.4186, 2.3318", \
            "0.0658, 0.2363, 0.3550, 0.5513, 0.8801, 1.4280, 2.3412", \
            "0.0751, 0.2456, 0.3643, 0.5606, 0.8894, 1.4373, 2.3505", \
            "0.0937, 0.2642, 0.3829, 0.5793, 0.9080, 1.4559, 2.3691", \
            "0.1311, 0.3016, 0.4203, 0.6166, 0.9454, 1.4933, 2.4065", \
            "0.2058, 0.3762, 0.4950, 0.6913, 1.0200, 1.5680, 2.4812", \
            "0.3551, 0.5256, 0.6443, 0.8406, 1.1694, 1.7173, 2.6305");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "!R2";
        rise_power (power_7x7) {
          values ( \
            "0.005250, 0.005503, 0.005680, 0.005971, 0.006459, 0.007273, 0.008629", \
            "0.005414, 0.005667, 0.005844, 0.006135, 0.006623, 0.007437, 0.008793", \
            "0.005577, 0.005830, 0.006006, 0.006298, 0.006786, 0.007599, 0.008955", \
            "0.005903, 0.006156, 0.006332, 0.006624, 0.007112, 0.007926, 0.009282", \
            "0.006557, 0.006810, 0.006986, 0.007278, 0.007766, 0.008580, 0.009936", \
            "0.007864, 0.008117, 0.008293, 0.008585, 0.009073, 0.009886, 0.011242", \
            "0.010477, 0.010730, 0.010906, 0.011198, 0.011686, 0.012500, 0.013856");
        }
        fall_power (power_7x7) {
          values ( \
            "0.005650, 0.005903, 0.006080, 0.006371, 0.006859, 0.007673, 0.009029", \
            "0.005814, 0.006067, 0.006244, 0.006535, 0.007023, 0.007837, 0.009193", \
            "0.005977, 0.006230, 0.006406, 0.006698, 0.007186, 0.007999, 0.009355", \
            "0.006303, 0.006556, 0.006732, 0.007024, 0.007512, 0.008326, 0.009682", \
            "0.006957, 0.007210, 0.007386, 0.007678, 0.008166, 0.008980, 0.010336", \
            "0.008264, 0.008517, 0.008693, 0.008985, 0.009473, 0.010286, 0.011642", \
            "0.010877, 0.011130, 0.011306, 0.011598, 0.012086, 0.012900, 0.014256");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        fall_power (power_7x7) {
          values ( \
            "0.004750, 0.005003, 0.005180, 0.005471, 0.005959, 0.006773, 0.008129", \
            "0.004914, 0.005167, 0.005344, 0.005635, 0.006123, 0.006937, 0.008293", \
            "0.005077, 0.005330, 0.005506, 0.005798, 0.006286, 0.007099, 0.008455", \
            "0.005403, 0.005656, 0.005832, 0.006124, 0.006612, 0.007426, 0.008782", \
            "0.006057, 0.006310, 0.006486, 0.006778, 0.007266, 0.008080, 0.009436", \
            "0.007364, 0.007617, 0.007793, 0.008085, 0.008573, 0.009386, 0.010742", \
            "0.009977, 0.010230, 0.010406, 0.010698, 0.011186, 0.012000, 0.013356");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        rise_power (power_7x7) {
          values ( \
            "0.005850, 0.006103, 0.006280, 0.006571, 0.007059, 0.007873, 0.009229", \
            "0.006014, 0.006267, 0.006444, 0.006735, 0.007223, 0.008037, 0.009393", \
            "0.006177, 0.006430, 0.006606, 0.006898, 0.007386, 0.008199, 0.009555", \
            "0.006503, 0.006756, 0.006932, 0.007224, 0.007712, 0.008526, 0.009882", \
            "0.007157, 0.007410, 0.007586, 0.007878, 0.008366, 0.009180, 0.010536", \
            "0.008464, 0.008717, 0.008893, 0.009185, 0.009673, 0.010486, 0.011842", \
            "0.011077, 0.011330, 0.011506, 0.011798, 0.012286, 0.013100, 0.014456");
        }
      }
    }
    pin (G2) {
      direction : output;
      function : "G2Q";
      internal_node : "G2Q";
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R1";
        sdf_cond : "~R1";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0799, 0.1890, 0.2649, 0.3906, 0.6010, 0.9516, 1.5360", \
            "0.0963, 0.2053, 0.2813, 0.4070, 0.6173, 0.9680, 1.5524", \
            "0.1125, 0.2216, 0.2976, 0.4232, 0.6336, 0.9842, 1.5686", \
            "0.1451, 0.2542, 0.3302, 0.4558, 0.6662, 1.0169, 1.6013", \
            "0.2105, 0.3196, 0.3956, 0.5212, 0.7316, 1.0823, 1.6667", \
            "0.3412, 0.4503, 0.5263, 0.6519, 0.8623, 1.2129, 1.7973", \
            "0.6025, 0.7116, 0.7876, 0.9132, 1.1236, 1.4743, 2.0587");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0454, 0.2159, 0.3346, 0.5309, 0.8597, 1.4076, 2.3208", \
            "0.0548, 0.2252, 0.3439, 0.5403, 0.8690, 1.4169, 2.3301", \
            "0.0640, 0.2345, 0.3532, 0.5496, 0.8783, 1.4262, 2.3394", \
            "0.0827, 0.2532, 0.3719, 0.5682, 0.8970, 1.4449, 2.3581", \
            "0.1201, 0.2905, 0.4092, 0.6056, 0.9343, 1.4822, 2.3954", \
            "0.1947, 0.3652, 0.4839, 0.6802, 1.0090, 1.5569, 2.4701", \
            "0.3440, 0.5145, 0.6332, 0.8296, 1.1583, 1.7062, 2.6194");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0829, 0.1920, 0.2679, 0.3936, 0.6040, 0.9546, 1.5390", \
            "0.0993, 0.2083, 0.2843, 0.4100, 0.6203, 0.9710, 1.5554", \
            "0.1155, 0.2246, 0.3006, 0.4262, 0.6366, 0.9872, 1.5716", \
            "0.1481, 0.2572, 0.3332, 0.4588, 0.6692, 1.0199, 1.6043", \
            "0.2135, 0.3226, 0.3986, 0.5242, 0.7346, 1.0853, 1.6697", \
            "0.3442, 0.4533, 0.5293, 0.6549, 0.8653, 1.2159, 1.8003", \
            "0.6055, 0.7146, 0.7906, 0.9162, 1.1266, 1.4773, 2.0617");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0474, 0.2179, 0.3366, 0.5329, 0.8617, 1.4096, 2.3228", \
            "0.0568, 0.2272, 0.3459, 0.5423, 0.8710, 1.4189, 2.3321", \
            "0.0660, 0.2365, 0.3552, 0.5516, 0.8803, 1.4282, 2.3414", \
            "0.0847, 0.2552, 0.3739, 0.5702, 0.8990, 1.4469, 2.3601", \
            "0.1221, 0.2925, 0.4112, 0.6076, 0.9363, 1.4842, 2.3974", \
            "0.1967, 0.3672, 0.4859, 0.6822, 1.0110, 1.5589, 2.4721", \
            "0.3460, 0.5165, 0.6352, 0.8316, 1.1603, 1.7082, 2.6214");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0909, 0.2000, 0.2759, 0.4016, 0.6120, 0.9626, 1.5470", \
            "0.1073, 0.2163, 0.2923, 0.4180, 0.6283, 0.9790, 1.5634", \
            "0.1235, 0.2326, 0.3086, 0.4342, 0.6446, 0.9952, 1.5796", \
            "0.1561, 0.2652, 0.3412, 0.4668, 0.6772, 1.0279, 1.6123", \
            "0.2215, 0.3306, 0.4066, 0.5322, 0.7426, 1.0933, 1.6777", \
            "0.3522, 0.4613, 0.5373, 0.6629, 0.8733, 1.2239, 1.8083", \
            "0.6135, 0.7226, 0.7986, 0.9242, 1.1346, 1.4853, 2.0697");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0509, 0.2214, 0.3401, 0.5364, 0.8652, 1.4131, 2.3263", \
            "0.0603, 0.2307, 0.3494, 0.5458, 0.8745, 1.4224, 2.3356", \
            "0.0695, 0.2400, 0.3587, 0.5551, 0.8838, 1.4317, 2.3449", \
            "0.0882, 0.2587, 0.3774, 0.5737, 0.9025, 1.4504, 2.3636", \
            "0.1256, 0.2960, 0.4147, 0.6111, 0.9398, 1.4877, 2.4009", \
            "0.2002, 0.3707, 0.4894, 0.6857, 1.0145, 1.5624, 2.4756", \
            "0.3495, 0.5200, 0.6387, 0.8351, 1.1638, 1.7117, 2.6249");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1029, 0.2120, 0.2879, 0.4136, 0.6240, 0.9746, 1.5590", \
            "0.1193, 0.2283, 0.3043, 0.4300, 0.6403, 0.9910, 1.5754", \
            "0.1355, 0.2446, 0.3206, 0.4462, 0.6566, 1.0072, 1.5916", \
            "0.1681, 0.2772, 0.3532, 0.4788, 0.6892, 1.0399, 1.6243", \
            "0.2335, 0.3426, 0.4186, 0.5442, 0.7546, 1.1053, 1.6897", \
            "0.3642, 0.4733, 0.5493, 0.6749, 0.8853, 1.2359, 1.8203", \
            "0.6255, 0.7346, 0.8106, 0.9362, 1.1466, 1.4973, 2.0817");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0569, 0.2274, 0.3461, 0.5424, 0.8712, 1.4191, 2.3323", \
            "0.0663, 0.2367, 0.3554, 0.5518, 0.8805, 1.4284, 2.3416", \
            "0.0755, 0.2460, 0.3647, 0.5611, 0.8898, 1.4377, 2.3509", \
            "0.0942, 0.2647, 0.3834, 0.5797, 0.9085, 1.4564, 2.3696", \
            "0.1316, 0.3020, 0.4207, 0.6171, 0.9458, 1.4937, 2.4069", \
            "0.2062, 0.3767, 0.4954, 0.6917, 1.0205, 1.5684, 2.4816", \
            "0.3555, 0.5260, 0.6447, 0.8411, 1.1698, 1.7177, 2.6309");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "!R1";
        rise_power (power_7x7) {
          values ( \
            "0.005250, 0.005503, 0.005680, 0.005971, 0.006459, 0.007273, 0.008629", \
            "0.005414, 0.005667, 0.005844, 0.006135, 0.006623, 0.007437, 0.008793", \
            "0.005577, 0.005830, 0.006006, 0.006298, 0.006786, 0.007599, 0.008955", \
            "0.005903, 0.006156, 0.006332, 0.006624, 0.007112, 0.007926, 0.009282", \
            "0.006557, 0.006810, 0.006986, 0.007278, 0.007766, 0.008580, 0.009936", \
            "0.007864, 0.008117, 0.008293, 0.008585, 0.009073, 0.009886, 0.011242", \
            "0.010477, 0.010730, 0.010906, 0.011198, 0.011686, 0.012500, 0.013856");
        }
        fall_power (power_7x7) {
          values ( \
            "0.005650, 0.005903, 0.006080, 0.006371, 0.006859, 0.007673, 0.009029", \
            "0.005814, 0.006067, 0.006244, 0.006535, 0.007023, 0.007837, 0.009193", \
            "0.005977, 0.006230, 0.006406, 0.006698, 0.007186, 0.007999, 0.009355", \
            "0.006303, 0.006556, 0.006732, 0.007024, 0.007512, 0.008326, 0.009682", \
            "0.006957, 0.007210, 0.007386, 0.007678, 0.008166, 0.008980, 0.010336", \
            "0.008264, 0.008517, 0.008693, 0.008985, 0.009473, 0.010286, 0.011642", \
            "0.010877, 0.011130, 0.011306, 0.011598, 0.012086, 0.012900, 0.014256");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        fall_power (power_7x7) {
          values ( \
            "0.004750, 0.005003, 0.005180, 0.005471, 0.005959, 0.006773, 0.008129", \
            "0.004914, 0.005167, 0.005344, 0.005635, 0.006123, 0.006937, 0.008293", \
            "0.005077, 0.005330, 0.005506, 0.005798, 0.006286, 0.007099, 0.008455", \
            "0.005403, 0.005656, 0.005832, 0.006124, 0.006612, 0.007426, 0.008782", \
            "0.006057, 0.006310, 0.006486, 0.006778, 0.007266, 0.008080, 0.009436", \
            "0.007364, 0.007617, 0.007793, 0.008085, 0.008573, 0.009386, 0.010742", \
            "0.009977, 0.010230, 0.010406, 0.010698, 0.011186, 0.012000, 0.013356");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        rise_power (power_7x7) {
          values ( \
            "0.005850, 0.006103, 0.006280, 0.006571, 0.007059, 0.007873, 0.009229", \
            "0.006014, 0.006267, 0.006444, 0.006735, 0.007223, 0.008037, 0.009393", \
            "0.006177, 0.006430, 0.006606, 0.006898, 0.007386, 0.008199, 0.009555", \
            "0.006503, 0.006756, 0.006932, 0.007224, 0.007712, 0.008526, 0.009882", \
            "0.007157, 0.007410, 0.007586, 0.007878, 0.008366, 0.009180, 0.010536", \
            "0.008464, 0.008717, 0.008893, 0.009185, 0.009673, 0.010486, 0.011842", \
            "0.011077, 0.011330, 0.011506, 0.011798, 0.012286, 0.013100, 0.014456");
        }
      }
    }
  }
}
