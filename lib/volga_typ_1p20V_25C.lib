library (volga_typ_1p20V_25C) {
  comment : "Volga cells at typ_1p20V_25C (tt, 1.2 V, 25 C): written by volga views (volga 0.1.0, characteriser 2) from ngspice runs on the netlists of signoff extract";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 419.91;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 395.732;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 444.889;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 465.734;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 375.445;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 404.829;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 407.067;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 474.928;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 390.654;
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
      capacitance : 0.00342153;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0144135, 0.0141496, 0.0140071, 0.0139732, 0.0142258, 0.0150958, 0.0173249, 0.0224455");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.014135, 0.0138875, 0.0137668, 0.0137491, 0.0140223, 0.0149157, 0.0171826, 0.0223522");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00219633;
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
            "0.0748945, 0.0139492, -0.0536908", \
            "0.187328, 0.11784, 0.0476541", \
            "0.365718, 0.277748, 0.196731" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0514336, -0.0541699, -0.186949", \
            "0.16124, 0.0526797, -0.0880594", \
            "0.315428, 0.213102, 0.0667215" \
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
            "-0.0252656, 0.0262227, 0.0855301", \
            "-0.114582, -0.0683613, -0.00984732", \
            "-0.213493, -0.193318, -0.141891" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.00541406, 0.0989336, 0.221763", \
            "-0.0765468, 0.00922488, 0.134984", \
            "-0.151481, -0.100742, 0.0197715" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00626881, 0.00620352, 0.00620124, 0.0062527, 0.00645166, 0.00698163, 0.00824156, 0.0110318");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00549095, 0.00542903, 0.00542826, 0.00548599, 0.0056992, 0.00625555, 0.00756384, 0.0104357");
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
            "0.14922, 0.15604, 0.1651, 0.1814, 0.21408, 0.25721, 0.32837, 0.44724, 0.64535, 0.97561", \
            "0.16646, 0.17328, 0.18234, 0.19862, 0.23132, 0.27443, 0.34562, 0.46447, 0.66259, 0.9929", \
            "0.18344, 0.19027, 0.19933, 0.21563, 0.24828, 0.29141, 0.36259, 0.48148, 0.67958, 1.0098", \
            "0.2131, 0.21992, 0.22899, 0.24529, 0.27796, 0.32109, 0.39217, 0.51116, 0.70922, 1.0395", \
            "0.25899, 0.26583, 0.27487, 0.29117, 0.32383, 0.367, 0.43816, 0.55708, 0.75515, 1.0854", \
            "0.32492, 0.3318, 0.34084, 0.35713, 0.3898, 0.43294, 0.50405, 0.62303, 0.8212, 1.1514", \
            "0.41549, 0.4225, 0.43162, 0.44792, 0.48062, 0.5238, 0.595, 0.7139, 0.912, 1.2423", \
            "0.5362, 0.5436, 0.5529, 0.5692, 0.6019, 0.6451, 0.7163, 0.8353, 1.0335, 1.3637" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01696, 0.02372, 0.03466, 0.05667, 0.103, 0.16548, 0.26809, 0.44062, 0.72784, 1.20754", \
            "0.01696, 0.02372, 0.0346, 0.05658, 0.10299, 0.1655, 0.26805, 0.44065, 0.72793, 1.20749", \
            "0.01696, 0.02373, 0.03466, 0.05669, 0.10314, 0.16545, 0.2681, 0.44058, 0.72784, 1.20751", \
            "0.01698, 0.02374, 0.03466, 0.05669, 0.10296, 0.16543, 0.26826, 0.44065, 0.72789, 1.2076", \
            "0.01704, 0.02376, 0.03471, 0.05669, 0.10313, 0.16533, 0.26829, 0.44057, 0.72785, 1.2075", \
            "0.01734, 0.02399, 0.03484, 0.05665, 0.10317, 0.16544, 0.26814, 0.44058, 0.7279, 1.2075", \
            "0.01805, 0.02457, 0.03521, 0.0569, 0.10295, 0.1653, 0.2683, 0.4406, 0.7279, 1.2076", \
            "0.0197, 0.0258, 0.0361, 0.0572, 0.1033, 0.1656, 0.2683, 0.4407, 0.7281, 1.2075" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.16032, 0.16684, 0.17506, 0.18881, 0.2152, 0.24961, 0.30629, 0.40097, 0.5587, 0.8216", \
            "0.17745, 0.18398, 0.19219, 0.20595, 0.23232, 0.26679, 0.3234, 0.4181, 0.5759, 0.8387", \
            "0.19445, 0.20098, 0.20919, 0.22294, 0.24932, 0.28379, 0.34042, 0.4351, 0.5929, 0.8557", \
            "0.2242, 0.23072, 0.23893, 0.25269, 0.27906, 0.31354, 0.37017, 0.4649, 0.6226, 0.8855", \
            "0.26924, 0.27576, 0.28396, 0.29773, 0.3241, 0.3585, 0.4152, 0.5099, 0.6676, 0.9305", \
            "0.3326, 0.3392, 0.3474, 0.3612, 0.3875, 0.422, 0.4786, 0.5733, 0.7311, 0.9939", \
            "0.4176, 0.4241, 0.4324, 0.4461, 0.4725, 0.5069, 0.5636, 0.6583, 0.816, 1.0789", \
            "0.5287, 0.5352, 0.5434, 0.5572, 0.5836, 0.618, 0.6747, 0.7694, 0.9272, 1.19" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01565, 0.0211, 0.02924, 0.04499, 0.07869, 0.12466, 0.20118, 0.32898, 0.5426, 0.8984", \
            "0.01564, 0.0211, 0.02924, 0.045, 0.0787, 0.12454, 0.2012, 0.32915, 0.5426, 0.8984", \
            "0.01564, 0.0211, 0.02925, 0.045, 0.07871, 0.12453, 0.20119, 0.3292, 0.5426, 0.8984", \
            "0.01566, 0.0211, 0.02925, 0.04501, 0.07871, 0.12465, 0.20116, 0.3291, 0.5426, 0.8984", \
            "0.01565, 0.0211, 0.02924, 0.04503, 0.07871, 0.1247, 0.2012, 0.329, 0.5426, 0.8985", \
            "0.0157, 0.0211, 0.0292, 0.045, 0.0787, 0.1245, 0.201, 0.329, 0.5426, 0.8984", \
            "0.0157, 0.0211, 0.0293, 0.0451, 0.0787, 0.1247, 0.2011, 0.329, 0.5425, 0.8984", \
            "0.0158, 0.0212, 0.0293, 0.045, 0.0788, 0.1246, 0.2011, 0.3292, 0.5426, 0.8984" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258456, 0.0259258, 0.0260105, 0.0261069, 0.0261888, 0.026217, 0.0262896, 0.0263255, 0.0263496, 0.0263662", \
            "0.0255518, 0.0256324, 0.0257183, 0.025814, 0.0258954, 0.0259241, 0.0259956, 0.0260344, 0.0260569, 0.0260747", \
            "0.0253676, 0.0254477, 0.025533, 0.0256299, 0.0257122, 0.0257409, 0.0258124, 0.0258501, 0.0258739, 0.025891", \
            "0.0252667, 0.0253474, 0.0254311, 0.0255286, 0.0256104, 0.0256404, 0.0257126, 0.0257506, 0.0257752, 0.0257914", \
            "0.0254452, 0.0255211, 0.0256046, 0.0256973, 0.0257823, 0.0258127, 0.0258875, 0.0259278, 0.0259524, 0.0259716", \
            "0.0262773, 0.0263494, 0.0264256, 0.0265184, 0.0266084, 0.0266455, 0.0267041, 0.0267593, 0.0267879, 0.0268092", \
            "0.0285674, 0.0286309, 0.0287016, 0.028786, 0.0288702, 0.0289134, 0.0290033, 0.0290547, 0.0290845, 0.0291104", \
            "0.0340001, 0.0340502, 0.0341146, 0.034197, 0.0342767, 0.0343164, 0.034412, 0.0344708, 0.0345108, 0.0345395" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0275204, 0.0276326, 0.0277384, 0.0278376, 0.0279244, 0.0279794, 0.0280239, 0.0280023, 0.0280105, 0.0280295", \
            "0.0272494, 0.0273619, 0.0274676, 0.0275672, 0.0276553, 0.0277093, 0.0277532, 0.0277326, 0.0277417, 0.0277596", \
            "0.0271296, 0.0272418, 0.0273467, 0.027446, 0.0275349, 0.0275899, 0.0276363, 0.0276128, 0.0276213, 0.0276404", \
            "0.0271658, 0.0272775, 0.0273825, 0.0274828, 0.0275712, 0.0276264, 0.0276726, 0.0276493, 0.0276585, 0.0276773", \
            "0.0275246, 0.0276348, 0.0277391, 0.0278398, 0.0279269, 0.0279857, 0.0280304, 0.0280072, 0.0280167, 0.0280353", \
            "0.0285442, 0.0286522, 0.0287552, 0.0288542, 0.0289422, 0.0289989, 0.0290047, 0.0290188, 0.0290319, 0.0290508", \
            "0.030967, 0.0310736, 0.0311752, 0.0312724, 0.0313568, 0.0314153, 0.0314584, 0.0314468, 0.0314431, 0.0314673", \
            "0.0363439, 0.036449, 0.0365497, 0.036647, 0.0367299, 0.0367775, 0.0368239, 0.0368073, 0.0368188, 0.0368405" \
          );
        }
      }
    }
  }
  cell (vo_dfftm_1) {
    /* characterised where SLEEP & PARK holds */
    area : 50.8032;
    cell_leakage_power : 488.651;
    leakage_power () {
      when : "!CLK&!D&SLEEP&PARK&!Q";
      value : 464.473;
    }
    leakage_power () {
      when : "!CLK&!D&SLEEP&PARK&Q";
      value : 513.631;
    }
    leakage_power () {
      when : "!CLK&D&SLEEP&PARK&!Q";
      value : 534.476;
    }
    leakage_power () {
      when : "!CLK&D&SLEEP&PARK&Q";
      value : 444.187;
    }
    leakage_power () {
      when : "CLK&!D&SLEEP&PARK&!Q";
      value : 473.57;
    }
    leakage_power () {
      when : "CLK&!D&SLEEP&PARK&Q";
      value : 475.808;
    }
    leakage_power () {
      when : "CLK&D&SLEEP&PARK&!Q";
      value : 543.67;
    }
    leakage_power () {
      when : "CLK&D&SLEEP&PARK&Q";
      value : 459.396;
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
      capacitance : 0.00342564;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.014274, 0.014062, 0.0139557, 0.0139426, 0.0142048, 0.0150605, 0.0172355, 0.0222227");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01431, 0.0140587, 0.0139287, 0.0138934, 0.0141454, 0.01498, 0.0170906, 0.0219606");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00220452;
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
            "0.0812109, 0.0134355, -0.0619344", \
            "0.195221, 0.122162, 0.0450163", \
            "0.381482, 0.29158, 0.20577" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0541406, -0.0572422, -0.198599", \
            "0.162371, 0.0479919, -0.101488", \
            "0.318098, 0.208345, 0.0511804" \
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
            "-0.0270703, 0.0333496, 0.101921", \
            "-0.113234, -0.0659138, 0.0018204", \
            "-0.219613, -0.196077, -0.140445" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.00992578, 0.106072, 0.233656", \
            "-0.0720351, 0.0180278, 0.150543", \
            "-0.145715, -0.0886199, 0.0417755" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00629091, 0.00622205, 0.00622081, 0.00627722, 0.00647566, 0.0069984, 0.00823711, 0.0109829");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00562511, 0.0055611, 0.00555825, 0.00561234, 0.00581735, 0.00635319, 0.00761356, 0.0103903");
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00275943;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000689059;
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
            "0.16696, 0.17387, 0.18284, 0.19846, 0.22909, 0.26965, 0.33758, 0.45311, 0.64744, 0.97311", \
            "0.18372, 0.19062, 0.19959, 0.21523, 0.24592, 0.28657, 0.35463, 0.47033, 0.66503, 0.9911", \
            "0.20058, 0.20748, 0.21645, 0.23209, 0.26282, 0.30352, 0.37165, 0.4875, 0.68248, 1.0089", \
            "0.23081, 0.23772, 0.24668, 0.2623, 0.29306, 0.33387, 0.40214, 0.51809, 0.71338, 1.0403", \
            "0.2787, 0.2856, 0.29454, 0.31017, 0.34108, 0.38208, 0.45052, 0.56663, 0.76211, 1.0897", \
            "0.34767, 0.35462, 0.36365, 0.37935, 0.41062, 0.45197, 0.52072, 0.63699, 0.8325, 1.1604", \
            "0.44337, 0.45053, 0.45974, 0.47577, 0.50747, 0.5492, 0.6182, 0.7346, 0.93, 1.2576", \
            "0.5733, 0.5809, 0.5904, 0.6068, 0.639, 0.6813, 0.7507, 0.8671, 1.0622, 1.3892" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01977, 0.02681, 0.03785, 0.05971, 0.10573, 0.16725, 0.27006, 0.44217, 0.72961, 1.20913", \
            "0.01978, 0.02681, 0.03788, 0.0597, 0.10573, 0.16733, 0.27006, 0.44218, 0.72967, 1.20914", \
            "0.01979, 0.02682, 0.03788, 0.05971, 0.10573, 0.16731, 0.27004, 0.44218, 0.72965, 1.20915", \
            "0.0198, 0.02685, 0.03789, 0.0597, 0.10573, 0.16737, 0.27006, 0.44217, 0.72966, 1.2091", \
            "0.01997, 0.027, 0.03801, 0.0598, 0.10548, 0.1676, 0.26979, 0.44208, 0.72962, 1.2091", \
            "0.02035, 0.02731, 0.03824, 0.05986, 0.10595, 0.16749, 0.27011, 0.44223, 0.7297, 1.2091", \
            "0.02131, 0.02811, 0.03888, 0.06043, 0.10623, 0.168, 0.2702, 0.4424, 0.7299, 1.2094", \
            "0.0231, 0.0296, 0.04, 0.0613, 0.1071, 0.1686, 0.271, 0.4428, 0.73, 1.2095" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18073, 0.18836, 0.19828, 0.21544, 0.24918, 0.29364, 0.36689, 0.48944, 0.6935, 1.0335", \
            "0.19743, 0.20507, 0.21499, 0.23215, 0.26589, 0.31036, 0.38364, 0.5061, 0.7102, 1.0502", \
            "0.21433, 0.22197, 0.23189, 0.24906, 0.28279, 0.3273, 0.4005, 0.523, 0.7271, 1.0671", \
            "0.24488, 0.25251, 0.26243, 0.2796, 0.31331, 0.3578, 0.43109, 0.5536, 0.7577, 1.0977", \
            "0.29229, 0.29994, 0.30987, 0.32705, 0.36081, 0.4053, 0.4785, 0.601, 0.8051, 1.1451", \
            "0.3592, 0.3669, 0.3768, 0.3941, 0.4279, 0.4725, 0.5458, 0.6684, 0.8724, 1.2125", \
            "0.4497, 0.4574, 0.4674, 0.4847, 0.5186, 0.5631, 0.6365, 0.7591, 0.9634, 1.3035", \
            "0.57, 0.5778, 0.588, 0.6054, 0.6396, 0.6844, 0.758, 0.8807, 1.0849, 1.4251" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01876, 0.02578, 0.03648, 0.05724, 0.10148, 0.16112, 0.25977, 0.42486, 0.7, 1.1589", \
            "0.01876, 0.02578, 0.03646, 0.05725, 0.10149, 0.16119, 0.25982, 0.42474, 0.7, 1.1589", \
            "0.01876, 0.02578, 0.03648, 0.05727, 0.10149, 0.16123, 0.2597, 0.4247, 0.7001, 1.1589", \
            "0.01877, 0.0258, 0.03648, 0.05729, 0.10133, 0.16116, 0.25982, 0.4248, 0.7001, 1.1588", \
            "0.01881, 0.02585, 0.03646, 0.05732, 0.10149, 0.1612, 0.2598, 0.4249, 0.7001, 1.1588", \
            "0.0189, 0.0259, 0.0366, 0.0575, 0.1018, 0.1612, 0.26, 0.425, 0.7, 1.1588", \
            "0.019, 0.026, 0.0367, 0.0575, 0.1017, 0.1614, 0.2602, 0.4254, 0.7005, 1.1592", \
            "0.0193, 0.0264, 0.0372, 0.0581, 0.1025, 0.1622, 0.2608, 0.4256, 0.7007, 1.1596" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255522, 0.0255355, 0.02547, 0.0252687, 0.0247523, 0.0241287, 0.0234697, 0.0228097, 0.0221523, 0.0214086", \
            "0.025341, 0.0253232, 0.0252528, 0.0250499, 0.0245383, 0.0239232, 0.0232867, 0.0226704, 0.0220836, 0.0214228", \
            "0.0252158, 0.0251965, 0.0251257, 0.0249198, 0.0244142, 0.0238122, 0.0231905, 0.0225986, 0.0220667, 0.0214731", \
            "0.0251634, 0.0251417, 0.0250684, 0.0248615, 0.024363, 0.0237819, 0.0231802, 0.0226112, 0.0221398, 0.0216494", \
            "0.0253882, 0.0253576, 0.0252782, 0.0250712, 0.0246109, 0.024079, 0.0235193, 0.0229619, 0.0225288, 0.0221605", \
            "0.0262472, 0.0262153, 0.0261379, 0.0259532, 0.0255681, 0.0251128, 0.0246117, 0.0240645, 0.0235914, 0.0232592", \
            "0.0285186, 0.0284872, 0.0284255, 0.0282801, 0.0279726, 0.0276072, 0.0271956, 0.0266625, 0.0260978, 0.0256379", \
            "0.0338384, 0.0338119, 0.0337683, 0.0336598, 0.033412, 0.0331056, 0.0327461, 0.032237, 0.0316092, 0.030942" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.003, 0.006, 0.0117, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271, 0.0272169, 0.0273204, 0.0274188, 0.0275031, 0.0275668, 0.027596, 0.0276078, 0.0276366, 0.0276626", \
            "0.0268992, 0.0270153, 0.0271178, 0.0272158, 0.0273015, 0.0273672, 0.0273918, 0.0274058, 0.027436, 0.0274597", \
            "0.0268228, 0.0269371, 0.0270393, 0.0271364, 0.0272223, 0.0272914, 0.0273147, 0.0273277, 0.0273578, 0.0273819", \
            "0.0268963, 0.0270092, 0.0271091, 0.0272073, 0.027293, 0.0273586, 0.0273831, 0.0273986, 0.0274295, 0.0274529", \
            "0.0272962, 0.0274055, 0.0275031, 0.0276011, 0.0276904, 0.027755, 0.0277788, 0.0277934, 0.0278245, 0.0278486", \
            "0.0283462, 0.0284529, 0.0285484, 0.0286475, 0.0287373, 0.0287875, 0.0288178, 0.0288357, 0.0288658, 0.0288906", \
            "0.0307537, 0.0308608, 0.0309565, 0.0310543, 0.0311424, 0.0312084, 0.0312314, 0.0312438, 0.0312685, 0.0312944", \
            "0.0360214, 0.0361218, 0.0362174, 0.0363124, 0.0363932, 0.0364491, 0.0364636, 0.0364714, 0.0364981, 0.0365191" \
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
      capacitance : 0.0257744;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000975579;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (vo_inv_2) {
    area : 7.2576;
    cell_leakage_power : 102.818;
    leakage_power () {
      when : "!A&Y";
      value : 72.6849;
    }
    leakage_power () {
      when : "A&!Y";
      value : 132.952;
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
      capacitance : 0.00521742;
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
            "0.017504, 0.026016, 0.036002, 0.054661, 0.09257, 0.14287, 0.22585, 0.36472, 0.59618, 0.98196", \
            "0.028799, 0.04173, 0.052441, 0.07103, 0.10903, 0.1594, 0.24252, 0.38145, 0.61295, 0.99877", \
            "0.035569, 0.053062, 0.06754, 0.0878, 0.12567, 0.1761, 0.25923, 0.39819, 0.62974, 1.01557", \
            "0.04471, 0.06889, 0.08934, 0.11766, 0.15916, 0.20949, 0.29256, 0.43153, 0.66309, 1.04893", \
            "0.05659, 0.0899, 0.11895, 0.15999, 0.21932, 0.27685, 0.35987, 0.49877, 0.73027, 1.1161", \
            "0.07114, 0.11687, 0.15726, 0.21604, 0.30297, 0.38765, 0.49299, 0.63414, 0.86548, 1.2512", \
            "0.08775, 0.14945, 0.20512, 0.28722, 0.41225, 0.53682, 0.69312, 0.88901, 1.13629, 1.5218", \
            "0.10434, 0.18696, 0.26256, 0.37542, 0.55033, 0.7288, 0.95791, 1.2493, 1.6124, 2.0631" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.010183, 0.021139, 0.035279, 0.062083, 0.11711, 0.19033, 0.31078, 0.51278, 0.8496, 1.41116", \
            "0.019589, 0.027737, 0.038533, 0.0625, 0.11717, 0.19032, 0.3107, 0.51269, 0.84958, 1.41108", \
            "0.026921, 0.037745, 0.04717, 0.06758, 0.11746, 0.19032, 0.31079, 0.51278, 0.84961, 1.41119", \
            "0.0384, 0.05372, 0.06641, 0.08451, 0.12673, 0.19199, 0.31079, 0.51266, 0.84959, 1.41113", \
            "0.05644, 0.07856, 0.09713, 0.12252, 0.16099, 0.21405, 0.31803, 0.51275, 0.84959, 1.41116", \
            "0.08542, 0.11687, 0.14387, 0.18148, 0.23627, 0.28984, 0.37161, 0.53681, 0.8511, 1.4111", \
            "0.13312, 0.17701, 0.21529, 0.27042, 0.35154, 0.42971, 0.52719, 0.66112, 0.92058, 1.4242", \
            "0.2174, 0.27557, 0.32904, 0.40724, 0.52526, 0.64216, 0.78747, 0.969, 1.2007, 1.6049" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.015885, 0.022232, 0.029587, 0.043313, 0.071235, 0.108325, 0.169552, 0.272049, 0.442831, 0.727535", \
            "0.026711, 0.037772, 0.046822, 0.060642, 0.088624, 0.125762, 0.18703, 0.289501, 0.460356, 0.745051", \
            "0.033499, 0.048664, 0.061052, 0.07809, 0.106141, 0.143334, 0.20449, 0.30705, 0.477884, 0.7626", \
            "0.042894, 0.064209, 0.081965, 0.106352, 0.141079, 0.178343, 0.239452, 0.341893, 0.512732, 0.79743", \
            "0.055316, 0.085513, 0.111138, 0.146895, 0.198072, 0.246933, 0.310021, 0.412394, 0.58313, 0.86776", \
            "0.070892, 0.113212, 0.150106, 0.202409, 0.27856, 0.35193, 0.44188, 0.55458, 0.725, 1.00944", \
            "0.08906, 0.14752, 0.19958, 0.27487, 0.38696, 0.49675, 0.63246, 0.80068, 1.00793, 1.293", \
            "0.10877, 0.18834, 0.26034, 0.36629, 0.52732, 0.68829, 0.89136, 1.14577, 1.45885, 1.84322" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.007451, 0.014475, 0.024106, 0.042409, 0.080027, 0.130233, 0.212612, 0.350602, 0.580817, 0.964613", \
            "0.015923, 0.02202, 0.028282, 0.043661, 0.080028, 0.130213, 0.212849, 0.350761, 0.580863, 0.964567", \
            "0.022663, 0.030857, 0.037765, 0.049733, 0.081639, 0.130059, 0.212698, 0.350754, 0.580861, 0.964611", \
            "0.033652, 0.045486, 0.055039, 0.068379, 0.093168, 0.135051, 0.212927, 0.350664, 0.580878, 0.96458", \
            "0.051502, 0.069186, 0.083427, 0.102604, 0.130548, 0.161827, 0.226281, 0.352277, 0.580857, 0.964584", \
            "0.080542, 0.106866, 0.128441, 0.157774, 0.198931, 0.238187, 0.28944, 0.38871, 0.58928, 0.96462", \
            "0.12905, 0.16765, 0.19981, 0.24409, 0.30676, 0.36586, 0.43788, 0.52997, 0.68155, 0.99784", \
            "0.2143, 0.26771, 0.3144, 0.38058, 0.4759, 0.5669, 0.67744, 0.81292, 0.98166, 1.21995" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00247055, 0.0027147, 0.00286947, 0.0030059, 0.00310617, 0.00314919, 0.00319436, 0.00321794, 0.00321898, 0.00319312", \
            "0.0024489, 0.00251771, 0.00261192, 0.00274632, 0.00290042, 0.00299925, 0.00309039, 0.00314796, 0.00317167, 0.003162", \
            "0.00259876, 0.00257869, 0.00259635, 0.00267183, 0.00279346, 0.00290011, 0.00301237, 0.00309076, 0.00313272, 0.00313361", \
            "0.00301647, 0.00286032, 0.00279363, 0.00274263, 0.00276275, 0.00281888, 0.00292329, 0.00301323, 0.00307198, 0.00308893", \
            "0.0040375, 0.00367082, 0.00345063, 0.00324142, 0.00303071, 0.00293736, 0.00294797, 0.00298488, 0.00302598, 0.00304442", \
            "0.00634749, 0.00566369, 0.00519226, 0.00466826, 0.00413331, 0.00376846, 0.00345465, 0.00327766, 0.00318373, 0.00312869", \
            "0.0113129, 0.0102066, 0.00934216, 0.00830103, 0.00709566, 0.00621162, 0.00538028, 0.00464276, 0.00409447, 0.00370898", \
            "0.0216585, 0.0200478, 0.0186674, 0.016827, 0.0145, 0.0126389, 0.0107608, 0.00895057, 0.00732516, 0.00598965" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006, 0.012, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0026435, 0.00292545, 0.00307383, 0.00319948, 0.00330427, 0.00338558, 0.00340617, 0.00333041, 0.00332955, 0.00333819", \
            "0.0025475, 0.00267765, 0.00280752, 0.00297217, 0.00314036, 0.00326539, 0.00331612, 0.00326564, 0.00328108, 0.00329949", \
            "0.00266993, 0.00269161, 0.0027584, 0.00287879, 0.00303484, 0.00318454, 0.00324278, 0.00321483, 0.00323954, 0.00326404", \
            "0.00306232, 0.00292919, 0.00288904, 0.0029048, 0.00297368, 0.00308072, 0.00316157, 0.00312579, 0.00316539, 0.00319729", \
            "0.00405689, 0.00369803, 0.00348585, 0.00330211, 0.0031907, 0.00313475, 0.00315836, 0.00308722, 0.00310313, 0.00313027", \
            "0.00634136, 0.00564559, 0.00516357, 0.00463828, 0.00413127, 0.00386503, 0.0035984, 0.00340989, 0.0033292, 0.00329736", \
            "0.0112868, 0.0101456, 0.00925429, 0.00817757, 0.00696806, 0.00613342, 0.00537922, 0.00466339, 0.00418177, 0.00386839", \
            "0.0216153, 0.0199493, 0.0185196, 0.0166135, 0.0141954, 0.0122892, 0.0104047, 0.00865504, 0.00716026, 0.00595664" \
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
