library (epcorner_sg13g2_stat3_slow_1p20V_25C) {
  comment : "epcorner ci scope at stat3_slow: every arc with each transistor shifted by 3 sigma in its own direction at mos_tt; pin capacitance at zero shift";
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
  operating_conditions (epcorner_sg13g2_stat3_slow_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : epcorner_sg13g2_stat3_slow_1p20V_25C;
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
            "0.19895, 0.21667, 0.23331, 0.26608, 0.31081, 0.38477, 0.50832, 0.71384, 1.05729", \
            "0.23420, 0.25202, 0.26864, 0.30119, 0.34615, 0.42010, 0.54368, 0.74920, 1.09164", \
            "0.26470, 0.28269, 0.29933, 0.33186, 0.37683, 0.45079, 0.57423, 0.78014, 1.12231", \
            "0.31262, 0.33088, 0.34750, 0.38008, 0.42505, 0.49897, 0.62256, 0.82807, 1.17053", \
            "0.38490, 0.40344, 0.42008, 0.45265, 0.49758, 0.57118, 0.69473, 0.90062, 1.24254", \
            "0.49405, 0.51279, 0.52942, 0.56198, 0.60688, 0.68050, 0.80408, 1.00957, 1.35241", \
            "0.66149, 0.68060, 0.69720, 0.72973, 0.77472, 0.84782, 0.97136, 1.17717, 1.51975" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02046, 0.03890, 0.06064, 0.10619, 0.17021, 0.27635, 0.45464, 0.75180, 1.24703", \
            "0.02016, 0.03890, 0.06064, 0.10619, 0.17021, 0.27635, 0.45462, 0.75180, 1.24703", \
            "0.02019, 0.03888, 0.06065, 0.10619, 0.17020, 0.27631, 0.45470, 0.75197, 1.24704", \
            "0.02017, 0.03892, 0.06059, 0.10602, 0.17040, 0.27632, 0.45448, 0.75183, 1.24702", \
            "0.02021, 0.03892, 0.06067, 0.10619, 0.17029, 0.27631, 0.45533, 0.75203, 1.24703", \
            "0.02036, 0.03901, 0.06070, 0.10620, 0.17012, 0.27693, 0.45480, 0.75164, 1.24679", \
            "0.02126, 0.03940, 0.06089, 0.10624, 0.17027, 0.27663, 0.45474, 0.75184, 1.24689" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17405, 0.19149, 0.20606, 0.23368, 0.27134, 0.33307, 0.43648, 0.60812, 0.89351", \
            "0.20960, 0.22701, 0.24159, 0.26914, 0.30684, 0.36789, 0.47150, 0.64307, 0.92920", \
            "0.24006, 0.25753, 0.27209, 0.29972, 0.33736, 0.39844, 0.50205, 0.67391, 0.96010", \
            "0.28654, 0.30399, 0.31857, 0.34619, 0.38382, 0.44490, 0.54872, 0.72007, 1.00648", \
            "0.35483, 0.37216, 0.38682, 0.41436, 0.45202, 0.51340, 0.61659, 0.78862, 1.07475", \
            "0.45343, 0.47093, 0.48552, 0.51303, 0.55070, 0.61224, 0.71539, 0.88767, 1.17389", \
            "0.59863, 0.61607, 0.63064, 0.65823, 0.69593, 0.75775, 0.86100, 1.03292, 1.31944" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01619, 0.03248, 0.04954, 0.08470, 0.13451, 0.21749, 0.35672, 0.58901, 0.97595", \
            "0.01616, 0.03250, 0.04954, 0.08470, 0.13455, 0.21742, 0.35674, 0.58877, 0.97596", \
            "0.01620, 0.03246, 0.04956, 0.08473, 0.13450, 0.21746, 0.35666, 0.58892, 0.97592", \
            "0.01612, 0.03249, 0.04954, 0.08472, 0.13451, 0.21749, 0.35665, 0.58876, 0.97595", \
            "0.01616, 0.03247, 0.04958, 0.08474, 0.13450, 0.21749, 0.35669, 0.58875, 0.97592", \
            "0.01619, 0.03250, 0.04957, 0.08475, 0.13450, 0.21748, 0.35667, 0.58894, 0.97583", \
            "0.01618, 0.03246, 0.04956, 0.08473, 0.13448, 0.21750, 0.35670, 0.58895, 0.97575" \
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
            "0.14639, 0.12145, 0.11154, 0.10313, 0.09920, 0.10011, 0.12114", \
            "0.17822, 0.15334, 0.14346, 0.13484, 0.13068, 0.13123, 0.15202", \
            "0.21044, 0.18556, 0.17551, 0.16647, 0.16177, 0.16148, 0.18183", \
            "0.27099, 0.24632, 0.23525, 0.22479, 0.21845, 0.21562, 0.23476", \
            "0.33414, 0.30863, 0.29627, 0.28374, 0.27613, 0.27020, 0.28769", \
            "0.52387, 0.49570, 0.48001, 0.46226, 0.45038, 0.43481, 0.44662", \
            "0.75271, 0.72098, 0.70255, 0.68075, 0.66498, 0.64041, 0.64598" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14214, 0.11026, 0.08908, 0.06203, 0.04007, -0.00230, -0.02372", \
            "0.17639, 0.14458, 0.12354, 0.09617, 0.07453, 0.03160, 0.00942", \
            "0.21033, 0.17853, 0.15758, 0.13035, 0.10860, 0.06479, 0.04189", \
            "0.27283, 0.24093, 0.22014, 0.19284, 0.17090, 0.12579, 0.10173", \
            "0.33720, 0.30562, 0.28507, 0.25814, 0.23632, 0.19105, 0.16665", \
            "0.53119, 0.49804, 0.47721, 0.45088, 0.43010, 0.38658, 0.36235", \
            "0.77558, 0.73911, 0.71582, 0.68770, 0.66718, 0.62747, 0.60588" \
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
    }
  }
}
