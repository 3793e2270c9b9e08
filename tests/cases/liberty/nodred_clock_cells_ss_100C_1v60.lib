/* nodred_clock_cells at ss_100C_1v60: written by nodred characterise from its own ngspice runs of the cells' extracted layouts; header units, thresholds and operating conditions from the kit's Liberty of the corner */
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  default_operating_conditions : "ss_100C_1v60";
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  lu_table_template (dlclkp_2_clk_gclk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 0.825, 1, 1.625, 2.25, 3.5" \
    );
    index_2 ( \
      "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
    );
  }
  lu_table_template (sdlclkp_4_clk_gclk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 1, 1.625, 2.25, 3.5" \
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
      "0.005, 0.02, 0.08, 0.3, 0.8, 1.15, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00275, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dfrtp_1_reset_b_q_not_clk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.8, 1.15, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.00275, 0.005, 0.01, 0.015, 0.04" \
    );
  }
  lu_table_template (sdfxtp_2_clk_q) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
    );
    index_2 ( \
      "0.0005, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dlxtp_1_gate_q) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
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
      "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
    );
    index_2 ( \
      "0.0005, 0.005, 0.015, 0.04" \
    );
  }
  lu_table_template (dfxbp_1_clk_q_n) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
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
      capacitance : 0.004519294;
      clock : true;
      rise_capacitance : 0.004519294;
      fall_capacitance : 0.004261454;
      max_transition : 3.5;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.001893037;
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
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 0.825, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.2038092, 0.2431233, 0.2740712, 0.328609, 0.4862115, 0.6400809, 1.252008, 2.270652", \
            "0.2103799, 0.2496955, 0.2806434, 0.3351858, 0.492851, 0.6467007, 1.258602, 2.277244", \
            "0.2322866, 0.2715902, 0.3025299, 0.3570686, 0.51476, 0.6685518, 1.280553, 2.299191", \
            "0.3074036, 0.3466216, 0.3774765, 0.4318661, 0.5893834, 0.7433596, 1.355623, 2.374318", \
            "0.3628199, 0.4033366, 0.4346144, 0.4892132, 0.6467906, 0.8007992, 1.413081, 2.431906", \
            "0.4115873, 0.4535018, 0.4855727, 0.5411105, 0.6991806, 0.8531619, 1.465488, 2.484336", \
            "0.4555324, 0.4988113, 0.531538, 0.5877011, 0.7467453, 0.9007642, 1.513043, 2.531918", \
            "0.4956494, 0.5402701, 0.5736363, 0.6304556, 0.7899582, 0.9443481, 1.5566, 2.575497", \
            "0.615775, 0.6654436, 0.7011508, 0.7602351, 0.9212672, 1.075964, 1.689024, 2.707735", \
            "0.7113147, 0.7661673, 0.8043466, 0.8657998, 1.028682, 1.183346, 1.79677, 2.815568", \
            "0.857896, 0.9232486, 0.9667481, 1.033428, 1.200646, 1.355697, 1.968372, 2.988153" \
          );
        }
        rise_transition (dlclkp_2_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 0.825, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.04922254, 0.08288608, 0.1146511, 0.1782008, 0.3869864, 0.6000585, 1.458344, 2.890611", \
            "0.04911885, 0.08296261, 0.1147298, 0.178205, 0.3866453, 0.600171, 1.458353, 2.890597", \
            "0.04929946, 0.08293663, 0.1146287, 0.1781983, 0.3866338, 0.5995487, 1.458354, 2.890608", \
            "0.04942599, 0.08319872, 0.1148739, 0.1784339, 0.3871911, 0.6000982, 1.458063, 2.890604", \
            "0.0524526, 0.08566084, 0.1165987, 0.1795593, 0.3873471, 0.5997015, 1.458323, 2.890569", \
            "0.05565395, 0.08874178, 0.1197686, 0.1821825, 0.3883112, 0.6001808, 1.458255, 2.890554", \
            "0.05861777, 0.0917358, 0.1224083, 0.184413, 0.3896721, 0.6014489, 1.458355, 2.89057", \
            "0.06169812, 0.09463782, 0.1252549, 0.1866685, 0.3907176, 0.6017461, 1.458344, 2.8906", \
            "0.07298666, 0.1054427, 0.1349133, 0.1944019, 0.3951492, 0.6049803, 1.459628, 2.89057", \
            "0.08414905, 0.1166172, 0.1453063, 0.2026209, 0.3987321, 0.6073873, 1.461106, 2.891693", \
            "0.104821, 0.1394164, 0.1669503, 0.2203537, 0.4084026, 0.6125412, 1.463172, 2.893421" \
          );
        }
        cell_fall (dlclkp_2_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 0.825, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.1886994, 0.2159697, 0.2358081, 0.2680881, 0.3510967, 0.4268598, 0.721366, 1.210049", \
            "0.195099, 0.222399, 0.2422592, 0.274534, 0.3575479, 0.4332627, 0.7278014, 1.216478", \
            "0.2230972, 0.2502949, 0.2702186, 0.3024534, 0.38559, 0.461351, 0.7557712, 1.244516", \
            "0.3297004, 0.356927, 0.376704, 0.4089911, 0.4921174, 0.5679384, 0.8625067, 1.351229", \
            "0.4148077, 0.4421166, 0.4619697, 0.4943341, 0.5776296, 0.6534454, 0.9482028, 1.436845", \
            "0.4922681, 0.5217862, 0.5425448, 0.5756455, 0.659455, 0.7353715, 1.030138, 1.518892", \
            "0.5614608, 0.5931519, 0.6151204, 0.6496608, 0.7351559, 0.811358, 1.106072, 1.594733", \
            "0.6245528, 0.6583394, 0.6814848, 0.7173909, 0.8046982, 0.881598, 1.176284, 1.664925", \
            "0.8168633, 0.8573695, 0.8845426, 0.9251756, 1.018548, 1.097553, 1.394213, 1.882416", \
            "0.9768946, 1.02309, 1.05373, 1.098972, 1.198378, 1.279605, 1.577553, 2.066401", \
            "1.242539, 1.298013, 1.334536, 1.387847, 1.499584, 1.585515, 1.886885, 2.375431" \
          );
        }
        fall_transition (dlclkp_2_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 0.825, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00575, 0.0105, 0.02, 0.05, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.03732224, 0.05519559, 0.07065064, 0.09965716, 0.1900701, 0.2832295, 0.6686743, 1.318888", \
            "0.037331, 0.05510625, 0.07066875, 0.09966709, 0.1901703, 0.2832128, 0.6684732, 1.318958", \
            "0.03734893, 0.05513121, 0.0705938, 0.09965681, 0.1901531, 0.2832289, 0.6684094, 1.31889", \
            "0.03736453, 0.05536087, 0.07078813, 0.09984456, 0.1901979, 0.2832245, 0.6686412, 1.318963", \
            "0.03879587, 0.05627786, 0.07152063, 0.1003551, 0.1903972, 0.2832886, 0.6686644, 1.318972", \
            "0.04448205, 0.0611512, 0.07567874, 0.1032701, 0.1916452, 0.2839522, 0.6687472, 1.318682", \
            "0.04988657, 0.06688161, 0.08116801, 0.1082607, 0.1946799, 0.2856304, 0.6689436, 1.318852", \
            "0.05496768, 0.07211946, 0.08647209, 0.1132226, 0.1985063, 0.2881943, 0.6691974, 1.319045", \
            "0.0711431, 0.09014873, 0.1044002, 0.130249, 0.2117055, 0.2983874, 0.6729809, 1.319857", \
            "0.08571056, 0.1059476, 0.1209809, 0.1467009, 0.2247377, 0.3084139, 0.6775147, 1.321746", \
            "0.1109658, 0.1334334, 0.1501392, 0.176814, 0.2510113, 0.3297777, 0.685956, 1.325847" \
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
      capacitance : 0.004352288;
      clock : true;
      rise_capacitance : 0.004352288;
      fall_capacitance : 0.004044366;
      max_transition : 3.5;
      clock_gate_clock_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.001982738;
      clock_gate_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.001707862;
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
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.1967093, 0.2295939, 0.2552171, 0.2993981, 0.4206802, 0.5370249, 0.9967538, 1.760975", \
            "0.2031797, 0.2360681, 0.2616899, 0.305873, 0.4271742, 0.5435176, 1.003256, 1.767464", \
            "0.2238323, 0.2566935, 0.2823183, 0.3264902, 0.447762, 0.5640717, 1.023893, 1.788149", \
            "0.2935573, 0.3264372, 0.3520197, 0.3960853, 0.5172628, 0.6335845, 1.093584, 1.85792", \
            "0.3437368, 0.3779774, 0.404143, 0.4486213, 0.5699143, 0.6863207, 1.146352, 1.910822", \
            "0.3870574, 0.4226918, 0.4495961, 0.4949805, 0.6171222, 0.7335581, 1.193552, 1.958107", \
            "0.4601745, 0.4983774, 0.5266538, 0.5735159, 0.697197, 0.8141585, 1.274218, 2.038727", \
            "0.561182, 0.6039204, 0.6344647, 0.6838045, 0.8099812, 0.9271576, 1.388069, 2.152312", \
            "0.6377485, 0.6852993, 0.7182735, 0.7701136, 0.8987678, 1.016524, 1.477148, 2.241874", \
            "0.7479161, 0.804469, 0.8425489, 0.8998633, 1.034027, 1.152856, 1.613397, 2.37796" \
          );
        }
        rise_transition (sdlclkp_4_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.04716219, 0.07402141, 0.09873231, 0.1471258, 0.3017424, 0.4600306, 1.102705, 2.17704", \
            "0.04712638, 0.07405585, 0.09873019, 0.147185, 0.301528, 0.4600159, 1.102699, 2.177027", \
            "0.04728808, 0.07403787, 0.09873224, 0.147082, 0.3018269, 0.4603291, 1.103003, 2.176996", \
            "0.04790331, 0.0743613, 0.09900432, 0.1473614, 0.3016934, 0.4607817, 1.102861, 2.17691", \
            "0.05133885, 0.07748786, 0.1016211, 0.1489866, 0.3020974, 0.4603629, 1.103041, 2.177047", \
            "0.05445701, 0.08090171, 0.1048817, 0.1520662, 0.303665, 0.4616053, 1.103076, 2.177058", \
            "0.06102385, 0.08728709, 0.110946, 0.1574431, 0.3072918, 0.463634, 1.103576, 2.177077", \
            "0.0731403, 0.09905743, 0.1217588, 0.1667953, 0.3133539, 0.4679592, 1.105093, 2.177505", \
            "0.08471312, 0.1110828, 0.1326868, 0.1762038, 0.3187011, 0.4712466, 1.106573, 2.178624", \
            "0.1061958, 0.1337929, 0.155938, 0.1964071, 0.3313974, 0.4798026, 1.109251, 2.180618" \
          );
        }
        cell_fall (sdlclkp_4_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.1934875, 0.217155, 0.2344012, 0.261945, 0.3290062, 0.3879465, 0.6108171, 0.9775729", \
            "0.2001193, 0.2238357, 0.2410954, 0.2686584, 0.3357022, 0.3946366, 0.6174678, 0.9843117", \
            "0.2288263, 0.2525187, 0.2697104, 0.2972874, 0.36437, 0.4232501, 0.6462081, 1.013024", \
            "0.3376788, 0.361305, 0.3784337, 0.4059388, 0.4730423, 0.532128, 0.7550732, 1.12179", \
            "0.4248786, 0.4484472, 0.465651, 0.4931838, 0.5603925, 0.6194272, 0.8424501, 1.209385", \
            "0.5065893, 0.531709, 0.5495078, 0.5775155, 0.6451579, 0.7043332, 0.9274061, 1.294315", \
            "0.6472441, 0.6763518, 0.696338, 0.7270077, 0.797963, 0.858188, 1.081528, 1.448228", \
            "0.8545164, 0.8895335, 0.9132981, 0.9486007, 1.025779, 1.088527, 1.314401, 1.680752", \
            "1.029458, 1.069476, 1.096426, 1.136054, 1.219631, 1.284915, 1.513002, 1.879842", \
            "1.325097, 1.373184, 1.405529, 1.452655, 1.548589, 1.619285, 1.852762, 2.2195" \
          );
        }
        fall_transition (sdlclkp_4_clk_gclk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.475, 0.65, 1, 1.625, 2.25, 3.5" \
          );
          index_2 ( \
            "0.001, 0.00825, 0.0155, 0.03, 0.075, 0.12, 0.3, 0.6" \
          );
          values ( \
            "0.03894452, 0.05322541, 0.06545529, 0.08811832, 0.1556569, 0.2242357, 0.5097206, 0.9960198", \
            "0.03891669, 0.0532393, 0.06548039, 0.08819566, 0.1557436, 0.2242009, 0.5097046, 0.9963124", \
            "0.03897947, 0.05324848, 0.06545554, 0.08817248, 0.1556894, 0.2242236, 0.5097148, 0.9963024", \
            "0.0389696, 0.0533366, 0.06561002, 0.08826733, 0.1558514, 0.2243317, 0.5097225, 0.9960009", \
            "0.03977726, 0.05395102, 0.06618074, 0.08876277, 0.1560263, 0.224463, 0.5097027, 0.9963066", \
            "0.0453428, 0.05843539, 0.06970703, 0.09124863, 0.1571848, 0.2251133, 0.5096796, 0.9961824", \
            "0.05680639, 0.07020274, 0.08126296, 0.1017815, 0.1646486, 0.2300977, 0.5109255, 0.9962691", \
            "0.07409739, 0.08913524, 0.1003645, 0.1202803, 0.1798709, 0.2424929, 0.5161346, 0.9979354", \
            "0.08950437, 0.1058772, 0.1179953, 0.1380733, 0.1955179, 0.2547417, 0.5223761, 1.000112", \
            "0.1161653, 0.1350642, 0.1485146, 0.1702538, 0.2254199, 0.2808432, 0.5348556, 1.005972" \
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
      capacitance : 0.001809731;
      clock : true;
      rise_capacitance : 0.001809731;
      fall_capacitance : 0.001701869;
      max_transition : 3.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002231412;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.003951025;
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
            "0.5609506, 0.5963849, 0.6251854, 0.7352442, 0.9929067", \
            "0.5672702, 0.6026405, 0.6315192, 0.741579, 0.9991181", \
            "0.5925624, 0.6280085, 0.656883, 0.7670063, 1.024519", \
            "0.6863807, 0.7218484, 0.75068, 0.8607781, 1.118377", \
            "0.8081793, 0.8435787, 0.8723912, 0.9825268, 1.240097", \
            "0.9021876, 0.9377279, 0.9665386, 1.076663, 1.334096", \
            "1.144363, 1.179864, 1.208733, 1.318826, 1.5764", \
            "1.318149, 1.353656, 1.382555, 1.492621, 1.75033" \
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
            "0.05394496, 0.08495583, 0.1143933, 0.248528, 0.6011373", \
            "0.05396726, 0.08497381, 0.1143915, 0.2486696, 0.6008643", \
            "0.05395777, 0.08488016, 0.1143924, 0.2487586, 0.6010873", \
            "0.05395594, 0.0849328, 0.1143989, 0.2485828, 0.6013938", \
            "0.05409857, 0.08486439, 0.1144296, 0.2487371, 0.6013708", \
            "0.05424133, 0.08494031, 0.1144704, 0.2486396, 0.6009327", \
            "0.05410137, 0.08495399, 0.1145187, 0.2488035, 0.6010019", \
            "0.05433895, 0.08520574, 0.1146024, 0.248632, 0.6013746" \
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
            "0.6456347, 0.6758959, 0.6982598, 0.7707154, 0.907972", \
            "0.6519023, 0.6821666, 0.7045677, 0.7770143, 0.9142765", \
            "0.677119, 0.7073817, 0.7298224, 0.8021666, 0.9394102", \
            "0.7693995, 0.7997587, 0.822076, 0.8945211, 1.031893", \
            "0.8884533, 0.9187593, 0.9411733, 1.013526, 1.150703", \
            "0.9798763, 1.009971, 1.03255, 1.104909, 1.242135", \
            "1.214134, 1.244509, 1.266835, 1.339306, 1.476523", \
            "1.37951, 1.409748, 1.432152, 1.504573, 1.641821" \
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
            "0.05008816, 0.06855025, 0.08402056, 0.1454244, 0.2945795", \
            "0.05001765, 0.06856634, 0.08398523, 0.1454272, 0.2945889", \
            "0.05008799, 0.06856273, 0.0840636, 0.1454538, 0.2945396", \
            "0.04999628, 0.06856709, 0.08403033, 0.1454516, 0.2945174", \
            "0.0501212, 0.06857478, 0.0840329, 0.1454598, 0.2946073", \
            "0.05006506, 0.06857556, 0.08398618, 0.1454636, 0.294553", \
            "0.05002051, 0.0686013, 0.0840112, 0.1454667, 0.294476", \
            "0.05010909, 0.06862026, 0.08404314, 0.1455029, 0.2945935" \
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
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.2765821, 0.306301, 0.3285486, 0.4008606, 0.5387852", \
            "0.2821633, 0.3119655, 0.3342093, 0.4065582, 0.5444884", \
            "0.3094924, 0.3390844, 0.3613613, 0.4337038, 0.5717005", \
            "0.4189072, 0.4486025, 0.4708057, 0.5430806, 0.6812392", \
            "0.6743536, 0.7044909, 0.7268574, 0.799525, 0.9390638", \
            "0.8327932, 0.8667589, 0.8912211, 0.9678351, 1.109748", \
            "0.973462, 1.010939, 1.037574, 1.118865, 1.265431" \
          );
        }
        fall_transition (dfrtp_1_reset_b_q_clk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.04933661, 0.06790025, 0.08364573, 0.145414, 0.2991671", \
            "0.04927448, 0.06800185, 0.08362509, 0.1454121, 0.2993734", \
            "0.04926282, 0.06786806, 0.08354383, 0.1453537, 0.2993564", \
            "0.04932026, 0.06792059, 0.08361264, 0.1455645, 0.3002603", \
            "0.05264662, 0.07008236, 0.08536619, 0.1468066, 0.3046437", \
            "0.06170333, 0.07982044, 0.09496077, 0.1537221, 0.3088702", \
            "0.07010365, 0.08889118, 0.1037543, 0.1631992, 0.3155216" \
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
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.01, 0.015, 0.04" \
          );
          values ( \
            "0.2770072, 0.3081544, 0.3317745, 0.3741421, 0.410476, 0.5525877", \
            "0.2825997, 0.3137883, 0.3374092, 0.3798417, 0.4161381, 0.5582991", \
            "0.3096737, 0.3408877, 0.3644847, 0.4069279, 0.4432723, 0.5854828", \
            "0.4191586, 0.4501518, 0.4737315, 0.5161233, 0.5525527, 0.6948316", \
            "0.6749735, 0.7065405, 0.7302555, 0.7727863, 0.8092309, 0.9514461", \
            "0.8336267, 0.869408, 0.8954288, 0.9408401, 0.9788387, 1.121554", \
            "0.9746155, 1.01427, 1.042745, 1.091593, 1.131872, 1.277117" \
          );
        }
        fall_transition (dfrtp_1_reset_b_q_not_clk) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.8, 1.15, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00275, 0.005, 0.01, 0.015, 0.04" \
          );
          values ( \
            "0.05106748, 0.07136644, 0.08899606, 0.1250186, 0.1566588, 0.2974779", \
            "0.05121314, 0.07138873, 0.08901682, 0.1250411, 0.1567084, 0.297507", \
            "0.05111221, 0.07155704, 0.08908434, 0.1250465, 0.1567145, 0.2975559", \
            "0.05119292, 0.07146633, 0.08917362, 0.1251489, 0.156894, 0.2975697", \
            "0.05448342, 0.07380656, 0.09085207, 0.1263551, 0.1575849, 0.2974165", \
            "0.06455449, 0.08423418, 0.1010182, 0.1349865, 0.1641134, 0.2985333", \
            "0.07328064, 0.09424172, 0.1113397, 0.1458475, 0.1737878, 0.302294" \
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
      capacitance : 0.001788225;
      clock : true;
      rise_capacitance : 0.001788225;
      fall_capacitance : 0.001682786;
      max_transition : 3.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001576894;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.00173345;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.003670775;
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
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.4928494, 0.5242197, 0.5795112, 0.7091558", \
            "0.4991684, 0.5305428, 0.5858087, 0.7154763", \
            "0.5244217, 0.5557794, 0.611162, 0.7408478", \
            "0.6177817, 0.6491376, 0.7044063, 0.834079", \
            "0.8313048, 0.8627176, 0.9180347, 1.047607", \
            "1.070402, 1.101847, 1.157084, 1.286809", \
            "1.241674, 1.273159, 1.328458, 1.458227" \
          );
        }
        rise_transition (sdfxtp_2_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.0337703, 0.06289535, 0.1299528, 0.3067914", \
            "0.03387604, 0.0629415, 0.1300426, 0.3067669", \
            "0.03391815, 0.06298079, 0.1299718, 0.3065892", \
            "0.03388286, 0.06300544, 0.1299896, 0.3067466", \
            "0.03393594, 0.06304156, 0.1300975, 0.3066504", \
            "0.03416993, 0.06307478, 0.1300836, 0.3065604", \
            "0.0342164, 0.06323578, 0.1301015, 0.3063652" \
          );
        }
        cell_fall (sdfxtp_2_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.5354255, 0.5604537, 0.5967612, 0.6660114", \
            "0.5417046, 0.5667551, 0.6030576, 0.6723258", \
            "0.5668296, 0.5920164, 0.6282052, 0.6974743", \
            "0.6593799, 0.6844484, 0.7206448, 0.7899693", \
            "0.8680729, 0.8931417, 0.9292624, 0.9986865", \
            "1.099523, 1.12458, 1.160895, 1.230136", \
            "1.262238, 1.287288, 1.323624, 1.39287" \
          );
        }
        fall_transition (sdfxtp_2_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02867374, 0.04530464, 0.07620505, 0.1513899", \
            "0.0285903, 0.04530524, 0.07622147, 0.1514341", \
            "0.02867191, 0.04530142, 0.07624921, 0.1514249", \
            "0.02857353, 0.04529753, 0.07620642, 0.1514131", \
            "0.02862967, 0.04533019, 0.07624636, 0.1514107", \
            "0.02862372, 0.04536068, 0.0762399, 0.1514136", \
            "0.02865327, 0.04536, 0.07627108, 0.151436" \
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
      capacitance : 0.001925781;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.001799856;
      clock : true;
      rise_capacitance : 0.001799856;
      fall_capacitance : 0.001676099;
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
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.5003899, 0.5524243, 0.6567242, 0.9129651", \
            "0.5066292, 0.5586969, 0.6630862, 0.9191769", \
            "0.5314163, 0.5834983, 0.687857, 0.9440627", \
            "0.6174495, 0.6694894, 0.7736648, 1.030038", \
            "0.7178564, 0.769936, 0.8742843, 1.13042", \
            "0.7943844, 0.8465322, 0.950859, 1.206926", \
            "0.9900224, 1.042101, 1.146466, 1.402608", \
            "1.129065, 1.181131, 1.285528, 1.541581" \
          );
        }
        rise_transition (dlxtp_1_gate_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.04005157, 0.09944541, 0.2404014, 0.5979589", \
            "0.03991728, 0.09931759, 0.2400452, 0.5979059", \
            "0.03998318, 0.09944462, 0.2402519, 0.5978855", \
            "0.04002942, 0.09944106, 0.2403954, 0.5978885", \
            "0.04003801, 0.09945681, 0.2402867, 0.597945", \
            "0.04000816, 0.09942592, 0.2403834, 0.5978389", \
            "0.04012274, 0.09947245, 0.2403604, 0.5978605", \
            "0.04006728, 0.09941068, 0.2402193, 0.5977655" \
          );
        }
        cell_fall (dlxtp_1_gate_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.4735852, 0.5081194, 0.5635406, 0.6875103", \
            "0.4797402, 0.5143135, 0.5697061, 0.6936881", \
            "0.504659, 0.5392144, 0.5946543, 0.7186493", \
            "0.5919272, 0.6264892, 0.6818338, 0.8058479", \
            "0.6905423, 0.7251114, 0.7805032, 0.9045862", \
            "0.76472, 0.7991962, 0.854767, 0.9786502", \
            "0.948729, 0.9833199, 1.038661, 1.162682", \
            "1.070995, 1.10558, 1.161007, 1.285101" \
          );
        }
        fall_transition (dlxtp_1_gate_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 0.65, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.02829299, 0.05680595, 0.1171314, 0.2746872", \
            "0.028269, 0.05683735, 0.1171187, 0.2747666", \
            "0.02818941, 0.0568026, 0.1171365, 0.2746839", \
            "0.02818815, 0.05676758, 0.1171369, 0.2746821", \
            "0.02819835, 0.05683576, 0.1171281, 0.2748107", \
            "0.0282252, 0.05675525, 0.1171288, 0.2747898", \
            "0.02824196, 0.05680259, 0.1171369, 0.2746859", \
            "0.02824795, 0.05686085, 0.1170465, 0.2746758" \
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
            "0.529594, 0.5814043, 0.6858428, 0.94204", \
            "0.5355873, 0.5874199, 0.6918335, 0.9480469", \
            "0.5599925, 0.6117873, 0.7161722, 0.9724317", \
            "0.6348934, 0.686744, 0.7911424, 1.047382", \
            "0.7345428, 0.7863395, 0.8907253, 1.146984", \
            "0.8214099, 0.8732556, 0.9776328, 1.233844" \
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
            "0.04000138, 0.09902293, 0.2400774, 0.5979386", \
            "0.03999682, 0.0990988, 0.24007, 0.5979634", \
            "0.03994337, 0.09908749, 0.240332, 0.5979728", \
            "0.03998732, 0.09918966, 0.2401705, 0.5979593", \
            "0.039959, 0.09913862, 0.2402846, 0.597975", \
            "0.04001221, 0.09912928, 0.2403249, 0.5977319" \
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
            "0.3770215, 0.4114588, 0.4670366, 0.59149", \
            "0.3825268, 0.4168994, 0.4724826, 0.5969333", \
            "0.4092632, 0.4436685, 0.4992625, 0.623591", \
            "0.5138026, 0.5482898, 0.6038176, 0.7281631", \
            "0.6894833, 0.7238162, 0.7793269, 0.9036215", \
            "0.8654425, 0.8997952, 0.9551965, 1.079562" \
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
            "0.02769905, 0.05646923, 0.1169979, 0.2747834", \
            "0.02783033, 0.05646747, 0.1169988, 0.2747877", \
            "0.02775709, 0.05646865, 0.1170054, 0.2747287", \
            "0.0278247, 0.05648931, 0.116907, 0.2747828", \
            "0.02783655, 0.05645704, 0.1170163, 0.2747372", \
            "0.02780311, 0.05646829, 0.1170238, 0.2746276" \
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
      capacitance : 0.001793619;
      clock : true;
      rise_capacitance : 0.001793619;
      fall_capacitance : 0.001686709;
      max_transition : 3.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001838169;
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
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.5042858, 0.5571534, 0.6620035, 0.9189477", \
            "0.5106343, 0.5634966, 0.6683842, 0.925261", \
            "0.5360672, 0.5889026, 0.6938396, 0.9506882", \
            "0.6295192, 0.6822853, 0.7871697, 1.044177", \
            "0.842416, 0.8952822, 1.000137, 1.2569", \
            "1.082803, 1.135704, 1.240692, 1.497398", \
            "1.256634, 1.309639, 1.41456, 1.671448" \
          );
        }
        rise_transition (dfxbp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.04293196, 0.1019349, 0.2429248, 0.600622", \
            "0.04298526, 0.1019353, 0.243179, 0.6005952", \
            "0.04298771, 0.1019299, 0.2428223, 0.6005375", \
            "0.04300155, 0.1019191, 0.2428007, 0.6005634", \
            "0.04315432, 0.1019669, 0.2431111, 0.6005504", \
            "0.04320863, 0.1020538, 0.2429117, 0.6000924", \
            "0.04339998, 0.1021504, 0.242984, 0.6004251" \
          );
        }
        cell_fall (dfxbp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.5424855, 0.580621, 0.6406499, 0.7676067", \
            "0.5487588, 0.586875, 0.6469101, 0.7739325", \
            "0.5740123, 0.6121427, 0.6721289, 0.7991374", \
            "0.6658559, 0.703936, 0.7639055, 0.8909518", \
            "0.8729691, 0.9111466, 0.9711945, 1.098266", \
            "1.104557, 1.142668, 1.20269, 1.329622", \
            "1.267955, 1.306095, 1.366122, 1.49309" \
          );
        }
        fall_transition (dfxbp_1_clk_q) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.03341417, 0.06365239, 0.1251853, 0.2793763", \
            "0.03345913, 0.06362632, 0.1252175, 0.2795353", \
            "0.03342043, 0.0635441, 0.1251625, 0.2795111", \
            "0.033461, 0.06354746, 0.125185, 0.2795343", \
            "0.03348631, 0.06360244, 0.125217, 0.2794594", \
            "0.03352247, 0.06368143, 0.1252237, 0.2794962", \
            "0.03343216, 0.06362182, 0.1252133, 0.2795371" \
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
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.5942604, 0.6285229, 0.6838884, 0.8079897", \
            "0.6006194, 0.6348618, 0.6902012, 0.8143407", \
            "0.6260531, 0.6602575, 0.7156915, 0.8397586", \
            "0.7195077, 0.7536646, 0.8090077, 0.933255", \
            "0.9323838, 0.9666204, 1.021977, 1.145985", \
            "1.172832, 1.207033, 1.262502, 1.386563", \
            "1.346757, 1.380999, 1.436399, 1.560515" \
          );
        }
        fall_transition (dfxbp_1_clk_q_n) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.0291899, 0.05789039, 0.118415, 0.276427", \
            "0.02917813, 0.05791277, 0.1184282, 0.2764946", \
            "0.02917695, 0.05788787, 0.1185381, 0.2764115", \
            "0.02917625, 0.05791323, 0.1184382, 0.2764998", \
            "0.02916652, 0.05789581, 0.1185464, 0.2764462", \
            "0.02910484, 0.0579243, 0.1185136, 0.2764485", \
            "0.02925146, 0.05793453, 0.1184613, 0.2764575" \
          );
        }
        cell_rise (dfxbp_1_clk_q_n) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.6407977, 0.691182, 0.7951386, 1.050926", \
            "0.6471462, 0.6974337, 0.8015241, 1.05732", \
            "0.6723718, 0.722697, 0.8266807, 1.082411", \
            "0.7642136, 0.8145064, 0.9185506, 1.174341", \
            "0.9714877, 1.021675, 1.125751, 1.381632", \
            "1.202912, 1.253224, 1.357168, 1.613045", \
            "1.366356, 1.41667, 1.520593, 1.776357" \
          );
        }
        rise_transition (dfxbp_1_clk_q_n) {
          index_1 ( \
            "0.005, 0.02, 0.08, 0.3, 1, 2.25, 3.5" \
          );
          index_2 ( \
            "0.0005, 0.005, 0.015, 0.04" \
          );
          values ( \
            "0.03706176, 0.09824594, 0.2406418, 0.598815", \
            "0.03716948, 0.09820513, 0.2403656, 0.5988849", \
            "0.03717461, 0.09817418, 0.2406894, 0.5983713", \
            "0.03717974, 0.09817392, 0.240556, 0.598907", \
            "0.03722178, 0.09820361, 0.2406695, 0.5989079", \
            "0.03719973, 0.09828658, 0.2406467, 0.598933", \
            "0.03717902, 0.09827225, 0.2406382, 0.5983885" \
          );
        }
      }
    }
  }
}
