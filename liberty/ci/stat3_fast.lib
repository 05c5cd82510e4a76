library (epcorner_sg13g2_stat3_fast_1p20V_25C) {
  comment : "epcorner ci scope at stat3_fast: every arc with each transistor shifted by 3 sigma in its own direction at mos_tt; pin capacitance at zero shift";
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
  operating_conditions (epcorner_sg13g2_stat3_fast_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : epcorner_sg13g2_stat3_fast_1p20V_25C;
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
            "0.14605, 0.16139, 0.17387, 0.19729, 0.22915, 0.28152, 0.36902, 0.51431, 0.75588", \
            "0.17697, 0.19232, 0.20479, 0.22821, 0.26008, 0.31244, 0.39998, 0.54547, 0.78741", \
            "0.19927, 0.21461, 0.22707, 0.25051, 0.28240, 0.33473, 0.42230, 0.56786, 0.81015", \
            "0.22969, 0.24502, 0.25750, 0.28090, 0.31278, 0.36511, 0.45269, 0.59833, 0.84079", \
            "0.26729, 0.28263, 0.29510, 0.31853, 0.35039, 0.40274, 0.49032, 0.63600, 0.87864", \
            "0.30792, 0.32326, 0.33571, 0.35914, 0.39101, 0.44342, 0.53083, 0.67664, 0.91926", \
            "0.34230, 0.35763, 0.37009, 0.39349, 0.42541, 0.47778, 0.56530, 0.71099, 0.95360" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01452, 0.02831, 0.04269, 0.07246, 0.11481, 0.18552, 0.30421, 0.50239, 0.83249", \
            "0.01450, 0.02830, 0.04269, 0.07248, 0.11480, 0.18550, 0.30417, 0.50238, 0.83215", \
            "0.01451, 0.02829, 0.04267, 0.07248, 0.11481, 0.18549, 0.30423, 0.50230, 0.83251", \
            "0.01453, 0.02830, 0.04266, 0.07249, 0.11485, 0.18551, 0.30422, 0.50219, 0.83227", \
            "0.01452, 0.02831, 0.04266, 0.07249, 0.11482, 0.18548, 0.30419, 0.50215, 0.83249", \
            "0.01445, 0.02828, 0.04268, 0.07249, 0.11482, 0.18553, 0.30427, 0.50216, 0.83241", \
            "0.01452, 0.02826, 0.04266, 0.07247, 0.11484, 0.18545, 0.30416, 0.50216, 0.83251" \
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
            "0.20751, 0.22280, 0.23524, 0.25870, 0.29063, 0.34298, 0.43061, 0.57622, 0.81812", \
            "0.24008, 0.25535, 0.26782, 0.29123, 0.32316, 0.37555, 0.46313, 0.60871, 0.85088", \
            "0.27184, 0.28712, 0.29959, 0.32301, 0.35490, 0.40729, 0.49487, 0.64053, 0.88278", \
            "0.32596, 0.34125, 0.35371, 0.37716, 0.40904, 0.46143, 0.54908, 0.69471, 0.93719", \
            "0.40106, 0.41636, 0.42884, 0.45229, 0.48421, 0.53660, 0.62416, 0.77013, 1.01273", \
            "0.49291, 0.50824, 0.52077, 0.54424, 0.57619, 0.62859, 0.71619, 0.86205, 1.10490", \
            "0.59039, 0.60579, 0.61834, 0.64183, 0.67377, 0.72621, 0.81387, 0.95967, 1.20264" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01693, 0.02995, 0.04385, 0.07320, 0.11533, 0.18571, 0.30436, 0.50239, 0.83218", \
            "0.01696, 0.02994, 0.04385, 0.07320, 0.11533, 0.18579, 0.30438, 0.50233, 0.83219", \
            "0.01690, 0.02995, 0.04385, 0.07320, 0.11533, 0.18573, 0.30432, 0.50238, 0.83242", \
            "0.01691, 0.02996, 0.04385, 0.07321, 0.11533, 0.18571, 0.30433, 0.50235, 0.83219", \
            "0.01698, 0.02996, 0.04387, 0.07322, 0.11534, 0.18577, 0.30432, 0.50242, 0.83251", \
            "0.01696, 0.03000, 0.04392, 0.07322, 0.11534, 0.18580, 0.30435, 0.50225, 0.83249", \
            "0.01705, 0.03005, 0.04394, 0.07325, 0.11536, 0.18582, 0.30435, 0.50238, 0.83254" \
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
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17501, 0.19964, 0.21861, 0.25159, 0.29434, 0.36350, 0.47872, 0.67024, 0.98903", \
            "0.20752, 0.23216, 0.25114, 0.28412, 0.32685, 0.39605, 0.51113, 0.70274, 1.02158", \
            "0.23927, 0.26392, 0.28287, 0.31584, 0.35858, 0.42777, 0.54294, 0.73448, 1.05332", \
            "0.29332, 0.31801, 0.33698, 0.36995, 0.41273, 0.48185, 0.59712, 0.78855, 1.10756", \
            "0.36813, 0.39305, 0.41210, 0.44508, 0.48786, 0.55701, 0.67228, 0.86393, 1.18291", \
            "0.45929, 0.48490, 0.50411, 0.53720, 0.57999, 0.64915, 0.76436, 0.95600, 1.27504", \
            "0.55566, 0.58235, 0.60185, 0.63510, 0.67793, 0.74716, 0.86242, 1.05410, 1.37319" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03298, 0.05737, 0.07731, 0.11511, 0.17057, 0.26617, 0.43179, 0.70922, 1.17396", \
            "0.03297, 0.05738, 0.07732, 0.11512, 0.17057, 0.26615, 0.43182, 0.70929, 1.17396", \
            "0.03305, 0.05741, 0.07733, 0.11510, 0.17058, 0.26604, 0.43125, 0.70960, 1.17398", \
            "0.03293, 0.05741, 0.07735, 0.11518, 0.17062, 0.26606, 0.43153, 0.70960, 1.17382", \
            "0.03344, 0.05768, 0.07744, 0.11520, 0.17021, 0.26601, 0.43164, 0.70957, 1.17376", \
            "0.03422, 0.05847, 0.07811, 0.11574, 0.17062, 0.26580, 0.43138, 0.70928, 1.17378", \
            "0.03597, 0.05948, 0.07881, 0.11602, 0.17110, 0.26618, 0.43161, 0.70912, 1.17358" \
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
            "0.10776, 0.11248, 0.12482, 0.15323, 0.20263, 0.24392, 0.33113, 0.38200" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14626, 0.14318, 0.14338, 0.15769, 0.18591, 0.20750, 0.24417, 0.23564" \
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
            "0.09795, 0.06755, 0.04959, 0.02296, -0.00320, -0.08335, -0.18519", \
            "0.12554, 0.09516, 0.07686, 0.04980, 0.02341, -0.05747, -0.15985", \
            "0.15141, 0.12080, 0.10191, 0.07389, 0.04689, -0.03477, -0.13787", \
            "0.19390, 0.16182, 0.14103, 0.11083, 0.08239, -0.00146, -0.10540", \
            "0.23100, 0.19757, 0.17504, 0.14253, 0.11240, 0.02591, -0.07903", \
            "0.31686, 0.28033, 0.25419, 0.21601, 0.18131, 0.08667, -0.02190", \
            "0.37806, 0.33850, 0.30958, 0.26661, 0.22805, 0.12525, 0.01319" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09770, 0.05995, 0.03117, -0.01183, -0.05205, -0.16792, -0.30571", \
            "0.12986, 0.09229, 0.06358, 0.02046, -0.01998, -0.13630, -0.27451", \
            "0.16032, 0.12305, 0.09450, 0.05098, 0.00994, -0.10724, -0.24634", \
            "0.21192, 0.17536, 0.14686, 0.10330, 0.06191, -0.05668, -0.19732", \
            "0.25909, 0.22283, 0.19464, 0.15144, 0.11016, -0.00903, -0.15093", \
            "0.37598, 0.33916, 0.31108, 0.26961, 0.22992, 0.11248, -0.03009", \
            "0.48020, 0.44128, 0.41083, 0.36878, 0.33099, 0.21882, 0.07910" \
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
            "-0.06340, -0.05506, -0.05330, -0.05246, -0.05335, -0.06344, -0.07577, -0.09034", \
            "-0.09537, -0.08679, -0.08482, -0.08364, -0.08439, -0.09423, -0.10641, -0.12100", \
            "-0.12684, -0.11800, -0.11564, -0.11398, -0.11421, -0.12385, -0.13591, -0.15019", \
            "-0.17710, -0.16936, -0.16766, -0.16612, -0.16638, -0.17532, -0.18727, -0.20149", \
            "-0.22346, -0.21806, -0.21727, -0.21623, -0.21638, -0.22511, -0.23696, -0.25132", \
            "-0.35062, -0.35535, -0.36021, -0.36305, -0.36476, -0.37367, -0.38493, -0.39870", \
            "-0.42802, -0.43888, -0.44904, -0.45615, -0.46000, -0.47075, -0.48210, -0.49597", \
            "-0.49374, -0.50914, -0.52429, -0.53604, -0.54217, -0.55547, -0.56756, -0.58166" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.03137, -0.00928, 0.00479, 0.02359, 0.03811, 0.06620, 0.07963", \
            "-0.06599, -0.04358, -0.02917, -0.01017, 0.00434, 0.03256, 0.04615", \
            "-0.09871, -0.07645, -0.06211, -0.04291, -0.02817, 0.00053, 0.01460", \
            "-0.14925, -0.12985, -0.11673, -0.09875, -0.08456, -0.05654, -0.04189", \
            "-0.19506, -0.17984, -0.16863, -0.15246, -0.13950, -0.11321, -0.09915", \
            "-0.32066, -0.32168, -0.31852, -0.31032, -0.30282, -0.28608, -0.27582", \
            "-0.47115, -0.48945, -0.49833, -0.50168, -0.50259, -0.50122, -0.49899" \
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
            "0.10533, 0.07503, 0.05707, 0.03056, 0.00449, -0.07554, -0.17716", \
            "0.13032, 0.09998, 0.08181, 0.05502, 0.02885, -0.05152, -0.15346", \
            "0.15363, 0.12300, 0.10447, 0.07718, 0.05078, -0.02991, -0.13231", \
            "0.19347, 0.16178, 0.14195, 0.11318, 0.08592, 0.00425, -0.09839", \
            "0.23038, 0.19774, 0.17664, 0.14611, 0.11775, 0.03432, -0.06893", \
            "0.32945, 0.29467, 0.27050, 0.23559, 0.20385, 0.11413, 0.00819", \
            "0.43113, 0.39430, 0.36814, 0.32958, 0.29476, 0.19834, 0.08950" \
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
            "-0.12400, -0.10551, -0.09874, -0.09329, -0.09135, -0.09655, -0.11998", \
            "-0.15479, -0.13623, -0.12947, -0.12382, -0.12170, -0.12675, -0.15014", \
            "-0.18478, -0.16618, -0.15924, -0.15323, -0.15075, -0.15547, -0.17875", \
            "-0.24161, -0.22253, -0.21496, -0.20793, -0.20478, -0.20849, -0.23143", \
            "-0.30016, -0.28028, -0.27197, -0.26412, -0.26033, -0.26300, -0.28567", \
            "-0.48310, -0.46205, -0.45195, -0.44192, -0.43620, -0.43500, -0.45562", \
            "-0.72054, -0.69966, -0.68892, -0.67787, -0.67123, -0.66752, -0.68623" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11267, 0.13506, 0.16976, 0.23282, 0.31736, 0.38519, 0.52275, 0.69076" \
          );
        }
      }
    }
  }
}
