library (volga_slow_1p08V_125C) {
  comment : "Volga cells at slow_1p08V_125C (ss, 1.08 V, 125 C): written by volga views (volga 0.1.0, characteriser 1) from ngspice runs on the netlists of signoff extract";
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
      capacitance : 0.00330053;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0116701, 0.0113924, 0.0112272, 0.0122204, 0.0141353");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0114365, 0.0111678, 0.0110153, 0.0119619, 0.0138112");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00212296;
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
            "0.258578, 0.173765, 0.0767901", \
            "0.516995, 0.409327, 0.296808" \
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
            "0.0126328, 0.130846, 0.309657", \
            "-0.0913945, 0.0162449, 0.194442", \
            "-0.208774, -0.142778, 0.0244882" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00509229, 0.00501311, 0.00505105, 0.00564962, 0.00667137");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00436989, 0.00430704, 0.0043735, 0.00498499, 0.00601348");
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
            "0.23687, 0.33818, 0.5171, 1.01391, 1.5314", \
            "0.27238, 0.37369, 0.55261, 1.04942, 1.5669", \
            "0.36854, 0.46984, 0.64878, 1.14559, 1.6631", \
            "0.59395, 0.6954, 0.8744, 1.3713, 1.8888", \
            "0.7729, 0.8749, 1.054, 1.5509, 2.0684" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02649, 0.15963, 0.41454, 1.12564, 1.86691", \
            "0.0265, 0.15954, 0.41455, 1.12566, 1.8669", \
            "0.02653, 0.15969, 0.4146, 1.12562, 1.8668", \
            "0.02734, 0.15969, 0.4146, 1.1256, 1.8669", \
            "0.0291, 0.1599, 0.4148, 1.1256, 1.8669" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.25588, 0.34592, 0.49814, 0.9204, 1.3601", \
            "0.29108, 0.38116, 0.53336, 0.9556, 1.3953", \
            "0.38739, 0.47749, 0.6297, 1.0519, 1.4917", \
            "0.6055, 0.6956, 0.8478, 1.2701, 1.7099", \
            "0.7729, 0.8631, 1.0153, 1.4375, 1.8773" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02521, 0.13005, 0.33294, 0.8997, 1.4903", \
            "0.02519, 0.1301, 0.33294, 0.8996, 1.4902", \
            "0.02523, 0.13002, 0.3329, 0.8996, 1.4902", \
            "0.0253, 0.1301, 0.3328, 0.8996, 1.4903", \
            "0.0253, 0.13, 0.3329, 0.8995, 1.4903" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0207381, 0.0211161, 0.0211539, 0.0210146, 0.0208339", \
            "0.0204799, 0.0208191, 0.0208631, 0.0207267, 0.020548", \
            "0.0202708, 0.0205566, 0.0206192, 0.0204985, 0.0203232", \
            "0.0211786, 0.0214315, 0.0215351, 0.02152, 0.0213986", \
            "0.0231577, 0.0233896, 0.0235068, 0.0235598, 0.0235141" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0221687, 0.0225286, 0.0225779, 0.0226073, 0.022621", \
            "0.0218876, 0.0222477, 0.0222965, 0.0223266, 0.0223409", \
            "0.0218335, 0.0221779, 0.0222282, 0.0222599, 0.0222761", \
            "0.0230967, 0.0234068, 0.0234523, 0.0234903, 0.0235074", \
            "0.0251864, 0.0254847, 0.0255315, 0.0255665, 0.0255835" \
          );
        }
      }
    }
  }
  cell (vo_dfftm_1) {
    /* characterised where SLEEP & PARK holds */
    area : 48.384;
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
      capacitance : 0.00329884;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0115597, 0.0113312, 0.0112185, 0.0122129, 0.0140931");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0115289, 0.0112648, 0.0110995, 0.0119946, 0.013742");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00212963;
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
            "0.0216562, 0.14092, 0.324143", \
            "-0.0828965, 0.0272599, 0.210483", \
            "-0.204991, -0.131175, 0.0444568" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0050808, 0.00501096, 0.00507198, 0.00566839, 0.00667738");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00441314, 0.00436342, 0.0044603, 0.0050719, 0.00607039");
        }
      }
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00246731;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.0006238;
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
            "0.26645, 0.36374, 0.53351, 1.01644, 1.5255", \
            "0.30081, 0.39826, 0.56856, 1.05348, 1.5634", \
            "0.39763, 0.49522, 0.66628, 1.15383, 1.6658", \
            "0.63166, 0.7308, 0.9039, 1.393, 1.9067", \
            "0.8188, 0.9204, 1.0948, 1.584, 2.0975" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03107, 0.16383, 0.41739, 1.12807, 1.86924", \
            "0.03105, 0.16382, 0.4174, 1.12811, 1.8692", \
            "0.0311, 0.16351, 0.4174, 1.12814, 1.8693", \
            "0.03227, 0.1642, 0.4179, 1.1284, 1.8693", \
            "0.0343, 0.1647, 0.4179, 1.1287, 1.8698" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.28964, 0.40181, 0.59689, 1.1385, 1.7025", \
            "0.32382, 0.436, 0.6311, 1.1727, 1.7367", \
            "0.42124, 0.53346, 0.7286, 1.2702, 1.8343", \
            "0.6495, 0.7621, 0.9575, 1.4994, 2.0634", \
            "0.8259, 0.939, 1.1345, 1.6766, 2.241" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0303, 0.16663, 0.42673, 1.1514, 1.9064", \
            "0.03029, 0.16664, 0.42672, 1.1514, 1.9064", \
            "0.03033, 0.16658, 0.4267, 1.1514, 1.9064", \
            "0.0306, 0.1669, 0.4272, 1.1516, 1.9064", \
            "0.0309, 0.1672, 0.4273, 1.1523, 1.907" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0201841, 0.0200817, 0.019103, 0.0176952, 0.0167671", \
            "0.0201329, 0.0198514, 0.0189285, 0.0177292, 0.016893", \
            "0.0202096, 0.0196746, 0.0188088, 0.0178888, 0.0172741", \
            "0.0212325, 0.020765, 0.020105, 0.0192669, 0.0188735", \
            "0.0232042, 0.0228569, 0.0223359, 0.0215109, 0.0210649" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0214558, 0.0221958, 0.022241, 0.02223, 0.0221869", \
            "0.0214038, 0.0219822, 0.0220268, 0.0220169, 0.0219705", \
            "0.0215751, 0.0219858, 0.022031, 0.0220263, 0.0219818", \
            "0.0229868, 0.0232948, 0.0233447, 0.0233779, 0.0233521", \
            "0.0250803, 0.0253804, 0.0254284, 0.0254739, 0.025477" \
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
      capacitance : 0.0238151;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PARK) {
      direction : input;
      capacitance : 0.00092963;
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
      capacitance : 0.00492328;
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
            "0.023644, 0.14187, 0.35225, 0.93727, 1.54665", \
            "0.049764, 0.17654, 0.3872, 0.97246, 1.58188", \
            "0.08381, 0.28179, 0.4923, 1.07765, 1.6872", \
            "0.13753, 0.56594, 0.90323, 1.50237, 2.1115", \
            "0.17073, 0.78162, 1.29272, 2.0699, 2.6788" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.014986, 0.18218, 0.48263, 1.31993, 2.19216", \
            "0.031833, 0.18197, 0.48264, 1.31992, 2.19211", \
            "0.07043, 0.20422, 0.48263, 1.31994, 2.19215", \
            "0.1662, 0.42413, 0.62785, 1.3319, 2.1921", \
            "0.26527, 0.65032, 0.94104, 1.5095, 2.2484" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.021087, 0.112625, 0.275694, 0.729347, 1.20189", \
            "0.046015, 0.148196, 0.311408, 0.76508, 1.23766", \
            "0.07908, 0.255065, 0.419034, 0.87267, 1.34524", \
            "0.13114, 0.52233, 0.82227, 1.30791, 1.77957", \
            "0.16204, 0.72901, 1.18777, 1.87657, 2.3611" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.010792, 0.131799, 0.34945, 0.955246, 1.58648", \
            "0.027181, 0.13182, 0.349388, 0.95523, 1.58648", \
            "0.064291, 0.161187, 0.350369, 0.955245, 1.58649", \
            "0.16062, 0.37426, 0.52595, 0.98537, 1.58648", \
            "0.2603, 0.59137, 0.82212, 1.20455, 1.68845" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.00212656, 0.002546, 0.00244146, 0.0013486, -6.30288e-05", \
            "0.00199402, 0.00235184, 0.00236211, 0.00134535, -4.32076e-05", \
            "0.00243496, 0.00222955, 0.00224995, 0.00136754, 3.36323e-05", \
            "0.00518701, 0.00335226, 0.00279538, 0.00187039, 0.000620509", \
            "0.00937544, 0.00578132, 0.0043802, 0.00296582, 0.00167662" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.1296, 0.36, 0.6");
          values ( \
            "0.00230374, 0.00273476, 0.00272339, 0.00272326, 0.00272112", \
            "0.00212384, 0.00257711, 0.00263601, 0.00266878, 0.00267478", \
            "0.00258158, 0.00243833, 0.00250653, 0.00257484, 0.00259602", \
            "0.00542756, 0.00362059, 0.00306459, 0.00281947, 0.00277004", \
            "0.00967573, 0.00622588, 0.00474738, 0.0036632, 0.00333142" \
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
