/* Test data for the datasheet tests, in the form of `make lib`'s output; the figures
   are not measured. */
library (kocgen_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
  }
  power_lut_template (power_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (C2_1) {
    area : 12.7008;
    cell_leakage_power : 90.92;
    leakage_power () {
      when : "!A & !B";
      value : 99.76;
    }
    leakage_power () {
      when : "A & B";
      value : 79.38;
    }
    leakage_power () {
      when : "A & !B";
      value : 90.14;
    }
    leakage_power () {
      when : "!A & B";
      value : 94.38;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00236;
      fall_capacitance : 0.00226;
      internal_power () {
        rise_power (passive_5) {
          values ("0.001500, 0.001557, 0.001640, 0.001779, 0.002058");
        }
        fall_power (passive_5) {
          values ("0.001826, 0.001883, 0.001966, 0.002105, 0.002384");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00236;
      rise_capacitance : 0.00241;
      fall_capacitance : 0.00231;
      internal_power () {
        rise_power (passive_5) {
          values ("0.001663, 0.001720, 0.001803, 0.001942, 0.002221");
        }
        fall_power (passive_5) {
          values ("0.001989, 0.002046, 0.002129, 0.002268, 0.002547");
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
        cell_rise (delay_5x6) {
          values ( \
            "0.0815, 0.1529, 0.2101, 0.2593, 0.3831, 0.5879", \
            "0.0922, 0.1637, 0.2208, 0.2700, 0.3939, 0.5987", \
            "0.1082, 0.1796, 0.2368, 0.2860, 0.4098, 0.6146", \
            "0.1347, 0.2061, 0.2633, 0.3125, 0.4363, 0.6411", \
            "0.1878, 0.2593, 0.3164, 0.3657, 0.4895, 0.6943");
        }
        rise_transition (delay_5x6) {
          values ( \
            "0.0496, 0.1613, 0.2506, 0.3275, 0.5210, 0.8410", \
            "0.0558, 0.1674, 0.2567, 0.3336, 0.5271, 0.8472", \
            "0.0649, 0.1765, 0.2658, 0.3427, 0.5362, 0.8563", \
            "0.0800, 0.1917, 0.2810, 0.3579, 0.5514, 0.8714", \
            "0.1104, 0.2221, 0.3114, 0.3883, 0.5818, 0.9018");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_fall (delay_5x6) {
          values ( \
            "0.0758, 0.1472, 0.2044, 0.2536, 0.3774, 0.5822", \
            "0.0865, 0.1579, 0.2151, 0.2643, 0.3882, 0.5930", \
            "0.1025, 0.1739, 0.2311, 0.2803, 0.4041, 0.6089", \
            "0.1289, 0.2004, 0.2575, 0.3068, 0.4306, 0.6354", \
            "0.1821, 0.2536, 0.3107, 0.3600, 0.4838, 0.6886");
        }
        fall_transition (delay_5x6) {
          values ( \
            "0.0468, 0.1584, 0.2477, 0.3246, 0.5181, 0.8382", \
            "0.0529, 0.1645, 0.2539, 0.3308, 0.5243, 0.8443", \
            "0.0620, 0.1737, 0.2630, 0.3399, 0.5334, 0.8534", \
            "0.0772, 0.1888, 0.2781, 0.3550, 0.5485, 0.8686", \
            "0.1076, 0.2192, 0.3085, 0.3854, 0.5789, 0.8990");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_5x6) {
          values ( \
            "0.0846, 0.1560, 0.2132, 0.2624, 0.3862, 0.5910", \
            "0.0953, 0.1667, 0.2239, 0.2731, 0.3970, 0.6018", \
            "0.1113, 0.1827, 0.2399, 0.2891, 0.4129, 0.6177", \
            "0.1378, 0.2092, 0.2663, 0.3156, 0.4394, 0.6442", \
            "0.1909, 0.2624, 0.3195, 0.3688, 0.4926, 0.6974");
        }
        rise_transition (delay_5x6) {
          values ( \
            "0.0512, 0.1628, 0.2521, 0.3290, 0.5225, 0.8426", \
            "0.0573, 0.1689, 0.2583, 0.3352, 0.5287, 0.8487", \
            "0.0664, 0.1781, 0.2674, 0.3443, 0.5378, 0.8578", \
            "0.0816, 0.1932, 0.2825, 0.3594, 0.5529, 0.8730", \
            "0.1120, 0.2236, 0.3129, 0.3898, 0.5833, 0.9034");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_fall (delay_5x6) {
          values ( \
            "0.0787, 0.1501, 0.2073, 0.2565, 0.3803, 0.5851", \
            "0.0894, 0.1609, 0.2180, 0.2673, 0.3911, 0.5959", \
            "0.1054, 0.1768, 0.2340, 0.2832, 0.4070, 0.6118", \
            "0.1319, 0.2033, 0.2605, 0.3097, 0.4335, 0.6383", \
            "0.1851, 0.2565, 0.3137, 0.3629, 0.4867, 0.6915");
        }
        fall_transition (delay_5x6) {
          values ( \
            "0.0482, 0.1599, 0.2492, 0.3261, 0.5196, 0.8396", \
            "0.0544, 0.1660, 0.2553, 0.3322, 0.5257, 0.8458", \
            "0.0635, 0.1751, 0.2644, 0.3413, 0.5349, 0.8549", \
            "0.0786, 0.1903, 0.2796, 0.3565, 0.5500, 0.8700", \
            "0.1090, 0.2207, 0.3100, 0.3869, 0.5804, 0.9004");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (power_5x6) {
          values ( \
            "0.005135, 0.005301, 0.005433, 0.005548, 0.005835, 0.006310", \
            "0.005243, 0.005408, 0.005541, 0.005655, 0.005942, 0.006418", \
            "0.005402, 0.005568, 0.005700, 0.005815, 0.006102, 0.006577", \
            "0.005667, 0.005833, 0.005965, 0.006080, 0.006367, 0.006842", \
            "0.006199, 0.006365, 0.006497, 0.006612, 0.006899, 0.007374");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_5x6) {
          values ( \
            "0.004483, 0.004649, 0.004781, 0.004896, 0.005183, 0.005658", \
            "0.004591, 0.004756, 0.004889, 0.005003, 0.005290, 0.005766", \
            "0.004750, 0.004916, 0.005048, 0.005163, 0.005450, 0.005925", \
            "0.005015, 0.005181, 0.005313, 0.005428, 0.005715, 0.006190", \
            "0.005547, 0.005713, 0.005845, 0.005960, 0.006247, 0.006722");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (power_5x6) {
          values ( \
            "0.005461, 0.005627, 0.005759, 0.005874, 0.006161, 0.006636", \
            "0.005569, 0.005734, 0.005867, 0.005981, 0.006268, 0.006744", \
            "0.005728, 0.005894, 0.006026, 0.006141, 0.006428, 0.006903", \
            "0.005993, 0.006159, 0.006291, 0.006406, 0.006693, 0.007168", \
            "0.006525, 0.006691, 0.006823, 0.006938, 0.007225, 0.007700");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_5x6) {
          values ( \
            "0.004809, 0.004975, 0.005107, 0.005222, 0.005509, 0.005984", \
            "0.004917, 0.005082, 0.005215, 0.005329, 0.005616, 0.006092", \
            "0.005076, 0.005242, 0.005374, 0.005489, 0.005776, 0.006251", \
            "0.005341, 0.005507, 0.005639, 0.005754, 0.006041, 0.006516", \
            "0.005873, 0.006039, 0.006171, 0.006286, 0.006573, 0.007048");
        }
      }
    }
  }
  cell (C2R_1) {
    area : 17.2368;
    cell_leakage_power : 114.9;
    leakage_power () {
      when : "!A & !B & !R";
      value : 118;
    }
    leakage_power () {
      when : "A & B & !R";
      value : 97.96;
    }
    leakage_power () {
      when : "A & !B & !R";
      value : 107.6;
    }
    leakage_power () {
      when : "!A & B & !R";
      value : 111.3;
    }
    leakage_power () {
      when : "R";
      value : 133.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00232;
      rise_capacitance : 0.00237;
      fall_capacitance : 0.00227;
      internal_power () {
        rise_power (passive_5) {
          values ("0.001500, 0.001557, 0.001640, 0.001779, 0.002058");
        }
        fall_power (passive_5) {
          values ("0.001826, 0.001883, 0.001966, 0.002105, 0.002384");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : recovery_falling;
        when : "B";
        fall_constraint (constraint_4x4) {
          values ( \
            "0.0864, 0.1002, 0.1209, 0.1553", \
            "0.1115, 0.1253, 0.1460, 0.1805", \
            "0.1493, 0.1631, 0.1837, 0.2182", \
            "0.2121, 0.2259, 0.2466, 0.2811");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : removal_falling;
        when : "B";
        fall_constraint (constraint_4x4) {
          values ( \
            "-0.0170, -0.0032, 0.0175, 0.0520", \
            "0.0082, 0.0220, 0.0427, 0.0772", \
            "0.0459, 0.0597, 0.0804, 0.1149", \
            "0.1088, 0.1226, 0.1433, 0.1778");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00237;
      rise_capacitance : 0.00242;
      fall_capacitance : 0.00232;
      internal_power () {
        rise_power (passive_5) {
          values ("0.001663, 0.001720, 0.001803, 0.001942, 0.002221");
        }
        fall_power (passive_5) {
          values ("0.001989, 0.002046, 0.002129, 0.002268, 0.002547");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : recovery_falling;
        when : "A";
        fall_constraint (constraint_4x4) {
          values ( \
            "0.0864, 0.1002, 0.1209, 0.1553", \
            "0.1115, 0.1253, 0.1460, 0.1805", \
            "0.1493, 0.1631, 0.1837, 0.2182", \
            "0.2121, 0.2259, 0.2466, 0.2811");
        }
      }
      timing () {
        related_pin : "R";
        timing_type : removal_falling;
        when : "A";
        fall_constraint (constraint_4x4) {
          values ( \
            "-0.0170, -0.0032, 0.0175, 0.0520", \
            "0.0082, 0.0220, 0.0427, 0.0772", \
            "0.0459, 0.0597, 0.0804, 0.1149", \
            "0.1088, 0.1226, 0.1433, 0.1778");
        }
      }
    }
    pin (R) {
      direction : input;
      capacitance : 0.00301;
      rise_capacitance : 0.00307;
      fall_capacitance : 0.00295;
      internal_power () {
        rise_power (passive_5) {
          values ("0.001989, 0.002046, 0.002129, 0.002268, 0.002547");
        }
        fall_power (passive_5) {
          values ("0.002315, 0.002372, 0.002455, 0.002594, 0.002873");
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
        cell_rise (delay_5x6) {
          values ( \
            "0.0880, 0.1594, 0.2166, 0.2658, 0.3896, 0.5944", \
            "0.0987, 0.1702, 0.2273, 0.2765, 0.4004, 0.6052", \
            "0.1147, 0.1861, 0.2433, 0.2925, 0.4163, 0.6211", \
            "0.1412, 0.2126, 0.2698, 0.3190, 0.4428, 0.6476", \
            "0.1944, 0.2658, 0.3230, 0.3722, 0.4960, 0.7008");
        }
        rise_transition (delay_5x6) {
          values ( \
            "0.0529, 0.1645, 0.2538, 0.3307, 0.5242, 0.8443", \
            "0.0590, 0.1707, 0.2600, 0.3369, 0.5304, 0.8504", \
            "0.0681, 0.1798, 0.2691, 0.3460, 0.5395, 0.8595", \
            "0.0833, 0.1949, 0.2842, 0.3611, 0.5546, 0.8747", \
            "0.1137, 0.2253, 0.3146, 0.3915, 0.5850, 0.9051");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B & !R";
        sdf_cond : "~B & ~R";
        cell_fall (delay_5x6) {
          values ( \
            "0.0806, 0.1521, 0.2092, 0.2585, 0.3823, 0.5871", \
            "0.0914, 0.1628, 0.2200, 0.2692, 0.3930, 0.5978", \
            "0.1073, 0.1788, 0.2359, 0.2852, 0.4090, 0.6138", \
            "0.1338, 0.2053, 0.2624, 0.3117, 0.4355, 0.6403", \
            "0.1870, 0.2585, 0.3156, 0.3648, 0.4887, 0.6935");
        }
        fall_transition (delay_5x6) {
          values ( \
            "0.0492, 0.1609, 0.2502, 0.3271, 0.5206, 0.8406", \
            "0.0554, 0.1670, 0.2563, 0.3332, 0.5267, 0.8467", \
            "0.0645, 0.1761, 0.2654, 0.3423, 0.5358, 0.8559", \
            "0.0796, 0.1912, 0.2806, 0.3575, 0.5510, 0.8710", \
            "0.1100, 0.2216, 0.3110, 0.3879, 0.5814, 0.9014");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A & !R";
        sdf_cond : "A & ~R";
        cell_rise (delay_5x6) {
          values ( \
            "0.0911, 0.1625, 0.2197, 0.2689, 0.3927, 0.5975", \
            "0.1018, 0.1733, 0.2304, 0.2796, 0.4035, 0.6083", \
            "0.1178, 0.1892, 0.2464, 0.2956, 0.4194, 0.6242", \
            "0.1443, 0.2157, 0.2729, 0.3221, 0.4459, 0.6507", \
            "0.1975, 0.2689, 0.3261, 0.3753, 0.4991, 0.7039");
        }
        rise_transition (delay_5x6) {
          values ( \
            "0.0544, 0.1661, 0.2554, 0.3323, 0.5258, 0.8458", \
            "0.0606, 0.1722, 0.2615, 0.3384, 0.5319, 0.8520", \
            "0.0697, 0.1813, 0.2706, 0.3475, 0.5410, 0.8611", \
            "0.0848, 0.1965, 0.2858, 0.3627, 0.5562, 0.8762", \
            "0.1152, 0.2269, 0.3162, 0.3931, 0.5866, 0.9066");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A & !R";
        sdf_cond : "~A & ~R";
        cell_fall (delay_5x6) {
          values ( \
            "0.0836, 0.1550, 0.2122, 0.2614, 0.3852, 0.5900", \
            "0.0943, 0.1658, 0.2229, 0.2721, 0.3960, 0.6008", \
            "0.1103, 0.1817, 0.2389, 0.2881, 0.4119, 0.6167", \
            "0.1368, 0.2082, 0.2654, 0.3146, 0.4384, 0.6432", \
            "0.1900, 0.2614, 0.3186, 0.3678, 0.4916, 0.6964");
        }
        fall_transition (delay_5x6) {
          values ( \
            "0.0507, 0.1623, 0.2516, 0.3285, 0.5220, 0.8421", \
            "0.0568, 0.1685, 0.2578, 0.3347, 0.5282, 0.8482", \
            "0.0659, 0.1776, 0.2669, 0.3438, 0.5373, 0.8573", \
            "0.0811, 0.1927, 0.2820, 0.3589, 0.5524, 0.8725", \
            "0.1115, 0.2231, 0.3124, 0.3893, 0.5828, 0.9029");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A & B";
        sdf_cond : "A & B";
        cell_rise (delay_5x6) {
          values ( \
            "0.1150, 0.1865, 0.2436, 0.2929, 0.4167, 0.6215", \
            "0.1258, 0.1972, 0.2544, 0.3036, 0.4274, 0.6322", \
            "0.1417, 0.2132, 0.2703, 0.3196, 0.4434, 0.6482", \
            "0.1682, 0.2397, 0.2968, 0.3460, 0.4699, 0.6747", \
            "0.2214, 0.2929, 0.3500, 0.3992, 0.5231, 0.7279");
        }
        rise_transition (delay_5x6) {
          values ( \
            "0.0664, 0.1780, 0.2674, 0.3443, 0.5378, 0.8578", \
            "0.0726, 0.1842, 0.2735, 0.3504, 0.5439, 0.8639", \
            "0.0817, 0.1933, 0.2826, 0.3595, 0.5530, 0.8731", \
            "0.0968, 0.2084, 0.2978, 0.3747, 0.5682, 0.8882", \
            "0.1272, 0.2388, 0.3282, 0.4051, 0.5986, 0.9186");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_5x6) {
          values ( \
            "0.1012, 0.1726, 0.2298, 0.2790, 0.4028, 0.6076", \
            "0.1119, 0.1834, 0.2405, 0.2897, 0.4136, 0.6184", \
            "0.1279, 0.1993, 0.2565, 0.3057, 0.4295, 0.6343", \
            "0.1544, 0.2258, 0.2830, 0.3322, 0.4560, 0.6608", \
            "0.2076, 0.2790, 0.3362, 0.3854, 0.5092, 0.7140");
        }
        fall_transition (delay_5x6) {
          values ( \
            "0.0595, 0.1711, 0.2604, 0.3373, 0.5308, 0.8509", \
            "0.0656, 0.1773, 0.2666, 0.3435, 0.5370, 0.8570", \
            "0.0747, 0.1864, 0.2757, 0.3526, 0.5461, 0.8661", \
            "0.0899, 0.2015, 0.2908, 0.3677, 0.5612, 0.8813", \
            "0.1203, 0.2319, 0.3212, 0.3981, 0.5916, 0.9117");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B & !R";
        rise_power (power_5x6) {
          values ( \
            "0.005787, 0.005953, 0.006085, 0.006200, 0.006487, 0.006962", \
            "0.005895, 0.006060, 0.006193, 0.006307, 0.006594, 0.007070", \
            "0.006054, 0.006220, 0.006352, 0.006467, 0.006754, 0.007229", \
            "0.006319, 0.006485, 0.006617, 0.006732, 0.007019, 0.007494", \
            "0.006851, 0.007017, 0.007149, 0.007264, 0.007551, 0.008026");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B & !R";
        fall_power (power_5x6) {
          values ( \
            "0.004972, 0.005138, 0.005270, 0.005385, 0.005672, 0.006147", \
            "0.005080, 0.005245, 0.005378, 0.005492, 0.005779, 0.006255", \
            "0.005239, 0.005405, 0.005537, 0.005652, 0.005939, 0.006414", \
            "0.005504, 0.005670, 0.005802, 0.005917, 0.006204, 0.006679", \
            "0.006036, 0.006202, 0.006334, 0.006449, 0.006736, 0.007211");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A & !R";
        rise_power (power_5x6) {
          values ( \
            "0.005950, 0.006116, 0.006248, 0.006363, 0.006650, 0.007125", \
            "0.006058, 0.006223, 0.006356, 0.006470, 0.006757, 0.007233", \
            "0.006217, 0.006383, 0.006515, 0.006630, 0.006917, 0.007392", \
            "0.006482, 0.006648, 0.006780, 0.006895, 0.007182, 0.007657", \
            "0.007014, 0.007180, 0.007312, 0.007427, 0.007714, 0.008189");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A & !R";
        fall_power (power_5x6) {
          values ( \
            "0.005135, 0.005301, 0.005433, 0.005548, 0.005835, 0.006310", \
            "0.005243, 0.005408, 0.005541, 0.005655, 0.005942, 0.006418", \
            "0.005402, 0.005568, 0.005700, 0.005815, 0.006102, 0.006577", \
            "0.005667, 0.005833, 0.005965, 0.006080, 0.006367, 0.006842", \
            "0.006199, 0.006365, 0.006497, 0.006612, 0.006899, 0.007374");
        }
      }
      internal_power () {
        related_pin : "R";
        when : "A & B";
        rise_power (power_5x6) {
          values ( \
            "0.006765, 0.006931, 0.007063, 0.007178, 0.007465, 0.007940", \
            "0.006873, 0.007038, 0.007171, 0.007285, 0.007572, 0.008048", \
            "0.007032, 0.007198, 0.007330, 0.007445, 0.007732, 0.008207", \
            "0.007297, 0.007463, 0.007595, 0.007710, 0.007997, 0.008472", \
            "0.007829, 0.007995, 0.008127, 0.008242, 0.008529, 0.009004");
        }
      }
      internal_power () {
        related_pin : "R";
        fall_power (power_5x6) {
          values ( \
            "0.006276, 0.006442, 0.006574, 0.006689, 0.006976, 0.007451", \
            "0.006384, 0.006549, 0.006682, 0.006796, 0.007083, 0.007559", \
            "0.006543, 0.006709, 0.006841, 0.006956, 0.007243, 0.007718", \
            "0.006808, 0.006974, 0.007106, 0.007221, 0.007508, 0.007983", \
            "0.007340, 0.007506, 0.007638, 0.007753, 0.008040, 0.008515");
        }
      }
    }
  }
  cell (MUTEX2_1) {
    area : 24.1920;
    cell_leakage_power : 152.2;
    leakage_power () {
      when : "!R1 & !R2";
      value : 155;
    }
    leakage_power () {
      when : "R1 & !R2";
      value : 144.1;
    }
    leakage_power () {
      when : "!R1 & R2";
      value : 144.9;
    }
    leakage_power () {
      when : "R1 & R2";
      value : 165.1;
    }
    pin (R1) {
      direction : input;
      capacitance : 0.00412;
      rise_capacitance : 0.00420;
      fall_capacitance : 0.00404;
      internal_power () {
        rise_power (passive_5) {
          values ("0.002315, 0.002372, 0.002455, 0.002594, 0.002873");
        }
        fall_power (passive_5) {
          values ("0.002641, 0.002698, 0.002781, 0.002920, 0.003199");
        }
      }
    }
    pin (R2) {
      direction : input;
      capacitance : 0.00415;
      rise_capacitance : 0.00423;
      fall_capacitance : 0.00407;
      internal_power () {
        rise_power (passive_5) {
          values ("0.002315, 0.002372, 0.002455, 0.002594, 0.002873");
        }
        fall_power (passive_5) {
          values ("0.002641, 0.002698, 0.002781, 0.002920, 0.003199");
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
        cell_rise (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1287, 0.2002, 0.2573, 0.3065, 0.4304, 0.6352", \
            "0.1395, 0.2109, 0.2681, 0.3173, 0.4411, 0.6459", \
            "0.1554, 0.2269, 0.2840, 0.3332, 0.4571, 0.6619", \
            "0.1819, 0.2534, 0.3105, 0.3597, 0.4836, 0.6884", \
            "0.2351, 0.3066, 0.3637, 0.4129, 0.5368, 0.7416");
        }
        rise_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0733, 0.1849, 0.2742, 0.3511, 0.5446, 0.8646", \
            "0.0794, 0.1910, 0.2803, 0.3573, 0.5508, 0.8708", \
            "0.0885, 0.2002, 0.2895, 0.3664, 0.5599, 0.8799", \
            "0.1037, 0.2153, 0.3046, 0.3815, 0.5750, 0.8950", \
            "0.1340, 0.2457, 0.3350, 0.4119, 0.6054, 0.9254");
        }
        cell_fall (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1336, 0.2051, 0.2622, 0.3114, 0.4353, 0.6401", \
            "0.1444, 0.2158, 0.2730, 0.3222, 0.4460, 0.6508", \
            "0.1603, 0.2318, 0.2889, 0.3381, 0.4620, 0.6668", \
            "0.1868, 0.2583, 0.3154, 0.3646, 0.4885, 0.6933", \
            "0.2400, 0.3115, 0.3686, 0.4178, 0.5417, 0.7465");
        }
        fall_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0765, 0.1882, 0.2775, 0.3544, 0.5479, 0.8679", \
            "0.0827, 0.1943, 0.2836, 0.3605, 0.5540, 0.8741", \
            "0.0918, 0.2034, 0.2927, 0.3696, 0.5631, 0.8832", \
            "0.1069, 0.2186, 0.3079, 0.3848, 0.5783, 0.8983", \
            "0.1373, 0.2489, 0.3383, 0.4152, 0.6087, 0.9287");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_fall (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1467, 0.2181, 0.2753, 0.3245, 0.4483, 0.6531", \
            "0.1574, 0.2289, 0.2860, 0.3352, 0.4591, 0.6639", \
            "0.1734, 0.2448, 0.3020, 0.3512, 0.4750, 0.6798", \
            "0.1999, 0.2713, 0.3285, 0.3777, 0.5015, 0.7063", \
            "0.2530, 0.3245, 0.3816, 0.4309, 0.5547, 0.7595");
        }
        fall_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0822, 0.1939, 0.2832, 0.3601, 0.5536, 0.8736", \
            "0.0884, 0.2000, 0.2893, 0.3662, 0.5597, 0.8798", \
            "0.0975, 0.2091, 0.2984, 0.3753, 0.5688, 0.8889", \
            "0.1126, 0.2243, 0.3136, 0.3905, 0.5840, 0.9040", \
            "0.1430, 0.2547, 0.3440, 0.4209, 0.6144, 0.9344");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_rise (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1662, 0.2377, 0.2948, 0.3440, 0.4679, 0.6727", \
            "0.1770, 0.2484, 0.3056, 0.3548, 0.4786, 0.6834", \
            "0.1929, 0.2644, 0.3215, 0.3707, 0.4946, 0.6994", \
            "0.2194, 0.2909, 0.3480, 0.3972, 0.5211, 0.7259", \
            "0.2726, 0.3441, 0.4012, 0.4504, 0.5743, 0.7791");
        }
        rise_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0920, 0.2036, 0.2930, 0.3699, 0.5634, 0.8834", \
            "0.0981, 0.2098, 0.2991, 0.3760, 0.5695, 0.8895", \
            "0.1073, 0.2189, 0.3082, 0.3851, 0.5786, 0.8987", \
            "0.1224, 0.2340, 0.3233, 0.4003, 0.5938, 0.9138", \
            "0.1528, 0.2644, 0.3537, 0.4306, 0.6242, 0.9442");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "!R2";
        rise_power (power_5x6) {
          values ( \
            "0.008558, 0.008724, 0.008856, 0.008971, 0.009258, 0.009733", \
            "0.008666, 0.008831, 0.008964, 0.009078, 0.009365, 0.009841", \
            "0.008825, 0.008991, 0.009123, 0.009238, 0.009525, 0.010000", \
            "0.009090, 0.009256, 0.009388, 0.009503, 0.009790, 0.010265", \
            "0.009622, 0.009788, 0.009920, 0.010035, 0.010322, 0.010797");
        }
        fall_power (power_5x6) {
          values ( \
            "0.009210, 0.009376, 0.009508, 0.009623, 0.009910, 0.010385", \
            "0.009318, 0.009483, 0.009616, 0.009730, 0.010017, 0.010493", \
            "0.009477, 0.009643, 0.009775, 0.009890, 0.010177, 0.010652", \
            "0.009742, 0.009908, 0.010040, 0.010155, 0.010442, 0.010917", \
            "0.010274, 0.010440, 0.010572, 0.010687, 0.010974, 0.011449");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        fall_power (power_5x6) {
          values ( \
            "0.007743, 0.007909, 0.008041, 0.008156, 0.008443, 0.008918", \
            "0.007851, 0.008016, 0.008149, 0.008263, 0.008550, 0.009026", \
            "0.008010, 0.008176, 0.008308, 0.008423, 0.008710, 0.009185", \
            "0.008275, 0.008441, 0.008573, 0.008688, 0.008975, 0.009450", \
            "0.008807, 0.008973, 0.009105, 0.009220, 0.009507, 0.009982");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        rise_power (power_5x6) {
          values ( \
            "0.009536, 0.009702, 0.009834, 0.009949, 0.010236, 0.010711", \
            "0.009644, 0.009809, 0.009942, 0.010056, 0.010343, 0.010819", \
            "0.009803, 0.009969, 0.010101, 0.010216, 0.010503, 0.010978", \
            "0.010068, 0.010234, 0.010366, 0.010481, 0.010768, 0.011243", \
            "0.010600, 0.010766, 0.010898, 0.011013, 0.011300, 0.011775");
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
        cell_rise (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1302, 0.2016, 0.2588, 0.3080, 0.4318, 0.6366", \
            "0.1409, 0.2124, 0.2695, 0.3188, 0.4426, 0.6474", \
            "0.1569, 0.2283, 0.2855, 0.3347, 0.4585, 0.6633", \
            "0.1834, 0.2548, 0.3120, 0.3612, 0.4850, 0.6898", \
            "0.2366, 0.3080, 0.3652, 0.4144, 0.5382, 0.7430");
        }
        rise_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0740, 0.1856, 0.2749, 0.3518, 0.5454, 0.8654", \
            "0.0801, 0.1918, 0.2811, 0.3580, 0.5515, 0.8715", \
            "0.0892, 0.2009, 0.2902, 0.3671, 0.5606, 0.8806", \
            "0.1044, 0.2160, 0.3053, 0.3822, 0.5757, 0.8958", \
            "0.1348, 0.2464, 0.3357, 0.4126, 0.6061, 0.9262");
        }
        cell_fall (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1351, 0.2065, 0.2637, 0.3129, 0.4367, 0.6415", \
            "0.1458, 0.2173, 0.2744, 0.3236, 0.4475, 0.6523", \
            "0.1618, 0.2332, 0.2904, 0.3396, 0.4634, 0.6682", \
            "0.1883, 0.2597, 0.3169, 0.3661, 0.4899, 0.6947", \
            "0.2415, 0.3129, 0.3701, 0.4193, 0.5431, 0.7479");
        }
        fall_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0772, 0.1889, 0.2782, 0.3551, 0.5486, 0.8686", \
            "0.0834, 0.1950, 0.2843, 0.3612, 0.5548, 0.8748", \
            "0.0925, 0.2041, 0.2935, 0.3704, 0.5639, 0.8839", \
            "0.1076, 0.2193, 0.3086, 0.3855, 0.5790, 0.8990", \
            "0.1380, 0.2497, 0.3390, 0.4159, 0.6094, 0.9294");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_fall (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1481, 0.2196, 0.2767, 0.3259, 0.4498, 0.6546", \
            "0.1589, 0.2303, 0.2875, 0.3367, 0.4605, 0.6653", \
            "0.1748, 0.2463, 0.3034, 0.3526, 0.4765, 0.6813", \
            "0.2013, 0.2728, 0.3299, 0.3791, 0.5030, 0.7078", \
            "0.2545, 0.3260, 0.3831, 0.4323, 0.5562, 0.7610");
        }
        fall_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0830, 0.1946, 0.2839, 0.3608, 0.5543, 0.8743", \
            "0.0891, 0.2007, 0.2900, 0.3670, 0.5605, 0.8805", \
            "0.0982, 0.2098, 0.2992, 0.3761, 0.5696, 0.8896", \
            "0.1134, 0.2250, 0.3143, 0.3912, 0.5847, 0.9047", \
            "0.1437, 0.2554, 0.3447, 0.4216, 0.6151, 0.9351");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_rise (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.1677, 0.2391, 0.2963, 0.3455, 0.4693, 0.6741", \
            "0.1784, 0.2499, 0.3070, 0.3562, 0.4801, 0.6849", \
            "0.1944, 0.2658, 0.3230, 0.3722, 0.4960, 0.7008", \
            "0.2209, 0.2923, 0.3495, 0.3987, 0.5225, 0.7273", \
            "0.2741, 0.3455, 0.4027, 0.4519, 0.5757, 0.7805");
        }
        rise_transition (delay_5x6) {
          index_1 ("0.0186, 0.05, 0.0966, 0.174, 0.3294");
          index_2 ("0.001, 0.01, 0.0172, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0927, 0.2044, 0.2937, 0.3706, 0.5641, 0.8841", \
            "0.0989, 0.2105, 0.2998, 0.3767, 0.5702, 0.8903", \
            "0.1080, 0.2196, 0.3089, 0.3858, 0.5794, 0.8994", \
            "0.1231, 0.2348, 0.3241, 0.4010, 0.5945, 0.9145", \
            "0.1535, 0.2652, 0.3545, 0.4314, 0.6249, 0.9449");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "!R1";
        rise_power (power_5x6) {
          values ( \
            "0.008558, 0.008724, 0.008856, 0.008971, 0.009258, 0.009733", \
            "0.008666, 0.008831, 0.008964, 0.009078, 0.009365, 0.009841", \
            "0.008825, 0.008991, 0.009123, 0.009238, 0.009525, 0.010000", \
            "0.009090, 0.009256, 0.009388, 0.009503, 0.009790, 0.010265", \
            "0.009622, 0.009788, 0.009920, 0.010035, 0.010322, 0.010797");
        }
        fall_power (power_5x6) {
          values ( \
            "0.009210, 0.009376, 0.009508, 0.009623, 0.009910, 0.010385", \
            "0.009318, 0.009483, 0.009616, 0.009730, 0.010017, 0.010493", \
            "0.009477, 0.009643, 0.009775, 0.009890, 0.010177, 0.010652", \
            "0.009742, 0.009908, 0.010040, 0.010155, 0.010442, 0.010917", \
            "0.010274, 0.010440, 0.010572, 0.010687, 0.010974, 0.011449");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        fall_power (power_5x6) {
          values ( \
            "0.007743, 0.007909, 0.008041, 0.008156, 0.008443, 0.008918", \
            "0.007851, 0.008016, 0.008149, 0.008263, 0.008550, 0.009026", \
            "0.008010, 0.008176, 0.008308, 0.008423, 0.008710, 0.009185", \
            "0.008275, 0.008441, 0.008573, 0.008688, 0.008975, 0.009450", \
            "0.008807, 0.008973, 0.009105, 0.009220, 0.009507, 0.009982");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        rise_power (power_5x6) {
          values ( \
            "0.009536, 0.009702, 0.009834, 0.009949, 0.010236, 0.010711", \
            "0.009644, 0.009809, 0.009942, 0.010056, 0.010343, 0.010819", \
            "0.009803, 0.009969, 0.010101, 0.010216, 0.010503, 0.010978", \
            "0.010068, 0.010234, 0.010366, 0.010481, 0.010768, 0.011243", \
            "0.010600, 0.010766, 0.010898, 0.011013, 0.011300, 0.011775");
        }
      }
    }
  }
}
