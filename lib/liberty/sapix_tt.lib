/* SAPIX cell library, corner tt (mos_tt, 1.20 V, 25 C), written by flow/char.tcl
   from ngspice runs of the cells' netlists with the IHP SG13G2 models. */
library (sapix_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.20;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  operating_conditions (sapix_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : sapix_tt;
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
    cell_leakage_power : 113.062;
    leakage_power () {
      value : 125.764;
      when : "!A";
    }
    leakage_power () {
      value : 100.361;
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
            "0.0564247, 0.121101, 0.164134, 0.234959, 0.353818, 0.550299, 0.876784", \
            "0.0864936, 0.151471, 0.194542, 0.265543, 0.384624, 0.5797, 0.9067", \
            "0.106752, 0.172213, 0.215361, 0.286353, 0.405582, 0.602613, 0.926612", \
            "0.136714, 0.203645, 0.246705, 0.317698, 0.436727, 0.633124, 0.957775", \
            "0.178568, 0.249605, 0.292624, 0.363624, 0.482071, 0.678742, 1.00376", \
            "0.234037, 0.314791, 0.357264, 0.427227, 0.544828, 0.740133, 1.06345", \
            "0.305402, 0.405943, 0.45105, 0.52139, 0.64015, 0.837118, 1.16391" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186555, 0.105353, 0.166678, 0.267974, 0.438031, 0.720845, 1.19277", \
            "0.0212311, 0.105864, 0.16689, 0.268217, 0.438015, 0.720783, 1.19292", \
            "0.0239154, 0.106336, 0.167436, 0.268685, 0.438293, 0.720836, 1.19217", \
            "0.0290011, 0.107471, 0.167997, 0.269225, 0.438711, 0.721564, 1.19284", \
            "0.0380572, 0.110784, 0.169578, 0.270171, 0.439746, 0.721665, 1.19387", \
            "0.0535538, 0.118155, 0.174988, 0.272382, 0.441394, 0.723822, 1.19416", \
            "0.0786846, 0.1427, 0.190903, 0.284561, 0.446913, 0.726227, 1.19695" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0616053, 0.116009, 0.150691, 0.207378, 0.303251, 0.461369, 0.724303", \
            "0.0919696, 0.147599, 0.182437, 0.239568, 0.33529, 0.49284, 0.757656", \
            "0.112125, 0.168918, 0.203832, 0.261035, 0.356814, 0.516424, 0.780878", \
            "0.141466, 0.200514, 0.235473, 0.292758, 0.388502, 0.547178, 0.812783", \
            "0.181771, 0.2456, 0.280804, 0.338053, 0.433523, 0.592281, 0.854562", \
            "0.234108, 0.307344, 0.343156, 0.399893, 0.494371, 0.650972, 0.910677", \
            "0.297172, 0.389796, 0.429329, 0.487837, 0.58332, 0.742477, 1.00586" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177085, 0.0820945, 0.128109, 0.204721, 0.332954, 0.547048, 0.903263", \
            "0.0203993, 0.0830089, 0.128765, 0.204957, 0.333319, 0.54689, 0.903099", \
            "0.0230552, 0.0841492, 0.129576, 0.205716, 0.333355, 0.547446, 0.903208", \
            "0.0281529, 0.0863986, 0.130796, 0.206709, 0.334165, 0.547953, 0.904406", \
            "0.0367693, 0.091144, 0.134133, 0.208564, 0.335764, 0.549397, 0.905374", \
            "0.0509938, 0.101776, 0.141584, 0.21265, 0.337418, 0.55103, 0.906967", \
            "0.0818711, 0.128893, 0.160771, 0.229023, 0.348368, 0.5563, 0.908966" \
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
            "0.00867149, 0.00926106, 0.00942624, 0.00939726, 0.00935526, 0.00920352, 0.00930708", \
            "0.00823081, 0.0087561, 0.00881832, 0.00909894, 0.00892156, 0.00902832, 0.0090396", \
            "0.00823876, 0.00871482, 0.00877992, 0.00900504, 0.00908987, 0.00880164, 0.00901608", \
            "0.00849796, 0.00888414, 0.00901482, 0.00926532, 0.0093243, 0.00917334, 0.00917406", \
            "0.00933745, 0.0096348, 0.00980508, 0.00992652, 0.00996942, 0.00998178, 0.00992718", \
            "0.0113155, 0.0113674, 0.0114128, 0.0114625, 0.0115521, 0.0117907, 0.0109643", \
            "0.0160882, 0.0158207, 0.015614, 0.0157163, 0.0160256, 0.0153764, 0.0158015" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00841547, 0.00902682, 0.00908094, 0.00919602, 0.00920006, 0.00898944, 0.00930216", \
            "0.00803533, 0.00860958, 0.00865812, 0.00885144, 0.00902348, 0.00889477, 0.0090132", \
            "0.00806225, 0.00859622, 0.00866778, 0.0087642, 0.00909784, 0.00872788, 0.00909882", \
            "0.00833432, 0.00879486, 0.0089079, 0.00911598, 0.00938826, 0.00927402, 0.0091185", \
            "0.0092089, 0.00954432, 0.00972, 0.0099027, 0.0100334, 0.00999894, 0.00985974", \
            "0.0112066, 0.0112917, 0.0113874, 0.0114014, 0.0114985, 0.0116861, 0.0109868", \
            "0.0159505, 0.0157676, 0.0154802, 0.0155921, 0.0158374, 0.0153097, 0.0155176" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00464518;
      rise_capacitance : 0.00465321;
      rise_capacitance_range (0.00452912, 0.00496449);
      fall_capacitance : 0.00463715;
      fall_capacitance_range (0.00429953, 0.00521346);
      max_transition : 2.5074;
    }
  }
  cell (sapix_buf_2) {
    area : 31.4496;
    cell_leakage_power : 175.944;
    leakage_power () {
      value : 212.837;
      when : "!A";
    }
    leakage_power () {
      value : 139.051;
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
            "0.0640177, 0.132414, 0.175534, 0.2463, 0.364704, 0.561166, 0.888655", \
            "0.0983839, 0.167472, 0.210591, 0.281561, 0.399778, 0.596591, 0.924381", \
            "0.12207, 0.192408, 0.235496, 0.306439, 0.424868, 0.620313, 0.947174", \
            "0.157562, 0.230748, 0.273718, 0.3445, 0.462881, 0.660019, 0.985227", \
            "0.207952, 0.287371, 0.330316, 0.400857, 0.519393, 0.715372, 1.04219", \
            "0.276729, 0.368767, 0.411922, 0.481913, 0.599287, 0.794982, 1.11975", \
            "0.366799, 0.480612, 0.526236, 0.596941, 0.713295, 0.90787, 1.23631" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0185157, 0.105274, 0.166428, 0.26783, 0.437554, 0.720728, 1.19174", \
            "0.0218302, 0.105893, 0.166649, 0.267839, 0.437445, 0.720834, 1.19203", \
            "0.0252748, 0.106693, 0.167075, 0.268378, 0.437884, 0.720818, 1.19225", \
            "0.0314978, 0.108564, 0.168431, 0.269076, 0.438127, 0.720592, 1.19246", \
            "0.0421172, 0.113475, 0.171147, 0.270152, 0.439651, 0.721595, 1.19331", \
            "0.0579818, 0.125575, 0.178347, 0.274559, 0.441899, 0.724057, 1.19424", \
            "0.0923464, 0.1526, 0.198964, 0.285481, 0.447823, 0.727653, 1.19773" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0722072, 0.132606, 0.167659, 0.224625, 0.319579, 0.478175, 0.74191", \
            "0.106925, 0.168638, 0.203744, 0.260985, 0.356198, 0.514523, 0.780596", \
            "0.130945, 0.194358, 0.229592, 0.286867, 0.382243, 0.540191, 0.80602", \
            "0.16659, 0.233282, 0.268607, 0.325971, 0.421255, 0.580673, 0.844642", \
            "0.216359, 0.289477, 0.325219, 0.382499, 0.477869, 0.636919, 0.901461", \
            "0.282985, 0.367436, 0.404594, 0.461808, 0.556567, 0.71455, 0.976605", \
            "0.367298, 0.471065, 0.512065, 0.571254, 0.665305, 0.823195, 1.0846" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0195472, 0.0845309, 0.129976, 0.206224, 0.334408, 0.547981, 0.904865", \
            "0.0226193, 0.085568, 0.130617, 0.206399, 0.334504, 0.548461, 0.905121", \
            "0.0259694, 0.087129, 0.131615, 0.207201, 0.334838, 0.548222, 0.904906", \
            "0.031876, 0.0902157, 0.133746, 0.208418, 0.335724, 0.549079, 0.905102", \
            "0.0425894, 0.0972155, 0.138651, 0.211049, 0.337605, 0.551049, 0.906102", \
            "0.0599218, 0.111674, 0.148622, 0.217878, 0.341597, 0.553178, 0.907847", \
            "0.0922236, 0.139432, 0.17358, 0.235317, 0.351629, 0.559613, 0.912968" \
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
            "0.0135146, 0.0147367, 0.0148073, 0.0151099, 0.0149126, 0.0149134, 0.0149712", \
            "0.013074, 0.0140579, 0.0142445, 0.0144582, 0.0144523, 0.0145879, 0.0146614", \
            "0.0130653, 0.013901, 0.0141371, 0.0141446, 0.0143384, 0.0142886, 0.01454", \
            "0.0133225, 0.013951, 0.0141785, 0.0143219, 0.0149948, 0.0145162, 0.0145926", \
            "0.0142017, 0.0145314, 0.0147171, 0.0150331, 0.0156164, 0.0153171, 0.0152012", \
            "0.0164782, 0.0162994, 0.0164482, 0.0166416, 0.0168171, 0.0170025, 0.0162151", \
            "0.0216209, 0.0198509, 0.0199307, 0.0199909, 0.0201079, 0.0201236, 0.0207013" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0127539, 0.0140574, 0.0141342, 0.0141974, 0.0145891, 0.0148625, 0.0143999", \
            "0.0123719, 0.0134626, 0.0136788, 0.0137016, 0.0142571, 0.0148478, 0.0142287", \
            "0.0123887, 0.0133449, 0.0135759, 0.0136703, 0.0141015, 0.0144371, 0.0145976", \
            "0.0127115, 0.0134138, 0.0136562, 0.013784, 0.0142255, 0.0152188, 0.0148126", \
            "0.0136717, 0.0139879, 0.0142132, 0.0144794, 0.015065, 0.0157444, 0.0153763", \
            "0.0160485, 0.0158251, 0.015988, 0.0162335, 0.01655, 0.0167247, 0.0161309", \
            "0.0212158, 0.0190438, 0.0191835, 0.0194864, 0.0193154, 0.0198055, 0.0201086" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00465174;
      rise_capacitance : 0.00466303;
      rise_capacitance_range (0.00461039, 0.00505013);
      fall_capacitance : 0.00464046;
      fall_capacitance_range (0.00434406, 0.00538405);
      max_transition : 2.5074;
    }
  }
  cell (sapix_buf_4) {
    area : 45.9648;
    cell_leakage_power : 351.889;
    leakage_power () {
      value : 425.675;
      when : "!A";
    }
    leakage_power () {
      value : 278.103;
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
            "0.0590976, 0.128559, 0.171655, 0.242553, 0.360631, 0.55719, 0.884291", \
            "0.0925674, 0.162904, 0.205977, 0.276969, 0.394762, 0.590466, 0.91826", \
            "0.115376, 0.187158, 0.230283, 0.301145, 0.419099, 0.614482, 0.941381", \
            "0.14942, 0.224329, 0.267305, 0.338166, 0.45631, 0.652729, 0.977825", \
            "0.197686, 0.279431, 0.322066, 0.392833, 0.510944, 0.70686, 1.03332", \
            "0.263242, 0.358211, 0.400974, 0.470852, 0.588179, 0.78384, 1.10856", \
            "0.349777, 0.466174, 0.51191, 0.58228, 0.69939, 0.893679, 1.22287" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0160396, 0.103783, 0.164964, 0.266351, 0.436228, 0.718915, 1.1907", \
            "0.0195394, 0.104309, 0.165256, 0.266514, 0.436085, 0.719099, 1.19101", \
            "0.0230241, 0.105163, 0.165806, 0.266813, 0.436544, 0.718912, 1.19054", \
            "0.029145, 0.107166, 0.166803, 0.267315, 0.436832, 0.719773, 1.19096", \
            "0.0400248, 0.11152, 0.169307, 0.269013, 0.43816, 0.719945, 1.1921", \
            "0.0574528, 0.124114, 0.175889, 0.271988, 0.43977, 0.722424, 1.19325", \
            "0.0820771, 0.149686, 0.195736, 0.286314, 0.445357, 0.726597, 1.19593" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0668014, 0.128153, 0.163134, 0.220049, 0.31505, 0.473525, 0.737124", \
            "0.100728, 0.163533, 0.198623, 0.255758, 0.350779, 0.509069, 0.775487", \
            "0.123888, 0.188595, 0.223692, 0.280964, 0.376235, 0.534367, 0.800489", \
            "0.158113, 0.226354, 0.261635, 0.318795, 0.414157, 0.573443, 0.838074", \
            "0.205694, 0.280754, 0.316334, 0.373493, 0.468868, 0.62776, 0.89255", \
            "0.269069, 0.35627, 0.392929, 0.450204, 0.544679, 0.702318, 0.964034", \
            "0.350112, 0.456352, 0.497112, 0.556085, 0.650381, 0.807868, 1.06958" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0171825, 0.082881, 0.128569, 0.204645, 0.333166, 0.546839, 0.903348", \
            "0.0203694, 0.0841153, 0.129288, 0.205221, 0.332921, 0.5472, 0.903714", \
            "0.0236287, 0.0856383, 0.13028, 0.205924, 0.333712, 0.546953, 0.903401", \
            "0.0295756, 0.0886989, 0.132383, 0.207227, 0.334665, 0.548032, 0.904038", \
            "0.0391811, 0.0949095, 0.136122, 0.209906, 0.336413, 0.549404, 0.905144", \
            "0.0561462, 0.108236, 0.146267, 0.216028, 0.338904, 0.551884, 0.907018", \
            "0.0823364, 0.135241, 0.169891, 0.234365, 0.349878, 0.55818, 0.911815" \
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
            "0.0244678, 0.0269557, 0.0271499, 0.0272908, 0.0274016, 0.0273679, 0.0275023", \
            "0.023686, 0.0256727, 0.0259676, 0.0259916, 0.0264185, 0.0269342, 0.0267389", \
            "0.0237212, 0.0253865, 0.0258086, 0.0258497, 0.026293, 0.0261086, 0.0265472", \
            "0.0243739, 0.0255444, 0.0259414, 0.0263167, 0.0265578, 0.026636, 0.0267322", \
            "0.0262946, 0.0267466, 0.0271303, 0.0278358, 0.0282374, 0.0282203, 0.0280009", \
            "0.0308326, 0.0303152, 0.0305601, 0.0308446, 0.0311249, 0.0314783, 0.0298748", \
            "0.0412948, 0.0376822, 0.0375862, 0.0377696, 0.0382356, 0.0378406, 0.0391189" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.023554, 0.0262334, 0.0263446, 0.0265517, 0.0273851, 0.0275765, 0.026965", \
            "0.0228903, 0.0250864, 0.0254987, 0.0255421, 0.0268326, 0.0276747, 0.0263696", \
            "0.0230051, 0.0248834, 0.0253369, 0.0254329, 0.0265276, 0.0268168, 0.0270852", \
            "0.0236619, 0.0250712, 0.0255282, 0.0257675, 0.0268492, 0.0285271, 0.0274687", \
            "0.0256706, 0.0262486, 0.0267122, 0.0273085, 0.0285068, 0.0295191, 0.0285923", \
            "0.0304936, 0.029894, 0.0303172, 0.0306575, 0.0311803, 0.0314692, 0.0301092", \
            "0.0409205, 0.0378178, 0.0365263, 0.0374585, 0.0370393, 0.0378015, 0.0384769" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00882686;
      rise_capacitance : 0.0088076;
      rise_capacitance_range (0.00806992, 0.00888517);
      fall_capacitance : 0.00884613;
      fall_capacitance_range (0.00830377, 0.0103861);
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
    cell_leakage_power : 50.1808;
    leakage_power () {
      value : 38.6899;
      when : "!A";
    }
    leakage_power () {
      value : 61.6716;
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
            "0.0255952, 0.0896457, 0.132496, 0.20298, 0.321071, 0.517511, 0.844699", \
            "0.0463255, 0.131559, 0.177831, 0.250384, 0.369122, 0.565917, 0.893924", \
            "0.0586994, 0.163408, 0.215541, 0.293345, 0.415733, 0.613908, 0.94193", \
            "0.0757024, 0.2125, 0.275805, 0.365787, 0.49951, 0.706262, 1.03777", \
            "0.0973949, 0.28377, 0.365977, 0.478152, 0.636848, 0.867927, 1.21866", \
            "0.122867, 0.3821, 0.493635, 0.642051, 0.844317, 1.12468, 1.52663", \
            "0.15062, 0.512048, 0.666882, 0.870594, 1.14215, 1.50632, 2.00447" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174182, 0.103272, 0.164451, 0.265839, 0.435673, 0.71882, 1.1904", \
            "0.0321422, 0.11685, 0.17428, 0.271451, 0.438016, 0.719002, 1.19035", \
            "0.0437958, 0.134721, 0.191627, 0.285765, 0.447306, 0.723965, 1.1918", \
            "0.0634544, 0.167857, 0.227355, 0.32189, 0.478996, 0.746093, 1.20348", \
            "0.0949937, 0.224946, 0.291392, 0.391956, 0.551827, 0.813266, 1.25446", \
            "0.14684, 0.318424, 0.398648, 0.514675, 0.688397, 0.958717, 1.3946", \
            "0.23261, 0.469635, 0.574354, 0.71561, 0.92135, 1.2222, 1.68074" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232267, 0.0752407, 0.109638, 0.166282, 0.261328, 0.419199, 0.682163", \
            "0.0437856, 0.116915, 0.155289, 0.214518, 0.310334, 0.468536, 0.732849", \
            "0.0564644, 0.147922, 0.192109, 0.256958, 0.35723, 0.51737, 0.781409", \
            "0.074454, 0.196023, 0.250806, 0.327508, 0.439607, 0.609782, 0.878878", \
            "0.0982732, 0.266955, 0.339341, 0.437037, 0.57308, 0.767918, 1.0587", \
            "0.127908, 0.36706, 0.467216, 0.598719, 0.775771, 1.01758, 1.3587", \
            "0.164211, 0.503782, 0.64517, 0.829276, 1.07112, 1.39125, 1.82327" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137205, 0.078234, 0.124356, 0.200806, 0.329303, 0.54334, 0.899716", \
            "0.0272979, 0.0929083, 0.136056, 0.208428, 0.332829, 0.544494, 0.900054", \
            "0.0382822, 0.110489, 0.153524, 0.224426, 0.344491, 0.551193, 0.902104", \
            "0.0572824, 0.141943, 0.188074, 0.260407, 0.37851, 0.577715, 0.918176", \
            "0.0885828, 0.195631, 0.248569, 0.327911, 0.450283, 0.64744, 0.977009", \
            "0.139427, 0.285155, 0.350152, 0.443523, 0.580885, 0.790414, 1.12196", \
            "0.223676, 0.4339, 0.519448, 0.635251, 0.801455, 1.04032, 1.39968" \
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
            "0.00271031, 0.00318154, 0.00322827, 0.00325091, 0.00323601, 0.00331364, 0.00313933", \
            "0.00256116, 0.0028646, 0.00297794, 0.00309447, 0.00314022, 0.00327515, 0.0032196", \
            "0.00267981, 0.00278523, 0.00287427, 0.00296769, 0.00306419, 0.00306187, 0.00334991", \
            "0.00304722, 0.00283478, 0.00285594, 0.00291039, 0.00299961, 0.00307132, 0.00318582", \
            "0.00395309, 0.00324388, 0.00312788, 0.00305434, 0.00303625, 0.00306441, 0.0031098", \
            "0.00605519, 0.00451169, 0.00414891, 0.00381756, 0.00355031, 0.00337255, 0.00326829", \
            "0.0105132, 0.00774763, 0.0069557, 0.00615155, 0.00537997, 0.00471211, 0.00418921" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00224337, 0.00270582, 0.00273315, 0.00276225, 0.00272758, 0.0027432, 0.00254111", \
            "0.00201188, 0.0024054, 0.00251186, 0.00264482, 0.0026904, 0.00283986, 0.00277661", \
            "0.00210626, 0.00230434, 0.00241496, 0.00251243, 0.00261253, 0.00259536, 0.00290499", \
            "0.00245631, 0.00231392, 0.00236453, 0.00244404, 0.00255306, 0.00263063, 0.00284164", \
            "0.00334628, 0.00267868, 0.00258891, 0.002547, 0.00256117, 0.00261231, 0.00274517", \
            "0.00544095, 0.00390716, 0.00355603, 0.00325121, 0.00301968, 0.00288546, 0.00280236", \
            "0.00989519, 0.00710422, 0.00630942, 0.00551401, 0.0047663, 0.00414063, 0.00367482" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00464778;
      rise_capacitance : 0.00465957;
      rise_capacitance_range (0.00454811, 0.00556618);
      fall_capacitance : 0.00463598;
      fall_capacitance_range (0.00422009, 0.00492224);
      max_transition : 2.5074;
    }
  }
  cell (sapix_inv_2) {
    area : 19.3536;
    cell_leakage_power : 100.361;
    leakage_power () {
      value : 77.3797;
      when : "!A";
    }
    leakage_power () {
      value : 123.343;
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
            "0.0220202, 0.0881793, 0.131047, 0.201463, 0.319578, 0.516064, 0.843404", \
            "0.0400547, 0.12997, 0.176344, 0.248939, 0.367679, 0.564465, 0.892024", \
            "0.0504559, 0.161597, 0.213913, 0.29184, 0.414258, 0.612459, 0.940486", \
            "0.0645125, 0.210307, 0.273912, 0.364112, 0.497978, 0.704793, 1.03631", \
            "0.0817152, 0.280894, 0.363588, 0.476151, 0.635102, 0.866343, 1.21718", \
            "0.101719, 0.378325, 0.490475, 0.639507, 0.842197, 1.12286, 1.52501", \
            "0.122617, 0.506756, 0.662574, 0.867148, 1.13939, 1.50404, 2.00255" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0139718, 0.101448, 0.162547, 0.264053, 0.433979, 0.716963, 1.18831", \
            "0.027649, 0.115314, 0.172662, 0.269673, 0.436292, 0.717307, 1.18896", \
            "0.0384454, 0.133137, 0.190011, 0.284201, 0.445682, 0.722242, 1.18994", \
            "0.0562476, 0.16629, 0.22577, 0.320339, 0.477271, 0.744346, 1.20171", \
            "0.0850867, 0.222713, 0.289678, 0.390426, 0.550084, 0.811675, 1.25282", \
            "0.132124, 0.316053, 0.396286, 0.512729, 0.686739, 0.956982, 1.39307", \
            "0.211935, 0.466303, 0.571572, 0.713465, 0.919399, 1.22037, 1.6789" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0201501, 0.0740446, 0.108448, 0.16507, 0.260126, 0.417988, 0.680943", \
            "0.0381846, 0.115542, 0.154014, 0.213287, 0.309142, 0.467337, 0.731644", \
            "0.0490147, 0.146332, 0.190697, 0.255665, 0.356004, 0.516172, 0.780215", \
            "0.0641644, 0.194024, 0.249115, 0.326051, 0.438288, 0.608549, 0.877666", \
            "0.0834661, 0.264318, 0.337207, 0.435276, 0.571552, 0.766562, 1.05743", \
            "0.107482, 0.363494, 0.464419, 0.596432, 0.773851, 1.01597, 1.35729", \
            "0.136059, 0.498835, 0.641251, 0.826205, 1.0686, 1.38922, 1.82156" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0109803, 0.0769216, 0.122947, 0.199338, 0.327985, 0.542015, 0.898423", \
            "0.0236855, 0.0918136, 0.134791, 0.207159, 0.331554, 0.543188, 0.89875", \
            "0.033872, 0.10918, 0.152444, 0.223187, 0.343105, 0.549901, 0.900845", \
            "0.0513946, 0.140644, 0.186929, 0.259269, 0.377376, 0.576471, 0.916808", \
            "0.0798059, 0.193973, 0.247315, 0.326535, 0.449109, 0.646131, 0.975862", \
            "0.127379, 0.283271, 0.348453, 0.441953, 0.579528, 0.789132, 1.12073", \
            "0.208179, 0.431034, 0.517399, 0.633643, 0.799945, 1.03902, 1.39834" \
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
            "0.0045482, 0.00560836, 0.00570086, 0.00570521, 0.00578994, 0.005738, 0.00525114", \
            "0.00439464, 0.00499247, 0.00521429, 0.00544243, 0.00552892, 0.00579481, 0.0057309", \
            "0.00468979, 0.00484519, 0.00501642, 0.00519721, 0.0053837, 0.00537408, 0.00594477", \
            "0.00550105, 0.00495808, 0.00499253, 0.00509375, 0.0052641, 0.0054008, 0.00562307", \
            "0.00743157, 0.00579261, 0.00555022, 0.00539452, 0.00534939, 0.00539722, 0.00547989", \
            "0.0117728, 0.00835018, 0.00760976, 0.00693557, 0.00639138, 0.0060258, 0.00580794", \
            "0.0209236, 0.0148539, 0.0132475, 0.0116222, 0.0100655, 0.00871832, 0.00766343" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0036387, 0.00472207, 0.00477502, 0.00483359, 0.00475923, 0.00479381, 0.00437181", \
            "0.00333517, 0.00413513, 0.00434458, 0.00460715, 0.00469466, 0.00499316, 0.00486113", \
            "0.00360506, 0.0039442, 0.00415997, 0.00434872, 0.00454396, 0.00450531, 0.00512173", \
            "0.00439131, 0.00397865, 0.00407147, 0.00422269, 0.0044333, 0.00458168, 0.00499958", \
            "0.0062964, 0.00472748, 0.00453636, 0.00444236, 0.00446215, 0.00455595, 0.00481307", \
            "0.0106325, 0.00720966, 0.00649087, 0.00586775, 0.00539382, 0.00511477, 0.00493901", \
            "0.0197201, 0.0136338, 0.0120221, 0.0104136, 0.00890409, 0.0076406, 0.00669746" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00884494;
      rise_capacitance : 0.00887919;
      rise_capacitance_range (0.00866917, 0.0105968);
      fall_capacitance : 0.0088107;
      fall_capacitance_range (0.0072143, 0.00908917);
      max_transition : 2.5074;
    }
  }
  cell (sapix_inv_4) {
    area : 29.0304;
    cell_leakage_power : 200.723;
    leakage_power () {
      value : 154.759;
      when : "!A";
    }
    leakage_power () {
      value : 246.686;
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
            "0.019762, 0.0872046, 0.130067, 0.20045, 0.318554, 0.515057, 0.842298", \
            "0.0359417, 0.128912, 0.175357, 0.247982, 0.366725, 0.563899, 0.892457", \
            "0.0450263, 0.160387, 0.212829, 0.290841, 0.413281, 0.611501, 0.939487", \
            "0.0569754, 0.208816, 0.272648, 0.362998, 0.496963, 0.70382, 1.03534", \
            "0.0715686, 0.278966, 0.36199, 0.474817, 0.63394, 0.865292, 1.21621", \
            "0.0877276, 0.375672, 0.488357, 0.637805, 0.840782, 1.12165, 1.52393", \
            "0.103496, 0.503195, 0.659682, 0.864838, 1.13754, 1.50251, 2.00127" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0119361, 0.100327, 0.161391, 0.262907, 0.43277, 0.715571, 1.18676", \
            "0.0248788, 0.114259, 0.171562, 0.26848, 0.435138, 0.716145, 1.18727", \
            "0.0350072, 0.132111, 0.189, 0.283178, 0.444596, 0.721093, 1.18919", \
            "0.0515931, 0.165209, 0.224716, 0.319295, 0.476115, 0.743181, 1.20053", \
            "0.0789189, 0.221472, 0.28852, 0.389399, 0.548917, 0.810615, 1.25173", \
            "0.122734, 0.314443, 0.394678, 0.511421, 0.685635, 0.955827, 1.39206", \
            "0.200149, 0.464075, 0.569693, 0.712141, 0.918104, 1.21916, 1.67768" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0182113, 0.0732755, 0.107683, 0.164292, 0.259355, 0.417213, 0.680168", \
            "0.0345252, 0.114656, 0.153194, 0.212497, 0.308377, 0.466569, 0.730872", \
            "0.0441204, 0.145304, 0.189787, 0.254833, 0.355217, 0.515403, 0.77945", \
            "0.0571943, 0.192729, 0.248023, 0.325112, 0.437439, 0.607757, 0.876889", \
            "0.0739962, 0.262605, 0.335805, 0.434124, 0.570568, 0.765689, 1.05662", \
            "0.0945732, 0.361172, 0.462569, 0.594946, 0.77261, 1.01493, 1.35638", \
            "0.118754, 0.495541, 0.638698, 0.824209, 1.06697, 1.3879, 1.82046" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00948348, 0.0760138, 0.121985, 0.198495, 0.327102, 0.541129, 0.89756", \
            "0.0214211, 0.0910577, 0.13392, 0.206299, 0.330696, 0.542315, 0.89788", \
            "0.0310179, 0.108265, 0.1517, 0.222344, 0.342307, 0.549035, 0.900003", \
            "0.0473077, 0.139724, 0.186139, 0.258489, 0.376607, 0.575634, 0.915894", \
            "0.0741779, 0.192791, 0.246422, 0.32559, 0.448384, 0.645271, 0.975091", \
            "0.118497, 0.281941, 0.347274, 0.440867, 0.578598, 0.788261, 1.1199", \
            "0.195746, 0.429002, 0.515958, 0.632527, 0.798911, 1.03814, 1.39743" \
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
            "0.00774945, 0.0100357, 0.0101549, 0.0101575, 0.0102314, 0.0102889, 0.00981331", \
            "0.00765056, 0.00882424, 0.00926234, 0.00971375, 0.00988142, 0.0104143, 0.0101774", \
            "0.00831767, 0.00854305, 0.00887902, 0.00923234, 0.00959888, 0.00957513, 0.0109926", \
            "0.0100477, 0.00878591, 0.00884533, 0.0090384, 0.00937043, 0.00963494, 0.0100747", \
            "0.0140978, 0.010476, 0.00997913, 0.00965554, 0.00955468, 0.00964059, 0.00979365", \
            "0.0229019, 0.0156208, 0.0141197, 0.0127558, 0.0116551, 0.0109129, 0.0104683", \
            "0.0415522, 0.0286715, 0.0254277, 0.0221533, 0.0190226, 0.0163141, 0.0141893" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00636154, 0.008726, 0.0088299, 0.00894712, 0.00879459, 0.00886693, 0.00800464", \
            "0.00598817, 0.0075674, 0.00798282, 0.00850387, 0.00867604, 0.0092706, 0.00900164", \
            "0.00657837, 0.00719873, 0.00762327, 0.00799538, 0.00838002, 0.00829759, 0.00952793", \
            "0.0082702, 0.0072856, 0.0074622, 0.00775472, 0.00816755, 0.00845774, 0.00928913", \
            "0.0122875, 0.00880738, 0.00841118, 0.0082113, 0.00823878, 0.00841669, 0.00892121", \
            "0.0210553, 0.0138034, 0.0123438, 0.0110817, 0.0101199, 0.00955027, 0.00918545", \
            "0.0396363, 0.0266915, 0.023438, 0.0201984, 0.0171617, 0.0146194, 0.0127224" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0172355;
      rise_capacitance : 0.0172915;
      rise_capacitance_range (0.0168836, 0.0206251);
      fall_capacitance : 0.0171796;
      fall_capacitance_range (0.0158309, 0.0173031);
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
    cell_leakage_power : 8.60741;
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
    cell_leakage_power : 19.6181;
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
