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
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17395, 0.19145, 0.20603, 0.23366, 0.27126, 0.33305, 0.43631, 0.60814, 0.89374", \
            "0.20959, 0.22707, 0.24166, 0.26927, 0.30687, 0.36870, 0.47207, 0.64387, 0.92984", \
            "0.24007, 0.25756, 0.27213, 0.29976, 0.33737, 0.39916, 0.50257, 0.67443, 0.96060", \
            "0.28656, 0.30405, 0.31863, 0.34623, 0.38390, 0.44566, 0.54906, 0.72096, 1.00735", \
            "0.35482, 0.37232, 0.38690, 0.41451, 0.45217, 0.51394, 0.61721, 0.78915, 1.07569", \
            "0.45336, 0.47087, 0.48543, 0.51304, 0.55072, 0.61245, 0.71588, 0.88776, 1.17421", \
            "0.59843, 0.61589, 0.63046, 0.65807, 0.69573, 0.75753, 0.86090, 1.03274, 1.31929" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01617, 0.03244, 0.04953, 0.08472, 0.13456, 0.21750, 0.35676, 0.58877, 0.97597", \
            "0.01608, 0.03247, 0.04951, 0.08471, 0.13450, 0.21751, 0.35667, 0.58898, 0.97573", \
            "0.01608, 0.03244, 0.04953, 0.08471, 0.13452, 0.21749, 0.35675, 0.58874, 0.97596", \
            "0.01613, 0.03245, 0.04953, 0.08473, 0.13450, 0.21751, 0.35664, 0.58872, 0.97574", \
            "0.01609, 0.03245, 0.04954, 0.08469, 0.13453, 0.21748, 0.35674, 0.58903, 0.97559", \
            "0.01619, 0.03245, 0.04951, 0.08473, 0.13456, 0.21743, 0.35663, 0.58893, 0.97592", \
            "0.01613, 0.03242, 0.04951, 0.08472, 0.13450, 0.21750, 0.35676, 0.58891, 0.97582" \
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
            "0.25045, 0.26784, 0.28239, 0.31001, 0.34766, 0.40957, 0.51306, 0.68486, 0.97091", \
            "0.28523, 0.30262, 0.31717, 0.34477, 0.38249, 0.44438, 0.54780, 0.71968, 1.00586", \
            "0.32041, 0.33781, 0.35236, 0.37998, 0.41765, 0.47954, 0.58296, 0.75492, 1.04110", \
            "0.38710, 0.40451, 0.41907, 0.44666, 0.48435, 0.54620, 0.64968, 0.82165, 1.10801", \
            "0.49431, 0.51168, 0.52626, 0.55384, 0.59150, 0.65348, 0.75697, 0.92886, 1.21555", \
            "0.65306, 0.67049, 0.68504, 0.71265, 0.75039, 0.81224, 0.91577, 1.08777, 1.37447", \
            "0.88950, 0.90698, 0.92152, 0.94917, 0.98687, 1.04872, 1.15228, 1.32432, 1.61113" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01933, 0.03459, 0.05108, 0.08571, 0.13515, 0.21787, 0.35689, 0.58885, 0.97597", \
            "0.01932, 0.03459, 0.05108, 0.08571, 0.13521, 0.21786, 0.35689, 0.58905, 0.97600", \
            "0.01932, 0.03459, 0.05109, 0.08571, 0.13521, 0.21785, 0.35677, 0.58883, 0.97564", \
            "0.01933, 0.03459, 0.05108, 0.08571, 0.13518, 0.21786, 0.35681, 0.58888, 0.97582", \
            "0.01930, 0.03461, 0.05109, 0.08572, 0.13520, 0.21787, 0.35681, 0.58906, 0.97557", \
            "0.01943, 0.03465, 0.05109, 0.08574, 0.13516, 0.21786, 0.35691, 0.58884, 0.97579", \
            "0.01956, 0.03471, 0.05115, 0.08573, 0.13517, 0.21780, 0.35688, 0.58905, 0.97567" \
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
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15216, 0.18760, 0.21112, 0.24681, 0.28873, 0.35281, 0.45700, 0.62924, 0.91600", \
            "0.18755, 0.22299, 0.24651, 0.28222, 0.32413, 0.38822, 0.49240, 0.66471, 0.95141", \
            "0.21816, 0.25355, 0.27706, 0.31278, 0.35471, 0.41881, 0.52299, 0.69529, 0.98201", \
            "0.26621, 0.30154, 0.32502, 0.36076, 0.40270, 0.46684, 0.57102, 0.74332, 1.03005", \
            "0.33860, 0.37376, 0.39722, 0.43296, 0.47494, 0.53908, 0.64332, 0.81574, 1.10240", \
            "0.44754, 0.48275, 0.50622, 0.54194, 0.58397, 0.64817, 0.75247, 0.92484, 1.21153", \
            "0.61270, 0.64941, 0.67325, 0.70919, 0.75134, 0.81565, 0.91993, 1.09243, 1.37923" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03339, 0.05847, 0.07714, 0.10864, 0.15232, 0.22844, 0.36303, 0.59335, 0.97954", \
            "0.03349, 0.05852, 0.07717, 0.10867, 0.15231, 0.22851, 0.36303, 0.59305, 0.97970", \
            "0.03350, 0.05853, 0.07721, 0.10869, 0.15231, 0.22851, 0.36316, 0.59332, 0.97970", \
            "0.03363, 0.05869, 0.07736, 0.10877, 0.15239, 0.22855, 0.36319, 0.59317, 0.97967", \
            "0.03385, 0.05887, 0.07749, 0.10890, 0.15244, 0.22857, 0.36308, 0.59330, 0.97969", \
            "0.03509, 0.05971, 0.07815, 0.10929, 0.15267, 0.22870, 0.36327, 0.59329, 0.97979", \
            "0.04009, 0.06344, 0.08090, 0.11099, 0.15370, 0.22923, 0.36351, 0.59347, 0.97987" \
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
            "0.21117, 0.23841, 0.25880, 0.29434, 0.34025, 0.41456, 0.53858, 0.74424, 1.08688", \
            "0.24595, 0.27319, 0.29359, 0.32913, 0.37501, 0.44932, 0.57331, 0.77898, 1.12161", \
            "0.28113, 0.30838, 0.32877, 0.36430, 0.41019, 0.48448, 0.60847, 0.81416, 1.15681", \
            "0.34783, 0.37509, 0.39547, 0.43097, 0.47684, 0.55112, 0.67513, 0.88085, 1.22350", \
            "0.45478, 0.48212, 0.50250, 0.53798, 0.58390, 0.65818, 0.78222, 0.98794, 1.33073", \
            "0.61315, 0.64078, 0.66123, 0.69676, 0.74260, 0.81690, 0.94094, 1.14680, 1.48963", \
            "0.84889, 0.87705, 0.89762, 0.93316, 0.97898, 1.05330, 1.17724, 1.38319, 1.72603" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03900, 0.06596, 0.08710, 0.12668, 0.18441, 0.28480, 0.46063, 0.75670, 1.25154", \
            "0.03909, 0.06591, 0.08711, 0.12666, 0.18441, 0.28492, 0.46040, 0.75673, 1.25147", \
            "0.03913, 0.06592, 0.08711, 0.12663, 0.18433, 0.28475, 0.46026, 0.75672, 1.25147", \
            "0.03912, 0.06594, 0.08714, 0.12663, 0.18443, 0.28494, 0.46026, 0.75672, 1.25147", \
            "0.03916, 0.06605, 0.08719, 0.12670, 0.18425, 0.28535, 0.46076, 0.75666, 1.25151", \
            "0.03955, 0.06626, 0.08737, 0.12685, 0.18448, 0.28484, 0.46079, 0.75659, 1.25137", \
            "0.03995, 0.06656, 0.08757, 0.12698, 0.18456, 0.28488, 0.46084, 0.75655, 1.25125" \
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
            "0.12409, 0.13190, 0.15015, 0.19579, 0.27468, 0.35172, 0.57602, 0.84400" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.15709, 0.15814, 0.16640, 0.19655, 0.25374, 0.30856, 0.46644, 0.65818" \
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
            "0.14658, 0.12173, 0.11182, 0.10334, 0.09940, 0.09993, 0.11919", \
            "0.17865, 0.15364, 0.14380, 0.13518, 0.13097, 0.13107, 0.15016", \
            "0.21064, 0.18589, 0.17577, 0.16677, 0.16212, 0.16133, 0.18004", \
            "0.27122, 0.24651, 0.23553, 0.22487, 0.21878, 0.21555, 0.23286", \
            "0.33457, 0.30908, 0.29673, 0.28413, 0.27649, 0.27021, 0.28594", \
            "0.52451, 0.49644, 0.48073, 0.46294, 0.45097, 0.43513, 0.44456", \
            "0.75341, 0.72211, 0.70364, 0.68142, 0.66556, 0.64071, 0.64398" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14247, 0.11096, 0.08994, 0.06257, 0.04081, -0.00228, -0.02489", \
            "0.17670, 0.14523, 0.12429, 0.09703, 0.07528, 0.03164, 0.00880", \
            "0.21060, 0.17928, 0.15839, 0.13125, 0.10940, 0.06482, 0.04127", \
            "0.27267, 0.24164, 0.22094, 0.19381, 0.17174, 0.12590, 0.10114", \
            "0.33702, 0.30623, 0.28578, 0.25899, 0.23711, 0.19108, 0.16538", \
            "0.52982, 0.49796, 0.47743, 0.45131, 0.43058, 0.38636, 0.36065", \
            "0.77112, 0.73585, 0.71318, 0.68590, 0.66599, 0.62566, 0.60271" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.01140, 0.01859, 0.04294, 0.07997, 0.11484, 0.21671, 0.34412", \
            "-0.04284, -0.01237, 0.01176, 0.04865, 0.08357, 0.18583, 0.31394", \
            "-0.06783, -0.03856, -0.01489, 0.02168, 0.05644, 0.15904, 0.28774", \
            "-0.09929, -0.07431, -0.05269, -0.01776, 0.01593, 0.11711, 0.24574", \
            "-0.12081, -0.10192, -0.08371, -0.05143, -0.01922, 0.07973, 0.20760", \
            "-0.15444, -0.14924, -0.14413, -0.12436, -0.09925, -0.01181, 0.11114", \
            "-0.15798, -0.16345, -0.17105, -0.16868, -0.15443, -0.08479, 0.02810" \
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
            "0.15539, 0.13061, 0.12070, 0.11233, 0.10848, 0.10929, 0.12843", \
            "0.18610, 0.16132, 0.15144, 0.14294, 0.13896, 0.13949, 0.15874", \
            "0.21622, 0.19139, 0.18139, 0.17262, 0.16831, 0.16829, 0.18736", \
            "0.27347, 0.24874, 0.23824, 0.22843, 0.22328, 0.22186, 0.24043", \
            "0.33535, 0.30999, 0.29850, 0.28720, 0.28101, 0.27763, 0.29539", \
            "0.53033, 0.50362, 0.48959, 0.47463, 0.46510, 0.45551, 0.46956", \
            "0.78763, 0.75936, 0.74335, 0.72498, 0.71259, 0.69654, 0.70706" \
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
            "-0.08085, -0.05717, -0.04153, -0.01725, 0.00674, 0.08209, 0.18138", \
            "-0.10584, -0.08194, -0.06606, -0.04154, -0.01745, 0.05814, 0.15776", \
            "-0.12911, -0.10465, -0.08828, -0.06344, -0.03917, 0.03667, 0.13663", \
            "-0.16584, -0.14030, -0.12329, -0.09764, -0.07301, 0.00298, 0.10298", \
            "-0.19890, -0.17236, -0.15463, -0.12814, -0.10296, -0.02626, 0.07390", \
            "-0.28293, -0.25483, -0.23590, -0.20792, -0.18149, -0.10264, -0.00141", \
            "-0.36117, -0.33324, -0.31402, -0.28603, -0.25973, -0.18088, -0.08013" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12617, 0.16035, 0.19635, 0.27065, 0.38867, 0.49434, 0.78546, 1.13713" \
          );
        }
      }
    }
  }
}
