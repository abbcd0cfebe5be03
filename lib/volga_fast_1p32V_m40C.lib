library (volga_fast_1p32V_m40C) {
  comment : "Volga cells at fast_1p32V_m40C (ff, 1.32 V, -40 C): written by volga views (volga 0.1.0, characteriser 2) from ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
  }
  cell (vo_dff_1) {
    area : 41.1264;
    cell_leakage_power : 840.474;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 833.745;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 826.872;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 828.596;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 758.636;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 922.247;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 775.256;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 986.754;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 791.69;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00354681;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0175116, 0.0172188, 0.0172691, 0.017724, 0.0190984, 0.0224791, 0.0301272, 0.0465488");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0172007, 0.016964, 0.0170565, 0.017577, 0.0190509, 0.0225623, 0.0303702, 0.046967");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00226893;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0487266, 0.00406837, -0.0472692", \
            "0.135416, 0.0820823, 0.0285945", \
            "0.257176, 0.191807, 0.135029" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0297773, -0.0495567, -0.139203", \
            "0.113314, 0.0315159, -0.0665903", \
            "0.208667, 0.133797, 0.0347523" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0180469, 0.0187304, 0.0639607", \
            "-0.0826699, -0.0509276, -0.0077119", \
            "-0.15132, -0.138364, -0.101635" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.00360938, 0.0745371, 0.160871", \
            "-0.0557597, 0.0101303, 0.101949", \
            "-0.101099, -0.0596324, 0.0297339" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00762817, 0.00763659, 0.00775649, 0.00810787, 0.008982, 0.0109909, 0.0153678, 0.024566");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00673319, 0.00675209, 0.00688488, 0.00726602, 0.0081979, 0.0102879, 0.0147824, 0.0241085");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09904, 0.10355, 0.10943, 0.11986, 0.14065, 0.16802, 0.21322, 0.2887, 0.41436, 0.62387", \
            "0.11506, 0.11957, 0.12546, 0.13589, 0.15668, 0.18405, 0.22925, 0.30475, 0.43041, 0.6399", \
            "0.12922, 0.13373, 0.13962, 0.15004, 0.17085, 0.19823, 0.24341, 0.31889, 0.44455, 0.6541", \
            "0.15136, 0.15587, 0.16177, 0.17218, 0.19299, 0.22036, 0.26555, 0.34105, 0.46671, 0.6762", \
            "0.18363, 0.18817, 0.19407, 0.2045, 0.2253, 0.25267, 0.29781, 0.37331, 0.49905, 0.7085", \
            "0.22908, 0.23367, 0.23961, 0.25004, 0.27085, 0.29824, 0.34342, 0.41892, 0.5446, 0.7541", \
            "0.29122, 0.29597, 0.30199, 0.31246, 0.33327, 0.3607, 0.4059, 0.4814, 0.6072, 0.8166", \
            "0.3752, 0.3803, 0.3866, 0.3972, 0.418, 0.4454, 0.4906, 0.5661, 0.6919, 0.9014" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01127, 0.0156, 0.02252, 0.03649, 0.0661, 0.10606, 0.17199, 0.28249, 0.46687, 0.77378", \
            "0.01126, 0.0156, 0.02253, 0.03649, 0.06611, 0.10605, 0.17216, 0.28258, 0.46681, 0.77375", \
            "0.01128, 0.01558, 0.02254, 0.0365, 0.06601, 0.10612, 0.17199, 0.28249, 0.46688, 0.77378", \
            "0.01133, 0.01563, 0.02252, 0.03649, 0.06601, 0.10608, 0.17198, 0.28249, 0.46687, 0.7738", \
            "0.01147, 0.01576, 0.02264, 0.03657, 0.06599, 0.1061, 0.17225, 0.28257, 0.46678, 0.7738", \
            "0.01181, 0.01604, 0.02281, 0.03661, 0.06606, 0.10606, 0.17217, 0.28261, 0.46681, 0.7738", \
            "0.01256, 0.01664, 0.02324, 0.03689, 0.06631, 0.106, 0.1721, 0.2827, 0.4669, 0.7738", \
            "0.014, 0.0179, 0.0242, 0.0374, 0.0665, 0.1061, 0.172, 0.2826, 0.4669, 0.774" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10703, 0.11142, 0.11693, 0.12615, 0.14379, 0.1668, 0.20469, 0.26786, 0.373, 0.5484", \
            "0.12303, 0.12742, 0.13293, 0.14216, 0.15979, 0.18281, 0.22069, 0.28387, 0.389, 0.5644", \
            "0.13723, 0.14161, 0.14713, 0.15635, 0.17399, 0.197, 0.2349, 0.2981, 0.4032, 0.5786", \
            "0.15892, 0.16331, 0.16882, 0.17805, 0.19569, 0.21871, 0.25662, 0.3197, 0.425, 0.6003", \
            "0.19004, 0.19444, 0.19995, 0.20918, 0.22681, 0.2498, 0.2876, 0.3508, 0.4561, 0.6314", \
            "0.2329, 0.2373, 0.2429, 0.2521, 0.2697, 0.2927, 0.3306, 0.3938, 0.499, 0.6744", \
            "0.2903, 0.2947, 0.3002, 0.3095, 0.3271, 0.3501, 0.3879, 0.4512, 0.5564, 0.7317", \
            "0.3666, 0.371, 0.3765, 0.3858, 0.4034, 0.4264, 0.4642, 0.5274, 0.6327, 0.8081" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01057, 0.01432, 0.01986, 0.03066, 0.05372, 0.08518, 0.13782, 0.22549, 0.3717, 0.6155", \
            "0.01057, 0.01431, 0.01987, 0.03065, 0.05369, 0.08524, 0.13784, 0.22556, 0.3718, 0.6155", \
            "0.01057, 0.01431, 0.01988, 0.0307, 0.05372, 0.08518, 0.13781, 0.2256, 0.3718, 0.6155", \
            "0.01057, 0.0143, 0.01988, 0.0307, 0.05373, 0.08523, 0.13771, 0.2254, 0.3716, 0.6155", \
            "0.01058, 0.0143, 0.01989, 0.03071, 0.05371, 0.0852, 0.1377, 0.2256, 0.3718, 0.6155", \
            "0.0106, 0.0143, 0.0198, 0.0307, 0.0537, 0.0852, 0.1378, 0.2255, 0.3717, 0.6155", \
            "0.0107, 0.0144, 0.0199, 0.0307, 0.0538, 0.0853, 0.1379, 0.2256, 0.3716, 0.6154", \
            "0.0108, 0.0144, 0.0199, 0.0308, 0.0536, 0.0853, 0.1377, 0.2255, 0.3718, 0.6156" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315178, 0.0316055, 0.0317042, 0.0318197, 0.0319196, 0.0319588, 0.0319776, 0.0320671, 0.0321124, 0.0321397", \
            "0.0311619, 0.03125, 0.0313491, 0.0314637, 0.0315601, 0.0316028, 0.0316257, 0.0317136, 0.0317582, 0.0317859", \
            "0.0311605, 0.0312484, 0.0313482, 0.0314622, 0.0315564, 0.0315991, 0.0316198, 0.031711, 0.0317566, 0.0317845", \
            "0.031568, 0.0316522, 0.0317491, 0.0318625, 0.0319576, 0.0320049, 0.0320275, 0.0321183, 0.0321656, 0.0321936", \
            "0.0329596, 0.0330388, 0.0331324, 0.0332428, 0.033349, 0.0333717, 0.0334078, 0.0335086, 0.0335582, 0.0335876", \
            "0.0365172, 0.0365872, 0.036672, 0.0367769, 0.036878, 0.0369412, 0.0370091, 0.0370591, 0.0371121, 0.037149", \
            "0.0447376, 0.0447917, 0.044868, 0.0449593, 0.0450543, 0.0451103, 0.0451513, 0.0452652, 0.0453265, 0.0453552", \
            "0.0624757, 0.0625037, 0.0625527, 0.0626287, 0.0627214, 0.0627705, 0.0627999, 0.0629274, 0.0629925, 0.063032" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336854, 0.0338103, 0.0339331, 0.0340555, 0.0341659, 0.034235, 0.0343155, 0.0343065, 0.0342775, 0.0343041", \
            "0.033414, 0.0335387, 0.0336624, 0.0337855, 0.0338967, 0.0339699, 0.0340469, 0.0340371, 0.0340088, 0.0340368", \
            "0.0335324, 0.0336561, 0.0337806, 0.0339033, 0.0340142, 0.0340834, 0.0341648, 0.0341615, 0.0341272, 0.0341529", \
            "0.0340974, 0.0342228, 0.0343474, 0.0344696, 0.0345802, 0.0346535, 0.0347304, 0.0347249, 0.0346933, 0.0347204", \
            "0.0356362, 0.0357606, 0.0358823, 0.0360068, 0.03612, 0.0361615, 0.0362173, 0.0362557, 0.0362332, 0.0362581", \
            "0.0392536, 0.0393781, 0.0395006, 0.0396199, 0.0397303, 0.0398047, 0.0399028, 0.0398876, 0.0398368, 0.039873", \
            "0.0472432, 0.0473641, 0.0474858, 0.0476081, 0.0477149, 0.0477806, 0.0478432, 0.0478606, 0.0478403, 0.0478542", \
            "0.0641443, 0.0642615, 0.0643774, 0.0645033, 0.0646126, 0.0646725, 0.0647058, 0.0647413, 0.0647219, 0.0647552" \
          );
        }
      }
    }
  }
  cell (vo_dfftm_1) {
    /* characterised where SLEEP & PARK holds */
    area : 50.8032;
    cell_leakage_power : 1193.51;
    leakage_power () {
      when : "!CLK&!D&SLEEP&PARK&!Q";
      value : 1186.78;
    }
    leakage_power () {
      when : "!CLK&!D&SLEEP&PARK&Q";
      value : 1179.9;
    }
    leakage_power () {
      when : "!CLK&D&SLEEP&PARK&!Q";
      value : 1181.63;
    }
    leakage_power () {
      when : "!CLK&D&SLEEP&PARK&Q";
      value : 1111.67;
    }
    leakage_power () {
      when : "CLK&!D&SLEEP&PARK&!Q";
      value : 1275.28;
    }
    leakage_power () {
      when : "CLK&!D&SLEEP&PARK&Q";
      value : 1128.29;
    }
    leakage_power () {
      when : "CLK&D&SLEEP&PARK&!Q";
      value : 1339.79;
    }
    leakage_power () {
      when : "CLK&D&SLEEP&PARK&Q";
      value : 1144.72;
    }
    pg_pin (VGND) {
      pg_type : internal_ground;
      voltage_name : VSS;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00354724;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0172989, 0.0170878, 0.0171584, 0.0176134, 0.0189474, 0.0221972, 0.0295559, 0.0454154");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.017363, 0.0171047, 0.0171594, 0.017618, 0.0189618, 0.0221237, 0.0293095, 0.0448864");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00227691;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0523359, 0.00137304, -0.0569835", \
            "0.142703, 0.0857069, 0.0258336", \
            "0.274256, 0.207341, 0.146588" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.031582, -0.0540567, -0.153521", \
            "0.114068, 0.025078, -0.0848338", \
            "0.207519, 0.122942, 0.008221" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0180469, 0.0266113, 0.0842224", \
            "-0.0816192, -0.048674, 0.00748148", \
            "-0.158405, -0.141845, -0.0965976" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.00721875, 0.0807735, 0.17688", \
            "-0.0510996, 0.0210059, 0.124309", \
            "-0.0907736, -0.0411697, 0.065452" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00763517, 0.00763648, 0.00775718, 0.00810296, 0.00895972, 0.0109173, 0.0151972, 0.024221");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00689171, 0.00690173, 0.00702426, 0.00738118, 0.00826779, 0.0102496, 0.0145386, 0.0235099");
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00273038;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000680787;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11139, 0.11596, 0.12178, 0.13172, 0.15106, 0.17672, 0.21988, 0.29341, 0.41712, 0.62421", \
            "0.12715, 0.13173, 0.13754, 0.1475, 0.16693, 0.19265, 0.23588, 0.3095, 0.43339, 0.6407", \
            "0.14169, 0.14625, 0.15205, 0.16202, 0.18147, 0.20723, 0.2505, 0.32411, 0.44814, 0.6556", \
            "0.16514, 0.16969, 0.17549, 0.18541, 0.20493, 0.23079, 0.27412, 0.34779, 0.47178, 0.6796", \
            "0.19956, 0.20415, 0.20998, 0.22001, 0.23971, 0.26579, 0.30922, 0.38289, 0.5068, 0.7147", \
            "0.24896, 0.25365, 0.2596, 0.26979, 0.28973, 0.31597, 0.35947, 0.43304, 0.5567, 0.7645", \
            "0.31878, 0.3237, 0.32984, 0.34025, 0.36055, 0.3871, 0.4307, 0.5041, 0.6273, 0.8344", \
            "0.4187, 0.424, 0.4304, 0.441, 0.4615, 0.4883, 0.5323, 0.6057, 0.7286, 0.9348" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01343, 0.01798, 0.02501, 0.03894, 0.06815, 0.10757, 0.17362, 0.28374, 0.46787, 0.77507", \
            "0.01344, 0.01798, 0.02505, 0.03893, 0.06822, 0.10756, 0.17361, 0.28375, 0.46787, 0.77506", \
            "0.01345, 0.01802, 0.02503, 0.03895, 0.06817, 0.10754, 0.17359, 0.28367, 0.46785, 0.77504", \
            "0.01355, 0.01806, 0.02512, 0.03892, 0.0681, 0.10753, 0.17349, 0.28358, 0.4679, 0.775", \
            "0.01377, 0.01828, 0.02531, 0.03914, 0.06824, 0.10773, 0.17375, 0.28383, 0.4679, 0.7751", \
            "0.01427, 0.01873, 0.02564, 0.03938, 0.06858, 0.1081, 0.17381, 0.28396, 0.46795, 0.7752", \
            "0.01521, 0.01954, 0.0263, 0.04, 0.0691, 0.1085, 0.1742, 0.2843, 0.4682, 0.7754", \
            "0.017, 0.0211, 0.0276, 0.0408, 0.0698, 0.1095, 0.1755, 0.2855, 0.4691, 0.7761" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12134, 0.12657, 0.13336, 0.14509, 0.16814, 0.19853, 0.24859, 0.33212, 0.4713, 0.7032", \
            "0.13716, 0.14239, 0.14918, 0.16092, 0.18396, 0.2143, 0.26439, 0.34791, 0.4871, 0.719", \
            "0.15186, 0.15708, 0.16387, 0.17561, 0.19867, 0.22903, 0.27909, 0.3627, 0.5018, 0.7337", \
            "0.17508, 0.18031, 0.18711, 0.19886, 0.22192, 0.25229, 0.30236, 0.3859, 0.5251, 0.757", \
            "0.20866, 0.21392, 0.22074, 0.23252, 0.25566, 0.286, 0.3361, 0.4197, 0.5589, 0.7908", \
            "0.2558, 0.2611, 0.2679, 0.2798, 0.3029, 0.3333, 0.3835, 0.4671, 0.6064, 0.8383", \
            "0.321, 0.3263, 0.3333, 0.3452, 0.3686, 0.3991, 0.4494, 0.533, 0.6723, 0.9044", \
            "0.4123, 0.4177, 0.4247, 0.4367, 0.4602, 0.4911, 0.5418, 0.6263, 0.7661, 0.9984" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01292, 0.01786, 0.02532, 0.03993, 0.07088, 0.11262, 0.18185, 0.29699, 0.4894, 0.8098", \
            "0.01293, 0.01785, 0.02532, 0.03993, 0.07088, 0.1125, 0.18189, 0.29718, 0.4894, 0.8099", \
            "0.01294, 0.01785, 0.02533, 0.03995, 0.07086, 0.11259, 0.18191, 0.2971, 0.4894, 0.8098", \
            "0.01295, 0.01787, 0.02532, 0.03991, 0.07089, 0.11258, 0.18184, 0.2971, 0.4894, 0.8099", \
            "0.013, 0.01794, 0.02541, 0.04008, 0.07095, 0.1126, 0.1819, 0.297, 0.4893, 0.8098", \
            "0.013, 0.018, 0.0255, 0.0401, 0.071, 0.1129, 0.1822, 0.2974, 0.4895, 0.8099", \
            "0.0133, 0.0183, 0.0258, 0.0406, 0.0716, 0.1132, 0.1824, 0.2976, 0.4899, 0.8103", \
            "0.0134, 0.0184, 0.026, 0.0409, 0.0724, 0.1146, 0.184, 0.2996, 0.4914, 0.8112" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0310297, 0.030973, 0.0308473, 0.0305196, 0.0297765, 0.0289534, 0.0280854, 0.0273613, 0.0266896, 0.0259537", \
            "0.0308045, 0.030744, 0.0306112, 0.0302839, 0.0295567, 0.028757, 0.0279071, 0.0272225, 0.0266211, 0.0259816", \
            "0.0308463, 0.0307854, 0.0306508, 0.0303215, 0.0296044, 0.0288281, 0.0279923, 0.0273216, 0.0267606, 0.0261874", \
            "0.0312877, 0.031216, 0.0310737, 0.0307436, 0.0300621, 0.0293318, 0.0285258, 0.0278594, 0.0273237, 0.0268417", \
            "0.0326799, 0.0326063, 0.0324664, 0.0321707, 0.0315658, 0.0309048, 0.030151, 0.0294669, 0.0288895, 0.028464", \
            "0.0361269, 0.036054, 0.0359312, 0.0356763, 0.035172, 0.0346233, 0.0339338, 0.0331565, 0.032436, 0.0318973", \
            "0.0440542, 0.0439851, 0.0438802, 0.0436679, 0.0432352, 0.042718, 0.0420339, 0.0412606, 0.0403415, 0.0394516", \
            "0.0612512, 0.061173, 0.061066, 0.0608678, 0.0604719, 0.05998, 0.0592511, 0.0583964, 0.0572672, 0.0559645" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330241, 0.0331485, 0.0332648, 0.0333832, 0.0334941, 0.0335648, 0.0336516, 0.0336429, 0.0336773, 0.0337135", \
            "0.0328525, 0.0329781, 0.0330931, 0.0332125, 0.033325, 0.0333971, 0.0334851, 0.0334739, 0.0335077, 0.0335409", \
            "0.0330023, 0.0331281, 0.0332452, 0.0333657, 0.033478, 0.0335483, 0.0336396, 0.0336253, 0.0336609, 0.0336957", \
            "0.0335881, 0.0337135, 0.0338316, 0.0339514, 0.0340675, 0.0341413, 0.0342252, 0.0342162, 0.0342496, 0.0342841", \
            "0.0351348, 0.0352583, 0.0353748, 0.0355013, 0.0356036, 0.0356772, 0.0357602, 0.0357559, 0.0357897, 0.0358215", \
            "0.0386596, 0.0387862, 0.038905, 0.0390301, 0.0391483, 0.0392238, 0.039309, 0.0392717, 0.03932, 0.0393555", \
            "0.0463821, 0.0465048, 0.0466201, 0.0467396, 0.0468455, 0.0469066, 0.0469787, 0.0469659, 0.0469971, 0.0470208", \
            "0.0627378, 0.062836, 0.0629307, 0.0630294, 0.0630966, 0.0631215, 0.0631017, 0.0630569, 0.0630577, 0.063075" \
          );
        }
      }
    }
  }
  cell (vo_fill_1) {
    area : 2.4192;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (vo_fsw_8) {
    area : 65.3184;
    pg_pin (VGND) {
      pg_type : internal_ground;
      voltage_name : VSS;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0285433;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000995413;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (vo_inv_2) {
    area : 7.2576;
    cell_leakage_power : 202.965;
    leakage_power () {
      when : "!A&Y";
      value : 119.568;
    }
    leakage_power () {
      when : "A&!Y";
      value : 286.362;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00543752;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.6;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.013059, 0.018867, 0.025171, 0.037022, 0.06112, 0.09307, 0.14585, 0.23386, 0.38065, 0.62529", \
            "0.019996, 0.03068, 0.039759, 0.05259, 0.07667, 0.10863, 0.16142, 0.24954, 0.39631, 0.64097", \
            "0.02406, 0.03787, 0.04987, 0.06685, 0.09247, 0.12433, 0.17715, 0.26517, 0.41201, 0.65672", \
            "0.02949, 0.04764, 0.06374, 0.08704, 0.12154, 0.15585, 0.20857, 0.2965, 0.44332, 0.68797", \
            "0.03625, 0.06046, 0.0821, 0.114, 0.16258, 0.21079, 0.27184, 0.35988, 0.50644, 0.75097", \
            "0.04385, 0.07606, 0.1053, 0.14886, 0.21603, 0.28464, 0.37227, 0.48418, 0.63362, 0.8779", \
            "0.05086, 0.0937, 0.13294, 0.19176, 0.28386, 0.37908, 0.50361, 0.66525, 0.87049, 1.1323", \
            "0.05461, 0.11072, 0.16312, 0.24233, 0.36723, 0.49754, 0.67009, 0.8984, 1.1945, 1.5717" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.008377, 0.014148, 0.022548, 0.039748, 0.07481, 0.12187, 0.19953, 0.32893, 0.54486, 0.90488", \
            "0.016228, 0.023577, 0.029805, 0.04303, 0.07511, 0.12209, 0.19928, 0.32874, 0.54486, 0.90483", \
            "0.021786, 0.031435, 0.03961, 0.05174, 0.07956, 0.12276, 0.19961, 0.32898, 0.54482, 0.90487", \
            "0.0308, 0.04376, 0.05501, 0.07104, 0.09593, 0.13284, 0.20215, 0.32898, 0.54486, 0.90483", \
            "0.04549, 0.06319, 0.0787, 0.10115, 0.13466, 0.16828, 0.22585, 0.33724, 0.54488, 0.90488", \
            "0.07026, 0.0943, 0.11554, 0.14693, 0.19417, 0.24174, 0.30238, 0.39328, 0.57109, 0.9068", \
            "0.11316, 0.14552, 0.17444, 0.21781, 0.28355, 0.35101, 0.43717, 0.54823, 0.69895, 0.9805", \
            "0.19208, 0.2331, 0.27237, 0.33155, 0.4227, 0.51663, 0.63881, 0.7985, 1.0025, 1.2646" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.012282, 0.017213, 0.02218, 0.031433, 0.050303, 0.075314, 0.116558, 0.1855, 0.300401, 0.491947", \
            "0.019551, 0.028973, 0.036879, 0.047934, 0.066777, 0.091782, 0.133033, 0.202072, 0.316974, 0.508529", \
            "0.024031, 0.036431, 0.047011, 0.06182, 0.083444, 0.108476, 0.149774, 0.218666, 0.333579, 0.52514", \
            "0.030249, 0.046912, 0.061367, 0.08201, 0.112106, 0.141606, 0.182926, 0.251829, 0.366613, 0.55808", \
            "0.038492, 0.06113, 0.081109, 0.109931, 0.152948, 0.195225, 0.248155, 0.31868, 0.433418, 0.62483", \
            "0.048907, 0.079716, 0.10717, 0.14745, 0.208391, 0.26957, 0.34682, 0.44434, 0.568, 0.75918", \
            "0.06161, 0.10305, 0.14057, 0.19633, 0.28196, 0.36891, 0.48051, 0.6234, 0.80287, 1.02761", \
            "0.07668, 0.13131, 0.18211, 0.25822, 0.37688, 0.49879, 0.6573, 0.86338, 1.12638, 1.45736" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.006829, 0.010776, 0.016758, 0.029307, 0.055314, 0.089922, 0.147619, 0.242825, 0.401995, 0.667569", \
            "0.013944, 0.019614, 0.024501, 0.03343, 0.056073, 0.090087, 0.147498, 0.243018, 0.402136, 0.667613", \
            "0.019397, 0.02692, 0.033314, 0.04251, 0.061232, 0.091736, 0.147307, 0.242823, 0.402106, 0.667631", \
            "0.028389, 0.038801, 0.047632, 0.059987, 0.078905, 0.103102, 0.152161, 0.243117, 0.402044, 0.667639", \
            "0.043288, 0.058128, 0.070567, 0.088076, 0.114323, 0.140506, 0.179033, 0.256097, 0.40313, 0.667635", \
            "0.068488, 0.089539, 0.107521, 0.132779, 0.1703, 0.207001, 0.253905, 0.31724, 0.438, 0.67471", \
            "0.11251, 0.14187, 0.16791, 0.20418, 0.25775, 0.31075, 0.37829, 0.46424, 0.57509, 0.76311", \
            "0.19293, 0.23222, 0.26802, 0.32018, 0.39776, 0.47465, 0.57198, 0.69681, 0.85505, 1.05698" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00295284, 0.00316469, 0.00334615, 0.00353355, 0.00368788, 0.00375088, 0.00379884, 0.0038758, 0.00391549, 0.00393956", \
            "0.00339856, 0.00330472, 0.00328826, 0.00334542, 0.00347066, 0.00357098, 0.00365189, 0.00377269, 0.00384619, 0.00389196", \
            "0.00407688, 0.0037993, 0.00366011, 0.00354015, 0.00351538, 0.00355139, 0.00361024, 0.00372843, 0.00380879, 0.00386074", \
            "0.00561822, 0.00507332, 0.00472026, 0.0043684, 0.00400314, 0.00383249, 0.00373666, 0.00378103, 0.00381862, 0.00385159", \
            "0.00898565, 0.00807379, 0.00740106, 0.00661545, 0.00577087, 0.00513769, 0.00459668, 0.00432226, 0.0041343, 0.00402188", \
            "0.0160598, 0.0147143, 0.0135938, 0.0121509, 0.0103845, 0.00901921, 0.00774091, 0.00651706, 0.00563136, 0.00499976", \
            "0.0306063, 0.0287476, 0.0270872, 0.0247573, 0.0215962, 0.0189217, 0.016144, 0.0133631, 0.0107943, 0.00869081", \
            "0.0601446, 0.0577269, 0.0554446, 0.0520485, 0.047021, 0.0423425, 0.0370686, 0.031393, 0.0256683, 0.0202753" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0030477, 0.00333354, 0.00353726, 0.00372959, 0.00389878, 0.00399574, 0.00417416, 0.00403775, 0.00398467, 0.0040065", \
            "0.00335098, 0.00332466, 0.00337556, 0.00349817, 0.0036837, 0.00383678, 0.00398895, 0.00394972, 0.00390676, 0.00394299", \
            "0.0039567, 0.00371712, 0.00362924, 0.00360191, 0.00366836, 0.00379102, 0.00394144, 0.00387534, 0.00384314, 0.00389697", \
            "0.00540978, 0.00485165, 0.00451961, 0.00422957, 0.00401238, 0.00393223, 0.00399087, 0.00390581, 0.00381195, 0.00381938", \
            "0.00868489, 0.00767733, 0.00695941, 0.00617692, 0.0054201, 0.00496468, 0.00455301, 0.00425294, 0.00401208, 0.00393", \
            "0.0156739, 0.0141127, 0.0128445, 0.0112648, 0.00946034, 0.00819924, 0.00714812, 0.00607493, 0.0053033, 0.00481873", \
            "0.0301415, 0.0279499, 0.0260108, 0.0233429, 0.0198497, 0.0170524, 0.0143884, 0.0118432, 0.00957355, 0.00784838", \
            "0.0596248, 0.0567599, 0.0540592, 0.0500767, 0.0442911, 0.039025, 0.0333382, 0.0275915, 0.0222189, 0.0174807" \
          );
        }
      }
    }
  }
  cell (vo_tap) {
    area : 4.8384;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
