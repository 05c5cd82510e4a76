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
  lu_table_template (CONSTRAINT_8x8_1p8852) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 1.8852, 2.5074");
    index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_8) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (SIGMA_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
    index_2 ("0.0186, 0.3294, 1.263, 2.5074");
  }
  lu_table_template (SIGMA_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.039, 0.3");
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
        ocv_sigma_cell_rise (SIGMA_DELAY_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.00316, 0.00339, 0.00974", \
            "0.00658, 0.00674, 0.01154", \
            "0.03382, 0.03390, 0.03564" \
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
        ocv_sigma_rise_transition (SIGMA_DELAY_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.00017, 0.00161, 0.01186", \
            "0.00017, 0.00161, 0.01187", \
            "0.00019, 0.00162, 0.01183" \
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
        ocv_sigma_cell_fall (SIGMA_DELAY_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.00184, 0.00327, 0.01830", \
            "0.00596, 0.00654, 0.01915", \
            "0.03277, 0.03288, 0.03743" \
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
        ocv_sigma_fall_transition (SIGMA_DELAY_3x3) {
          sigma_type : early_and_late;
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.001, 0.039, 0.3");
          values ( \
            "0.00016, 0.00318, 0.02334", \
            "0.00016, 0.00318, 0.02336", \
            "0.00016, 0.00318, 0.02340" \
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
            "0.23626, 0.25351, 0.26723, 0.29278, 0.32742, 0.38419, 0.47899, 0.63659, 0.89875", \
            "0.26944, 0.28671, 0.30041, 0.32596, 0.36062, 0.41744, 0.51216, 0.66989, 0.93211", \
            "0.29810, 0.31536, 0.32906, 0.35463, 0.38930, 0.44606, 0.54085, 0.69857, 0.96087", \
            "0.35566, 0.37193, 0.38536, 0.41070, 0.44528, 0.50207, 0.59696, 0.75476, 1.01749", \
            "0.44695, 0.46324, 0.47664, 0.50202, 0.53658, 0.59345, 0.68833, 0.84628, 1.10913", \
            "0.57243, 0.58875, 0.60218, 0.62757, 0.66212, 0.71899, 0.81387, 0.97189, 1.23494", \
            "0.73964, 0.75599, 0.76943, 0.79485, 0.82947, 0.88627, 0.98127, 1.13921, 1.40224" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01805, 0.03207, 0.04717, 0.07898, 0.12445, 0.20056, 0.32854, 0.54226, 0.89842", \
            "0.01807, 0.03207, 0.04716, 0.07898, 0.12447, 0.20053, 0.32852, 0.54231, 0.89854", \
            "0.01805, 0.03207, 0.04717, 0.07896, 0.12448, 0.20055, 0.32853, 0.54231, 0.89848", \
            "0.01808, 0.03208, 0.04717, 0.07899, 0.12447, 0.20056, 0.32854, 0.54231, 0.89844", \
            "0.01805, 0.03209, 0.04719, 0.07899, 0.12447, 0.20056, 0.32848, 0.54230, 0.89853", \
            "0.01814, 0.03213, 0.04720, 0.07901, 0.12449, 0.20055, 0.32853, 0.54214, 0.89857", \
            "0.01825, 0.03219, 0.04724, 0.07903, 0.12450, 0.20053, 0.32857, 0.54226, 0.89845" \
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
            "0.19189, 0.22588, 0.24968, 0.28820, 0.33455, 0.40711, 0.52672, 0.72524, 1.05562", \
            "0.22558, 0.25905, 0.28287, 0.32139, 0.36773, 0.44027, 0.55995, 0.75840, 1.08874", \
            "0.25915, 0.28772, 0.31152, 0.35003, 0.39640, 0.46896, 0.58852, 0.78711, 1.11746", \
            "0.31989, 0.34580, 0.36541, 0.39963, 0.44387, 0.51557, 0.63493, 0.83343, 1.16372", \
            "0.41093, 0.43700, 0.45667, 0.49088, 0.53508, 0.60683, 0.72619, 0.92481, 1.25514", \
            "0.53589, 0.56239, 0.58216, 0.61643, 0.66068, 0.73240, 0.85191, 1.05022, 1.38090", \
            "0.70221, 0.72950, 0.74944, 0.78380, 0.82803, 0.89971, 1.01927, 1.21774, 1.54837" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03572, 0.06128, 0.08180, 0.12050, 0.17711, 0.27546, 0.44579, 0.73225, 1.21121", \
            "0.03589, 0.06129, 0.08181, 0.12051, 0.17686, 0.27546, 0.44585, 0.73220, 1.21137", \
            "0.03590, 0.06129, 0.08182, 0.12049, 0.17713, 0.27540, 0.44577, 0.73225, 1.21109", \
            "0.03576, 0.06134, 0.08183, 0.12052, 0.17679, 0.27545, 0.44586, 0.73235, 1.21142", \
            "0.03620, 0.06148, 0.08192, 0.12057, 0.17700, 0.27526, 0.44564, 0.73218, 1.21142", \
            "0.03649, 0.06181, 0.08219, 0.12071, 0.17725, 0.27532, 0.44570, 0.73221, 1.21132", \
            "0.03751, 0.06243, 0.08268, 0.12099, 0.17736, 0.27532, 0.44567, 0.73225, 1.21096" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.002710;
      rise_capacitance : 0.002756;
      rise_capacitance_range (0.002604, 0.003073);
      fall_capacitance : 0.002664;
      fall_capacitance_range (0.002538, 0.002986);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10914, 0.11602, 0.13451, 0.17452, 0.23884, 0.29807, 0.45403, 0.61284" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14865, 0.14693, 0.14904, 0.17420, 0.22030, 0.25941, 0.35495, 0.44257" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : data;
      capacitance : 0.001230;
      rise_capacitance : 0.001203;
      rise_capacitance_range (0.001094, 0.001414);
      fall_capacitance : 0.001258;
      fall_capacitance_range (0.001133, 0.001397);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12022, 0.09239, 0.07853, 0.06144, 0.04648, 0.00533, -0.03693", \
            "0.15013, 0.12230, 0.10832, 0.09082, 0.07562, 0.03411, -0.00859", \
            "0.17932, 0.15149, 0.13716, 0.11890, 0.10321, 0.06086, 0.01762", \
            "0.23161, 0.20320, 0.18739, 0.16701, 0.14967, 0.10487, 0.06052", \
            "0.28188, 0.25228, 0.23488, 0.21237, 0.19344, 0.14559, 0.10002", \
            "0.41991, 0.38721, 0.36624, 0.33824, 0.31465, 0.25742, 0.20639", \
            "0.56457, 0.52879, 0.50500, 0.47241, 0.44487, 0.37845, 0.32157" \
          );
        }
        ocv_sigma_rise_constraint (SIGMA_CONSTRAINT_4x4) {
          sigma_type : early_and_late;
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.0186, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00299, 0.00629, 0.01865, 0.03345", \
            "0.00757, 0.00869, 0.01862, 0.03277", \
            "0.02652, 0.02579, 0.02881, 0.03776", \
            "0.04900, 0.04778, 0.04800, 0.05247" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11926, 0.08425, 0.05918, 0.02382, -0.00698, -0.08640, -0.16735", \
            "0.15250, 0.11752, 0.09259, 0.05733, 0.02631, -0.05361, -0.13484", \
            "0.18475, 0.14998, 0.12517, 0.08988, 0.05850, -0.02252, -0.10439", \
            "0.24174, 0.20760, 0.18296, 0.14759, 0.11591, 0.03364, -0.04944", \
            "0.29761, 0.26383, 0.23941, 0.20437, 0.17283, 0.09020, 0.00600", \
            "0.45241, 0.41801, 0.39352, 0.35968, 0.32950, 0.24869, 0.16429", \
            "0.62491, 0.58796, 0.56128, 0.52651, 0.49765, 0.42142, 0.33993" \
          );
        }
        ocv_sigma_fall_constraint (SIGMA_CONSTRAINT_4x4) {
          sigma_type : early_and_late;
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.0186, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00301, 0.00646, 0.01891, 0.03403", \
            "0.00564, 0.00799, 0.01959, 0.03452", \
            "0.01844, 0.01928, 0.02673, 0.03961", \
            "0.03539, 0.03597, 0.04092, 0.05092" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_8x8_1p8852) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.04211, -0.02733, -0.02028, -0.00972, 0.00043, 0.03059, 0.04955, 0.06541", \
            "-0.07147, -0.05639, -0.04919, -0.03839, -0.02815, 0.00239, 0.02154, 0.03750", \
            "-0.09532, -0.08176, -0.07515, -0.06445, -0.05418, -0.02345, -0.00410, 0.01205", \
            "-0.12689, -0.11749, -0.11316, -0.10389, -0.09410, -0.06418, -0.04503, -0.02893", \
            "-0.15309, -0.14664, -0.14667, -0.13912, -0.12989, -0.10025, -0.08130, -0.06543", \
            "-0.21422, -0.21139, -0.22238, -0.22875, -0.22352, -0.19664, -0.17810, -0.16243", \
            "-0.24385, -0.24329, -0.25701, -0.27435, -0.27443, -0.25174, -0.23397, -0.21870", \
            "-0.26448, -0.26625, -0.28202, -0.30578, -0.31261, -0.29531, -0.27867, -0.26392" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02077, 0.00532, 0.02454, 0.05249, 0.07720, 0.14192, 0.21198", \
            "-0.05410, -0.02730, -0.00806, 0.01986, 0.04455, 0.10957, 0.18004", \
            "-0.08315, -0.05716, -0.03808, -0.01013, 0.01463, 0.08004, 0.15116", \
            "-0.12410, -0.10178, -0.08421, -0.05763, -0.03381, 0.03055, 0.10168", \
            "-0.15753, -0.14080, -0.12569, -0.10136, -0.07880, -0.01644, 0.05415", \
            "-0.23597, -0.23558, -0.23116, -0.21670, -0.20023, -0.14823, -0.08211", \
            "-0.31211, -0.32514, -0.33475, -0.33448, -0.32746, -0.29207, -0.23468" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003744;
      rise_capacitance : 0.003568;
      rise_capacitance_range (0.003428, 0.004044);
      fall_capacitance : 0.003919;
      fall_capacitance_range (0.003648, 0.004102);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12829, 0.10041, 0.08663, 0.06959, 0.05490, 0.01386, -0.02826", \
            "0.15620, 0.12836, 0.11449, 0.09722, 0.08223, 0.04115, -0.00115", \
            "0.18301, 0.15512, 0.14108, 0.12331, 0.10799, 0.06659, 0.02397", \
            "0.23220, 0.20385, 0.18879, 0.16963, 0.15339, 0.11075, 0.06780", \
            "0.28154, 0.25241, 0.23612, 0.21538, 0.19805, 0.15361, 0.11005", \
            "0.42856, 0.39754, 0.37843, 0.35360, 0.33280, 0.28188, 0.23419", \
            "0.60780, 0.57509, 0.55389, 0.52545, 0.50174, 0.44441, 0.39220" \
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
            "-0.10037, -0.07944, -0.06848, -0.05387, -0.04110, -0.00604, 0.03196", \
            "-0.12834, -0.10734, -0.09614, -0.08134, -0.06838, -0.03326, 0.00493", \
            "-0.15512, -0.13378, -0.12239, -0.10710, -0.09395, -0.05858, -0.02020", \
            "-0.20248, -0.18027, -0.16806, -0.15189, -0.13818, -0.10238, -0.06381", \
            "-0.24833, -0.22512, -0.21228, -0.19511, -0.18085, -0.14422, -0.10566", \
            "-0.38180, -0.35722, -0.34270, -0.32378, -0.30776, -0.26802, -0.22795", \
            "-0.53953, -0.51494, -0.50005, -0.48056, -0.46423, -0.42324, -0.38261" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11311, 0.14709, 0.18240, 0.25199, 0.35331, 0.44012, 0.65308, 0.86776" \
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
            "0.07194, 0.09215, 0.10900, 0.14078, 0.18419, 0.25552, 0.37458, 0.57280, 0.90298", \
            "0.09929, 0.11937, 0.13617, 0.16801, 0.21144, 0.28284, 0.40205, 0.60006, 0.93044", \
            "0.12191, 0.14290, 0.15993, 0.19178, 0.23527, 0.30654, 0.42584, 0.62411, 0.95437", \
            "0.15528, 0.17841, 0.19609, 0.22842, 0.27212, 0.34355, 0.46274, 0.66095, 0.99125", \
            "0.20002, 0.22763, 0.24690, 0.28006, 0.32379, 0.39532, 0.51485, 0.71302, 1.04313", \
            "0.25883, 0.29361, 0.31661, 0.35267, 0.39720, 0.46868, 0.58788, 0.78628, 1.11663", \
            "0.33858, 0.38231, 0.41163, 0.45487, 0.50319, 0.57635, 0.69658, 0.89533, 1.22558" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01875, 0.03943, 0.06074, 0.10444, 0.16662, 0.26970, 0.44241, 0.73009, 1.20926", \
            "0.01896, 0.03953, 0.06080, 0.10460, 0.16662, 0.26972, 0.44262, 0.72995, 1.20929", \
            "0.02127, 0.04102, 0.06174, 0.10477, 0.16670, 0.26958, 0.44279, 0.72965, 1.20911", \
            "0.02593, 0.04486, 0.06469, 0.10680, 0.16756, 0.27017, 0.44294, 0.73010, 1.20929", \
            "0.03466, 0.05314, 0.07107, 0.11067, 0.16974, 0.27126, 0.44390, 0.73041, 1.20918", \
            "0.04821, 0.06861, 0.08532, 0.12059, 0.17600, 0.27416, 0.44548, 0.73188, 1.21046", \
            "0.06745, 0.09260, 0.11063, 0.14292, 0.19265, 0.28543, 0.45209, 0.73567, 1.21273" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06004, 0.07705, 0.09079, 0.11637, 0.15109, 0.20795, 0.30268, 0.45991, 0.72128", \
            "0.09279, 0.10967, 0.12345, 0.14915, 0.18393, 0.24091, 0.33584, 0.49331, 0.75493", \
            "0.11919, 0.13715, 0.15128, 0.17711, 0.21194, 0.26894, 0.36387, 0.52158, 0.78351", \
            "0.15600, 0.17623, 0.19104, 0.21742, 0.25254, 0.30967, 0.40463, 0.56251, 0.82482", \
            "0.20417, 0.22841, 0.24474, 0.27208, 0.30730, 0.36447, 0.45968, 0.61781, 0.88043", \
            "0.26460, 0.29473, 0.31405, 0.34395, 0.38009, 0.43725, 0.53231, 0.69034, 0.95355", \
            "0.33841, 0.37620, 0.40044, 0.43592, 0.47526, 0.53390, 0.62950, 0.78796, 1.05110" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01528, 0.03096, 0.04680, 0.07916, 0.12500, 0.20138, 0.32959, 0.54342, 0.89966", \
            "0.01568, 0.03122, 0.04695, 0.07922, 0.12502, 0.20138, 0.32961, 0.54319, 0.89958", \
            "0.01884, 0.03333, 0.04833, 0.07990, 0.12529, 0.20148, 0.32956, 0.54344, 0.89964", \
            "0.02443, 0.03794, 0.05203, 0.08252, 0.12706, 0.20250, 0.33011, 0.54352, 0.89973", \
            "0.03352, 0.04654, 0.05916, 0.08721, 0.13008, 0.20465, 0.33185, 0.54480, 0.90032", \
            "0.04667, 0.06078, 0.07238, 0.09724, 0.13688, 0.20853, 0.33419, 0.54700, 0.90200", \
            "0.06552, 0.08302, 0.09502, 0.11753, 0.15260, 0.21939, 0.34116, 0.55151, 0.90554" \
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
      capacitance : 0.004520;
      rise_capacitance : 0.004455;
      rise_capacitance_range (0.004191, 0.005295);
      fall_capacitance : 0.004586;
      fall_capacitance_range (0.004289, 0.004949);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.06865, 0.09186, 0.11415, 0.14890, 0.19931, 0.24372, 0.36326, 0.49886" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11210, 0.11426, 0.13140, 0.16565, 0.21643, 0.26216, 0.38665, 0.52227" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_enable_pin : true;
      capacitance : 0.001984;
      rise_capacitance : 0.002019;
      rise_capacitance_range (0.001454, 0.002389);
      fall_capacitance : 0.001949;
      fall_capacitance_range (0.001701, 0.002182);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09174, 0.06552, 0.05750, 0.05293, 0.05348, 0.06420, 0.07840", \
            "0.12515, 0.09866, 0.09020, 0.08508, 0.08555, 0.09638, 0.11027", \
            "0.15469, 0.12783, 0.11858, 0.11272, 0.11291, 0.12317, 0.13716", \
            "0.20162, 0.17370, 0.16312, 0.15587, 0.15530, 0.16489, 0.17871", \
            "0.24493, 0.21607, 0.20431, 0.19578, 0.19466, 0.20342, 0.21664", \
            "0.36027, 0.32932, 0.31488, 0.30344, 0.30057, 0.30799, 0.32046", \
            "0.47806, 0.44545, 0.42882, 0.41451, 0.41026, 0.41681, 0.43058" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09231, 0.06874, 0.05396, 0.03231, 0.01292, -0.03846, -0.09381", \
            "0.11954, 0.09605, 0.08140, 0.05983, 0.04055, -0.01078, -0.06606", \
            "0.14767, 0.12434, 0.10965, 0.08806, 0.06877, 0.01728, -0.03860", \
            "0.19538, 0.17121, 0.15656, 0.13532, 0.11612, 0.06400, 0.00695", \
            "0.23933, 0.21311, 0.19851, 0.17774, 0.15877, 0.10668, 0.04874", \
            "0.35252, 0.32468, 0.30697, 0.28767, 0.26976, 0.21868, 0.16080", \
            "0.46814, 0.44154, 0.42434, 0.40015, 0.38374, 0.33508, 0.27842" \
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
            "-0.05000, -0.03891, -0.03323, -0.02566, -0.01947, -0.00799, -0.00582", \
            "-0.08352, -0.07123, -0.06506, -0.05724, -0.05111, -0.03956, -0.03689", \
            "-0.11275, -0.09903, -0.09210, -0.08353, -0.07709, -0.06542, -0.06256", \
            "-0.15699, -0.14121, -0.13335, -0.12372, -0.11665, -0.10435, -0.10143", \
            "-0.19697, -0.17994, -0.17145, -0.16100, -0.15319, -0.13976, -0.13653", \
            "-0.30087, -0.28278, -0.27360, -0.26229, -0.25335, -0.23748, -0.23263", \
            "-0.40412, -0.38590, -0.37698, -0.36641, -0.35847, -0.34330, -0.33825" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.07289, -0.05461, -0.03881, -0.01179, 0.01265, 0.07118, 0.12110", \
            "-0.10016, -0.08188, -0.06639, -0.03962, -0.01518, 0.04310, 0.09321", \
            "-0.12790, -0.11024, -0.09482, -0.06842, -0.04379, 0.01505, 0.06615", \
            "-0.17152, -0.15605, -0.14188, -0.11692, -0.09267, -0.03245, 0.02046", \
            "-0.20884, -0.19631, -0.18363, -0.16042, -0.13698, -0.07658, -0.02216", \
            "-0.29964, -0.29736, -0.28962, -0.27248, -0.25254, -0.19632, -0.14216", \
            "-0.38825, -0.39759, -0.39598, -0.38546, -0.37033, -0.32136, -0.27145" \
          );
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock_gate_test_pin : true;
      capacitance : 0.002033;
      rise_capacitance : 0.002110;
      rise_capacitance_range (0.001941, 0.002285);
      fall_capacitance : 0.001956;
      fall_capacitance_range (0.001861, 0.002293);
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09701, 0.07055, 0.06233, 0.05765, 0.05830, 0.06923, 0.08335", \
            "0.13112, 0.10451, 0.09592, 0.09079, 0.09135, 0.10216, 0.11626", \
            "0.16233, 0.13546, 0.12624, 0.12053, 0.12077, 0.13105, 0.14517", \
            "0.21295, 0.18517, 0.17476, 0.16766, 0.16739, 0.17687, 0.19062", \
            "0.26003, 0.23137, 0.21986, 0.21162, 0.21068, 0.21965, 0.23287", \
            "0.38685, 0.35619, 0.34208, 0.33108, 0.32864, 0.33604, 0.34848", \
            "0.51953, 0.48733, 0.47111, 0.45749, 0.45362, 0.46016, 0.47338" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.10042, 0.07680, 0.06209, 0.04048, 0.02117, -0.03009, -0.08519", \
            "0.12749, 0.10389, 0.08915, 0.06768, 0.04851, -0.00250, -0.05767", \
            "0.15151, 0.12806, 0.11336, 0.09182, 0.07258, 0.02159, -0.03391", \
            "0.19215, 0.16852, 0.15397, 0.13275, 0.11358, 0.06219, 0.00589", \
            "0.23044, 0.20537, 0.19090, 0.17013, 0.15116, 0.09925, 0.04241", \
            "0.33192, 0.30366, 0.28834, 0.26892, 0.25088, 0.19988, 0.14254", \
            "0.43861, 0.41130, 0.39391, 0.37243, 0.35583, 0.30700, 0.25087" \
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
            "-0.05508, -0.04352, -0.03778, -0.03022, -0.02418, -0.01278, -0.01070", \
            "-0.08922, -0.07691, -0.07073, -0.06280, -0.05676, -0.04536, -0.04291", \
            "-0.12037, -0.10680, -0.09988, -0.09132, -0.08491, -0.07326, -0.07056", \
            "-0.16867, -0.15317, -0.14544, -0.13594, -0.12884, -0.11644, -0.11349", \
            "-0.21283, -0.19608, -0.18778, -0.17735, -0.16969, -0.15616, -0.15277", \
            "-0.32916, -0.31128, -0.30217, -0.29093, -0.28201, -0.26593, -0.26085", \
            "-0.44882, -0.43076, -0.42190, -0.41115, -0.40286, -0.38665, -0.38057" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.08094, -0.06266, -0.04685, -0.01996, 0.00437, 0.06272, 0.11259", \
            "-0.10805, -0.08977, -0.07403, -0.04738, -0.02312, 0.03486, 0.08485", \
            "-0.13185, -0.11388, -0.09833, -0.07175, -0.04735, 0.01081, 0.06136", \
            "-0.16983, -0.15374, -0.13919, -0.11380, -0.08940, -0.03017, 0.02163", \
            "-0.20348, -0.18933, -0.17609, -0.15226, -0.12855, -0.06864, -0.01590", \
            "-0.28702, -0.28118, -0.27212, -0.25335, -0.23277, -0.17648, -0.12306", \
            "-0.36975, -0.37434, -0.37067, -0.35777, -0.34138, -0.29159, -0.24210" \
          );
        }
      }
    }
  }
}
