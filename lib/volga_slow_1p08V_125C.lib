library (volga_slow_1p08V_125C) {
  comment : "Volga cells at slow_1p08V_125C (ss, 1.08 V, 125 C): written by volga views (volga 0.1.0, characteriser 2) from ngspice runs on the netlists of signoff extract";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 2219.21;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 2135.34;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 2274.84;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 2708.04;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1947.52;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 2039.93;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 2027.98;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 2572.76;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 2047.26;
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
      capacitance : 0.003302;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01167, 0.0115125, 0.0113937, 0.0112571, 0.0112286, 0.011453, 0.0122213, 0.0141362");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0114357, 0.011272, 0.0111664, 0.0110417, 0.011014, 0.0112292, 0.011961, 0.0138099");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00212257;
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
            "0.12723, 0.0463203, -0.0476412", \
            "0.258578, 0.173765, 0.0772923", \
            "0.516367, 0.409424, 0.297422" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0812109, -0.0485605, -0.246409", \
            "0.208881, 0.0763169, -0.124834", \
            "0.44433, 0.31396, 0.101023" \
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
            "-0.0406055, 0.0303222, 0.112264", \
            "-0.153039, -0.0874243, -0.00548213", \
            "-0.294415, -0.266215, -0.198928" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0126328, 0.131371, 0.309251", \
            "-0.0913945, 0.0162487, 0.194129", \
            "-0.209402, -0.142974, 0.0239788" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00509161, 0.0050316, 0.00501234, 0.0050089, 0.00505039, 0.00521393, 0.00564871, 0.00667081");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00437043, 0.00431855, 0.00430735, 0.00431522, 0.00437438, 0.00455147, 0.0049854, 0.00601404");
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
            "0.23688, 0.24747, 0.26158, 0.28706, 0.33817, 0.40574, 0.51709, 0.70341, 1.0139, 1.5314", \
            "0.25443, 0.265, 0.27914, 0.30462, 0.35572, 0.4233, 0.53465, 0.72097, 1.03146, 1.549", \
            "0.27238, 0.28297, 0.29708, 0.32258, 0.37369, 0.4412, 0.55261, 0.73892, 1.04942, 1.5669", \
            "0.3074, 0.31799, 0.33211, 0.3576, 0.4087, 0.47625, 0.58763, 0.77394, 1.08445, 1.602", \
            "0.36854, 0.37913, 0.39324, 0.41874, 0.4698, 0.53741, 0.64878, 0.83507, 1.14559, 1.6631", \
            "0.46161, 0.47223, 0.48637, 0.51183, 0.5629, 0.6305, 0.74189, 0.92822, 1.2387, 1.7563", \
            "0.59395, 0.60466, 0.61883, 0.64428, 0.6954, 0.763, 0.8744, 1.0607, 1.3713, 1.8888", \
            "0.7729, 0.7839, 0.7983, 0.8238, 0.8749, 0.9425, 1.0539, 1.2403, 1.5509, 2.0684" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02649, 0.03702, 0.05396, 0.08803, 0.15969, 0.25556, 0.41454, 0.68117, 1.12565, 1.8669", \
            "0.0265, 0.03702, 0.0539, 0.08803, 0.15969, 0.25562, 0.41454, 0.68118, 1.12567, 1.86685", \
            "0.02651, 0.03702, 0.05391, 0.088, 0.15963, 0.25568, 0.41454, 0.68117, 1.12566, 1.8669", \
            "0.02652, 0.03704, 0.05394, 0.08804, 0.15964, 0.25548, 0.41455, 0.68119, 1.12565, 1.8669", \
            "0.02652, 0.03701, 0.05394, 0.08798, 0.15971, 0.25569, 0.4146, 0.68119, 1.12565, 1.8669", \
            "0.02675, 0.03716, 0.05402, 0.08797, 0.15942, 0.25573, 0.41459, 0.68119, 1.1257, 1.8669", \
            "0.02736, 0.03767, 0.05428, 0.08808, 0.15979, 0.2555, 0.4146, 0.6812, 1.1256, 1.8669", \
            "0.0291, 0.0389, 0.0552, 0.0885, 0.1599, 0.2558, 0.4148, 0.681, 1.1256, 1.8668" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.25588, 0.26629, 0.27957, 0.30215, 0.34594, 0.40345, 0.49814, 0.65652, 0.9204, 1.3601", \
            "0.27328, 0.28371, 0.29698, 0.31956, 0.36336, 0.42087, 0.51555, 0.6739, 0.9378, 1.3775", \
            "0.29108, 0.3015, 0.31478, 0.33737, 0.38117, 0.43866, 0.53336, 0.6917, 0.9556, 1.3953", \
            "0.3261, 0.33653, 0.34979, 0.37238, 0.41617, 0.47369, 0.56839, 0.7268, 0.9906, 1.4304", \
            "0.3874, 0.39782, 0.4111, 0.43369, 0.47747, 0.5349, 0.6297, 0.7881, 1.0519, 1.4917", \
            "0.4787, 0.4891, 0.5024, 0.525, 0.5688, 0.6263, 0.721, 0.8794, 1.1432, 1.583", \
            "0.6055, 0.616, 0.6293, 0.6519, 0.6956, 0.7532, 0.8479, 1.0062, 1.2701, 1.7098", \
            "0.7729, 0.7834, 0.7966, 0.8192, 0.863, 0.9206, 1.0153, 1.1737, 1.4375, 1.8773" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252, 0.03414, 0.04758, 0.07396, 0.13009, 0.20624, 0.33294, 0.54534, 0.8997, 1.4903", \
            "0.02519, 0.03415, 0.04759, 0.07395, 0.1301, 0.20628, 0.33294, 0.5454, 0.8996, 1.4902", \
            "0.0252, 0.03415, 0.04761, 0.07395, 0.1301, 0.20631, 0.33294, 0.5453, 0.8996, 1.4902", \
            "0.02522, 0.03415, 0.04759, 0.07396, 0.1301, 0.20619, 0.33295, 0.5454, 0.8996, 1.4903", \
            "0.02524, 0.03416, 0.04762, 0.07396, 0.1301, 0.2064, 0.3329, 0.5453, 0.8996, 1.4902", \
            "0.0252, 0.0342, 0.0476, 0.0739, 0.13, 0.2063, 0.3329, 0.5454, 0.8996, 1.4903", \
            "0.0253, 0.0342, 0.0476, 0.074, 0.1301, 0.2062, 0.3329, 0.5454, 0.8996, 1.4903", \
            "0.0253, 0.0342, 0.0477, 0.0739, 0.13, 0.2064, 0.3329, 0.5454, 0.8995, 1.4903" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207384, 0.0208782, 0.0209746, 0.0210584, 0.0211154, 0.0211548, 0.0211536, 0.0211115, 0.0210145, 0.0208346", \
            "0.0205993, 0.0207226, 0.0208143, 0.0208965, 0.0209549, 0.0209949, 0.0209961, 0.0209549, 0.0208575, 0.0206783", \
            "0.0204794, 0.0205918, 0.0206777, 0.0207601, 0.0208191, 0.0208608, 0.0208632, 0.0208224, 0.0207266, 0.0205477", \
            "0.0203319, 0.0204254, 0.0205047, 0.0205849, 0.0206458, 0.0206898, 0.0206953, 0.0206573, 0.0205636, 0.0203853", \
            "0.0202709, 0.0203443, 0.0204157, 0.0204946, 0.0205552, 0.0206064, 0.0206191, 0.020587, 0.0204983, 0.0203228", \
            "0.0204431, 0.0205064, 0.0205747, 0.020644, 0.0207103, 0.0207701, 0.0207978, 0.020783, 0.0207106, 0.0205477", \
            "0.0211814, 0.0212365, 0.0212977, 0.0213699, 0.021434, 0.0215008, 0.021535, 0.0215533, 0.0215228, 0.0213986", \
            "0.0231576, 0.0232083, 0.023264, 0.0233287, 0.0233896, 0.023456, 0.0235068, 0.023544, 0.0235597, 0.0235141" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221707, 0.0222735, 0.0223681, 0.0224569, 0.022532, 0.0225755, 0.0225809, 0.0225965, 0.0226107, 0.0226229", \
            "0.0220082, 0.022111, 0.0222046, 0.0222942, 0.0223692, 0.0224126, 0.0224169, 0.0224305, 0.0224484, 0.0224616", \
            "0.0218903, 0.0219925, 0.0220854, 0.0221739, 0.0222502, 0.0222931, 0.0222987, 0.0223113, 0.0223284, 0.0223437", \
            "0.0217808, 0.021882, 0.0219736, 0.0220608, 0.0221364, 0.0221812, 0.0221862, 0.0222, 0.0222169, 0.0222323", \
            "0.0218349, 0.0219313, 0.0220192, 0.0221043, 0.0221796, 0.0222241, 0.0222302, 0.0222439, 0.022262, 0.0222786", \
            "0.0221833, 0.0222712, 0.0223538, 0.0224323, 0.0225084, 0.0225519, 0.0225586, 0.0225732, 0.0225915, 0.0226078", \
            "0.0230985, 0.0231832, 0.0232627, 0.0233394, 0.0234091, 0.0234538, 0.0234548, 0.0234735, 0.023492, 0.0235102", \
            "0.0251885, 0.025271, 0.0253473, 0.0254207, 0.0254867, 0.0255312, 0.0255335, 0.025549, 0.025568, 0.0255855" \
          );
        }
      }
    }
  }
  cell (vo_dfftm_1) {
    /* characterised where SLEEP & PARK holds */
    area : 50.8032;
    cell_leakage_power : 2318.03;
    leakage_power () {
      when : "!CLK&!D&SLEEP&PARK&!Q";
      value : 2234.16;
    }
    leakage_power () {
      when : "!CLK&!D&SLEEP&PARK&Q";
      value : 2373.66;
    }
    leakage_power () {
      when : "!CLK&D&SLEEP&PARK&!Q";
      value : 2806.86;
    }
    leakage_power () {
      when : "!CLK&D&SLEEP&PARK&Q";
      value : 2046.35;
    }
    leakage_power () {
      when : "CLK&!D&SLEEP&PARK&!Q";
      value : 2138.76;
    }
    leakage_power () {
      when : "CLK&!D&SLEEP&PARK&Q";
      value : 2126.81;
    }
    leakage_power () {
      when : "CLK&D&SLEEP&PARK&!Q";
      value : 2671.59;
    }
    leakage_power () {
      when : "CLK&D&SLEEP&PARK&Q";
      value : 2146.08;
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
      capacitance : 0.00329925;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0115591, 0.0114205, 0.0113305, 0.0112275, 0.0112183, 0.0114535, 0.012212, 0.0140925");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0115275, 0.0113706, 0.0112636, 0.0111342, 0.0110983, 0.0113023, 0.0119933, 0.013741");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00213378;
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
            "0.138059, 0.049793, -0.0547447", \
            "0.269406, 0.179143, 0.0740837", \
            "0.534724, 0.425952, 0.306772" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.083918, -0.0500566, -0.258648", \
            "0.210012, 0.0737867, -0.138859", \
            "0.447, 0.312254, 0.0866914" \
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
            "-0.0424102, 0.0390254, 0.129947", \
            "-0.149064, -0.0829332, 0.0070109", \
            "-0.295663, -0.261782, -0.196616" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0216562, 0.14092, 0.323516", \
            "-0.0828965, 0.0272599, 0.210475", \
            "-0.204364, -0.130997, 0.0446299" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00507945, 0.00502446, 0.00501052, 0.00501754, 0.00507156, 0.00523778, 0.00566798, 0.00667681");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00441332, 0.00436932, 0.00436421, 0.00438367, 0.00446096, 0.00464927, 0.00507279, 0.00607094");
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00246733;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000673325;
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
            "0.26645, 0.27722, 0.29126, 0.3157, 0.36375, 0.42729, 0.53351, 0.71349, 1.01644, 1.5255", \
            "0.28332, 0.2941, 0.30813, 0.33262, 0.38074, 0.44437, 0.55072, 0.73124, 1.0348, 1.5443", \
            "0.30081, 0.31159, 0.32561, 0.35012, 0.39829, 0.46201, 0.56856, 0.74938, 1.05347, 1.5634", \
            "0.33543, 0.34621, 0.36025, 0.38476, 0.433, 0.49686, 0.60363, 0.78492, 1.08984, 1.6005", \
            "0.39763, 0.4084, 0.42241, 0.44689, 0.49523, 0.55928, 0.66628, 0.84802, 1.15382, 1.6658", \
            "0.4941, 0.50488, 0.5189, 0.54346, 0.59216, 0.65658, 0.76397, 0.94605, 1.2525, 1.7658", \
            "0.63166, 0.64258, 0.65675, 0.6816, 0.7308, 0.7959, 0.9039, 1.0864, 1.3929, 1.9067", \
            "0.8188, 0.8303, 0.8449, 0.8703, 0.9204, 0.9862, 1.0948, 1.2775, 1.584, 2.0975" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03106, 0.04194, 0.059, 0.09254, 0.16383, 0.25901, 0.41741, 0.68364, 1.12807, 1.86925", \
            "0.03104, 0.04194, 0.05899, 0.09261, 0.16355, 0.25902, 0.41734, 0.68364, 1.12811, 1.86923", \
            "0.03106, 0.04196, 0.05903, 0.09253, 0.16353, 0.25902, 0.41741, 0.68363, 1.12811, 1.8692", \
            "0.03108, 0.04194, 0.05902, 0.09257, 0.16383, 0.25902, 0.41741, 0.68364, 1.12812, 1.8692", \
            "0.0311, 0.04199, 0.05906, 0.09258, 0.16351, 0.25893, 0.4174, 0.68361, 1.12813, 1.8693", \
            "0.03144, 0.04232, 0.0593, 0.09292, 0.1639, 0.25889, 0.41737, 0.68362, 1.1281, 1.8692", \
            "0.03227, 0.04293, 0.0598, 0.09314, 0.1641, 0.2594, 0.4179, 0.684, 1.1284, 1.8692", \
            "0.0343, 0.0447, 0.0612, 0.0943, 0.1647, 0.2598, 0.418, 0.6842, 1.1287, 1.8698" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.28962, 0.30183, 0.3179, 0.34603, 0.4018, 0.47542, 0.59689, 0.80006, 1.1385, 1.7025", \
            "0.3064, 0.31861, 0.33469, 0.3628, 0.41858, 0.4922, 0.61367, 0.8168, 1.1553, 1.7193", \
            "0.32381, 0.33601, 0.35208, 0.38021, 0.43599, 0.50961, 0.63107, 0.8343, 1.1727, 1.7367", \
            "0.35848, 0.37069, 0.38676, 0.41488, 0.47067, 0.54428, 0.66576, 0.8689, 1.2074, 1.7714", \
            "0.42122, 0.43348, 0.44955, 0.47767, 0.53344, 0.6071, 0.7286, 0.9317, 1.2702, 1.8342", \
            "0.5167, 0.5289, 0.545, 0.5732, 0.629, 0.7027, 0.8241, 1.0273, 1.3658, 1.9298", \
            "0.6495, 0.6618, 0.6779, 0.7062, 0.7621, 0.8358, 0.9575, 1.1609, 1.4994, 2.0634", \
            "0.8258, 0.8382, 0.8545, 0.8829, 0.939, 1.0128, 1.1344, 1.3378, 1.6766, 2.2409" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03029, 0.04176, 0.05925, 0.09373, 0.16667, 0.26458, 0.42673, 0.69842, 1.1514, 1.9064", \
            "0.03032, 0.04176, 0.05925, 0.09373, 0.16666, 0.26458, 0.42673, 0.6984, 1.1514, 1.9064", \
            "0.03031, 0.04175, 0.05931, 0.09372, 0.16665, 0.26458, 0.42672, 0.6984, 1.1514, 1.9064", \
            "0.03031, 0.04178, 0.0593, 0.09375, 0.16664, 0.26458, 0.42669, 0.6984, 1.1514, 1.9064", \
            "0.03033, 0.04178, 0.0593, 0.09376, 0.16657, 0.2646, 0.4268, 0.6985, 1.1514, 1.9064", \
            "0.0305, 0.0419, 0.0594, 0.0939, 0.1667, 0.2646, 0.4267, 0.6985, 1.1514, 1.9064", \
            "0.0305, 0.042, 0.0595, 0.0939, 0.1669, 0.265, 0.4272, 0.6989, 1.1516, 1.9063", \
            "0.0308, 0.0423, 0.0599, 0.0944, 0.1673, 0.2652, 0.4272, 0.6992, 1.1523, 1.907" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201797, 0.0204678, 0.0205664, 0.0204604, 0.0200776, 0.019642, 0.0190991, 0.0184624, 0.0176918, 0.0167638", \
            "0.0201475, 0.0203758, 0.0204415, 0.0203271, 0.0199456, 0.0195173, 0.0189999, 0.0184145, 0.017708, 0.016825", \
            "0.0201267, 0.0203081, 0.0203513, 0.0202279, 0.0198469, 0.019424, 0.0189248, 0.0183786, 0.0177253, 0.0168896", \
            "0.0201195, 0.0202281, 0.0202333, 0.0200981, 0.0197197, 0.0193047, 0.0188265, 0.0183309, 0.0177644, 0.0170128", \
            "0.0202053, 0.020229, 0.0201939, 0.0200435, 0.0196705, 0.0192691, 0.0188049, 0.0183522, 0.0178847, 0.0172706", \
            "0.0204625, 0.0204455, 0.020387, 0.0202357, 0.0199038, 0.0195498, 0.0191163, 0.0186801, 0.0182813, 0.0178209", \
            "0.0212285, 0.0212077, 0.0211559, 0.0210312, 0.0207616, 0.0204796, 0.0201013, 0.0196742, 0.019261, 0.0188719", \
            "0.0232006, 0.0231857, 0.0231503, 0.0230582, 0.0228528, 0.0226382, 0.0223331, 0.0219457, 0.0215069, 0.021061" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214566, 0.0216974, 0.0219007, 0.0220764, 0.0221979, 0.0222335, 0.0222442, 0.0222539, 0.0222334, 0.02219", \
            "0.0214224, 0.0216183, 0.0217954, 0.0219518, 0.0220674, 0.0221021, 0.0221126, 0.0221181, 0.0221016, 0.0220553", \
            "0.0214076, 0.0215737, 0.0217291, 0.021875, 0.0219846, 0.0220187, 0.0220292, 0.0220358, 0.0220196, 0.0219738", \
            "0.0214161, 0.0215519, 0.0216825, 0.0218097, 0.0219106, 0.0219459, 0.0219556, 0.0219627, 0.0219478, 0.0219023", \
            "0.0215778, 0.0216898, 0.0217945, 0.0218982, 0.0219888, 0.0220202, 0.0220337, 0.0220426, 0.0220294, 0.0219849", \
            "0.0220271, 0.0221169, 0.0221981, 0.022281, 0.0223595, 0.0223931, 0.0224107, 0.0224263, 0.0224179, 0.0223775", \
            "0.0229891, 0.023071, 0.0231461, 0.0232217, 0.0232976, 0.0233336, 0.0233477, 0.0233738, 0.0233805, 0.023355", \
            "0.0250835, 0.0251638, 0.0252365, 0.0253114, 0.0253833, 0.0254118, 0.0254314, 0.0254581, 0.025477, 0.0254802" \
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
      capacitance : 0.0238317;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000966028;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (vo_inv_2) {
    area : 7.2576;
    cell_leakage_power : 545.371;
    leakage_power () {
      when : "!A&Y";
      value : 280.45;
    }
    leakage_power () {
      when : "A&!Y";
      value : 810.292;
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
      capacitance : 0.00501367;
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
            "0.02375, 0.037311, 0.052999, 0.08233, 0.14205, 0.2213, 0.35238, 0.57176, 0.9374, 1.5468", \
            "0.039325, 0.054266, 0.069905, 0.09935, 0.1593, 0.23872, 0.36988, 0.58933, 0.95502, 1.56441", \
            "0.049916, 0.07048, 0.08737, 0.1167, 0.17661, 0.25612, 0.38737, 0.60688, 0.97259, 1.58203", \
            "0.06465, 0.09428, 0.11845, 0.15164, 0.21142, 0.29094, 0.42219, 0.64175, 1.00751, 1.617", \
            "0.08402, 0.12724, 0.16304, 0.21205, 0.28189, 0.36127, 0.49243, 0.712, 1.07778, 1.6873", \
            "0.10845, 0.17014, 0.22299, 0.29645, 0.40145, 0.50138, 0.63413, 0.85349, 1.21919, 1.8287", \
            "0.13777, 0.22366, 0.29943, 0.40794, 0.5661, 0.71764, 0.90335, 1.13718, 1.50249, 2.1116", \
            "0.1711, 0.28839, 0.39414, 0.549, 0.78183, 1.01032, 1.29287, 1.642, 2.07, 2.6789" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.015016, 0.033215, 0.05514, 0.096611, 0.18197, 0.29532, 0.4827, 0.79663, 1.31997, 2.19223", \
            "0.022564, 0.035677, 0.055345, 0.09684, 0.18205, 0.29525, 0.48267, 0.79655, 1.31996, 2.1922", \
            "0.031874, 0.044006, 0.06027, 0.09765, 0.18222, 0.29531, 0.4826, 0.79662, 1.31998, 2.19219", \
            "0.04684, 0.06362, 0.0777, 0.10734, 0.18366, 0.29532, 0.48261, 0.79662, 1.31997, 2.19213", \
            "0.07033, 0.09546, 0.11607, 0.14427, 0.20415, 0.30142, 0.48265, 0.79657, 1.31998, 2.19222", \
            "0.10721, 0.14542, 0.17631, 0.2184, 0.27908, 0.35322, 0.50498, 0.79775, 1.31995, 2.1922", \
            "0.16642, 0.22211, 0.26938, 0.33397, 0.42414, 0.51014, 0.62787, 0.86488, 1.33205, 2.1922", \
            "0.26545, 0.3435, 0.41264, 0.51049, 0.65031, 0.78142, 0.94099, 1.1448, 1.5095, 2.2484" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.021175, 0.031699, 0.043794, 0.066511, 0.112735, 0.174222, 0.275808, 0.445937, 0.729463, 1.20201", \
            "0.036101, 0.049172, 0.061302, 0.084107, 0.130505, 0.191931, 0.293599, 0.463753, 0.747307, 1.21987", \
            "0.046145, 0.064324, 0.079138, 0.101971, 0.148306, 0.209873, 0.311518, 0.481638, 0.7652, 1.23777", \
            "0.060299, 0.086681, 0.108108, 0.137303, 0.184035, 0.245512, 0.347123, 0.517182, 0.8007, 1.27325", \
            "0.079278, 0.117943, 0.150057, 0.193584, 0.255161, 0.317678, 0.419136, 0.58924, 0.87278, 1.34535", \
            "0.103298, 0.159565, 0.207339, 0.27339, 0.36673, 0.45532, 0.56477, 0.73443, 1.01772, 1.49015", \
            "0.13142, 0.21169, 0.28164, 0.38029, 0.52247, 0.65762, 0.82238, 1.02526, 1.30801, 1.77968", \
            "0.1624, 0.27401, 0.37327, 0.51682, 0.72917, 0.93516, 1.1879, 1.49834, 1.87667, 2.3612" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.010817, 0.024037, 0.039891, 0.07003, 0.131829, 0.214033, 0.349477, 0.576509, 0.955271, 1.5865", \
            "0.018843, 0.027386, 0.040861, 0.069978, 0.131744, 0.213923, 0.349518, 0.576497, 0.955276, 1.5865", \
            "0.02717, 0.03661, 0.046793, 0.07197, 0.131841, 0.214033, 0.349418, 0.576602, 0.955246, 1.5865", \
            "0.041268, 0.054642, 0.065833, 0.084351, 0.135269, 0.213765, 0.349459, 0.57656, 0.955275, 1.58651", \
            "0.06432, 0.084838, 0.100996, 0.123313, 0.161163, 0.225949, 0.350389, 0.576559, 0.955275, 1.58651", \
            "0.101056, 0.133368, 0.158633, 0.19209, 0.239113, 0.28727, 0.3847, 0.58364, 0.95523, 1.5865", \
            "0.16072, 0.2101, 0.24985, 0.30235, 0.37423, 0.44155, 0.52592, 0.67306, 0.98537, 1.5865", \
            "0.26045, 0.33262, 0.39362, 0.47671, 0.59137, 0.69638, 0.8221, 0.97851, 1.20453, 1.68844" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00213952, 0.00234549, 0.00244659, 0.00252707, 0.00256685, 0.00257249, 0.00246402, 0.00212277, 0.001371, -4.07355e-05", \
            "0.00199457, 0.00212446, 0.00223238, 0.00235271, 0.00245623, 0.0024978, 0.00242034, 0.00210164, 0.00136826, -3.17144e-05", \
            "0.00200398, 0.00207016, 0.00214821, 0.00225488, 0.0023701, 0.00243642, 0.00238295, 0.00208497, 0.00136702, -2.09763e-05", \
            "0.00211, 0.00210343, 0.00212129, 0.00218117, 0.00227157, 0.00235021, 0.00232524, 0.00205867, 0.00136878, 1.1145e-06", \
            "0.00244318, 0.00232313, 0.00227289, 0.00223974, 0.00224218, 0.00228627, 0.00226751, 0.00203679, 0.00138736, 5.43135e-05", \
            "0.0032756, 0.00298143, 0.00280239, 0.00263559, 0.00247685, 0.0024049, 0.00233533, 0.0021134, 0.00150631, 0.000220104", \
            "0.00519424, 0.00461433, 0.00422419, 0.00379642, 0.00336252, 0.00307324, 0.00280785, 0.00249559, 0.00188664, 0.000638541", \
            "0.00938119, 0.00839764, 0.00765797, 0.00678213, 0.00579048, 0.00506412, 0.00439129, 0.00375146, 0.00297981, 0.00169192" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00231354, 0.00252294, 0.00261545, 0.00268768, 0.002752, 0.00277116, 0.00274101, 0.00273807, 0.00274151, 0.00273886", \
            "0.0021345, 0.00229887, 0.00242106, 0.00254518, 0.00267134, 0.0027063, 0.00269231, 0.00270029, 0.00271221, 0.00271429", \
            "0.00212939, 0.00222945, 0.00232864, 0.00245395, 0.00259162, 0.00265497, 0.00265267, 0.0026693, 0.00268645, 0.00269256", \
            "0.00223668, 0.0022436, 0.00228746, 0.00236779, 0.00249003, 0.00257765, 0.00258708, 0.00260799, 0.00261687, 0.00262688", \
            "0.00258542, 0.00247122, 0.00242399, 0.0024162, 0.00244845, 0.00250241, 0.00252019, 0.00255379, 0.00259082, 0.00261343", \
            "0.00345649, 0.0031677, 0.00298513, 0.00281086, 0.0027032, 0.0026257, 0.00260064, 0.00261118, 0.00263786, 0.00265713", \
            "0.00542962, 0.00488784, 0.0045035, 0.004071, 0.00362637, 0.00334749, 0.00307299, 0.00291699, 0.00283257, 0.00278453", \
            "0.00967701, 0.00879677, 0.00810272, 0.007245, 0.00623044, 0.005464, 0.0047536, 0.00414664, 0.00367332, 0.00334365" \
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
