library (epcorner_sg13g2_tt_1p20V_25C) {
  comment : "epcorner full scope at tt; every value from the project's own ngspice runs";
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
  lu_table_template (mpw_CONSTRAINT_7) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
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
        rise_constraint (mpw_CONSTRAINT_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10914, 0.13448, 0.17457, 0.23883, 0.29808, 0.45402, 0.61286" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.13401, 0.14415, 0.17420, 0.22037, 0.25941, 0.35496, 0.44260" \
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
        fall_constraint (mpw_CONSTRAINT_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11311, 0.18242, 0.25198, 0.35334, 0.44012, 0.65307, 0.86781" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.4320;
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
            "0.22041, 0.23331, 0.24274, 0.25927, 0.28120, 0.31709, 0.37682, 0.47607, 0.64135", \
            "0.25376, 0.26668, 0.27610, 0.29264, 0.31459, 0.35044, 0.41008, 0.50933, 0.67459", \
            "0.28052, 0.29342, 0.30284, 0.31938, 0.34131, 0.37715, 0.43694, 0.53603, 0.70146", \
            "0.32042, 0.33333, 0.34275, 0.35929, 0.38123, 0.41709, 0.47684, 0.57619, 0.74136", \
            "0.37714, 0.39007, 0.39949, 0.41603, 0.43796, 0.47381, 0.53346, 0.63289, 0.79806", \
            "0.45714, 0.47008, 0.47951, 0.49604, 0.51800, 0.55382, 0.61350, 0.71271, 0.87813", \
            "0.56953, 0.58257, 0.59204, 0.60859, 0.63051, 0.66635, 0.72601, 0.82536, 0.99044" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02073, 0.02927, 0.03826, 0.05810, 0.08777, 0.13858, 0.22475, 0.36799, 0.60816", \
            "0.02071, 0.02931, 0.03825, 0.05804, 0.08783, 0.13859, 0.22451, 0.36855, 0.60772", \
            "0.02074, 0.02929, 0.03825, 0.05807, 0.08777, 0.13848, 0.22474, 0.36846, 0.60818", \
            "0.02070, 0.02929, 0.03826, 0.05811, 0.08772, 0.13852, 0.22482, 0.36865, 0.60824", \
            "0.02071, 0.02933, 0.03829, 0.05812, 0.08779, 0.13841, 0.22460, 0.36870, 0.60803", \
            "0.02083, 0.02941, 0.03834, 0.05811, 0.08787, 0.13848, 0.22463, 0.36854, 0.60812", \
            "0.02125, 0.02978, 0.03861, 0.05830, 0.08794, 0.13866, 0.22432, 0.36828, 0.60767" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18732, 0.19868, 0.20713, 0.22157, 0.23985, 0.26882, 0.31657, 0.39572, 0.52719", \
            "0.22076, 0.23212, 0.24057, 0.25500, 0.27329, 0.30227, 0.35002, 0.42916, 0.56083", \
            "0.24728, 0.25864, 0.26709, 0.28153, 0.29980, 0.32878, 0.37652, 0.45558, 0.58715", \
            "0.28581, 0.29718, 0.30563, 0.32007, 0.33834, 0.36734, 0.41506, 0.49422, 0.62579", \
            "0.33894, 0.35030, 0.35876, 0.37319, 0.39147, 0.42045, 0.46821, 0.54723, 0.67900", \
            "0.40880, 0.42017, 0.42862, 0.44306, 0.46134, 0.49033, 0.53808, 0.61720, 0.74870", \
            "0.49857, 0.50992, 0.51838, 0.53280, 0.55109, 0.58007, 0.62778, 0.70696, 0.83847" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01713, 0.02480, 0.03220, 0.04730, 0.06911, 0.10629, 0.16969, 0.27635, 0.45442", \
            "0.01711, 0.02479, 0.03219, 0.04732, 0.06912, 0.10626, 0.16970, 0.27636, 0.45446", \
            "0.01709, 0.02479, 0.03220, 0.04729, 0.06912, 0.10627, 0.16968, 0.27623, 0.45445", \
            "0.01710, 0.02479, 0.03219, 0.04730, 0.06912, 0.10626, 0.16971, 0.27635, 0.45433", \
            "0.01710, 0.02479, 0.03221, 0.04729, 0.06912, 0.10629, 0.16971, 0.27628, 0.45446", \
            "0.01711, 0.02477, 0.03221, 0.04731, 0.06913, 0.10627, 0.16973, 0.27633, 0.45441", \
            "0.01707, 0.02477, 0.03218, 0.04730, 0.06911, 0.10624, 0.16967, 0.27636, 0.45439" \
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
            "0.28322, 0.29541, 0.30421, 0.31895, 0.33742, 0.36651, 0.41433, 0.49344, 0.62499", \
            "0.31650, 0.32871, 0.33750, 0.35224, 0.37070, 0.39980, 0.44762, 0.52673, 0.65829", \
            "0.34526, 0.35746, 0.36626, 0.38100, 0.39946, 0.42855, 0.47637, 0.55550, 0.68709", \
            "0.38801, 0.40022, 0.40903, 0.42377, 0.44223, 0.47133, 0.51915, 0.59826, 0.72982", \
            "0.44842, 0.46063, 0.46943, 0.48417, 0.50264, 0.53171, 0.57953, 0.65867, 0.79030", \
            "0.53234, 0.54451, 0.55334, 0.56808, 0.58655, 0.61564, 0.66344, 0.74256, 0.87413", \
            "0.64947, 0.66169, 0.67051, 0.68526, 0.70371, 0.73282, 0.78065, 0.85974, 0.99134" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02028, 0.02752, 0.03452, 0.04905, 0.07036, 0.10710, 0.17014, 0.27642, 0.45453", \
            "0.02030, 0.02754, 0.03452, 0.04905, 0.07036, 0.10708, 0.17017, 0.27647, 0.45456", \
            "0.02027, 0.02750, 0.03452, 0.04907, 0.07037, 0.10708, 0.17018, 0.27645, 0.45454", \
            "0.02027, 0.02753, 0.03454, 0.04906, 0.07036, 0.10708, 0.17018, 0.27645, 0.45456", \
            "0.02028, 0.02754, 0.03454, 0.04906, 0.07033, 0.10708, 0.17018, 0.27648, 0.45453", \
            "0.02031, 0.02757, 0.03456, 0.04910, 0.07039, 0.10708, 0.17017, 0.27648, 0.45437", \
            "0.02042, 0.02760, 0.03459, 0.04911, 0.07041, 0.10708, 0.17017, 0.27650, 0.45454" \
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
            "0.12429, 0.14141, 0.15424, 0.17560, 0.20117, 0.23988, 0.30074, 0.40040, 0.56581", \
            "0.15775, 0.17486, 0.18770, 0.20904, 0.23461, 0.27330, 0.33414, 0.43388, 0.59934", \
            "0.18426, 0.20138, 0.21421, 0.23555, 0.26112, 0.29981, 0.36067, 0.46030, 0.62583", \
            "0.22279, 0.23992, 0.25276, 0.27409, 0.29965, 0.33834, 0.39914, 0.49884, 0.66437", \
            "0.27589, 0.29301, 0.30586, 0.32720, 0.35277, 0.39146, 0.45232, 0.55185, 0.71748", \
            "0.34584, 0.36289, 0.37570, 0.39704, 0.42260, 0.46132, 0.52215, 0.62176, 0.78731", \
            "0.43588, 0.45282, 0.46555, 0.48677, 0.51225, 0.55093, 0.61175, 0.71149, 0.87695" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02353, 0.03651, 0.04809, 0.06962, 0.09880, 0.14685, 0.22994, 0.37170, 0.61033", \
            "0.02342, 0.03648, 0.04807, 0.06956, 0.09872, 0.14685, 0.23004, 0.37175, 0.61054", \
            "0.02350, 0.03648, 0.04804, 0.06957, 0.09870, 0.14686, 0.23001, 0.37162, 0.61055", \
            "0.02351, 0.03647, 0.04803, 0.06955, 0.09879, 0.14669, 0.22992, 0.37168, 0.61056", \
            "0.02350, 0.03651, 0.04808, 0.06965, 0.09876, 0.14699, 0.22984, 0.37099, 0.61053", \
            "0.02337, 0.03646, 0.04804, 0.06963, 0.09883, 0.14699, 0.23009, 0.37104, 0.60993", \
            "0.02342, 0.03633, 0.04784, 0.06937, 0.09862, 0.14683, 0.22977, 0.37167, 0.61048" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14345, 0.16409, 0.17925, 0.20321, 0.23000, 0.26701, 0.31991, 0.40144, 0.53403", \
            "0.17681, 0.19745, 0.21259, 0.23656, 0.26336, 0.30038, 0.35329, 0.43487, 0.56739", \
            "0.20356, 0.22419, 0.23933, 0.26329, 0.29009, 0.32712, 0.38003, 0.46162, 0.59409", \
            "0.24344, 0.26406, 0.27918, 0.30314, 0.32997, 0.36700, 0.41993, 0.50154, 0.63405", \
            "0.30031, 0.32085, 0.33592, 0.35986, 0.38668, 0.42375, 0.47672, 0.55831, 0.69088", \
            "0.37987, 0.40056, 0.41570, 0.43966, 0.46653, 0.50364, 0.55667, 0.63831, 0.77089", \
            "0.48864, 0.51071, 0.52648, 0.55103, 0.57822, 0.61559, 0.66874, 0.75049, 0.88295" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03160, 0.04537, 0.05647, 0.07523, 0.09784, 0.13175, 0.18886, 0.28836, 0.46201", \
            "0.03159, 0.04540, 0.05647, 0.07526, 0.09786, 0.13176, 0.18885, 0.28837, 0.46207", \
            "0.03164, 0.04540, 0.05652, 0.07528, 0.09788, 0.13177, 0.18885, 0.28836, 0.46200", \
            "0.03178, 0.04553, 0.05666, 0.07540, 0.09799, 0.13182, 0.18882, 0.28838, 0.46209", \
            "0.03176, 0.04565, 0.05678, 0.07556, 0.09809, 0.13192, 0.18893, 0.28845, 0.46198", \
            "0.03314, 0.04669, 0.05757, 0.07617, 0.09854, 0.13220, 0.18911, 0.28840, 0.46214", \
            "0.03836, 0.05136, 0.06147, 0.07910, 0.10065, 0.13361, 0.18991, 0.28896, 0.46225" \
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
            "0.20153, 0.22390, 0.24013, 0.26567, 0.29462, 0.33669, 0.39978, 0.50036, 0.66615", \
            "0.23479, 0.25720, 0.27341, 0.29898, 0.32791, 0.36997, 0.43308, 0.53367, 0.69959", \
            "0.26355, 0.28596, 0.30217, 0.32773, 0.35666, 0.39874, 0.46183, 0.56242, 0.72830", \
            "0.30632, 0.32871, 0.34493, 0.37050, 0.39942, 0.44148, 0.50458, 0.60522, 0.77110", \
            "0.36668, 0.38908, 0.40530, 0.43089, 0.45979, 0.50183, 0.56494, 0.66554, 0.83126", \
            "0.45044, 0.47286, 0.48914, 0.51473, 0.54365, 0.58569, 0.64883, 0.74935, 0.91522", \
            "0.56721, 0.58984, 0.60614, 0.63177, 0.66070, 0.70276, 0.76585, 0.86643, 1.03231" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03567, 0.05085, 0.06306, 0.08449, 0.11296, 0.15916, 0.23980, 0.37844, 0.61511", \
            "0.03565, 0.05082, 0.06306, 0.08449, 0.11305, 0.15923, 0.23961, 0.37825, 0.61526", \
            "0.03567, 0.05082, 0.06304, 0.08444, 0.11307, 0.15916, 0.23957, 0.37817, 0.61550", \
            "0.03572, 0.05083, 0.06309, 0.08452, 0.11309, 0.15921, 0.23980, 0.37825, 0.61530", \
            "0.03592, 0.05101, 0.06320, 0.08456, 0.11309, 0.15919, 0.23981, 0.37856, 0.61546", \
            "0.03616, 0.05123, 0.06346, 0.08478, 0.11329, 0.15936, 0.23984, 0.37845, 0.61520", \
            "0.03708, 0.05194, 0.06398, 0.08516, 0.11353, 0.15952, 0.23989, 0.37839, 0.61537" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.003747;
      rise_capacitance : 0.003748;
      fall_capacitance : 0.003746;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14259, 0.15740, 0.18651, 0.24631, 0.30534, 0.46870, 0.63989" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.13049, 0.14289, 0.17375, 0.22026, 0.25973, 0.35563, 0.44320" \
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
      fall_capacitance : 0.001716;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11668, 0.09007, 0.07695, 0.06041, 0.04591, 0.00581, -0.03597", \
            "0.14652, 0.12004, 0.10671, 0.08977, 0.07507, 0.03457, -0.00759", \
            "0.17578, 0.14918, 0.13542, 0.11785, 0.10259, 0.06130, 0.01862", \
            "0.22790, 0.20067, 0.18545, 0.16575, 0.14897, 0.10528, 0.06152", \
            "0.27781, 0.24943, 0.23268, 0.21086, 0.19251, 0.14600, 0.10105", \
            "0.41465, 0.38328, 0.36314, 0.33605, 0.31333, 0.25779, 0.20759", \
            "0.55714, 0.52340, 0.50074, 0.46944, 0.44295, 0.37869, 0.32293" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11934, 0.08450, 0.05952, 0.02417, -0.00669, -0.08621, -0.16700", \
            "0.15257, 0.11781, 0.09291, 0.05765, 0.02660, -0.05340, -0.13447", \
            "0.18481, 0.15026, 0.12552, 0.09024, 0.05879, -0.02230, -0.10402", \
            "0.24181, 0.20787, 0.18330, 0.14799, 0.11631, 0.03389, -0.04916", \
            "0.29768, 0.26412, 0.23980, 0.20486, 0.17330, 0.09050, 0.00645", \
            "0.45256, 0.41847, 0.39405, 0.36030, 0.33016, 0.24929, 0.16509", \
            "0.62532, 0.58890, 0.56220, 0.52736, 0.49847, 0.42221, 0.34099" \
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
            "-0.04177, -0.02637, -0.01903, -0.00837, 0.00170, 0.03168, 0.06657", \
            "-0.07110, -0.05528, -0.04783, -0.03708, -0.02680, 0.00348, 0.03868", \
            "-0.09476, -0.08047, -0.07369, -0.06305, -0.05283, -0.02231, 0.01329", \
            "-0.12612, -0.11557, -0.11136, -0.10220, -0.09260, -0.06292, -0.02759", \
            "-0.15220, -0.14385, -0.14422, -0.13722, -0.12817, -0.09892, -0.06406", \
            "-0.21304, -0.20743, -0.21696, -0.22555, -0.22099, -0.19504, -0.16079", \
            "-0.26246, -0.26113, -0.27535, -0.29932, -0.30892, -0.29325, -0.26189" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02283, 0.00375, 0.02324, 0.05145, 0.07649, 0.14156, 0.21163", \
            "-0.05623, -0.02902, -0.00940, 0.01887, 0.04387, 0.10916, 0.17974", \
            "-0.08593, -0.05914, -0.03959, -0.01127, 0.01388, 0.07964, 0.15080", \
            "-0.12864, -0.10457, -0.08637, -0.05919, -0.03480, 0.03000, 0.10134", \
            "-0.16428, -0.14461, -0.12839, -0.10318, -0.07993, -0.01692, 0.05389", \
            "-0.24821, -0.24329, -0.23609, -0.21957, -0.20197, -0.14855, -0.08187", \
            "-0.32973, -0.33752, -0.34261, -0.33886, -0.32978, -0.29202, -0.23362" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003813;
      rise_capacitance : 0.003808;
      fall_capacitance : 0.003818;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12471, 0.09814, 0.08502, 0.06857, 0.05426, 0.01438, -0.02730", \
            "0.15262, 0.12608, 0.11291, 0.09619, 0.08165, 0.04165, -0.00020", \
            "0.17943, 0.15282, 0.13941, 0.12219, 0.10738, 0.06701, 0.02493", \
            "0.22853, 0.20139, 0.18699, 0.16842, 0.15269, 0.11121, 0.06874", \
            "0.27772, 0.24980, 0.23417, 0.21407, 0.19729, 0.15398, 0.11104", \
            "0.42455, 0.39477, 0.37637, 0.35217, 0.33199, 0.28211, 0.23529", \
            "0.60391, 0.57256, 0.55217, 0.52445, 0.50129, 0.44461, 0.39318" \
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
            "-0.10181, -0.08052, -0.06951, -0.05513, -0.04241, -0.00746, 0.03055", \
            "-0.12969, -0.10840, -0.09730, -0.08252, -0.06969, -0.03475, 0.00345", \
            "-0.15647, -0.13495, -0.12352, -0.10835, -0.09522, -0.06002, -0.02169", \
            "-0.20393, -0.18150, -0.16935, -0.15323, -0.13958, -0.10384, -0.06536", \
            "-0.24991, -0.22657, -0.21373, -0.19661, -0.18237, -0.14586, -0.10727", \
            "-0.38414, -0.35939, -0.34487, -0.32594, -0.30988, -0.27007, -0.22988", \
            "-0.54283, -0.51838, -0.50339, -0.48369, -0.46709, -0.42594, -0.38498" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11418, 0.18302, 0.25204, 0.35298, 0.44015, 0.65531, 0.87196" \
          );
        }
      }
    }
  }
}
