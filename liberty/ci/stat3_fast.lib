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
            "0.16087, 0.17999, 0.19554, 0.22565, 0.26769, 0.33635, 0.45132, 0.64247, 0.96043", \
            "0.19178, 0.21090, 0.22643, 0.25670, 0.29845, 0.36717, 0.48199, 0.67338, 0.99218", \
            "0.21457, 0.23354, 0.24909, 0.27936, 0.32117, 0.38989, 0.50470, 0.69593, 1.01476", \
            "0.24667, 0.26545, 0.28099, 0.31127, 0.35307, 0.42175, 0.53674, 0.72787, 1.04670", \
            "0.28874, 0.30724, 0.32277, 0.35304, 0.39485, 0.46382, 0.57869, 0.76965, 1.08892", \
            "0.33996, 0.35837, 0.37388, 0.40415, 0.44595, 0.51498, 0.62979, 0.82133, 1.13960", \
            "0.39330, 0.41198, 0.42755, 0.45776, 0.49951, 0.56881, 0.68371, 0.87484, 1.19341" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01849, 0.03647, 0.05681, 0.09961, 0.15953, 0.25954, 0.42666, 0.70544, 1.17040", \
            "0.01877, 0.03639, 0.05680, 0.09950, 0.15953, 0.25940, 0.42680, 0.70570, 1.17003", \
            "0.01876, 0.03648, 0.05689, 0.09961, 0.15981, 0.25934, 0.42742, 0.70589, 1.17031", \
            "0.01884, 0.03644, 0.05688, 0.09942, 0.15988, 0.25973, 0.42724, 0.70590, 1.17003", \
            "0.01883, 0.03652, 0.05690, 0.09956, 0.15967, 0.25987, 0.42719, 0.70585, 1.17025", \
            "0.01916, 0.03664, 0.05694, 0.09944, 0.15951, 0.25991, 0.42655, 0.70582, 1.17005", \
            "0.02025, 0.03723, 0.05722, 0.09964, 0.15966, 0.25951, 0.42676, 0.70585, 1.17036" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14597, 0.16140, 0.17386, 0.19727, 0.22915, 0.28151, 0.36901, 0.51428, 0.75610", \
            "0.17697, 0.19240, 0.20488, 0.22838, 0.26020, 0.31311, 0.40048, 0.54617, 0.78794", \
            "0.19928, 0.21467, 0.22712, 0.25057, 0.28240, 0.33541, 0.42276, 0.56827, 0.81056", \
            "0.22967, 0.24509, 0.25756, 0.28097, 0.31285, 0.36582, 0.45299, 0.59917, 0.84164", \
            "0.26727, 0.28277, 0.29518, 0.31864, 0.35057, 0.40327, 0.49083, 0.63656, 0.87945", \
            "0.30784, 0.32319, 0.33566, 0.35915, 0.39105, 0.44361, 0.53128, 0.67673, 0.91955", \
            "0.34207, 0.35744, 0.36990, 0.39332, 0.42518, 0.47751, 0.56511, 0.71080, 0.95345" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01454, 0.02828, 0.04267, 0.07247, 0.11482, 0.18552, 0.30426, 0.50240, 0.83239", \
            "0.01453, 0.02827, 0.04267, 0.07244, 0.11483, 0.18551, 0.30426, 0.50239, 0.83236", \
            "0.01457, 0.02827, 0.04267, 0.07245, 0.11484, 0.18551, 0.30424, 0.50239, 0.83247", \
            "0.01454, 0.02827, 0.04266, 0.07248, 0.11481, 0.18546, 0.30423, 0.50224, 0.83246", \
            "0.01454, 0.02828, 0.04264, 0.07243, 0.11482, 0.18547, 0.30419, 0.50238, 0.83245", \
            "0.01455, 0.02827, 0.04266, 0.07244, 0.11482, 0.18551, 0.30426, 0.50240, 0.83253", \
            "0.01442, 0.02825, 0.04262, 0.07244, 0.11481, 0.18549, 0.30429, 0.50223, 0.83208" \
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
            "0.09802, 0.06764, 0.04968, 0.02307, -0.00312, -0.08561, -0.18820", \
            "0.12568, 0.09533, 0.07695, 0.04994, 0.02353, -0.05963, -0.16283", \
            "0.15158, 0.12094, 0.10203, 0.07403, 0.04703, -0.03696, -0.14093", \
            "0.19388, 0.16187, 0.14110, 0.11081, 0.08253, -0.00381, -0.10855", \
            "0.23116, 0.19777, 0.17524, 0.14266, 0.11255, 0.02338, -0.08236", \
            "0.31719, 0.28068, 0.25443, 0.21626, 0.18154, 0.08361, -0.02593", \
            "0.37809, 0.33899, 0.31009, 0.26691, 0.22819, 0.12122, 0.00792" \
          );
        }
        fall_constraint (CONSTRAINT_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09824, 0.06079, 0.03209, -0.01126, -0.05125, -0.16777, -0.30613", \
            "0.13035, 0.09304, 0.06444, 0.02134, -0.01921, -0.13603, -0.27467", \
            "0.16078, 0.12396, 0.09539, 0.05193, 0.01083, -0.10699, -0.24645", \
            "0.21186, 0.17611, 0.14769, 0.10426, 0.06279, -0.05644, -0.19735", \
            "0.25916, 0.22354, 0.19543, 0.15243, 0.11105, -0.00868, -0.15132", \
            "0.37494, 0.33929, 0.31154, 0.27035, 0.23078, 0.11301, -0.03042", \
            "0.47662, 0.43857, 0.40898, 0.36811, 0.33093, 0.21775, 0.07731" \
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
