/* nodred_clock_cells at tt_025C_1v80: written by nodred characterise from its own ngspice runs of the cells' extracted layouts; header units, thresholds and operating conditions from the kit's Liberty of the corner */
library (nodred_clock_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  lu_table_template (dlclkp_2_clk_gclk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.4, 0.5, 0.7, 0.9, 1.1, 1.5" \
    );
    index_2 ( \
      "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
    );
  }
  lu_table_template (sdlclkp_4_clk_gclk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.5, 0.7, 0.9, 1.1, 1.5" \
    );
    index_2 ( \
      "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
    );
  }
  lu_table_template (dfrtp_1_clk_q) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
    );
    index_2 ( \
      "0.0005, 0.00275, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dfrtp_1_reset_b_q_clk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.425, 0.55, 0.8, 1.15, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00275, 0.005, 0.01, 0.015, 0.04" \
    );
  }
  lu_table_template (dfrtp_1_reset_b_q_not_clk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.425, 0.55, 0.8, 1.15, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00275, 0.005, 0.0075, 0.01, 0.015, 0.0275, 0.04" \
    );
  }
  lu_table_template (sdfxtp_2_clk_q) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
    );
    index_2 ( \
      "0.0005, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dlxtp_1_gate_q) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.65, 1, 1.625, 2.25, 3.5" \
    );
    index_2 ( \
      "0.0005, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dlxtp_1_d_q) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.8, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dfxbp_1_clk_q) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
    );
    index_2 ( \
      "0.0005, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dfxbp_1_clk_q_n) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
    );
    index_2 ( \
      "0.0005, 0.005, 0.015, 0.04" \
    );
  }
  cell ("sky130_fd_sc_hd__dlclkp_2") {
    area : 18.768;
    clock_gating_integrated_cell : "latch_posedge";
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    latch ("IQ", "IQ_N") {
      enable : "!CLK";
      data_in : "GATE";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.004465639;
      clock : true;
      rise_capacitance : 0.004465639;
      fall_capacitance : 0.004061953;
      max_transition : 1.5;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.001835939;
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GCLK") {
      direction : output;
      function : "(CLK&IQ)";
      max_capacitance : 0.4;
      clock_gate_out_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (dlclkp_2_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.4, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.1111652, 0.1366181, 0.157366, 0.1950874, 0.3076639, 0.4187798, 0.8607171, 1.596738", \
            "0.1163458, 0.1417872, 0.1625362, 0.2002561, 0.3128637, 0.4239696, 0.8659174, 1.601928", \
            "0.1248478, 0.1502829, 0.1710287, 0.2087564, 0.3212763, 0.4323903, 0.8744267, 1.610444", \
            "0.1330671, 0.1585213, 0.1792443, 0.2169239, 0.3295143, 0.4406265, 0.8825947, 1.618634", \
            "0.1622635, 0.1879129, 0.2086345, 0.2462575, 0.3587693, 0.4700095, 0.9121199, 1.648228", \
            "0.1861598, 0.2127716, 0.233954, 0.2719858, 0.384565, 0.4955155, 0.9379634, 1.674114", \
            "0.2042518, 0.2316088, 0.2530746, 0.2913762, 0.4042425, 0.5155186, 0.9576842, 1.693925", \
            "0.2196542, 0.2477557, 0.2695412, 0.308083, 0.4212061, 0.5325062, 0.9747297, 1.711009", \
            "0.2442143, 0.2739886, 0.296439, 0.3354955, 0.4488473, 0.5601811, 1.002677, 1.738891", \
            "0.2628636, 0.2944045, 0.3175619, 0.3571783, 0.4706501, 0.5820947, 1.024655, 1.760922", \
            "0.2773779, 0.3106845, 0.3345721, 0.3747848, 0.4885219, 0.5997025, 1.042693, 1.778793", \
            "0.2975929, 0.3344001, 0.3598836, 0.4014343, 0.5158103, 0.6269397, 1.0697, 1.806092" \
          );
        }
        rise_transition (dlclkp_2_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.4, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.02931453, 0.05325388, 0.07646434, 0.1235194, 0.2784567, 0.4356224, 1.06418, 2.112743", \
            "0.02937352, 0.05326677, 0.07646475, 0.1236388, 0.278447, 0.4354234, 1.064175, 2.112733", \
            "0.02935555, 0.05324615, 0.07646699, 0.1237254, 0.2783272, 0.4356089, 1.064177, 2.112707", \
            "0.0293824, 0.05327791, 0.0764773, 0.1237566, 0.2782069, 0.4353811, 1.064145, 2.112687", \
            "0.03038766, 0.05388866, 0.07678278, 0.1238408, 0.2781069, 0.4356475, 1.064176, 2.112748", \
            "0.03234817, 0.05591771, 0.07873703, 0.1251879, 0.2784892, 0.4353511, 1.06379, 2.112679", \
            "0.03415282, 0.05750913, 0.08013608, 0.1264605, 0.2794127, 0.4357135, 1.063972, 2.112741", \
            "0.03611922, 0.05916688, 0.08146923, 0.1274195, 0.2796889, 0.4360452, 1.06412, 2.112583", \
            "0.03989677, 0.06263721, 0.08440421, 0.1292855, 0.2805856, 0.4368552, 1.064498, 2.112752", \
            "0.04397185, 0.06623607, 0.08741859, 0.1315682, 0.2817376, 0.4370152, 1.064687, 2.112622", \
            "0.04757733, 0.06988757, 0.09055564, 0.1337763, 0.2822565, 0.4374433, 1.065216, 2.112936", \
            "0.05416132, 0.07709376, 0.09713785, 0.138479, 0.2842875, 0.438822, 1.065816, 2.113528" \
          );
        }
        cell_fall (dlclkp_2_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.4, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.1187334, 0.137176, 0.1503931, 0.1717671, 0.2265661, 0.2764093, 0.4701158, 0.7913123", \
            "0.124803, 0.1432554, 0.1564871, 0.1778649, 0.2326674, 0.282519, 0.4761651, 0.7974529", \
            "0.1378259, 0.1562529, 0.1694957, 0.1908801, 0.2456902, 0.2955066, 0.4892017, 0.810461", \
            "0.151266, 0.1696871, 0.1828801, 0.2042527, 0.2590787, 0.3089444, 0.5026279, 0.8238527", \
            "0.2018736, 0.2202123, 0.2333604, 0.2547495, 0.3096281, 0.3594886, 0.5531985, 0.8745054", \
            "0.2517831, 0.27045, 0.2837224, 0.30521, 0.3602297, 0.4101221, 0.6039579, 0.9251687", \
            "0.292026, 0.3122043, 0.3261944, 0.3482982, 0.4037236, 0.4537251, 0.6475212, 0.9687389", \
            "0.3281282, 0.3497172, 0.3644761, 0.3874108, 0.4439139, 0.4940864, 0.687844, 1.009043", \
            "0.3918465, 0.416005, 0.4322357, 0.456851, 0.5153556, 0.5663029, 0.7604384, 1.081485", \
            "0.4478318, 0.4742314, 0.4918303, 0.5181203, 0.578616, 0.6301864, 0.8249362, 1.145909", \
            "0.4984966, 0.5268064, 0.5456901, 0.5735885, 0.6361441, 0.6883696, 0.8835396, 1.204582", \
            "0.5889718, 0.6205585, 0.64162, 0.6724744, 0.7391544, 0.7928416, 0.9886392, 1.310102" \
          );
        }
        fall_transition (dlclkp_2_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.4, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.02447031, 0.03613653, 0.04612003, 0.06490518, 0.1232717, 0.1833781, 0.4329073, 0.8548823", \
            "0.02449737, 0.03613162, 0.04610363, 0.06489735, 0.1232874, 0.183362, 0.4328482, 0.8547377", \
            "0.02444843, 0.03616464, 0.04610388, 0.06487202, 0.1232802, 0.1833606, 0.4329636, 0.854988", \
            "0.02447153, 0.03619052, 0.04611308, 0.06489191, 0.1232749, 0.1833603, 0.4329639, 0.8549877", \
            "0.02453815, 0.03631459, 0.04624651, 0.06498723, 0.1233006, 0.1833522, 0.4329566, 0.8550091", \
            "0.02636908, 0.03743037, 0.04714712, 0.06560404, 0.1235539, 0.1835288, 0.432911, 0.8549016", \
            "0.02986022, 0.04087183, 0.05015277, 0.06783043, 0.1245054, 0.1839894, 0.4330105, 0.8548141", \
            "0.03300729, 0.04432384, 0.0535055, 0.07089742, 0.1264846, 0.1851688, 0.4331753, 0.8549936", \
            "0.03881377, 0.05082372, 0.05998178, 0.07673637, 0.1309274, 0.1884318, 0.4339982, 0.8549705", \
            "0.04386286, 0.05677145, 0.06613848, 0.08267624, 0.135145, 0.1916425, 0.4352846, 0.8552546", \
            "0.04852709, 0.06219563, 0.07189319, 0.08840336, 0.1395687, 0.1946279, 0.4365573, 0.8558788", \
            "0.05680142, 0.07182656, 0.08219617, 0.09904927, 0.1484871, 0.201369, 0.4391171, 0.8570915" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__sdlclkp_4") {
    area : 22.5216;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    latch ("IQ", "IQ_N") {
      enable : "!CLK";
      data_in : "(GATE|SCE)";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.00445535;
      clock : true;
      rise_capacitance : 0.00445535;
      fall_capacitance : 0.004023526;
      max_transition : 1.5;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.0020443;
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.001672989;
      clock_gate_test_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GCLK") {
      direction : output;
      function : "(CLK&IQ)";
      max_capacitance : 0.6;
      clock_gate_out_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (sdlclkp_4_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.1142572, 0.1358573, 0.1530197, 0.1833304, 0.2692574, 0.352912, 0.6849381, 1.237052", \
            "0.1195403, 0.1411461, 0.1583122, 0.1886232, 0.2745513, 0.3582945, 0.6902544, 1.242418", \
            "0.1281824, 0.1497927, 0.1669569, 0.197255, 0.2831842, 0.3669146, 0.6988567, 1.25101", \
            "0.1364791, 0.1580836, 0.1752476, 0.2055305, 0.2913722, 0.37512, 0.7071043, 1.25936", \
            "0.1661453, 0.1878537, 0.2050127, 0.2352404, 0.3210338, 0.4048028, 0.7368446, 1.289212", \
            "0.1909717, 0.2136434, 0.2312432, 0.2618888, 0.3477476, 0.4315292, 0.7636707, 1.316", \
            "0.2258557, 0.2500949, 0.2684338, 0.2997887, 0.3864388, 0.4701889, 0.8023854, 1.354769", \
            "0.2515503, 0.2774369, 0.2965263, 0.3286002, 0.4157189, 0.499606, 0.8318138, 1.384216", \
            "0.2709593, 0.2986028, 0.3184792, 0.351295, 0.4389283, 0.522715, 0.8551864, 1.407527", \
            "0.2859311, 0.3153075, 0.3360175, 0.3696036, 0.4577717, 0.5416169, 0.8741428, 1.426377", \
            "0.3065703, 0.3391529, 0.3616252, 0.3969115, 0.4863711, 0.5702938, 0.9024356, 1.455007" \
          );
        }
        rise_transition (sdlclkp_4_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.0286283, 0.04741085, 0.06518118, 0.1006969, 0.2150549, 0.3315439, 0.8029886, 1.589685", \
            "0.02864121, 0.04742629, 0.06514476, 0.1007313, 0.2150574, 0.3320513, 0.8034457, 1.589697", \
            "0.02865884, 0.04743581, 0.0651546, 0.1007069, 0.2148992, 0.331981, 0.8034548, 1.589612", \
            "0.0286629, 0.04743193, 0.06517329, 0.1006651, 0.2147919, 0.3316428, 0.8033885, 1.589713", \
            "0.02948587, 0.04790303, 0.06550057, 0.1009108, 0.2147304, 0.3321999, 0.8032068, 1.589551", \
            "0.03157575, 0.05015185, 0.06753406, 0.1023326, 0.2155895, 0.332245, 0.8030682, 1.58961", \
            "0.03571909, 0.05397024, 0.07098879, 0.1051656, 0.2171764, 0.3332569, 0.8034925, 1.589738", \
            "0.04005165, 0.05802821, 0.07454846, 0.108123, 0.218388, 0.3343185, 0.8036744, 1.589494", \
            "0.04427283, 0.06211432, 0.07825027, 0.1110109, 0.220071, 0.3349773, 0.8040796, 1.589752", \
            "0.04813403, 0.06623373, 0.08202646, 0.1139089, 0.2215514, 0.3355191, 0.8043443, 1.590161", \
            "0.05495362, 0.07414393, 0.089676, 0.1201904, 0.2245356, 0.3375783, 0.8053632, 1.590502" \
          );
        }
        cell_fall (sdlclkp_4_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.1264192, 0.1431407, 0.1549764, 0.1736053, 0.218391, 0.2573763, 0.404033, 0.6450643", \
            "0.1326701, 0.14939, 0.1612215, 0.1798741, 0.2246605, 0.2636527, 0.4103091, 0.6513969", \
            "0.1458667, 0.1625837, 0.1744085, 0.1930721, 0.2378545, 0.2768503, 0.4234996, 0.6645734", \
            "0.1594303, 0.1761397, 0.1879563, 0.2065803, 0.2513953, 0.2903844, 0.437031, 0.6781303", \
            "0.2102989, 0.2269624, 0.2387354, 0.257364, 0.3021484, 0.3412003, 0.4878809, 0.729035", \
            "0.2612977, 0.2779957, 0.2898136, 0.3084136, 0.3533539, 0.392407, 0.5390939, 0.7803559", \
            "0.3420626, 0.3612369, 0.3743858, 0.3943853, 0.4406259, 0.4800019, 0.626699, 0.8678977", \
            "0.4099605, 0.431436, 0.4460287, 0.4678375, 0.5163888, 0.5566701, 0.7039853, 0.944866", \
            "0.4700009, 0.4933767, 0.5092905, 0.532878, 0.5837674, 0.624935, 0.7730922, 1.01388", \
            "0.5246553, 0.5496642, 0.5667599, 0.5919499, 0.6452372, 0.6873096, 0.836232, 1.077185", \
            "0.6226478, 0.6505221, 0.6696121, 0.6976882, 0.7557139, 0.799685, 0.9501991, 1.191329" \
          );
        }
        fall_transition (sdlclkp_4_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.05, 0.08, 0.19, 0.3, 0.5, 0.7, 0.9, 1.1, 1.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.02642702, 0.03611029, 0.04400419, 0.05852636, 0.1018773, 0.1458218, 0.3299227, 0.6452606", \
            "0.02639003, 0.03608192, 0.04399671, 0.05853647, 0.1018635, 0.1458045, 0.3299212, 0.6453174", \
            "0.02637194, 0.03611394, 0.0440115, 0.05855484, 0.101836, 0.1458224, 0.3299226, 0.6452907", \
            "0.02641201, 0.0360955, 0.04402505, 0.05855129, 0.1018646, 0.1458085, 0.3299232, 0.6452889", \
            "0.02638732, 0.03616725, 0.04413002, 0.05866025, 0.1019396, 0.1458523, 0.3299253, 0.6453122", \
            "0.02745102, 0.03688569, 0.04464363, 0.05907765, 0.102104, 0.1459524, 0.3298853, 0.6452738", \
            "0.03439821, 0.04392621, 0.05121187, 0.06445251, 0.105268, 0.1478889, 0.3302559, 0.6452986", \
            "0.04061836, 0.05082291, 0.05836407, 0.07141828, 0.1106828, 0.1519871, 0.3316166, 0.645436", \
            "0.04601975, 0.05706551, 0.06493669, 0.07798847, 0.1160208, 0.1563674, 0.333473, 0.6459963", \
            "0.05098744, 0.06273159, 0.07108484, 0.08443878, 0.1217727, 0.1606279, 0.3354879, 0.6467255", \
            "0.05988482, 0.07288949, 0.0820456, 0.09622305, 0.1324938, 0.1695606, 0.3394327, 0.6483446" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.001886911;
      clock : true;
      rise_capacitance : 0.001886911;
      fall_capacitance : 0.001684734;
      max_transition : 3.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002079778;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.003742028;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (dfrtp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.2987627, 0.3218695, 0.3412602, 0.4184874, 0.6042841", \
            "0.3041647, 0.3272718, 0.3466415, 0.4239355, 0.6096656", \
            "0.3261389, 0.3492616, 0.3686467, 0.4458831, 0.6316508", \
            "0.3919568, 0.4150096, 0.4344233, 0.5116583, 0.6974319", \
            "0.4509733, 0.4740745, 0.4934801, 0.5707133, 0.756322", \
            "0.4884878, 0.5115971, 0.5309813, 0.6082061, 0.7939534", \
            "0.5546523, 0.5777819, 0.59724, 0.6743686, 0.8602223", \
            "0.572328, 0.5955195, 0.6149448, 0.6921406, 0.8779583" \
          );
        }
        rise_transition (dfrtp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.03258043, 0.05472209, 0.07640612, 0.1767, 0.4373797", \
            "0.0326478, 0.05471779, 0.0764073, 0.1764414, 0.4372031", \
            "0.03264994, 0.05468621, 0.07640455, 0.1766614, 0.4371129", \
            "0.03259082, 0.05473438, 0.07641889, 0.1767158, 0.4372146", \
            "0.03270227, 0.05475405, 0.07643632, 0.1765935, 0.4373666", \
            "0.03263164, 0.05475707, 0.07641283, 0.1767841, 0.4373379", \
            "0.03287384, 0.05488559, 0.07653173, 0.1768083, 0.4371638", \
            "0.03311354, 0.05502678, 0.07660131, 0.1768748, 0.4372586" \
          );
        }
        cell_fall (dfrtp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.3454448, 0.364819, 0.3790782, 0.4253842, 0.5143018", \
            "0.350827, 0.3701816, 0.3844409, 0.4307409, 0.5196803", \
            "0.3724696, 0.3918222, 0.4061014, 0.4524042, 0.5413015", \
            "0.4363681, 0.4557734, 0.4700038, 0.5163148, 0.6052501", \
            "0.4930983, 0.5124116, 0.5267287, 0.5730636, 0.6619402", \
            "0.5287476, 0.5481533, 0.5623877, 0.60864, 0.6976071", \
            "0.5882952, 0.6076288, 0.6219356, 0.6681755, 0.7571454", \
            "0.5985621, 0.6179044, 0.6321742, 0.6784881, 0.767415" \
          );
        }
        fall_transition (dfrtp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.03001902, 0.0420606, 0.052036, 0.09169376, 0.1886243", \
            "0.03007796, 0.04202841, 0.05204239, 0.09169672, 0.1886155", \
            "0.0299915, 0.04205757, 0.0520499, 0.0917042, 0.1886364", \
            "0.03004761, 0.04206483, 0.05205159, 0.09169383, 0.1886386", \
            "0.0300923, 0.04206071, 0.05204196, 0.09171363, 0.18864", \
            "0.03009496, 0.04206708, 0.05202839, 0.09170376, 0.1886366", \
            "0.03011613, 0.04207904, 0.05206468, 0.09173553, 0.1886389", \
            "0.03005846, 0.04207117, 0.05205141, 0.09170458, 0.1886226" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (dfrtp_1_reset_b_q_clk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.425, 0.55, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.01, 0.015, 0.04" \
          );
          values ( \
            "0.1589069, 0.178879, 0.1934351, 0.2188586, 0.2401897, 0.3302093", \
            "0.1640861, 0.1840834, 0.1986326, 0.2240732, 0.2454344, 0.3354591", \
            "0.1894805, 0.209445, 0.2239675, 0.2494281, 0.270783, 0.3608984", \
            "0.2925574, 0.3123954, 0.3268732, 0.3522788, 0.3736949, 0.4643282", \
            "0.3495937, 0.3701828, 0.3849086, 0.4105634, 0.432088, 0.5232912", \
            "0.4005587, 0.422873, 0.4385132, 0.4653018, 0.487346, 0.5794739", \
            "0.4898579, 0.515052, 0.5325428, 0.561718, 0.5852707, 0.6811012", \
            "0.5970278, 0.6257438, 0.6455771, 0.6779654, 0.7035652, 0.8040869", \
            "0.691309, 0.7229923, 0.7447513, 0.780178, 0.8077391, 0.9127982" \
          );
        }
        fall_transition (dfrtp_1_reset_b_q_clk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.425, 0.55, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.01, 0.015, 0.04" \
          );
          values ( \
            "0.03173357, 0.04342741, 0.05322093, 0.07326058, 0.09264299, 0.1944788", \
            "0.0316968, 0.04343693, 0.05322727, 0.07328873, 0.09262707, 0.1945475", \
            "0.03176506, 0.0434747, 0.05326695, 0.0732792, 0.09272041, 0.1946409", \
            "0.03186794, 0.04365009, 0.05349791, 0.07354808, 0.09312182, 0.1952867", \
            "0.03468522, 0.04571792, 0.05494626, 0.07464231, 0.09400295, 0.1955966", \
            "0.03865363, 0.0498924, 0.0590117, 0.07804839, 0.09673408, 0.19645", \
            "0.04554754, 0.05761576, 0.06680281, 0.08574441, 0.1040889, 0.2003425", \
            "0.05382318, 0.06728844, 0.07698903, 0.09580855, 0.1137855, 0.2061882", \
            "0.0612434, 0.07567994, 0.08611347, 0.1053637, 0.123457, 0.2118091" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (dfrtp_1_reset_b_q_not_clk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.425, 0.55, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.0075, 0.01, 0.015, 0.0275, 0.04" \
          );
          values ( \
            "0.1583271, 0.178908, 0.1942633, 0.2087738, 0.221867, 0.2448357, 0.2911258, 0.3324354", \
            "0.1634614, 0.1841144, 0.1994826, 0.2139771, 0.2270856, 0.2500498, 0.2963565, 0.3376669", \
            "0.1887534, 0.2094088, 0.2247399, 0.2392478, 0.2523489, 0.2753516, 0.3216889, 0.3629777", \
            "0.2919433, 0.3124133, 0.3276758, 0.3421422, 0.3552315, 0.3781949, 0.4245517, 0.4658977", \
            "0.3490334, 0.370228, 0.3857485, 0.4003551, 0.4135347, 0.4365596, 0.4828609, 0.5241711", \
            "0.3998911, 0.4229425, 0.4394956, 0.4548918, 0.4685575, 0.4919303, 0.5382776, 0.579557", \
            "0.4893267, 0.5153413, 0.533996, 0.5509457, 0.5658862, 0.5906004, 0.6377803, 0.6792118", \
            "0.5965961, 0.6263716, 0.6474669, 0.6666386, 0.6831904, 0.7097511, 0.7577842, 0.7993771", \
            "0.6909564, 0.7238491, 0.7470566, 0.7682163, 0.7864053, 0.814526, 0.8633485, 0.9050127" \
          );
        }
        fall_transition (dfrtp_1_reset_b_q_not_clk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.425, 0.55, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.0075, 0.01, 0.015, 0.0275, 0.04" \
          );
          values ( \
            "0.03194816, 0.04520303, 0.05657993, 0.06818209, 0.07822546, 0.09625162, 0.1396198, 0.1856346", \
            "0.03201105, 0.04526278, 0.05665523, 0.06813172, 0.07825053, 0.09626704, 0.1396342, 0.1856139", \
            "0.0320454, 0.04527445, 0.05660115, 0.06822319, 0.0783832, 0.09633008, 0.1396867, 0.185669", \
            "0.03213508, 0.04544009, 0.05686407, 0.06836737, 0.07838555, 0.09632159, 0.139626, 0.1855711", \
            "0.03502944, 0.0475253, 0.05831349, 0.06949489, 0.07927655, 0.09685805, 0.1397516, 0.1855734", \
            "0.03907862, 0.0519825, 0.06278486, 0.07343676, 0.08266495, 0.09906039, 0.1404891, 0.1858153", \
            "0.04614393, 0.06023365, 0.07138594, 0.0818389, 0.09055717, 0.1055536, 0.1439591, 0.1876206", \
            "0.05471443, 0.07046067, 0.08257774, 0.09305765, 0.1008592, 0.1138088, 0.1483646, 0.1899922", \
            "0.06206756, 0.07949749, 0.09258884, 0.1031318, 0.1101107, 0.121354, 0.152332, 0.1918861" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__sdfxtp_2") {
    area : 27.5264;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "((D&!SCE)|(SCD&SCE))";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.001862489;
      clock : true;
      rise_capacitance : 0.001862489;
      fall_capacitance : 0.001667477;
      max_transition : 3.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001625406;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.001692056;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.003715506;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (sdfxtp_2_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.2777942, 0.2991379, 0.3381207, 0.4315547", \
            "0.2832072, 0.3045404, 0.3435111, 0.43696", \
            "0.3050219, 0.326367, 0.3653403, 0.458801", \
            "0.3702441, 0.3915542, 0.4305044, 0.5240488", \
            "0.4286731, 0.4500092, 0.4889487, 0.5824108", \
            "0.4658042, 0.4871606, 0.5260972, 0.6195904", \
            "0.5316716, 0.5531179, 0.5920631, 0.6854343", \
            "0.5502578, 0.571821, 0.6107786, 0.7041608" \
          );
        }
        rise_transition (sdfxtp_2_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02179509, 0.0425043, 0.09212749, 0.2224439", \
            "0.02178775, 0.04242345, 0.09212602, 0.2222035", \
            "0.0216055, 0.04250883, 0.09205911, 0.2223083", \
            "0.02174882, 0.04247982, 0.09210653, 0.2221703", \
            "0.02166455, 0.04253942, 0.09212139, 0.2220445", \
            "0.02184726, 0.04256563, 0.09212242, 0.2222866", \
            "0.02204909, 0.04261834, 0.09233178, 0.2225045", \
            "0.02228085, 0.04291282, 0.09236087, 0.2225023" \
          );
        }
        cell_fall (sdfxtp_2_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.2978537, 0.314997, 0.339257, 0.3850887", \
            "0.3032034, 0.3203738, 0.3446421, 0.3904723", \
            "0.3248913, 0.3420385, 0.3662864, 0.4121193", \
            "0.3886093, 0.4056713, 0.4299761, 0.475821", \
            "0.4448755, 0.4619597, 0.4862918, 0.5320737", \
            "0.4800905, 0.4972769, 0.5215121, 0.5673122", \
            "0.5384781, 0.5556678, 0.579895, 0.6257071", \
            "0.5479439, 0.5651395, 0.5893977, 0.6352361" \
          );
        }
        fall_transition (sdfxtp_2_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.01878233, 0.0298125, 0.04985392, 0.0982857", \
            "0.01881563, 0.02981411, 0.04985162, 0.09827344", \
            "0.01879138, 0.02980838, 0.0498577, 0.09828239", \
            "0.01878783, 0.02981408, 0.04984913, 0.09827656", \
            "0.01878578, 0.02981825, 0.04984682, 0.09827217", \
            "0.01882822, 0.02981101, 0.04985472, 0.09827429", \
            "0.01878525, 0.02983329, 0.04987012, 0.09828903", \
            "0.01879765, 0.02984332, 0.04986582, 0.09828646" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    area : 15.0144;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002026083;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.001896878;
      clock : true;
      rise_capacitance : 0.001896878;
      fall_capacitance : 0.001672021;
      max_transition : 3.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (dlxtp_1_gate_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.282278, 0.3188165, 0.3940265, 0.5792765", \
            "0.287594, 0.3241204, 0.3993086, 0.5846171", \
            "0.3084471, 0.3449449, 0.4201738, 0.605421", \
            "0.3611914, 0.3975889, 0.4727543, 0.6581156", \
            "0.4047169, 0.4412029, 0.5163789, 0.7017126", \
            "0.4306675, 0.467167, 0.5423081, 0.7275707", \
            "0.4572628, 0.4938004, 0.5688807, 0.7539854", \
            "0.4696767, 0.5062089, 0.5813138, 0.7665518", \
            "0.4701249, 0.5066761, 0.5817337, 0.7668561" \
          );
        }
        rise_transition (dlxtp_1_gate_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02596037, 0.06963824, 0.1733183, 0.4359235", \
            "0.02596662, 0.0696537, 0.1734412, 0.43571", \
            "0.02596499, 0.0695054, 0.1732842, 0.4359228", \
            "0.02596161, 0.0696374, 0.1734535, 0.4359321", \
            "0.02598347, 0.06964971, 0.1735064, 0.4359787", \
            "0.0259994, 0.06953659, 0.1736071, 0.4359694", \
            "0.02602718, 0.06963966, 0.1736181, 0.4356434", \
            "0.0260766, 0.06967952, 0.1735454, 0.4358938", \
            "0.02623946, 0.06975609, 0.1736029, 0.4356735" \
          );
        }
        cell_fall (dlxtp_1_gate_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.2576342, 0.2807582, 0.3173303, 0.3989302", \
            "0.2629052, 0.2860157, 0.3226014, 0.4041915", \
            "0.2842869, 0.3074211, 0.343994, 0.4256067", \
            "0.3365491, 0.359608, 0.3962478, 0.4778268", \
            "0.3780555, 0.401122, 0.4376982, 0.5193412", \
            "0.4012099, 0.4243341, 0.4608623, 0.5425125", \
            "0.4211354, 0.4442864, 0.4808623, 0.5624659", \
            "0.425419, 0.4485711, 0.4850896, 0.5667399", \
            "0.4078467, 0.4309969, 0.4675916, 0.5492252" \
          );
        }
        fall_transition (dlxtp_1_gate_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.01791972, 0.0364846, 0.07555159, 0.1775717", \
            "0.01791667, 0.03648308, 0.07555118, 0.1775704", \
            "0.01792858, 0.03649475, 0.07555202, 0.1775726", \
            "0.017925, 0.03648623, 0.07554837, 0.1775831", \
            "0.01792485, 0.03651173, 0.07552638, 0.1775755", \
            "0.01793553, 0.0364959, 0.07555235, 0.177583", \
            "0.01791229, 0.03652566, 0.07555491, 0.1775838", \
            "0.01793733, 0.03653103, 0.07552417, 0.1775484", \
            "0.01797677, 0.03656246, 0.07557859, 0.1775888" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (dlxtp_1_d_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.3088533, 0.3452474, 0.4204444, 0.6055936", \
            "0.313897, 0.3502649, 0.425495, 0.6106836", \
            "0.3336167, 0.36999, 0.4451771, 0.6303992", \
            "0.3701863, 0.4065451, 0.481729, 0.6669089", \
            "0.3975606, 0.4339123, 0.5091202, 0.6941614", \
            "0.4008247, 0.437183, 0.5123479, 0.6974753" \
          );
        }
        rise_transition (dlxtp_1_d_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02601177, 0.06944653, 0.1736315, 0.4359195", \
            "0.02598098, 0.0694645, 0.1735479, 0.4359633", \
            "0.02601308, 0.06960626, 0.1736113, 0.4359827", \
            "0.0259519, 0.06946615, 0.1736214, 0.4358792", \
            "0.0259767, 0.06946099, 0.1736093, 0.4358231", \
            "0.02590678, 0.06947284, 0.1736225, 0.4357228" \
          );
        }
        cell_fall (dlxtp_1_d_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.209835, 0.2328707, 0.2694901, 0.3512164", \
            "0.2147944, 0.237836, 0.2744509, 0.3561804", \
            "0.2411208, 0.2641468, 0.3007636, 0.3824847", \
            "0.3289974, 0.3520276, 0.3886777, 0.4704035", \
            "0.4589791, 0.4820503, 0.518655, 0.6003872", \
            "0.5923349, 0.6153899, 0.6520758, 0.733729" \
          );
        }
        fall_transition (dlxtp_1_d_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.01763678, 0.03638909, 0.07550257, 0.1775805", \
            "0.01763452, 0.0363891, 0.07550295, 0.1775805", \
            "0.01761991, 0.03637933, 0.07550324, 0.1775805", \
            "0.01765204, 0.03638564, 0.07547701, 0.1775345", \
            "0.0176914, 0.03641661, 0.07552547, 0.1775928", \
            "0.01770364, 0.03643162, 0.07551809, 0.1775909" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfxbp_1") {
    area : 23.7728;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.0018694;
      clock : true;
      rise_capacitance : 0.0018694;
      fall_capacitance : 0.001672141;
      max_transition : 3.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001764161;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.04;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (dfxbp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.2832781, 0.3198877, 0.3950658, 0.5805666", \
            "0.2886857, 0.3253165, 0.4004749, 0.5861281", \
            "0.3106389, 0.3472848, 0.4224463, 0.6078201", \
            "0.3756379, 0.4122352, 0.487273, 0.6729832", \
            "0.4340857, 0.4707091, 0.5458478, 0.7314614", \
            "0.4713878, 0.5080263, 0.5831447, 0.7687438", \
            "0.5388482, 0.5755115, 0.6506156, 0.8361691", \
            "0.5592004, 0.5959569, 0.6710377, 0.8566901" \
          );
        }
        rise_transition (dfxbp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02749471, 0.07043035, 0.1746969, 0.4374675", \
            "0.02750139, 0.0704373, 0.174584, 0.437565", \
            "0.02749533, 0.07043451, 0.1746485, 0.437161", \
            "0.02749994, 0.07043889, 0.1747572, 0.4375381", \
            "0.02754457, 0.07045298, 0.1747567, 0.4373229", \
            "0.02758271, 0.07047338, 0.1745435, 0.437497", \
            "0.02778043, 0.07055098, 0.1748024, 0.4368936", \
            "0.02815935, 0.0707112, 0.1748506, 0.4375844" \
          );
        }
        cell_fall (dfxbp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.3010095, 0.3268525, 0.3666699, 0.4500807", \
            "0.3063835, 0.3321921, 0.3720316, 0.4554479", \
            "0.3280282, 0.3538476, 0.3936592, 0.4770815", \
            "0.3912223, 0.4170393, 0.456761, 0.5402976", \
            "0.4472285, 0.4730422, 0.5128743, 0.5962521", \
            "0.4825149, 0.5083018, 0.5481367, 0.6315091", \
            "0.5411741, 0.5670204, 0.6068478, 0.6902412", \
            "0.5508916, 0.5767291, 0.6165404, 0.6999748" \
          );
        }
        fall_transition (dfxbp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02155403, 0.04137465, 0.08094486, 0.1804481", \
            "0.02153557, 0.04135701, 0.08094447, 0.1804487", \
            "0.02154067, 0.04137372, 0.08094443, 0.1804574", \
            "0.02156081, 0.04135427, 0.0809457, 0.1804498", \
            "0.02156108, 0.04137613, 0.08095918, 0.1804368", \
            "0.02158955, 0.0413829, 0.08094095, 0.1804439", \
            "0.02156847, 0.04137468, 0.0809531, 0.1804528", \
            "0.02159175, 0.04138885, 0.08096271, 0.1804946" \
          );
        }
      }
    }
    pin ("Q_N") {
      direction : output;
      function : "IQ_N";
      max_capacitance : 0.04;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (dfxbp_1_clk_q_n) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.3358899, 0.3587772, 0.3953982, 0.4771304", \
            "0.3412904, 0.3642014, 0.4008169, 0.4825446", \
            "0.363249, 0.3861613, 0.4227638, 0.5044871", \
            "0.4282531, 0.4510992, 0.4877495, 0.5694669", \
            "0.4867028, 0.5095896, 0.5461933, 0.6278993", \
            "0.5240183, 0.5469358, 0.5835299, 0.6652221", \
            "0.5915536, 0.6144269, 0.651028, 0.7326965", \
            "0.6120382, 0.6349161, 0.6715153, 0.7531995" \
          );
        }
        fall_transition (dfxbp_1_clk_q_n) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.01833978, 0.03710446, 0.07635031, 0.1785582", \
            "0.01833814, 0.03710432, 0.07636485, 0.1785795", \
            "0.0183367, 0.03705885, 0.0763509, 0.1785616", \
            "0.01833502, 0.03710166, 0.0763707, 0.1785954", \
            "0.0183415, 0.03705172, 0.07633916, 0.1785937", \
            "0.0183268, 0.03709476, 0.07637243, 0.1785945", \
            "0.01834205, 0.03705726, 0.07635534, 0.1786011", \
            "0.01834049, 0.0370771, 0.0763557, 0.1785573" \
          );
        }
        cell_rise (dfxbp_1_clk_q_n) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.3577814, 0.3935067, 0.4686058, 0.6534871", \
            "0.363146, 0.3988768, 0.4739766, 0.6589072", \
            "0.3847901, 0.4205051, 0.4955964, 0.6804748", \
            "0.4479775, 0.4836799, 0.5587996, 0.7437459", \
            "0.5040594, 0.5396751, 0.6147788, 0.7996861", \
            "0.5392405, 0.5749577, 0.6500656, 0.8347667", \
            "0.5979452, 0.6336845, 0.7087564, 0.8937007", \
            "0.6076646, 0.6433918, 0.7184683, 0.9033513" \
          );
        }
        rise_transition (dfxbp_1_clk_q_n) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02395078, 0.06910153, 0.1735353, 0.4363662", \
            "0.0239507, 0.06915543, 0.1735338, 0.4364357", \
            "0.02395065, 0.06915702, 0.1735057, 0.4363702", \
            "0.02395018, 0.0691081, 0.1734746, 0.4364349", \
            "0.02395054, 0.06914396, 0.1734294, 0.4357762", \
            "0.02395151, 0.0691067, 0.1735238, 0.4358456", \
            "0.02393859, 0.06910906, 0.1737054, 0.4364403", \
            "0.02394953, 0.06910588, 0.1737537, 0.4363584" \
          );
        }
      }
    }
  }
}
