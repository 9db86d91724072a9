/* SAPIX cell library, corner ss (mos_ss, 1.08 V, 125 C), written by flow/char.tcl
   from ngspice runs of the cells' netlists with the IHP SG13G2 models. */
library (sapix_ss) {
  delay_model : table_lookup;
  technology (cmos);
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
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (sapix_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sapix_ss;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sapix_buf_1) {
    area : 26.6112;
    cell_leakage_power : 597.441;
    leakage_power () {
      value : 599.739;
      when : "!A";
    }
    leakage_power () {
      value : 595.143;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0858373, 0.187054, 0.254533, 0.365603, 0.550885, 0.859838, 1.37703", \
            "0.123359, 0.224802, 0.292374, 0.403719, 0.589526, 0.899789, 1.41501", \
            "0.150463, 0.2524, 0.320068, 0.431356, 0.617573, 0.926156, 1.44117", \
            "0.1921, 0.295237, 0.362938, 0.474322, 0.660307, 0.971146, 1.48379", \
            "0.25253, 0.359255, 0.426828, 0.538173, 0.724303, 1.03469, 1.54897", \
            "0.335485, 0.45216, 0.51935, 0.630343, 0.816347, 1.12608, 1.64156", \
            "0.443599, 0.582318, 0.649882, 0.759422, 0.944056, 1.25176, 1.76518" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029261, 0.164235, 0.259368, 0.416906, 0.680683, 1.12028, 1.85268", \
            "0.0312489, 0.164571, 0.259611, 0.416893, 0.680687, 1.12035, 1.85326", \
            "0.033805, 0.16504, 0.259927, 0.417206, 0.680903, 1.12048, 1.85322", \
            "0.0395611, 0.166298, 0.260934, 0.417863, 0.681456, 1.12076, 1.85338", \
            "0.0501454, 0.169067, 0.262314, 0.419304, 0.6823, 1.12121, 1.85371", \
            "0.0702985, 0.176638, 0.266009, 0.421053, 0.684304, 1.12316, 1.85478", \
            "0.1004, 0.197265, 0.278896, 0.427924, 0.688373, 1.12527, 1.85675" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0928089, 0.182235, 0.240044, 0.334937, 0.493429, 0.758272, 1.19904", \
            "0.130956, 0.22139, 0.279293, 0.374422, 0.533286, 0.798601, 1.24037", \
            "0.158467, 0.250101, 0.308141, 0.403317, 0.562424, 0.826492, 1.26821", \
            "0.200261, 0.294019, 0.352235, 0.447617, 0.606538, 0.871788, 1.31225", \
            "0.259992, 0.358354, 0.416572, 0.512026, 0.671139, 0.936543, 1.37746", \
            "0.340623, 0.449101, 0.507538, 0.602826, 0.761911, 1.02686, 1.46795", \
            "0.443384, 0.572039, 0.632161, 0.727109, 0.884565, 1.1482, 1.58664" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282821, 0.135603, 0.212098, 0.338978, 0.551756, 0.906144, 1.497", \
            "0.0306364, 0.136171, 0.212437, 0.339032, 0.551856, 0.9064, 1.49721", \
            "0.0334071, 0.137177, 0.213059, 0.339686, 0.551861, 0.906539, 1.49701", \
            "0.0387841, 0.13928, 0.214461, 0.340641, 0.552943, 0.906663, 1.49763", \
            "0.0493573, 0.143366, 0.217112, 0.342426, 0.554513, 0.908064, 1.49823", \
            "0.066779, 0.152271, 0.22291, 0.345654, 0.556973, 0.909785, 1.49983", \
            "0.0981936, 0.174816, 0.239242, 0.356211, 0.562448, 0.914364, 1.50377" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00706403, 0.00751438, 0.00750855, 0.00760857, 0.00756515, 0.00759807, 0.00758175", \
            "0.00668172, 0.00709488, 0.00717125, 0.00718816, 0.00734524, 0.00734401, 0.00731017", \
            "0.00659356, 0.00698744, 0.00707008, 0.00708072, 0.00725055, 0.00709557, 0.00721643", \
            "0.00660757, 0.00695791, 0.00704799, 0.00708267, 0.00725145, 0.00738144, 0.00722565", \
            "0.00684699, 0.00713717, 0.00722928, 0.00729072, 0.00747517, 0.00762575, 0.00742957", \
            "0.00757064, 0.0077846, 0.00787965, 0.00800428, 0.00812492, 0.00816611, 0.00807799", \
            "0.00928235, 0.00930512, 0.00935782, 0.00941069, 0.00942511, 0.00956864, 0.00968674" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00686657, 0.00731932, 0.00734345, 0.00734739, 0.00737817, 0.00737935, 0.00755176", \
            "0.00651171, 0.00695265, 0.00701773, 0.0070323, 0.00713396, 0.00726832, 0.007207", \
            "0.00643235, 0.00686399, 0.00693412, 0.00698555, 0.00705499, 0.0071097, 0.00721641", \
            "0.00644339, 0.00684026, 0.00692529, 0.00698497, 0.00704465, 0.00730495, 0.00725654", \
            "0.00667796, 0.00699607, 0.00709341, 0.00716354, 0.00728978, 0.00754632, 0.00752453", \
            "0.00735217, 0.00759067, 0.00770039, 0.00782005, 0.00796775, 0.00806468, 0.00799193", \
            "0.00900457, 0.00905105, 0.0090788, 0.00914004, 0.00916099, 0.00934427, 0.00941026" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00444009;
      rise_capacitance : 0.00443235;
      rise_capacitance_range (0.00398789, 0.00455016);
      fall_capacitance : 0.00444783;
      fall_capacitance_range (0.0041946, 0.00508121);
      max_transition : 2.5074;
    }
  }
  cell (sapix_buf_2) {
    area : 31.4496;
    cell_leakage_power : 897.307;
    leakage_power () {
      value : 1067.07;
      when : "!A";
    }
    leakage_power () {
      value : 727.545;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.6;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0980182, 0.204983, 0.272611, 0.383802, 0.56974, 0.879554, 1.39387", \
            "0.139664, 0.247013, 0.314656, 0.426046, 0.612047, 0.921473, 1.43818", \
            "0.170818, 0.279289, 0.346943, 0.45829, 0.644365, 0.954291, 1.47049", \
            "0.219135, 0.330392, 0.397987, 0.509262, 0.695108, 1.00502, 1.5207", \
            "0.290114, 0.407822, 0.475226, 0.586255, 0.772055, 1.08153, 1.59638", \
            "0.389301, 0.521246, 0.58842, 0.698961, 0.88428, 1.19391, 1.7082", \
            "0.522655, 0.682396, 0.751111, 0.860684, 1.0449, 1.35281, 1.8654" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0290119, 0.164106, 0.259111, 0.416492, 0.680226, 1.11992, 1.85279", \
            "0.0317342, 0.164467, 0.25926, 0.416508, 0.68027, 1.11967, 1.85276", \
            "0.0353525, 0.165265, 0.259717, 0.4169, 0.680362, 1.11984, 1.85253", \
            "0.0424742, 0.167136, 0.260915, 0.417691, 0.681029, 1.12013, 1.85252", \
            "0.0555978, 0.171419, 0.263235, 0.419136, 0.681924, 1.12109, 1.85334", \
            "0.0764543, 0.181709, 0.269434, 0.422813, 0.68471, 1.12312, 1.8545", \
            "0.113244, 0.211783, 0.287063, 0.433477, 0.689977, 1.12643, 1.85733" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.108403, 0.206725, 0.264982, 0.360113, 0.519101, 0.783835, 1.2248", \
            "0.150594, 0.249768, 0.308045, 0.403388, 0.562308, 0.826896, 1.26804", \
            "0.182484, 0.283297, 0.341666, 0.437034, 0.596123, 0.860713, 1.30296", \
            "0.231814, 0.335937, 0.39446, 0.489898, 0.648824, 0.913745, 1.35601", \
            "0.303642, 0.414512, 0.47326, 0.56866, 0.727585, 0.992199, 1.43418", \
            "0.402925, 0.526774, 0.586165, 0.681398, 0.840009, 1.10445, 1.54624", \
            "0.533068, 0.681307, 0.743599, 0.838971, 0.996817, 1.25981, 1.69906" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0308935, 0.138821, 0.214601, 0.341109, 0.553726, 0.908232, 1.49913", \
            "0.0333594, 0.139375, 0.214914, 0.341291, 0.553813, 0.908037, 1.49931", \
            "0.0368642, 0.140769, 0.215766, 0.341568, 0.553853, 0.908347, 1.49934", \
            "0.0436961, 0.143762, 0.217784, 0.343029, 0.554819, 0.908776, 1.49934", \
            "0.0562528, 0.149977, 0.221795, 0.345535, 0.556476, 0.910086, 1.50048", \
            "0.0780025, 0.16339, 0.230916, 0.350703, 0.559775, 0.912577, 1.50202", \
            "0.113291, 0.193486, 0.252335, 0.365413, 0.567085, 0.917821, 1.5065" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0108696, 0.0117934, 0.0118774, 0.0118744, 0.011993, 0.0120425, 0.0120963", \
            "0.0105148, 0.0113374, 0.0114632, 0.0115775, 0.011654, 0.011671, 0.0116953", \
            "0.0104065, 0.0111592, 0.0113088, 0.011445, 0.0114239, 0.0114753, 0.0115934", \
            "0.0103994, 0.0110372, 0.0112009, 0.0113536, 0.0113458, 0.0118198, 0.0115484", \
            "0.0106379, 0.011109, 0.0112622, 0.0114348, 0.0114914, 0.0119362, 0.0116652", \
            "0.0113913, 0.0116392, 0.0117837, 0.0119312, 0.0121447, 0.0126312, 0.0123933", \
            "0.0133509, 0.0131669, 0.0132936, 0.0134498, 0.0135498, 0.0137851, 0.0138407" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0102649, 0.0112483, 0.0113394, 0.0113598, 0.0113278, 0.0118492, 0.0116672", \
            "0.00993078, 0.0108322, 0.0109598, 0.0110741, 0.0110163, 0.0115637, 0.0118166", \
            "0.0098393, 0.0106774, 0.0108262, 0.0109371, 0.0109111, 0.0114536, 0.0119702", \
            "0.00984602, 0.0105645, 0.0107346, 0.0108708, 0.0109247, 0.0111459, 0.0120598", \
            "0.0100907, 0.0106124, 0.0107859, 0.0109532, 0.0110433, 0.0112759, 0.012259", \
            "0.0108508, 0.0110803, 0.0112415, 0.0114126, 0.0116014, 0.0120461, 0.0126334", \
            "0.0127188, 0.0125667, 0.0126332, 0.01284, 0.0130205, 0.0133086, 0.0133602" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00444507;
      rise_capacitance : 0.00444084;
      rise_capacitance_range (0.00392669, 0.00462866);
      fall_capacitance : 0.0044493;
      fall_capacitance_range (0.00425728, 0.00497331);
      max_transition : 2.5074;
    }
  }
  cell (sapix_buf_4) {
    area : 45.9648;
    cell_leakage_power : 1794.48;
    leakage_power () {
      value : 2134.13;
      when : "!A";
    }
    leakage_power () {
      value : 1454.83;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.089862, 0.198509, 0.266128, 0.377287, 0.563061, 0.872045, 1.3871", \
            "0.130709, 0.239919, 0.307522, 0.418847, 0.604863, 0.9141, 1.42843", \
            "0.160814, 0.271408, 0.339029, 0.450273, 0.636287, 0.945561, 1.4605", \
            "0.20729, 0.321022, 0.388614, 0.499871, 0.685641, 0.995508, 1.5092", \
            "0.275098, 0.396146, 0.463446, 0.57451, 0.760229, 1.06912, 1.58416", \
            "0.369604, 0.506, 0.572996, 0.683594, 0.868938, 1.17816, 1.69252", \
            "0.4965, 0.661572, 0.729738, 0.839489, 1.02333, 1.33128, 1.84396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0249765, 0.161647, 0.256617, 0.414153, 0.677709, 1.11763, 1.84997", \
            "0.0279701, 0.161987, 0.256843, 0.41423, 0.677974, 1.11727, 1.85004", \
            "0.0317846, 0.162779, 0.257212, 0.414394, 0.678006, 1.11748, 1.85043", \
            "0.039046, 0.164638, 0.258364, 0.415107, 0.678414, 1.11785, 1.85056", \
            "0.0518422, 0.168981, 0.260934, 0.416886, 0.679772, 1.11863, 1.85093", \
            "0.072401, 0.180033, 0.267264, 0.420296, 0.682161, 1.12064, 1.85192", \
            "0.105482, 0.204801, 0.285458, 0.429336, 0.687501, 1.12363, 1.85534" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0995847, 0.199462, 0.257624, 0.352691, 0.511624, 0.776589, 1.21763", \
            "0.141086, 0.241945, 0.30013, 0.395377, 0.554357, 0.819106, 1.25982", \
            "0.171988, 0.274673, 0.332945, 0.428228, 0.587313, 0.851992, 1.2936", \
            "0.219501, 0.32587, 0.384283, 0.479655, 0.638501, 0.903346, 1.34565", \
            "0.288344, 0.401945, 0.460497, 0.55581, 0.714717, 0.979299, 1.42151", \
            "0.382932, 0.510512, 0.5696, 0.664611, 0.823305, 1.08798, 1.52944", \
            "0.507025, 0.659675, 0.721237, 0.816285, 0.974063, 1.23691, 1.6757" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0269197, 0.136291, 0.212154, 0.338802, 0.551285, 0.905833, 1.49689", \
            "0.0294523, 0.136915, 0.212412, 0.338822, 0.551505, 0.905988, 1.49705", \
            "0.0331431, 0.138231, 0.213342, 0.339459, 0.551707, 0.906191, 1.49694", \
            "0.0397165, 0.14116, 0.215125, 0.340606, 0.552589, 0.906654, 1.4972", \
            "0.0524745, 0.146905, 0.219024, 0.343234, 0.554424, 0.908051, 1.49817", \
            "0.0733982, 0.159859, 0.227602, 0.348323, 0.557554, 0.910166, 1.50008", \
            "0.107983, 0.188214, 0.248703, 0.359873, 0.565408, 0.915317, 1.50356" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0195826, 0.0214876, 0.021635, 0.0216301, 0.0216897, 0.0215432, 0.0213301", \
            "0.0189241, 0.0205947, 0.0208316, 0.0210055, 0.0208288, 0.0212536, 0.0212611", \
            "0.0187466, 0.0202607, 0.0205392, 0.0208201, 0.0208161, 0.0207992, 0.0210232", \
            "0.0187825, 0.0200498, 0.0203557, 0.0206621, 0.0206358, 0.0209781, 0.0210079", \
            "0.0193206, 0.0202332, 0.0205226, 0.0208559, 0.0209678, 0.0213927, 0.021325", \
            "0.021024, 0.0213472, 0.0216152, 0.021906, 0.0224143, 0.0228887, 0.0227283", \
            "0.0248787, 0.0243997, 0.024654, 0.0249087, 0.0250119, 0.0254464, 0.0255294" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0189054, 0.0209382, 0.0211055, 0.0211112, 0.0211134, 0.0221325, 0.0216304", \
            "0.0182967, 0.0201276, 0.0203664, 0.0205791, 0.0204956, 0.0216515, 0.0218325", \
            "0.0181513, 0.0198385, 0.0201209, 0.0203471, 0.0202632, 0.0212344, 0.0222434", \
            "0.0182138, 0.0196429, 0.0199629, 0.0202373, 0.02027, 0.0209213, 0.0225133", \
            "0.0187829, 0.0197701, 0.0201024, 0.0204288, 0.0205643, 0.0212319, 0.0229779", \
            "0.0203517, 0.0207614, 0.0210651, 0.0213976, 0.021835, 0.0227691, 0.0236249", \
            "0.0242042, 0.0236152, 0.0239077, 0.0242344, 0.0245043, 0.0250258, 0.0250651" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00847926;
      rise_capacitance : 0.00851143;
      rise_capacitance_range (0.00839632, 0.00973435);
      fall_capacitance : 0.0084471;
      fall_capacitance_range (0.0080613, 0.00930935);
      max_transition : 2.5074;
    }
  }
  cell (sapix_fill_1) {
    area : 2.4192;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sapix_fill_2) {
    area : 4.8384;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sapix_fill_4) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sapix_inv_1) {
    area : 14.5152;
    cell_leakage_power : 297.57;
    leakage_power () {
      value : 132.4;
      when : "!A";
    }
    leakage_power () {
      value : 462.741;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0363016, 0.135009, 0.202242, 0.313019, 0.498736, 0.80751, 1.32208", \
            "0.0646287, 0.18319, 0.252366, 0.364076, 0.549853, 0.859141, 1.3748", \
            "0.0828388, 0.223629, 0.298034, 0.413339, 0.600657, 0.910279, 1.42582", \
            "0.108955, 0.288948, 0.375506, 0.502457, 0.698347, 1.01217, 1.52824", \
            "0.144015, 0.388024, 0.496933, 0.648787, 0.86988, 1.2038, 1.73099", \
            "0.187316, 0.530767, 0.676624, 0.87237, 1.1436, 1.52975, 2.10292", \
            "0.237556, 0.727418, 0.931279, 1.19814, 1.55479, 2.03941, 2.71825" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251038, 0.160353, 0.255601, 0.413175, 0.676992, 1.11626, 1.84905", \
            "0.0411161, 0.170085, 0.261224, 0.415435, 0.677519, 1.11678, 1.84925", \
            "0.0547721, 0.187748, 0.276185, 0.425571, 0.682449, 1.11794, 1.8496", \
            "0.0783598, 0.224569, 0.312918, 0.458236, 0.705927, 1.13048, 1.85391", \
            "0.118464, 0.290742, 0.38529, 0.533345, 0.775471, 1.18426, 1.88565", \
            "0.18259, 0.40277, 0.511787, 0.673724, 0.925354, 1.33061, 2.0066", \
            "0.287318, 0.588915, 0.723308, 0.913623, 1.19656, 1.62678, 2.30705" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0334589, 0.11794, 0.175353, 0.270005, 0.428708, 0.692568, 1.13223", \
            "0.0608329, 0.165654, 0.225324, 0.321037, 0.479739, 0.743922, 1.18501", \
            "0.0787178, 0.204808, 0.269972, 0.369763, 0.530497, 0.794961, 1.23556", \
            "0.104932, 0.26783, 0.344827, 0.456485, 0.626678, 0.896481, 1.33799", \
            "0.141153, 0.363938, 0.462051, 0.597648, 0.793044, 1.08439, 1.53927", \
            "0.18781, 0.504191, 0.636928, 0.813753, 1.0569, 1.39966, 1.90211", \
            "0.244576, 0.701604, 0.888798, 1.13215, 1.45548, 1.89124, 2.49589" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204577, 0.129232, 0.205952, 0.333098, 0.545835, 0.900409, 1.49122", \
            "0.035683, 0.140261, 0.212918, 0.336298, 0.546769, 0.900567, 1.49164", \
            "0.0487795, 0.158269, 0.228955, 0.347922, 0.552933, 0.902697, 1.49209", \
            "0.0714224, 0.194035, 0.26609, 0.382503, 0.579696, 0.918392, 1.49821", \
            "0.11068, 0.257677, 0.336253, 0.45711, 0.652208, 0.978492, 1.53649", \
            "0.174837, 0.365744, 0.457913, 0.593185, 0.799968, 1.12787, 1.66762", \
            "0.279441, 0.546964, 0.661811, 0.824366, 1.06105, 1.41696, 1.97038" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00229647, 0.00259101, 0.00261535, 0.00262415, 0.00261563, 0.00266943, 0.0026258", \
            "0.00207842, 0.00239781, 0.00247386, 0.00254198, 0.00257456, 0.00264036, 0.00261466", \
            "0.00207368, 0.00230856, 0.00238965, 0.00246026, 0.0025232, 0.00253629, 0.00268042", \
            "0.00216185, 0.00224125, 0.00230623, 0.00238115, 0.0024617, 0.00252097, 0.00259928", \
            "0.00245203, 0.0022842, 0.00229607, 0.00233265, 0.00239186, 0.00245897, 0.00251853", \
            "0.00317713, 0.00261438, 0.0025207, 0.00245813, 0.00243544, 0.00245245, 0.00248627", \
            "0.00487891, 0.00362879, 0.00334121, 0.00308002, 0.00286266, 0.00271312, 0.00263166" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00194325, 0.00222286, 0.00223712, 0.00225246, 0.00223271, 0.00225067, 0.00212991", \
            "0.00167744, 0.00204584, 0.0021153, 0.00218866, 0.00221989, 0.00229989, 0.00227206", \
            "0.00166235, 0.00195327, 0.00204078, 0.00210994, 0.00217179, 0.00217851, 0.00233473", \
            "0.00175236, 0.00187309, 0.00195196, 0.00203482, 0.00211805, 0.00217732, 0.00229488", \
            "0.00206343, 0.00190907, 0.00193333, 0.0019832, 0.00205187, 0.00212393, 0.00222035", \
            "0.00282781, 0.00226588, 0.00217163, 0.00211523, 0.00210207, 0.00212918, 0.00216211", \
            "0.00459022, 0.00337418, 0.00307325, 0.00279732, 0.00257153, 0.0024208, 0.00234338" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00445774;
      rise_capacitance : 0.00446336;
      rise_capacitance_range (0.00436918, 0.00519617);
      fall_capacitance : 0.00445212;
      fall_capacitance_range (0.00442137, 0.00469885);
      max_transition : 2.5074;
    }
  }
  cell (sapix_inv_2) {
    area : 19.3536;
    cell_leakage_power : 595.137;
    leakage_power () {
      value : 264.801;
      when : "!A";
    }
    leakage_power () {
      value : 925.473;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.6;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0310854, 0.132667, 0.199882, 0.310671, 0.496226, 0.805055, 1.31972", \
            "0.056326, 0.180785, 0.250005, 0.361739, 0.547516, 0.8568, 1.37241", \
            "0.072035, 0.220989, 0.295597, 0.410977, 0.598343, 0.90794, 1.42349", \
            "0.0941174, 0.285859, 0.372778, 0.499962, 0.695976, 1.00983, 1.52588", \
            "0.122987, 0.38415, 0.493644, 0.645935, 0.867322, 1.20141, 1.72866", \
            "0.157382, 0.525567, 0.672401, 0.868866, 1.1406, 1.52709, 2.10047", \
            "0.196146, 0.720284, 0.925496, 1.19356, 1.55102, 2.03623, 2.71549" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0195515, 0.157534, 0.252777, 0.410238, 0.674102, 1.11359, 1.84617", \
            "0.0347282, 0.167404, 0.258522, 0.412711, 0.674736, 1.11389, 1.84642", \
            "0.0474085, 0.185248, 0.273554, 0.422744, 0.679699, 1.11519, 1.8468", \
            "0.0692282, 0.221922, 0.310455, 0.455639, 0.703242, 1.12763, 1.85111", \
            "0.105715, 0.28763, 0.382606, 0.530655, 0.773033, 1.18174, 1.88289", \
            "0.165181, 0.399186, 0.508564, 0.670766, 0.922624, 1.32793, 2.00388", \
            "0.260978, 0.584071, 0.719475, 0.910525, 1.19354, 1.62417, 2.30461" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0287953, 0.115879, 0.173273, 0.267946, 0.426628, 0.690435, 1.1301", \
            "0.0531764, 0.16348, 0.223234, 0.318971, 0.477672, 0.741849, 1.18293", \
            "0.0687545, 0.202413, 0.267771, 0.367664, 0.528445, 0.792891, 1.23349", \
            "0.0911985, 0.264985, 0.34234, 0.454232, 0.624561, 0.894407, 1.33595", \
            "0.121473, 0.36027, 0.459024, 0.595035, 0.79072, 1.08224, 1.5372", \
            "0.159189, 0.499389, 0.633013, 0.810479, 1.05415, 1.39725, 1.89991", \
            "0.204982, 0.694686, 0.883273, 1.12788, 1.45196, 1.88833, 2.49338" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0159807, 0.126959, 0.203699, 0.330726, 0.543422, 0.898016, 1.48891", \
            "0.0303856, 0.138096, 0.210698, 0.333973, 0.544542, 0.898185, 1.48933", \
            "0.0425355, 0.156221, 0.226937, 0.345854, 0.550802, 0.900491, 1.48979", \
            "0.0636879, 0.192022, 0.264061, 0.380505, 0.577478, 0.916149, 1.49595", \
            "0.0997175, 0.255397, 0.334194, 0.455181, 0.6501, 0.976446, 1.53436", \
            "0.158874, 0.362925, 0.45537, 0.591011, 0.797979, 1.12583, 1.66563", \
            "0.255815, 0.543489, 0.658574, 0.821842, 1.05894, 1.4149, 1.9683" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0038706, 0.00456897, 0.00461737, 0.00463451, 0.00461468, 0.00463381, 0.00429869", \
            "0.00352497, 0.00419182, 0.00434122, 0.00447476, 0.00453724, 0.00466732, 0.00461843", \
            "0.00355433, 0.00402046, 0.00417874, 0.00431596, 0.00443894, 0.00446251, 0.0047477", \
            "0.00377696, 0.00389544, 0.00402024, 0.00416502, 0.00432095, 0.00443506, 0.00458828", \
            "0.00441866, 0.00399236, 0.00401003, 0.00407716, 0.00418902, 0.00431765, 0.00443164", \
            "0.0059717, 0.00466567, 0.00447029, 0.00433842, 0.00428642, 0.00431328, 0.00437451", \
            "0.00952939, 0.00671198, 0.00612501, 0.00559319, 0.0051509, 0.00484445, 0.0046753" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0031734, 0.00385907, 0.00388642, 0.00391754, 0.003875, 0.00391357, 0.00365996", \
            "0.00273265, 0.00351214, 0.00364938, 0.00379427, 0.00385516, 0.00401453, 0.0039554", \
            "0.00274834, 0.00333327, 0.00350537, 0.00364072, 0.0037615, 0.00377279, 0.00408402", \
            "0.00298111, 0.00318285, 0.00333567, 0.00349632, 0.00365797, 0.00377359, 0.00400591", \
            "0.00366627, 0.00326769, 0.00330938, 0.00340259, 0.00353422, 0.00367294, 0.00386136", \
            "0.00529677, 0.00399706, 0.00379906, 0.00367837, 0.00364458, 0.00369146, 0.00375093", \
            "0.00893429, 0.00623355, 0.00561744, 0.00505559, 0.0045965, 0.00428497, 0.00412355" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00845692;
      rise_capacitance : 0.00848675;
      rise_capacitance_range (0.00831135, 0.00985676);
      fall_capacitance : 0.00842708;
      fall_capacitance_range (0.00696912, 0.00855758);
      max_transition : 2.5074;
    }
  }
  cell (sapix_inv_4) {
    area : 29.0304;
    cell_leakage_power : 1190.14;
    leakage_power () {
      value : 529.345;
      when : "!A";
    }
    leakage_power () {
      value : 1850.94;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 1.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0277697, 0.131076, 0.198285, 0.308996, 0.494559, 0.803347, 1.31802", \
            "0.0508268, 0.179147, 0.2484, 0.360155, 0.545934, 0.855217, 1.37058", \
            "0.0648023, 0.219192, 0.293939, 0.409373, 0.596777, 0.906357, 1.42183", \
            "0.0841192, 0.283743, 0.370919, 0.498265, 0.694368, 1.00824, 1.52429", \
            "0.108543, 0.381447, 0.491393, 0.643989, 0.865583, 1.19979, 1.72708", \
            "0.137363, 0.521916, 0.669502, 0.866459, 1.13856, 1.52529, 2.09881", \
            "0.168993, 0.715363, 0.921519, 1.19041, 1.54844, 2.03406, 2.71361" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0162535, 0.155598, 0.250815, 0.40836, 0.671992, 1.11161, 1.84386", \
            "0.0308343, 0.165642, 0.256642, 0.410837, 0.672832, 1.11192, 1.84475", \
            "0.0427009, 0.183479, 0.271722, 0.420915, 0.677817, 1.11332, 1.84484", \
            "0.0635693, 0.22004, 0.308743, 0.45385, 0.701405, 1.12569, 1.84921", \
            "0.0977864, 0.285673, 0.380835, 0.528802, 0.771382, 1.18002, 1.88101", \
            "0.152691, 0.397053, 0.506322, 0.668927, 0.920784, 1.3262, 2.00203", \
            "0.243224, 0.581173, 0.716834, 0.908597, 1.19149, 1.6224, 2.30295" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0258888, 0.114532, 0.171938, 0.266604, 0.425259, 0.689065, 1.12874", \
            "0.0482043, 0.162065, 0.221868, 0.317624, 0.476325, 0.740498, 1.18158", \
            "0.0621816, 0.200841, 0.266334, 0.366293, 0.527107, 0.791543, 1.23215", \
            "0.0820457, 0.263095, 0.34071, 0.452758, 0.623179, 0.893055, 1.33461", \
            "0.108125, 0.357852, 0.457002, 0.593321, 0.789197, 1.08084, 1.53585", \
            "0.140524, 0.496116, 0.630381, 0.808326, 1.05234, 1.39568, 1.89847", \
            "0.17853, 0.690091, 0.87964, 1.12495, 1.44959, 1.88642, 2.49173" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0133892, 0.125353, 0.202169, 0.329089, 0.541767, 0.896398, 1.48736", \
            "0.0270669, 0.136646, 0.209144, 0.332406, 0.543014, 0.896556, 1.48775", \
            "0.0384028, 0.154743, 0.225517, 0.34442, 0.549337, 0.898982, 1.48821", \
            "0.0585521, 0.190561, 0.262621, 0.37911, 0.576013, 0.914612, 1.49441", \
            "0.092446, 0.253841, 0.332733, 0.453828, 0.648751, 0.975036, 1.5329", \
            "0.147651, 0.360841, 0.453541, 0.589472, 0.796591, 1.12442, 1.66426", \
            "0.238728, 0.540889, 0.656576, 0.820125, 1.05741, 1.41346, 1.96687" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00656315, 0.00813791, 0.0082343, 0.00816039, 0.00822844, 0.00826524, 0.00760939", \
            "0.00602394, 0.00739297, 0.00768976, 0.00795458, 0.00807612, 0.00833352, 0.00824619", \
            "0.00613833, 0.00705837, 0.00737111, 0.00764179, 0.00788364, 0.0079281, 0.00851414", \
            "0.00664938, 0.00681969, 0.00706396, 0.00734762, 0.00765351, 0.00787764, 0.00818102", \
            "0.00802687, 0.00702779, 0.00705529, 0.00718266, 0.00739909, 0.00764985, 0.00787079", \
            "0.0112929, 0.00839155, 0.00799017, 0.00771732, 0.00760549, 0.00765097, 0.00776605", \
            "0.0185408, 0.0125085, 0.0113178, 0.0102423, 0.00934671, 0.00872513, 0.00837833" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00553609, 0.00710859, 0.00716205, 0.00722512, 0.00713478, 0.00721868, 0.00669231", \
            "0.00481063, 0.0064217, 0.006695, 0.00698275, 0.00710258, 0.00742163, 0.00729887", \
            "0.00491261, 0.00607128, 0.00641282, 0.00667956, 0.00691849, 0.00693879, 0.00755939", \
            "0.00545264, 0.00578208, 0.00608223, 0.00639861, 0.00671677, 0.00694433, 0.00740712", \
            "0.00691122, 0.00596727, 0.00604281, 0.00622189, 0.00647732, 0.00674901, 0.00712008", \
            "0.0103061, 0.00744468, 0.00703764, 0.00678676, 0.00670989, 0.00679628, 0.00690627", \
            "0.017738, 0.0119449, 0.0106941, 0.00955743, 0.00862672, 0.00799553, 0.00766116" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0164455;
      rise_capacitance : 0.016507;
      rise_capacitance_range (0.016168, 0.0191453);
      fall_capacitance : 0.016384;
      fall_capacitance_range (0.0137929, 0.0165246);
      max_transition : 2.5074;
    }
  }
  cell (sapix_tap) {
    area : 4.8384;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (sapix_tiehi) {
    area : 12.096;
    cell_leakage_power : 2.80436;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (L_HI) {
      direction : output;
      function : "1";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
  cell (sapix_tielo) {
    area : 12.096;
    cell_leakage_power : 4.11474;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (L_LO) {
      direction : output;
      function : "0";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
