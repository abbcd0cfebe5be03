library (volga_typ_1p20V_25C) {
  comment : "Volga cells at typ_1p20V_25C (tt, 1.2 V, 25 C): written by volga views (volga 0.1.0, characteriser 1) from ngspice runs on the netlists of signoff extract";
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
      value : 395.731;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 444.889;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 465.735;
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
      capacitance : 0.0034215;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0144117, 0.0140057, 0.0142246, 0.0173239, 0.022444");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0141362, 0.0137684, 0.0140231, 0.017184, 0.0223535");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00219205;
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
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00627055, 0.00620184, 0.00645252, 0.00824211, 0.0110326");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0054905, 0.00542756, 0.00569846, 0.00756281, 0.0104348");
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
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.14922, 0.21408, 0.32831, 0.64532, 0.9756", \
            "0.18345, 0.24831, 0.3626, 0.67958, 1.0098", \
            "0.25899, 0.32382, 0.43811, 0.75516, 1.0854", \
            "0.41549, 0.48059, 0.595, 0.912, 1.2423", \
            "0.5362, 0.6019, 0.7163, 1.0335, 1.3637" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01695, 0.10288, 0.26824, 0.7279, 1.20754", \
            "0.01696, 0.103, 0.26815, 0.72783, 1.20751", \
            "0.01704, 0.10313, 0.26823, 0.72792, 1.2075", \
            "0.01805, 0.10323, 0.2682, 0.7278, 1.2076", \
            "0.0197, 0.1033, 0.2683, 0.728, 1.2075" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.16032, 0.21519, 0.30629, 0.5587, 0.8216", \
            "0.19445, 0.24932, 0.34043, 0.5929, 0.8557", \
            "0.26924, 0.32411, 0.4152, 0.6676, 0.9305", \
            "0.4176, 0.4725, 0.5636, 0.8161, 1.0789", \
            "0.5287, 0.5836, 0.6747, 0.9272, 1.19" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01565, 0.07871, 0.20118, 0.5425, 0.8984", \
            "0.01565, 0.07871, 0.20117, 0.5426, 0.8984", \
            "0.01566, 0.07872, 0.2012, 0.5426, 0.8984", \
            "0.0157, 0.0786, 0.2011, 0.5425, 0.8984", \
            "0.0158, 0.0787, 0.2011, 0.5426, 0.8984" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0258453, 0.02619, 0.0262893, 0.0263484, 0.0263661", \
            "0.0253679, 0.0257116, 0.0258126, 0.0258737, 0.0258914", \
            "0.0254453, 0.0257823, 0.0258874, 0.0259524, 0.0259713", \
            "0.0285675, 0.0288702, 0.0290034, 0.0290843, 0.0291129", \
            "0.0340007, 0.0342769, 0.0344126, 0.0345118, 0.0345407" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0275178, 0.0279229, 0.0280214, 0.0280076, 0.0280265", \
            "0.0271265, 0.0275325, 0.0276323, 0.0276193, 0.0276377", \
            "0.0275219, 0.0279257, 0.028026, 0.0280145, 0.028032", \
            "0.030965, 0.0313532, 0.0314557, 0.0314413, 0.0314654", \
            "0.0363412, 0.0367271, 0.0368214, 0.0368164, 0.0368372" \
          );
        }
      }
    }
  }
  cell (vo_dfftm_1) {
    /* characterised where SLEEP & PARK holds */
    area : 48.384;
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
      value : 543.669;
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
      capacitance : 0.0034257;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0142752, 0.0139558, 0.0142061, 0.017236, 0.0222236");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0143117, 0.0139305, 0.0141469, 0.0170917, 0.0219616");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022054;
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
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00629148, 0.00622096, 0.00647595, 0.00823763, 0.0109836");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00562468, 0.00555757, 0.00581589, 0.00761309, 0.0103896");
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00275963;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000639379;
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
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.16697, 0.22909, 0.3376, 0.64745, 0.97311", \
            "0.20058, 0.26282, 0.37165, 0.68248, 1.0089", \
            "0.2787, 0.34105, 0.45048, 0.76211, 1.0896", \
            "0.44337, 0.50745, 0.6182, 0.93, 1.2576", \
            "0.5733, 0.639, 0.7507, 1.0622, 1.3892" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01978, 0.10573, 0.27006, 0.72967, 1.20913", \
            "0.0198, 0.10573, 0.26998, 0.72964, 1.20905", \
            "0.01997, 0.10558, 0.26991, 0.72962, 1.2091", \
            "0.02132, 0.10625, 0.2702, 0.7299, 1.2093", \
            "0.0231, 0.1071, 0.271, 0.73, 1.2095" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.18073, 0.2492, 0.36695, 0.6935, 1.0335", \
            "0.21434, 0.28277, 0.40053, 0.7271, 1.0671", \
            "0.2923, 0.36081, 0.4786, 0.8051, 1.1451", \
            "0.4497, 0.5186, 0.6365, 0.9634, 1.3036", \
            "0.5701, 0.6397, 0.758, 1.0849, 1.4251" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.01876, 0.10148, 0.2599, 0.7001, 1.1589", \
            "0.01877, 0.10142, 0.2597, 0.7001, 1.1588", \
            "0.0188, 0.1015, 0.2598, 0.7001, 1.1588", \
            "0.019, 0.1017, 0.2602, 0.7005, 1.1591", \
            "0.0192, 0.1025, 0.2607, 0.7007, 1.1596" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0255573, 0.0247576, 0.0234744, 0.0221544, 0.0214181", \
            "0.0252211, 0.0244192, 0.023195, 0.0220702, 0.0214775", \
            "0.0253931, 0.0246136, 0.0235234, 0.0225344, 0.0221646", \
            "0.0285237, 0.0279764, 0.0271996, 0.0261027, 0.0256419", \
            "0.0338415, 0.0334167, 0.0327508, 0.0316138, 0.0309465" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0270961, 0.0275004, 0.0275886, 0.0276332, 0.0276595", \
            "0.0268193, 0.0272184, 0.02731, 0.0273534, 0.0273779", \
            "0.0272924, 0.0276849, 0.0277751, 0.02782, 0.0278444", \
            "0.0307513, 0.0311402, 0.031229, 0.0312651, 0.0312907", \
            "0.0360176, 0.0363898, 0.0364599, 0.0364944, 0.0365154" \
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
      capacitance : 0.0257597;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.000939179;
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
      capacitance : 0.00512826;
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
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.017443, 0.09244, 0.22575, 0.5961, 0.98188", \
            "0.035462, 0.1256, 0.25914, 0.62965, 1.01547", \
            "0.05646, 0.21924, 0.35978, 0.73019, 1.116", \
            "0.08747, 0.41216, 0.69304, 1.13622, 1.5217", \
            "0.10412, 0.5502, 0.95779, 1.6123, 2.063" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.010185, 0.11695, 0.31059, 0.84959, 1.41109", \
            "0.02688, 0.11759, 0.31076, 0.84959, 1.41117", \
            "0.0564, 0.16108, 0.31803, 0.84958, 1.41113", \
            "0.13342, 0.35154, 0.52719, 0.9206, 1.4242", \
            "0.21732, 0.52521, 0.78751, 1.2007, 1.6049" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.015836, 0.071167, 0.169482, 0.442761, 0.727465", \
            "0.033407, 0.106082, 0.204423, 0.477816, 0.76253", \
            "0.055161, 0.198006, 0.309961, 0.58306, 0.8677", \
            "0.08888, 0.38687, 0.63239, 1.00787, 1.29294", \
            "0.10854, 0.52721, 0.89127, 1.45878, 1.84316" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.007454, 0.080014, 0.212598, 0.580803, 0.964596", \
            "0.022643, 0.081693, 0.212685, 0.580853, 0.964593", \
            "0.051479, 0.130557, 0.226289, 0.580845, 0.964564", \
            "0.129, 0.30675, 0.43789, 0.68156, 0.99784", \
            "0.21418, 0.47588, 0.67744, 0.98167, 1.21996" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.0024583, 0.00307932, 0.00316638, 0.00319076, 0.00316478", \
            "0.00258726, 0.00277287, 0.00298768, 0.0031056, 0.00310615", \
            "0.00402825, 0.00301537, 0.00292954, 0.00300222, 0.00301924", \
            "0.011306, 0.00708423, 0.00536635, 0.00407682, 0.00368963", \
            "0.0216524, 0.0144899, 0.0107489, 0.00731011, 0.0059724" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.00263377, 0.00328354, 0.00338415, 0.00330732, 0.00331591", \
            "0.00266446, 0.00302613, 0.00322348, 0.00321814, 0.00324242", \
            "0.00405409, 0.0031807, 0.00314317, 0.00308409, 0.00310999", \
            "0.0112856, 0.0069623, 0.00537079, 0.00416857, 0.00385334", \
            "0.0216153, 0.014191, 0.0103985, 0.00714995, 0.00594449" \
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
