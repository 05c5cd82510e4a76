library (epcorner_sg13g2_tt_1p20V_25C) {
  comment : "epcorner ci scope at tt; every value from the project's own ngspice runs";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_wire_load_area : 0.29;
  default_wire_load_capacitance : 0.0003;
  default_wire_load_mode : "top";
  default_wire_load_resistance : 0.0057;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_wire_load : "1k";
  default_wire_load_selection : "4_metls_routing";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (epcorner_sg13g2_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : epcorner_sg13g2_tt_1p20V_25C;
  wire_load ("Zero") {
    area : 0.01;
    capacitance : 0.0001;
    fanout_length (1, 0.01);
    fanout_length (5, 0.01);
    fanout_length (20, 0.01);
    resistance : 0.0001;
    slope : 1;
  }
  wire_load ("0_1k") {
    area : 0.36;
    capacitance : 0.0001;
    fanout_length (1, 6.43);
    fanout_length (5, 38.56);
    fanout_length (20, 146.8);
    resistance : 0.0035;
    slope : 7.387;
  }
  wire_load ("0_5k") {
    area : 0.36;
    capacitance : 0.0001;
    fanout_length (1, 7.89);
    fanout_length (5, 47.32);
    fanout_length (20, 169.4);
    resistance : 0.0042;
    slope : 10.99;
  }
  wire_load ("1k") {
    area : 0.36;
    capacitance : 0.0002;
    fanout_length (1, 9.93);
    fanout_length (5, 59.59);
    fanout_length (20, 215.6);
    resistance : 0.0053;
    slope : 10.9;
  }
  wire_load ("2k") {
    area : 0.36;
    capacitance : 0.0002;
    fanout_length (1, 11.68);
    fanout_length (5, 70.11);
    fanout_length (20, 239.5);
    resistance : 0.0063;
    slope : 16.87;
  }
  wire_load ("5k") {
    area : 0.36;
    capacitance : 0.0003;
    fanout_length (1, 13.44);
    fanout_length (5, 80.62);
    fanout_length (20, 287.1);
    resistance : 0.0072;
    slope : 14.58;
  }
  wire_load ("10k") {
    area : 0.37;
    capacitance : 0.0003;
    fanout_length (1, 14.9);
    fanout_length (5, 89.39);
    fanout_length (20, 381.6);
    resistance : 0.008;
    slope : 18.94;
  }
  wire_load ("30k") {
    area : 0.37;
    capacitance : 0.0003;
    fanout_length (1, 17.53);
    fanout_length (5, 105.2);
    fanout_length (20, 515.5);
    resistance : 0.0094;
    slope : 24.61;
  }
  wire_load ("50k") {
    area : 0.37;
    capacitance : 0.0005;
    fanout_length (1, 28.33);
    fanout_length (5, 170);
    fanout_length (20, 607.6);
    resistance : 0.0152;
    slope : 31.81;
  }
  wire_load ("100k") {
    area : 0.39;
    capacitance : 0.0009;
    fanout_length (1, 49.37);
    fanout_length (5, 296.2);
    fanout_length (20, 812.1);
    resistance : 0.0265;
    slope : 40.22;
  }
  wire_load ("200k") {
    area : 0.41;
    capacitance : 0.0016;
    fanout_length (1, 84.71);
    fanout_length (5, 508.3);
    fanout_length (20, 1051.7);
    resistance : 0.0456;
    slope : 52.68;
  }
  wire_load ("500k") {
    area : 0.45;
    capacitance : 0.0027;
    fanout_length (1, 141.4);
    fanout_length (5, 848.3);
    fanout_length (20, 1527.1);
    resistance : 0.076;
    slope : 67.44;
  }
  wire_load_selection ("4_metls_routing") {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 3175, 0_5k);
    wire_load_from_area (3175, 6350, 1k);
    wire_load_from_area (6350, 12701, 2k);
    wire_load_from_area (12701, 31752, 5k);
    wire_load_from_area (31752, 63504, 10k);
    wire_load_from_area (63504, 190512, 30k);
    wire_load_from_area (190512, 317520, 50k);
    wire_load_from_area (317520, 635040, 100k);
    wire_load_from_area (635040, 1.27008e+06, 200k);
    wire_load_from_area (1.27008e+06, 3.1752e+06, 500k);
  }
  lu_table_template (TIMING_DELAY_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_8) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17897, 0.19765, 0.21370, 0.24511, 0.28839, 0.35962, 0.47871, 0.67681, 1.00709", \
            "0.21220, 0.23087, 0.24692, 0.27834, 0.32163, 0.39287, 0.51178, 0.71003, 1.04029", \
            "0.23894, 0.25761, 0.27367, 0.30509, 0.34837, 0.41959, 0.53871, 0.73689, 1.06706", \
            "0.27891, 0.29760, 0.31366, 0.34507, 0.38836, 0.45954, 0.57853, 0.77682, 1.10703", \
            "0.33607, 0.35476, 0.37080, 0.40222, 0.44545, 0.51677, 0.63579, 0.83404, 1.16415", \
            "0.41631, 0.43503, 0.45106, 0.48246, 0.52570, 0.59688, 0.71592, 0.91426, 1.24438", \
            "0.52688, 0.54588, 0.56190, 0.59323, 0.63654, 0.70780, 0.82692, 1.02512, 1.35527" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01935, 0.03759, 0.05867, 0.10272, 0.16481, 0.26752, 0.44099, 0.72797, 1.20740", \
            "0.01945, 0.03764, 0.05859, 0.10279, 0.16496, 0.26811, 0.44072, 0.72800, 1.20740", \
            "0.01945, 0.03763, 0.05860, 0.10278, 0.16497, 0.26748, 0.44096, 0.72786, 1.20737", \
            "0.01941, 0.03762, 0.05867, 0.10279, 0.16494, 0.26799, 0.44081, 0.72778, 1.20729", \
            "0.01951, 0.03767, 0.05866, 0.10277, 0.16456, 0.26800, 0.44003, 0.72790, 1.20716", \
            "0.01974, 0.03775, 0.05868, 0.10277, 0.16483, 0.26782, 0.44056, 0.72768, 1.20725", \
            "0.02067, 0.03825, 0.05899, 0.10273, 0.16501, 0.26814, 0.44099, 0.72813, 1.20711" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15899, 0.17534, 0.18878, 0.21415, 0.24867, 0.30541, 0.40004, 0.55772, 0.81955", \
            "0.19243, 0.20877, 0.22223, 0.24756, 0.28209, 0.33885, 0.43350, 0.59126, 0.85354", \
            "0.21888, 0.23524, 0.24868, 0.27403, 0.30855, 0.36531, 0.46002, 0.61772, 0.88025", \
            "0.25730, 0.27366, 0.28710, 0.31244, 0.34698, 0.40374, 0.49842, 0.65621, 0.91899", \
            "0.31015, 0.32650, 0.33993, 0.36530, 0.39980, 0.45652, 0.55123, 0.70905, 0.97197", \
            "0.37960, 0.39595, 0.40938, 0.43474, 0.46926, 0.52594, 0.62079, 0.77862, 1.04140", \
            "0.46915, 0.48548, 0.49891, 0.52427, 0.55877, 0.61547, 0.71037, 0.86815, 1.13095" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01535, 0.03020, 0.04584, 0.07809, 0.12389, 0.20025, 0.32836, 0.54199, 0.89815", \
            "0.01534, 0.03021, 0.04584, 0.07812, 0.12388, 0.20025, 0.32827, 0.54209, 0.89820", \
            "0.01530, 0.03021, 0.04584, 0.07812, 0.12388, 0.20025, 0.32840, 0.54219, 0.89832", \
            "0.01530, 0.03021, 0.04583, 0.07811, 0.12389, 0.20025, 0.32828, 0.54213, 0.89814", \
            "0.01531, 0.03021, 0.04583, 0.07813, 0.12387, 0.20023, 0.32828, 0.54222, 0.89825", \
            "0.01529, 0.03021, 0.04583, 0.07811, 0.12387, 0.20019, 0.32843, 0.54203, 0.89846", \
            "0.01527, 0.03018, 0.04580, 0.07810, 0.12389, 0.20017, 0.32843, 0.54206, 0.89853" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22760, 0.24386, 0.25728, 0.28263, 0.31720, 0.37403, 0.46889, 0.62659, 0.88881", \
            "0.26129, 0.27754, 0.29097, 0.31633, 0.35087, 0.40770, 0.50256, 0.66039, 0.92269", \
            "0.29488, 0.31114, 0.32456, 0.34992, 0.38449, 0.44128, 0.53612, 0.69397, 0.95639", \
            "0.35566, 0.37193, 0.38536, 0.41070, 0.44528, 0.50207, 0.59696, 0.75476, 1.01748", \
            "0.44695, 0.46324, 0.47664, 0.50202, 0.53658, 0.59345, 0.68833, 0.84628, 1.10913", \
            "0.57243, 0.58875, 0.60218, 0.62757, 0.66210, 0.71899, 0.81387, 0.97178, 1.23494", \
            "0.73962, 0.75599, 0.76943, 0.79485, 0.82947, 0.88627, 0.98127, 1.13921, 1.40224" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01803, 0.03207, 0.04717, 0.07898, 0.12443, 0.20056, 0.32848, 0.54220, 0.89825", \
            "0.01803, 0.03207, 0.04715, 0.07898, 0.12443, 0.20050, 0.32852, 0.54231, 0.89854", \
            "0.01805, 0.03207, 0.04716, 0.07896, 0.12447, 0.20054, 0.32853, 0.54212, 0.89819", \
            "0.01808, 0.03208, 0.04717, 0.07894, 0.12447, 0.20054, 0.32854, 0.54231, 0.89844", \
            "0.01803, 0.03209, 0.04718, 0.07899, 0.12447, 0.20055, 0.32848, 0.54227, 0.89853", \
            "0.01814, 0.03213, 0.04720, 0.07901, 0.12447, 0.20054, 0.32853, 0.54204, 0.89843", \
            "0.01825, 0.03219, 0.04724, 0.07903, 0.12448, 0.20053, 0.32852, 0.54223, 0.89823" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12273, 0.14939, 0.16966, 0.20465, 0.24910, 0.32068, 0.44007, 0.63824, 0.96863", \
            "0.15618, 0.18283, 0.20309, 0.23807, 0.28247, 0.35408, 0.47349, 0.67167, 1.00205", \
            "0.18264, 0.20928, 0.22955, 0.26453, 0.30893, 0.38053, 0.49977, 0.69820, 1.02843", \
            "0.22104, 0.24771, 0.26796, 0.30293, 0.34732, 0.41898, 0.53822, 0.73662, 1.06682", \
            "0.27387, 0.30054, 0.32080, 0.35579, 0.40021, 0.47182, 0.59091, 0.78948, 1.11976", \
            "0.34342, 0.36995, 0.39020, 0.42518, 0.46958, 0.54120, 0.66048, 0.85876, 1.18918", \
            "0.43307, 0.45944, 0.47956, 0.51443, 0.55884, 0.63041, 0.74980, 0.94801, 1.27842" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02493, 0.04872, 0.06988, 0.11069, 0.16949, 0.27006, 0.44229, 0.72948, 1.20885", \
            "0.02492, 0.04866, 0.06981, 0.11051, 0.16976, 0.27027, 0.44231, 0.72943, 1.20882", \
            "0.02481, 0.04867, 0.06982, 0.11071, 0.16974, 0.27031, 0.44242, 0.72962, 1.20882", \
            "0.02480, 0.04867, 0.06980, 0.11065, 0.16973, 0.27050, 0.44168, 0.72959, 1.20880", \
            "0.02490, 0.04871, 0.06988, 0.11076, 0.16948, 0.27030, 0.44184, 0.72953, 1.20872", \
            "0.02479, 0.04864, 0.06986, 0.11058, 0.16981, 0.27037, 0.44249, 0.72954, 1.20890", \
            "0.02495, 0.04846, 0.06954, 0.11042, 0.16953, 0.27036, 0.44224, 0.72939, 1.20882" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13655, 0.16874, 0.19129, 0.22606, 0.26561, 0.32499, 0.42069, 0.57881, 0.84179", \
            "0.16976, 0.20195, 0.22449, 0.25928, 0.29883, 0.35822, 0.45397, 0.61205, 0.87505", \
            "0.19651, 0.22866, 0.25121, 0.28600, 0.32558, 0.38498, 0.48072, 0.63893, 0.90179", \
            "0.23648, 0.26859, 0.29114, 0.32598, 0.36558, 0.42499, 0.52076, 0.67885, 0.94192", \
            "0.29361, 0.32563, 0.34817, 0.38304, 0.42268, 0.48214, 0.57792, 0.73613, 0.99911", \
            "0.37321, 0.40565, 0.42829, 0.46327, 0.50297, 0.56247, 0.65829, 0.81647, 1.07949", \
            "0.48088, 0.51579, 0.53922, 0.57477, 0.61470, 0.67435, 0.77028, 0.92853, 1.19159" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03167, 0.05514, 0.07226, 0.10110, 0.14118, 0.21106, 0.33476, 0.54630, 0.90183", \
            "0.03182, 0.05519, 0.07230, 0.10113, 0.14119, 0.21114, 0.33470, 0.54616, 0.90189", \
            "0.03162, 0.05522, 0.07233, 0.10115, 0.14120, 0.21110, 0.33476, 0.54631, 0.90180", \
            "0.03187, 0.05542, 0.07251, 0.10125, 0.14122, 0.21117, 0.33471, 0.54618, 0.90172", \
            "0.03210, 0.05563, 0.07268, 0.10138, 0.14134, 0.21116, 0.33478, 0.54636, 0.90164", \
            "0.03404, 0.05689, 0.07356, 0.10187, 0.14162, 0.21131, 0.33485, 0.54632, 0.90190", \
            "0.03985, 0.06144, 0.07706, 0.10407, 0.14289, 0.21204, 0.33511, 0.54623, 0.90194" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19189, 0.21778, 0.23741, 0.27167, 0.31594, 0.38760, 0.50689, 0.70537, 1.03574", \
            "0.22558, 0.25145, 0.27109, 0.30533, 0.34956, 0.42126, 0.54062, 0.73906, 1.06939", \
            "0.25914, 0.28504, 0.30467, 0.33891, 0.38313, 0.45483, 0.57421, 0.77262, 1.10295", \
            "0.31987, 0.34579, 0.36540, 0.39962, 0.44387, 0.51557, 0.63479, 0.83343, 1.16372", \
            "0.41089, 0.43699, 0.45662, 0.49086, 0.53504, 0.60681, 0.72611, 0.92476, 1.25512", \
            "0.53587, 0.56238, 0.58212, 0.61640, 0.66065, 0.73230, 0.85187, 1.05017, 1.38090", \
            "0.70219, 0.72948, 0.74942, 0.78379, 0.82803, 0.89971, 1.01925, 1.21774, 1.54832" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03572, 0.06127, 0.08180, 0.12050, 0.17676, 0.27546, 0.44579, 0.73225, 1.21121", \
            "0.03586, 0.06129, 0.08178, 0.12051, 0.17675, 0.27541, 0.44544, 0.73197, 1.21128", \
            "0.03590, 0.06128, 0.08180, 0.12047, 0.17713, 0.27521, 0.44569, 0.73225, 1.21109", \
            "0.03568, 0.06132, 0.08183, 0.12052, 0.17679, 0.27545, 0.44586, 0.73235, 1.21142", \
            "0.03579, 0.06143, 0.08189, 0.12055, 0.17700, 0.27526, 0.44543, 0.73214, 1.21126", \
            "0.03631, 0.06172, 0.08214, 0.12068, 0.17715, 0.27532, 0.44565, 0.73221, 1.21132", \
            "0.03747, 0.06240, 0.08259, 0.12099, 0.17734, 0.27532, 0.44567, 0.73225, 1.21096" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.003750;
      rise_capacitance : 0.003749;
      fall_capacitance : 0.003750;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10914, 0.11602, 0.13447, 0.17452, 0.23883, 0.29808, 0.45402, 0.61286" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14871, 0.14693, 0.14902, 0.17421, 0.22037, 0.25941, 0.35496, 0.44260" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : data;
      capacitance : 0.001717;
      rise_capacitance : 0.001719;
      fall_capacitance : 0.001715;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12024, 0.09239, 0.07853, 0.06136, 0.04649, 0.00533, -0.03689", \
            "0.15016, 0.12234, 0.10831, 0.09081, 0.07562, 0.03410, -0.00859", \
            "0.17932, 0.15150, 0.13720, 0.11888, 0.10321, 0.06083, 0.01763", \
            "0.23159, 0.20317, 0.18735, 0.16705, 0.14970, 0.10480, 0.06053", \
            "0.28190, 0.25229, 0.23495, 0.21241, 0.19342, 0.14563, 0.09999", \
            "0.41999, 0.38723, 0.36627, 0.33824, 0.31468, 0.25740, 0.20638", \
            "0.56474, 0.52887, 0.50505, 0.47246, 0.44492, 0.37845, 0.32154" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11925, 0.08425, 0.05921, 0.02384, -0.00697, -0.08640, -0.16734", \
            "0.15252, 0.11755, 0.09259, 0.05733, 0.02632, -0.05361, -0.13485", \
            "0.18475, 0.15000, 0.12515, 0.08989, 0.05847, -0.02250, -0.10439", \
            "0.24175, 0.20759, 0.18299, 0.14758, 0.11592, 0.03365, -0.04952", \
            "0.29763, 0.26385, 0.23940, 0.20437, 0.17282, 0.09020, 0.00601", \
            "0.45253, 0.41804, 0.39353, 0.35970, 0.32951, 0.24868, 0.16431", \
            "0.62493, 0.58806, 0.56135, 0.52654, 0.49766, 0.42143, 0.33992" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.04215, -0.02738, -0.02031, -0.00972, 0.00043, 0.03065, 0.06536", \
            "-0.07144, -0.05638, -0.04918, -0.03841, -0.02816, 0.00236, 0.03748", \
            "-0.09521, -0.08176, -0.07512, -0.06445, -0.05420, -0.02339, 0.01203", \
            "-0.12675, -0.11748, -0.11315, -0.10390, -0.09409, -0.06414, -0.02894", \
            "-0.15291, -0.14645, -0.14657, -0.13915, -0.12990, -0.10026, -0.06544", \
            "-0.21390, -0.21107, -0.22217, -0.22870, -0.22353, -0.19664, -0.16240", \
            "-0.26363, -0.26560, -0.28146, -0.30557, -0.31254, -0.29526, -0.26389" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02077, 0.00533, 0.02451, 0.05251, 0.07717, 0.14192, 0.21200", \
            "-0.05407, -0.02733, -0.00805, 0.01991, 0.04457, 0.10953, 0.18005", \
            "-0.08316, -0.05714, -0.03809, -0.01009, 0.01464, 0.08002, 0.15120", \
            "-0.12411, -0.10172, -0.08421, -0.05765, -0.03377, 0.03051, 0.10167", \
            "-0.15736, -0.14072, -0.12565, -0.10130, -0.07880, -0.01645, 0.05417", \
            "-0.23540, -0.23520, -0.23101, -0.21661, -0.20023, -0.14831, -0.08209", \
            "-0.31095, -0.32420, -0.33439, -0.33439, -0.32747, -0.29220, -0.23481" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003814;
      rise_capacitance : 0.003809;
      fall_capacitance : 0.003818;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12827, 0.10041, 0.08661, 0.06959, 0.05482, 0.01386, -0.02825", \
            "0.15621, 0.12835, 0.11450, 0.09720, 0.08222, 0.04114, -0.00114", \
            "0.18302, 0.15511, 0.14108, 0.12330, 0.10798, 0.06653, 0.02400", \
            "0.23218, 0.20385, 0.18879, 0.16964, 0.15338, 0.11077, 0.06781", \
            "0.28156, 0.25242, 0.23618, 0.21535, 0.19808, 0.15358, 0.11006", \
            "0.42856, 0.39756, 0.37845, 0.35358, 0.33282, 0.28184, 0.23416", \
            "0.60787, 0.57515, 0.55395, 0.52552, 0.50179, 0.44440, 0.39219" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.10044, -0.07945, -0.06842, -0.05389, -0.04110, -0.00604, 0.03198", \
            "-0.12832, -0.10733, -0.09614, -0.08135, -0.06837, -0.03325, 0.00495", \
            "-0.15507, -0.13384, -0.12239, -0.10705, -0.09391, -0.05859, -0.02020", \
            "-0.20247, -0.18025, -0.16808, -0.15190, -0.13815, -0.10239, -0.06385", \
            "-0.24834, -0.22510, -0.21229, -0.19516, -0.18078, -0.14425, -0.10570", \
            "-0.38186, -0.35718, -0.34264, -0.32381, -0.30778, -0.26807, -0.22798", \
            "-0.53953, -0.51495, -0.50001, -0.48059, -0.46420, -0.42321, -0.38260" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11313, 0.14706, 0.18242, 0.25198, 0.35334, 0.44017, 0.65307, 0.86781" \
          );
        }
      }
    }
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L, \
               L L H : - : H, \
               L H L : - : H, \
               L H H : - : H, \
               H - - : - : N";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
      max_capacitance : 0.3;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07192, 0.09213, 0.10898, 0.14077, 0.18418, 0.25550, 0.37458, 0.57280, 0.90294", \
            "0.09929, 0.11937, 0.13617, 0.16801, 0.21144, 0.28284, 0.40196, 0.60005, 0.93044", \
            "0.12190, 0.14290, 0.15993, 0.19178, 0.23527, 0.30654, 0.42584, 0.62410, 0.95437", \
            "0.15528, 0.17841, 0.19609, 0.22842, 0.27212, 0.34351, 0.46271, 0.66095, 0.99124", \
            "0.20002, 0.22763, 0.24690, 0.28006, 0.32379, 0.39532, 0.51485, 0.71302, 1.04312", \
            "0.25883, 0.29361, 0.31661, 0.35267, 0.39720, 0.46868, 0.58788, 0.78628, 1.11663", \
            "0.33858, 0.38231, 0.41163, 0.45487, 0.50319, 0.57635, 0.69651, 0.89532, 1.22557" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01871, 0.03938, 0.06061, 0.10444, 0.16662, 0.26964, 0.44241, 0.73009, 1.20926", \
            "0.01896, 0.03953, 0.06079, 0.10456, 0.16634, 0.26972, 0.44262, 0.72993, 1.20928", \
            "0.02127, 0.04102, 0.06174, 0.10474, 0.16670, 0.26958, 0.44279, 0.72956, 1.20904", \
            "0.02589, 0.04486, 0.06469, 0.10680, 0.16756, 0.27017, 0.44294, 0.73008, 1.20929", \
            "0.03465, 0.05314, 0.07107, 0.11066, 0.16974, 0.27126, 0.44390, 0.73037, 1.20918", \
            "0.04821, 0.06861, 0.08531, 0.12059, 0.17600, 0.27414, 0.44547, 0.73188, 1.21046", \
            "0.06745, 0.09260, 0.11063, 0.14292, 0.19265, 0.28543, 0.45209, 0.73558, 1.21273" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06004, 0.07705, 0.09079, 0.11637, 0.15109, 0.20791, 0.30268, 0.45991, 0.72128", \
            "0.09278, 0.10967, 0.12345, 0.14914, 0.18393, 0.24090, 0.33582, 0.49325, 0.75492", \
            "0.11918, 0.13715, 0.15128, 0.17711, 0.21193, 0.26893, 0.36379, 0.52157, 0.78349", \
            "0.15600, 0.17623, 0.19104, 0.21741, 0.25254, 0.30967, 0.40463, 0.56251, 0.82482", \
            "0.20416, 0.22841, 0.24474, 0.27208, 0.30730, 0.36447, 0.45968, 0.61774, 0.88043", \
            "0.26460, 0.29473, 0.31405, 0.34394, 0.38007, 0.43724, 0.53230, 0.69034, 0.95355", \
            "0.33839, 0.37620, 0.40044, 0.43592, 0.47525, 0.53388, 0.62945, 0.78796, 1.05109" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01523, 0.03096, 0.04680, 0.07915, 0.12500, 0.20138, 0.32957, 0.54329, 0.89958", \
            "0.01563, 0.03122, 0.04692, 0.07921, 0.12498, 0.20138, 0.32961, 0.54316, 0.89958", \
            "0.01874, 0.03333, 0.04832, 0.07990, 0.12528, 0.20148, 0.32956, 0.54344, 0.89964", \
            "0.02443, 0.03792, 0.05203, 0.08249, 0.12706, 0.20250, 0.33011, 0.54352, 0.89973", \
            "0.03352, 0.04654, 0.05916, 0.08721, 0.13008, 0.20465, 0.33174, 0.54461, 0.90020", \
            "0.04665, 0.06071, 0.07238, 0.09724, 0.13685, 0.20853, 0.33417, 0.54686, 0.90172", \
            "0.06552, 0.08302, 0.09502, 0.11753, 0.15260, 0.21939, 0.34116, 0.55149, 0.90554" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.005486;
      rise_capacitance : 0.005517;
      fall_capacitance : 0.005456;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.06867, 0.09188, 0.11414, 0.14891, 0.19930, 0.24367, 0.36320, 0.49883" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11208, 0.11426, 0.13140, 0.16565, 0.21640, 0.26214, 0.38661, 0.52227" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.002798;
      rise_capacitance : 0.002798;
      fall_capacitance : 0.002798;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09177, 0.06546, 0.05754, 0.05295, 0.05348, 0.06419, 0.07833", \
            "0.12518, 0.09866, 0.09015, 0.08509, 0.08572, 0.09639, 0.11024", \
            "0.15471, 0.12786, 0.11859, 0.11277, 0.11300, 0.12312, 0.13713", \
            "0.20165, 0.17373, 0.16317, 0.15584, 0.15546, 0.16487, 0.17872", \
            "0.24494, 0.21619, 0.20434, 0.19579, 0.19480, 0.20353, 0.21664", \
            "0.36030, 0.32937, 0.31489, 0.30345, 0.30076, 0.30804, 0.32046", \
            "0.47819, 0.44548, 0.42887, 0.41452, 0.41046, 0.41692, 0.43060" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09235, 0.06875, 0.05397, 0.03230, 0.01295, -0.03847, -0.09381", \
            "0.11952, 0.09606, 0.08136, 0.05980, 0.04051, -0.01072, -0.06606", \
            "0.14768, 0.12431, 0.10969, 0.08806, 0.06877, 0.01731, -0.03862", \
            "0.19536, 0.17123, 0.15656, 0.13531, 0.11614, 0.06400, 0.00695", \
            "0.23937, 0.21310, 0.19853, 0.17775, 0.15882, 0.10659, 0.04874", \
            "0.35253, 0.32465, 0.30701, 0.28766, 0.26974, 0.21865, 0.16084", \
            "0.46813, 0.44159, 0.42434, 0.40018, 0.38372, 0.33511, 0.27842" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.05002, -0.03891, -0.03323, -0.02564, -0.01952, -0.00798, -0.00583", \
            "-0.08352, -0.07123, -0.06510, -0.05718, -0.05116, -0.03958, -0.03689", \
            "-0.11278, -0.09901, -0.09212, -0.08356, -0.07710, -0.06539, -0.06256", \
            "-0.15698, -0.14119, -0.13327, -0.12375, -0.11666, -0.10435, -0.10143", \
            "-0.19697, -0.17997, -0.17148, -0.16097, -0.15322, -0.13978, -0.13653", \
            "-0.30092, -0.28279, -0.27358, -0.26229, -0.25332, -0.23744, -0.23266", \
            "-0.40413, -0.38588, -0.37692, -0.36639, -0.35847, -0.34328, -0.33822" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.07289, -0.05461, -0.03883, -0.01180, 0.01266, 0.07125, 0.12109", \
            "-0.10016, -0.08195, -0.06633, -0.03961, -0.01516, 0.04312, 0.09320", \
            "-0.12789, -0.11023, -0.09477, -0.06836, -0.04383, 0.01500, 0.06617", \
            "-0.17148, -0.15609, -0.14188, -0.11695, -0.09266, -0.03250, 0.02047", \
            "-0.20883, -0.19633, -0.18359, -0.16039, -0.13695, -0.07656, -0.02211", \
            "-0.29961, -0.29734, -0.28961, -0.27242, -0.25258, -0.19633, -0.14219", \
            "-0.38820, -0.39758, -0.39602, -0.38539, -0.37031, -0.32141, -0.27141" \
          );
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.002670;
      rise_capacitance : 0.002666;
      fall_capacitance : 0.002674;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09697, 0.07055, 0.06232, 0.05761, 0.05830, 0.06926, 0.08337", \
            "0.13112, 0.10450, 0.09593, 0.09079, 0.09134, 0.10209, 0.11624", \
            "0.16239, 0.13547, 0.12627, 0.12054, 0.12074, 0.13103, 0.14506", \
            "0.21297, 0.18518, 0.17483, 0.16770, 0.16733, 0.17681, 0.19048", \
            "0.26002, 0.23141, 0.21987, 0.21163, 0.21072, 0.21967, 0.23278", \
            "0.38688, 0.35621, 0.34209, 0.33107, 0.32873, 0.33601, 0.34839", \
            "0.51963, 0.48738, 0.47118, 0.45755, 0.45358, 0.46020, 0.47332" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10039, 0.07676, 0.06208, 0.04044, 0.02114, -0.03010, -0.08520", \
            "0.12748, 0.10389, 0.08916, 0.06763, 0.04848, -0.00250, -0.05762", \
            "0.15149, 0.12806, 0.11331, 0.09184, 0.07258, 0.02155, -0.03390", \
            "0.19215, 0.16853, 0.15396, 0.13272, 0.11358, 0.06224, 0.00591", \
            "0.23035, 0.20533, 0.19091, 0.17012, 0.15110, 0.09923, 0.04241", \
            "0.33193, 0.30369, 0.28835, 0.26888, 0.25090, 0.19987, 0.14254", \
            "0.43862, 0.41126, 0.39390, 0.37243, 0.35581, 0.30699, 0.25089" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.05507, -0.04357, -0.03774, -0.03020, -0.02417, -0.01281, -0.01066", \
            "-0.08920, -0.07691, -0.07072, -0.06281, -0.05679, -0.04537, -0.04290", \
            "-0.12042, -0.10681, -0.09992, -0.09136, -0.08490, -0.07327, -0.07049", \
            "-0.16872, -0.15320, -0.14543, -0.13591, -0.12887, -0.11642, -0.11350", \
            "-0.21282, -0.19606, -0.18778, -0.17736, -0.16969, -0.15615, -0.15280", \
            "-0.32919, -0.31128, -0.30217, -0.29088, -0.28200, -0.26593, -0.26087", \
            "-0.44884, -0.43078, -0.42190, -0.41115, -0.40287, -0.38669, -0.38058" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.08094, -0.06266, -0.04688, -0.02000, 0.00438, 0.06273, 0.11258", \
            "-0.10805, -0.08977, -0.07398, -0.04734, -0.02312, 0.03484, 0.08484", \
            "-0.13187, -0.11383, -0.09828, -0.07172, -0.04734, 0.01078, 0.06141", \
            "-0.16969, -0.15375, -0.13906, -0.11375, -0.08937, -0.03016, 0.02164", \
            "-0.20344, -0.18938, -0.17609, -0.15227, -0.12852, -0.06867, -0.01586", \
            "-0.28711, -0.28117, -0.27211, -0.25336, -0.23281, -0.17648, -0.12305", \
            "-0.36969, -0.37438, -0.37055, -0.35781, -0.34141, -0.29156, -0.24211" \
          );
        }
      }
    }
  }
}
