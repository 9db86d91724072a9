/* SAPIX cell library, corner ff (mos_ff, 1.32 V, -40 C), written by flow/char.tcl
   from ngspice runs of the cells' netlists with the IHP SG13G2 models. */
library (sapix_ff) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sapix_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sapix_ff;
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
    cell_leakage_power : 172.016;
    leakage_power () {
      value : 234.629;
      when : "!A";
    }
    leakage_power () {
      value : 109.403;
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
            "0.0396913, 0.0811134, 0.108519, 0.153327, 0.227519, 0.35168, 0.558511", \
            "0.0623696, 0.104259, 0.131662, 0.177025, 0.251185, 0.373079, 0.582039", \
            "0.0767227, 0.119375, 0.146737, 0.192178, 0.266905, 0.389216, 0.595745", \
            "0.0974492, 0.142149, 0.169536, 0.214413, 0.289134, 0.411893, 0.615879", \
            "0.126229, 0.175312, 0.202186, 0.246649, 0.320331, 0.442026, 0.647868", \
            "0.164184, 0.223148, 0.251055, 0.296382, 0.371287, 0.495219, 0.706568", \
            "0.215155, 0.287536, 0.320522, 0.368662, 0.445338, 0.572417, 0.78116" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0127599, 0.0674258, 0.106618, 0.171055, 0.279369, 0.460219, 0.761823", \
            "0.0155632, 0.0679655, 0.106741, 0.171402, 0.279987, 0.460124, 0.760994", \
            "0.0183071, 0.0689118, 0.10719, 0.171958, 0.279983, 0.460455, 0.760698", \
            "0.0226109, 0.0700852, 0.10817, 0.172452, 0.28076, 0.461404, 0.762356", \
            "0.0301161, 0.0748065, 0.111221, 0.173254, 0.281665, 0.46216, 0.76182", \
            "0.0429705, 0.0857542, 0.119546, 0.179231, 0.284647, 0.463124, 0.764603", \
            "0.068476, 0.110293, 0.14206, 0.195483, 0.297499, 0.47467, 0.771689" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420843, 0.0786112, 0.101917, 0.140214, 0.203939, 0.309507, 0.485159", \
            "0.0643343, 0.102062, 0.125461, 0.164035, 0.227787, 0.331963, 0.507352", \
            "0.0779357, 0.116731, 0.140227, 0.178861, 0.242461, 0.347373, 0.52319", \
            "0.0969953, 0.138057, 0.161476, 0.199845, 0.263559, 0.368468, 0.543252", \
            "0.122222, 0.167562, 0.191254, 0.228918, 0.291616, 0.396042, 0.565818", \
            "0.153154, 0.207123, 0.232748, 0.2715, 0.336207, 0.442628, 0.62071", \
            "0.18875, 0.255505, 0.284909, 0.328232, 0.395224, 0.503228, 0.682258" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0120394, 0.0560488, 0.087558, 0.139904, 0.228002, 0.374878, 0.620022", \
            "0.0149858, 0.0570026, 0.0883871, 0.140716, 0.228792, 0.374883, 0.618928", \
            "0.0175454, 0.0583809, 0.089106, 0.141083, 0.228819, 0.376298, 0.619851", \
            "0.0218311, 0.0603167, 0.0905911, 0.142151, 0.22934, 0.376213, 0.621302", \
            "0.0296341, 0.0656407, 0.0943603, 0.144223, 0.230647, 0.377082, 0.62197", \
            "0.0417231, 0.077543, 0.104247, 0.152066, 0.23558, 0.38065, 0.62306", \
            "0.0646354, 0.106358, 0.129192, 0.169305, 0.249482, 0.390167, 0.628956" \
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
            "0.0104685, 0.0113904, 0.0113698, 0.0114125, 0.0113489, 0.0110772, 0.0104954", \
            "0.0102909, 0.0109023, 0.0111825, 0.011233, 0.0111056, 0.0111818, 0.0113218", \
            "0.0107665, 0.0112846, 0.0115383, 0.0117539, 0.0114664, 0.0112039, 0.0115291", \
            "0.0120596, 0.0124367, 0.0126079, 0.0126614, 0.0126726, 0.0126089, 0.0124748", \
            "0.01511, 0.0150813, 0.0152218, 0.0152148, 0.0154419, 0.0155141, 0.0154855", \
            "0.0222783, 0.0215488, 0.0216112, 0.0215891, 0.0211525, 0.0217242, 0.020139", \
            "0.036825, 0.0353447, 0.0359405, 0.03563, 0.034951, 0.0348585, 0.0334969" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101862, 0.0110374, 0.0112237, 0.0113423, 0.0111314, 0.0111009, 0.011093", \
            "0.0101274, 0.0107619, 0.0110463, 0.011303, 0.01105, 0.0109672, 0.0113605", \
            "0.010656, 0.011222, 0.0114951, 0.0118077, 0.0115831, 0.0112499, 0.0119105", \
            "0.0120116, 0.0124669, 0.0126935, 0.0128232, 0.0127888, 0.0126668, 0.0126517", \
            "0.0151827, 0.0152, 0.0153614, 0.0153472, 0.0155901, 0.0156528, 0.0154631", \
            "0.0222594, 0.0218239, 0.0214606, 0.0218832, 0.0213646, 0.0213893, 0.0199271", \
            "0.0373541, 0.0366127, 0.036175, 0.0359723, 0.0354508, 0.0348516, 0.0331416" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0048579;
      rise_capacitance : 0.00487829;
      rise_capacitance_range (0.00477625, 0.00597391);
      fall_capacitance : 0.00483752;
      fall_capacitance_range (0.00445336, 0.00503996);
      max_transition : 2.5074;
    }
  }
  cell (sapix_buf_2) {
    area : 31.4496;
    cell_leakage_power : 289.33;
    leakage_power () {
      value : 400.568;
      when : "!A";
    }
    leakage_power () {
      value : 178.093;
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
            "0.0451833, 0.0894918, 0.116913, 0.161534, 0.236041, 0.360205, 0.567309", \
            "0.0717469, 0.117176, 0.144524, 0.189372, 0.264259, 0.386887, 0.59381", \
            "0.0888608, 0.135738, 0.162939, 0.207966, 0.282775, 0.405506, 0.610882", \
            "0.113892, 0.163726, 0.191014, 0.236013, 0.310052, 0.433965, 0.638204", \
            "0.149314, 0.204885, 0.232291, 0.276801, 0.35097, 0.473356, 0.679291", \
            "0.197724, 0.262847, 0.291203, 0.335846, 0.410273, 0.533456, 0.737775", \
            "0.262855, 0.342425, 0.375883, 0.424091, 0.498962, 0.624396, 0.834117" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0129201, 0.0676359, 0.10664, 0.171244, 0.279796, 0.460583, 0.760671", \
            "0.0163129, 0.0686198, 0.106915, 0.171473, 0.279893, 0.460596, 0.761933", \
            "0.0194903, 0.0695725, 0.107458, 0.172023, 0.280223, 0.46056, 0.760705", \
            "0.0242838, 0.0724046, 0.108819, 0.172854, 0.280775, 0.460744, 0.761205", \
            "0.0334032, 0.0780213, 0.112311, 0.173947, 0.281597, 0.461866, 0.763137", \
            "0.0478508, 0.0913451, 0.122086, 0.180711, 0.284681, 0.464718, 0.762974", \
            "0.0721561, 0.122049, 0.148051, 0.199883, 0.298248, 0.471317, 0.768155" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0491526, 0.0896368, 0.113064, 0.151436, 0.215747, 0.321462, 0.496749", \
            "0.0755722, 0.117591, 0.141159, 0.179534, 0.243553, 0.349105, 0.524142", \
            "0.0923109, 0.135881, 0.15949, 0.197962, 0.262096, 0.368686, 0.543994", \
            "0.116132, 0.162648, 0.186489, 0.224866, 0.288677, 0.395167, 0.57102", \
            "0.148501, 0.200404, 0.224675, 0.262971, 0.3264, 0.43114, 0.603321", \
            "0.189841, 0.250948, 0.276672, 0.315771, 0.379239, 0.482514, 0.656381", \
            "0.239051, 0.313499, 0.344368, 0.387962, 0.453769, 0.560757, 0.739008" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.013216, 0.0574077, 0.0885543, 0.141044, 0.229063, 0.375832, 0.620769", \
            "0.0165317, 0.0591078, 0.089578, 0.141458, 0.229056, 0.376252, 0.620909", \
            "0.0195557, 0.0605539, 0.0903582, 0.141969, 0.229792, 0.375855, 0.620399", \
            "0.0249217, 0.0635865, 0.0926226, 0.143789, 0.230728, 0.37692, 0.62146", \
            "0.0334645, 0.0709139, 0.0971747, 0.145961, 0.232279, 0.378436, 0.621995", \
            "0.0486413, 0.084375, 0.108226, 0.154155, 0.237366, 0.37966, 0.623932", \
            "0.0780428, 0.115907, 0.136245, 0.174399, 0.253487, 0.393772, 0.633055" \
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
            "0.0165879, 0.018037, 0.0185205, 0.0183328, 0.0183813, 0.0180946, 0.0182411", \
            "0.0164296, 0.0173932, 0.017685, 0.0178554, 0.0178963, 0.0180525, 0.0182276", \
            "0.0169579, 0.0175971, 0.0178929, 0.0180651, 0.0181159, 0.0178934, 0.0183731", \
            "0.0184069, 0.0185618, 0.0189341, 0.0195472, 0.0192133, 0.0191457, 0.0190533", \
            "0.0220886, 0.02132, 0.0216298, 0.0217111, 0.0219786, 0.0219584, 0.0216983", \
            "0.0298391, 0.0269865, 0.0270331, 0.0269184, 0.0267367, 0.0276414, 0.0239783", \
            "0.0461364, 0.0426243, 0.041729, 0.0408494, 0.0407893, 0.0384985, 0.0390637" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0156752, 0.0172116, 0.0175351, 0.0182161, 0.0187081, 0.0175367, 0.018195", \
            "0.0156442, 0.0167366, 0.0169222, 0.0176935, 0.0183471, 0.0176079, 0.0178104", \
            "0.0162533, 0.0169945, 0.0172399, 0.0177293, 0.0186577, 0.0174575, 0.0179495", \
            "0.0178067, 0.018041, 0.0184044, 0.0190852, 0.0195869, 0.0192034, 0.0185313", \
            "0.0217082, 0.0208728, 0.0212489, 0.0214282, 0.0217106, 0.0215672, 0.0212592", \
            "0.0297029, 0.026349, 0.0267055, 0.026573, 0.026273, 0.0270709, 0.0233787", \
            "0.0461987, 0.0412657, 0.0420879, 0.0415754, 0.0408079, 0.037969, 0.0371947" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00486512;
      rise_capacitance : 0.00487134;
      rise_capacitance_range (0.00481083, 0.00539087);
      fall_capacitance : 0.00485891;
      fall_capacitance_range (0.00447717, 0.00612892);
      max_transition : 2.5074;
    }
  }
  cell (sapix_buf_4) {
    area : 45.9648;
    cell_leakage_power : 578.66;
    leakage_power () {
      value : 801.135;
      when : "!A";
    }
    leakage_power () {
      value : 356.185;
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
            "0.0419511, 0.0869549, 0.114403, 0.15875, 0.233313, 0.357381, 0.564189", \
            "0.067705, 0.113973, 0.141369, 0.186034, 0.260519, 0.383191, 0.590708", \
            "0.08413, 0.132058, 0.159353, 0.204222, 0.278431, 0.400992, 0.606719", \
            "0.108274, 0.159315, 0.186553, 0.231282, 0.30544, 0.429277, 0.633587", \
            "0.142213, 0.199332, 0.226435, 0.271, 0.344874, 0.467485, 0.673578", \
            "0.188504, 0.255644, 0.283969, 0.328693, 0.403302, 0.526567, 0.730844", \
            "0.250554, 0.332065, 0.366362, 0.413972, 0.489248, 0.614917, 0.825148" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0112925, 0.0667827, 0.105689, 0.17014, 0.278759, 0.459644, 0.76088", \
            "0.01484, 0.0675174, 0.106167, 0.170465, 0.279015, 0.458799, 0.760068", \
            "0.017796, 0.0688401, 0.106814, 0.171058, 0.278716, 0.459715, 0.760363", \
            "0.0233374, 0.0707977, 0.108198, 0.171876, 0.279845, 0.460416, 0.76129", \
            "0.0305436, 0.0774449, 0.11209, 0.173238, 0.28028, 0.460447, 0.762083", \
            "0.0449871, 0.0912171, 0.121103, 0.178719, 0.284299, 0.463754, 0.76298", \
            "0.071075, 0.119555, 0.149051, 0.199391, 0.298885, 0.471937, 0.767195" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0457261, 0.0868441, 0.110208, 0.148451, 0.212893, 0.318636, 0.493886", \
            "0.0713938, 0.114159, 0.137651, 0.176048, 0.240029, 0.345594, 0.520403", \
            "0.0874434, 0.131946, 0.155546, 0.19394, 0.257992, 0.3644, 0.539557", \
            "0.110342, 0.157938, 0.181612, 0.220004, 0.28384, 0.390277, 0.565673", \
            "0.141289, 0.194523, 0.218689, 0.256607, 0.320035, 0.424612, 0.596312", \
            "0.180539, 0.243476, 0.268956, 0.307847, 0.3713, 0.475227, 0.649559", \
            "0.22781, 0.304176, 0.334474, 0.378025, 0.44353, 0.550608, 0.728944" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0116073, 0.0565584, 0.087708, 0.140176, 0.228125, 0.374975, 0.619923", \
            "0.0149777, 0.0579759, 0.0887502, 0.140281, 0.228409, 0.375297, 0.6199", \
            "0.0180287, 0.0593407, 0.0897738, 0.141071, 0.228865, 0.375353, 0.619254", \
            "0.0232975, 0.0625902, 0.0917309, 0.142423, 0.229907, 0.376179, 0.62095", \
            "0.030732, 0.0689002, 0.09668, 0.145778, 0.231739, 0.377233, 0.621422", \
            "0.0481288, 0.0832902, 0.107916, 0.152562, 0.236615, 0.379472, 0.622363", \
            "0.0727225, 0.1129, 0.135327, 0.17426, 0.253171, 0.393764, 0.632257" \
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
            "0.0302076, 0.033169, 0.0335228, 0.0336726, 0.033729, 0.0337731, 0.0338325", \
            "0.0300805, 0.031914, 0.0326204, 0.0328574, 0.0328969, 0.0332092, 0.0333608", \
            "0.0312208, 0.0323757, 0.0330694, 0.03353, 0.033391, 0.0329304, 0.0338425", \
            "0.0344441, 0.0344302, 0.0352443, 0.0356112, 0.0356609, 0.0354517, 0.035315", \
            "0.0417594, 0.0399363, 0.0405073, 0.0405912, 0.0411037, 0.0409848, 0.0409736", \
            "0.0578938, 0.0513339, 0.0515178, 0.0511973, 0.0507509, 0.0526193, 0.0518346", \
            "0.090542, 0.0822114, 0.0814912, 0.079747, 0.0787597, 0.074505, 0.075056" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0290593, 0.0321917, 0.0329112, 0.0340291, 0.0350394, 0.0332956, 0.032866", \
            "0.0292111, 0.0313146, 0.0317294, 0.0333629, 0.0342991, 0.0327943, 0.0334072", \
            "0.0305438, 0.0318792, 0.0324337, 0.0334987, 0.0349826, 0.0325778, 0.0336475", \
            "0.033902, 0.034082, 0.0348608, 0.0361704, 0.0368642, 0.0360013, 0.03485", \
            "0.0416523, 0.0396505, 0.0404478, 0.04065, 0.0411622, 0.0408966, 0.0403865", \
            "0.0583055, 0.0510389, 0.0514873, 0.051217, 0.0504206, 0.0520747, 0.0443585", \
            "0.0915052, 0.0810747, 0.0829281, 0.0815763, 0.080249, 0.0739514, 0.0718488" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00924846;
      rise_capacitance : 0.00924622;
      rise_capacitance_range (0.00912629, 0.00947902);
      fall_capacitance : 0.00925069;
      fall_capacitance_range (0.00842212, 0.0100497);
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
    cell_leakage_power : 54.7015;
    leakage_power () {
      value : 68.6896;
      when : "!A";
    }
    leakage_power () {
      value : 40.7134;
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
            "0.0180002, 0.0600279, 0.0872316, 0.131825, 0.206517, 0.330639, 0.537304", \
            "0.0318184, 0.0939979, 0.125884, 0.174036, 0.250405, 0.375325, 0.582124", \
            "0.0394841, 0.117168, 0.154553, 0.20856, 0.290496, 0.418663, 0.626829", \
            "0.0493741, 0.151035, 0.197851, 0.262959, 0.356785, 0.496606, 0.712814", \
            "0.0610629, 0.197912, 0.259174, 0.34252, 0.458337, 0.622353, 0.862361", \
            "0.0731698, 0.259983, 0.342102, 0.452522, 0.603042, 0.809255, 1.09776", \
            "0.0830639, 0.336509, 0.44943, 0.599249, 0.800688, 1.07201, 1.44022" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126876, 0.066521, 0.105068, 0.169781, 0.278227, 0.45891, 0.760203", \
            "0.025438, 0.0826272, 0.118975, 0.179343, 0.283324, 0.460823, 0.761004", \
            "0.0351451, 0.0993438, 0.136355, 0.196865, 0.298089, 0.470084, 0.765252", \
            "0.0511875, 0.127809, 0.169082, 0.23186, 0.333065, 0.500963, 0.786385", \
            "0.0776423, 0.1754, 0.223251, 0.294407, 0.402161, 0.571838, 0.850249", \
            "0.122017, 0.253074, 0.312833, 0.396812, 0.520989, 0.706534, 0.993736", \
            "0.19996, 0.378704, 0.45783, 0.565024, 0.715771, 0.931352, 1.25165" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171075, 0.0534379, 0.0765557, 0.114367, 0.177863, 0.283378, 0.458859", \
            "0.0317247, 0.0874989, 0.115461, 0.157294, 0.222799, 0.329039, 0.506072", \
            "0.0403982, 0.110909, 0.144172, 0.191761, 0.263007, 0.373111, 0.550833", \
            "0.0524028, 0.145889, 0.188068, 0.246306, 0.329192, 0.451221, 0.637969", \
            "0.0682743, 0.196026, 0.252078, 0.327388, 0.431316, 0.576711, 0.787369", \
            "0.0885173, 0.265656, 0.34173, 0.44307, 0.580036, 0.76566, 1.02234", \
            "0.114069, 0.357733, 0.464998, 0.604049, 0.789736, 1.03701, 1.36998" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106805, 0.0543486, 0.0854872, 0.138052, 0.225667, 0.372375, 0.616852", \
            "0.0225805, 0.0703471, 0.0999504, 0.149035, 0.232758, 0.375406, 0.617346", \
            "0.0320907, 0.086114, 0.117182, 0.166183, 0.248035, 0.386322, 0.624422", \
            "0.0480508, 0.113178, 0.147842, 0.199698, 0.282521, 0.418029, 0.649095", \
            "0.0747157, 0.158649, 0.199226, 0.259318, 0.349216, 0.488912, 0.714993", \
            "0.118364, 0.234398, 0.285324, 0.356684, 0.461556, 0.616951, 0.853816", \
            "0.197737, 0.359635, 0.428965, 0.519501, 0.64778, 0.830186, 1.09768" \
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
            "0.00320312, 0.00384664, 0.00392156, 0.00392962, 0.00404651, 0.00395079, 0.00378597", \
            "0.00345519, 0.00349732, 0.00360925, 0.00375771, 0.00377873, 0.00403102, 0.00396312", \
            "0.00406847, 0.00364707, 0.00364887, 0.00369029, 0.00376766, 0.00366376, 0.00420521", \
            "0.00550597, 0.00436735, 0.0041557, 0.00400757, 0.00395135, 0.00391782, 0.00396676", \
            "0.00872866, 0.0064692, 0.00587898, 0.00532456, 0.00486326, 0.0045291, 0.00430317", \
            "0.0154485, 0.011666, 0.0104588, 0.00918709, 0.00793808, 0.00682569, 0.00591642", \
            "0.0293329, 0.0235077, 0.0214061, 0.0189712, 0.0163372, 0.0136982, 0.0112429" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00255428, 0.00322718, 0.00328046, 0.00333615, 0.00327901, 0.00330125, 0.00300351", \
            "0.00265925, 0.00284026, 0.00295847, 0.00315758, 0.00319337, 0.00346655, 0.00335371", \
            "0.00320808, 0.00291461, 0.00296621, 0.00303797, 0.00314348, 0.00302979, 0.00360727", \
            "0.0045742, 0.00350289, 0.0033482, 0.00326555, 0.00327734, 0.00328199, 0.0035645", \
            "0.00772452, 0.00538777, 0.00484423, 0.00436634, 0.00400046, 0.00376045, 0.00374202", \
            "0.0143377, 0.0102673, 0.00903949, 0.00781809, 0.00667407, 0.00571543, 0.00495162", \
            "0.0281785, 0.0216931, 0.0194657, 0.0169307, 0.0143053, 0.0118009, 0.00959779" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00485582;
      rise_capacitance : 0.00487003;
      rise_capacitance_range (0.00476033, 0.00589745);
      fall_capacitance : 0.00484161;
      fall_capacitance_range (0.00437939, 0.00517523);
      max_transition : 2.5074;
    }
  }
  cell (sapix_inv_2) {
    area : 19.3536;
    cell_leakage_power : 109.403;
    leakage_power () {
      value : 137.379;
      when : "!A";
    }
    leakage_power () {
      value : 81.4268;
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
            "0.0154822, 0.0591435, 0.0863042, 0.130795, 0.205617, 0.329759, 0.536516", \
            "0.0271918, 0.0929122, 0.124889, 0.173089, 0.249516, 0.374796, 0.582778", \
            "0.033516, 0.115889, 0.153441, 0.207562, 0.289557, 0.417763, 0.625707", \
            "0.0413446, 0.149439, 0.196499, 0.261801, 0.355758, 0.49566, 0.711893", \
            "0.0503608, 0.195877, 0.25748, 0.341079, 0.457119, 0.621279, 0.861398", \
            "0.0587105, 0.257243, 0.33988, 0.450671, 0.601519, 0.80797, 1.09665", \
            "0.0635676, 0.332631, 0.446382, 0.596832, 0.79867, 1.07039, 1.43886" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0104446, 0.0653619, 0.10405, 0.168501, 0.277078, 0.457667, 0.758944", \
            "0.0222084, 0.0814904, 0.118002, 0.178392, 0.282135, 0.459623, 0.758559", \
            "0.0310019, 0.0981234, 0.135347, 0.195915, 0.297015, 0.46911, 0.764262", \
            "0.0457094, 0.126606, 0.167964, 0.230855, 0.332109, 0.499983, 0.78533", \
            "0.0702431, 0.173966, 0.22208, 0.293321, 0.401181, 0.570679, 0.849331", \
            "0.112362, 0.251312, 0.311204, 0.395344, 0.51971, 0.7055, 0.992608", \
            "0.187929, 0.376255, 0.455869, 0.563347, 0.7143, 0.930184, 1.25049" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0148464, 0.0526341, 0.0757596, 0.113584, 0.177087, 0.282592, 0.458075", \
            "0.027436, 0.0865218, 0.114579, 0.156468, 0.221988, 0.328263, 0.505291", \
            "0.0348109, 0.109752, 0.143159, 0.190858, 0.262178, 0.372323, 0.55006", \
            "0.0446812, 0.144432, 0.18684, 0.245245, 0.328262, 0.450378, 0.637164", \
            "0.0576987, 0.19413, 0.250495, 0.326081, 0.430214, 0.575749, 0.786499", \
            "0.0745529, 0.263047, 0.33964, 0.44136, 0.578648, 0.764496, 1.02134", \
            "0.0952107, 0.35418, 0.461984, 0.601753, 0.787855, 1.03549, 1.36871" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00877542, 0.0535059, 0.0845416, 0.137179, 0.224643, 0.371553, 0.615843", \
            "0.0199744, 0.0696426, 0.0990559, 0.148131, 0.231794, 0.374501, 0.616539", \
            "0.0285747, 0.0853223, 0.116399, 0.165232, 0.247257, 0.385553, 0.623463", \
            "0.0432696, 0.112093, 0.146857, 0.198958, 0.281572, 0.417273, 0.648287", \
            "0.0678476, 0.157469, 0.198224, 0.258396, 0.348305, 0.488049, 0.714075", \
            "0.109511, 0.232747, 0.283934, 0.35554, 0.460469, 0.616008, 0.852997", \
            "0.184199, 0.357315, 0.427217, 0.517832, 0.646684, 0.829242, 1.09663" \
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
            "0.00539748, 0.00678373, 0.00693202, 0.00690032, 0.00705854, 0.00698492, 0.00662605", \
            "0.00612813, 0.00611664, 0.00633135, 0.00662001, 0.00665369, 0.00716082, 0.00712528", \
            "0.00746516, 0.00643435, 0.00642594, 0.00649861, 0.00664218, 0.0064271, 0.00761241", \
            "0.0104863, 0.00789832, 0.00745952, 0.00715036, 0.0070255, 0.00694682, 0.00703571", \
            "0.0170569, 0.0121332, 0.0109311, 0.00980512, 0.0088672, 0.00818628, 0.00772247", \
            "0.0307642, 0.0225711, 0.0201258, 0.0175571, 0.0150398, 0.0127984, 0.0109655", \
            "0.058674, 0.0463217, 0.0420714, 0.0371643, 0.0318668, 0.0265678, 0.0216385" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00415378, 0.00565446, 0.00575812, 0.00586888, 0.0057477, 0.00579577, 0.00580248", \
            "0.00461661, 0.00490829, 0.00513698, 0.0055285, 0.0055939, 0.00613621, 0.00590295", \
            "0.00586844, 0.00507592, 0.00516777, 0.00530099, 0.00550285, 0.00526807, 0.0064169", \
            "0.00875844, 0.00627887, 0.00595269, 0.00577348, 0.00578475, 0.00578347, 0.00633885", \
            "0.0152445, 0.0100821, 0.00897288, 0.00799805, 0.00725057, 0.00675641, 0.00670734", \
            "0.0287598, 0.0198924, 0.0174032, 0.0149321, 0.0126218, 0.0106865, 0.00914417", \
            "0.056622, 0.0428207, 0.0383209, 0.0332039, 0.0279177, 0.0228841, 0.0184592" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00924833;
      rise_capacitance : 0.0092603;
      rise_capacitance_range (0.00909341, 0.00968659);
      fall_capacitance : 0.00923636;
      fall_capacitance_range (0.00839811, 0.00950333);
      max_transition : 2.5074;
    }
  }
  cell (sapix_inv_4) {
    area : 29.0304;
    cell_leakage_power : 218.806;
    leakage_power () {
      value : 274.758;
      when : "!A";
    }
    leakage_power () {
      value : 162.854;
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
            "0.0138899, 0.0585685, 0.0857155, 0.130218, 0.205039, 0.329198, 0.536065", \
            "0.0242196, 0.0922032, 0.124238, 0.172472, 0.248938, 0.374306, 0.581908", \
            "0.0296024, 0.115049, 0.152713, 0.206911, 0.288945, 0.417179, 0.626098", \
            "0.0361633, 0.14839, 0.195608, 0.261042, 0.355088, 0.495043, 0.711295", \
            "0.0433127, 0.194535, 0.256365, 0.340133, 0.456321, 0.620578, 0.860769", \
            "0.0496427, 0.255436, 0.338415, 0.449453, 0.600518, 0.807127, 1.09592", \
            "0.0515129, 0.330074, 0.444373, 0.595241, 0.797342, 1.0693, 1.43797" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00914848, 0.0645719, 0.103287, 0.167835, 0.276219, 0.456717, 0.757563", \
            "0.0201196, 0.0807566, 0.117352, 0.177765, 0.281452, 0.459479, 0.759122", \
            "0.0283157, 0.0974143, 0.134731, 0.195287, 0.296309, 0.468471, 0.763421", \
            "0.042156, 0.125912, 0.167217, 0.230189, 0.33148, 0.499341, 0.78464", \
            "0.0649718, 0.172989, 0.221305, 0.292605, 0.400538, 0.56992, 0.848731", \
            "0.10502, 0.250137, 0.310124, 0.394375, 0.518871, 0.704826, 0.991872", \
            "0.17926, 0.374646, 0.454574, 0.562249, 0.713339, 0.929425, 1.24973" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0134141, 0.0521224, 0.0752545, 0.113088, 0.176597, 0.282095, 0.45758", \
            "0.0247389, 0.0858983, 0.114018, 0.155943, 0.221474, 0.327772, 0.504797", \
            "0.0311347, 0.109012, 0.142514, 0.190284, 0.261653, 0.371824, 0.549571", \
            "0.0397461, 0.143499, 0.186055, 0.244565, 0.327671, 0.449844, 0.636655", \
            "0.0510043, 0.192914, 0.249453, 0.325246, 0.429511, 0.575137, 0.785949", \
            "0.065418, 0.261345, 0.338299, 0.440265, 0.577761, 0.763754, 1.0207", \
            "0.0837476, 0.351891, 0.460047, 0.60028, 0.786651, 1.03452, 1.3679" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00778795, 0.0529329, 0.0840197, 0.1366, 0.223975, 0.371013, 0.615182", \
            "0.0181659, 0.0691575, 0.0984576, 0.147526, 0.231156, 0.373981, 0.616009", \
            "0.0263026, 0.0847805, 0.115866, 0.164723, 0.246738, 0.385046, 0.622833", \
            "0.0403263, 0.111529, 0.146186, 0.198481, 0.280941, 0.416773, 0.647754", \
            "0.0636293, 0.156664, 0.197547, 0.257772, 0.347696, 0.487478, 0.71347", \
            "0.103809, 0.231611, 0.283151, 0.354766, 0.459742, 0.615381, 0.852455", \
            "0.17398, 0.355744, 0.426021, 0.516813, 0.645948, 0.828611, 1.09593" \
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
            "0.00929688, 0.0121885, 0.0123253, 0.0125304, 0.0127447, 0.0126032, 0.0119084", \
            "0.0110775, 0.0108914, 0.0113099, 0.011878, 0.0119377, 0.0134146, 0.0126483", \
            "0.0138434, 0.0115494, 0.0115185, 0.0116506, 0.0119273, 0.011487, 0.0139736", \
            "0.0201583, 0.0145074, 0.01361, 0.0129748, 0.0127104, 0.0125397, 0.0127074", \
            "0.0334139, 0.0230181, 0.0205859, 0.0183106, 0.0164163, 0.0150385, 0.0140946", \
            "0.0610903, 0.0439539, 0.0390207, 0.0338507, 0.0287893, 0.0242862, 0.0206001", \
            "0.117148, 0.0915471, 0.0829808, 0.0731166, 0.0624824, 0.0518561, 0.0419755" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00726859, 0.0104751, 0.0106799, 0.0109009, 0.0106507, 0.0107515, 0.0094987", \
            "0.00859941, 0.00901445, 0.00946349, 0.0102381, 0.0103625, 0.011442, 0.0109711", \
            "0.0111687, 0.00937156, 0.00954159, 0.00979714, 0.0101904, 0.00971166, 0.0120041", \
            "0.0172825, 0.0118101, 0.0111367, 0.0107628, 0.0107708, 0.0107555, 0.0118561", \
            "0.0303735, 0.0194583, 0.0172126, 0.0152381, 0.0137244, 0.0127207, 0.0126107", \
            "0.0578206, 0.0391455, 0.0341233, 0.0291451, 0.0244959, 0.0206048, 0.0175001", \
            "0.113664, 0.0851033, 0.0760421, 0.0657462, 0.0551295, 0.045031, 0.0361575" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0180729;
      rise_capacitance : 0.0181327;
      rise_capacitance_range (0.0177319, 0.0219536);
      fall_capacitance : 0.0180132;
      fall_capacitance_range (0.0164847, 0.0184724);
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
    cell_leakage_power : 23.3991;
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
    cell_leakage_power : 76.386;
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
