/* neguard_hv_slow_3p00V_125C: neguard_hv thick-oxide (sg13_hv, 3.3 V) cells for IHP SG13G2 at spec corner slow:
   mos_ss, res_wcs, rc_max (parasitic R x 1.15, C x 1.1), 3.0 V, 125 C.
   Characterised with ngspice from the pex netlists by char/write_liberty.py; never edit by hand:
   `make liberty` regenerates build/lib/, `make liberty-promote` copies it to views/lib/.
   cell_leakage_power is the maximum over the input states; internal power excludes the
   0.5 C V^2 load switching energy per transition; pin capacitance is the larger of rise/fall;
   an output's max_capacitance is the load it drives within default_max_transition. */
library (neguard_hv_slow_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  operating_conditions (slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p00V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
    index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
    index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
  }
  cell (ng_hv_fill_1) {
    area : 3.2256;
    /* no devices in its netlist: no leakage */
    cell_leakage_power : 0;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (ng_hv_inv_1) {
    area : 16.128;
    cell_leakage_power : 62.3076;
    leakage_power () {
      when : "!A";
      value : 7.03806;
    }
    leakage_power () {
      when : "A";
      value : 62.3076;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00694306;
      rise_capacitance : 0.00694306;
      fall_capacitance : 0.00673245;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.168692;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.100484, 0.151938, 0.271455, 0.506349, 0.974366, 1.85114, 3.60431", \
            "0.10862, 0.160282, 0.281699, 0.517948, 0.986708, 1.86385, 3.61722", \
            "0.136703, 0.186337, 0.307729, 0.545089, 1.01482, 1.89255, 3.64626", \
            "0.181117, 0.248412, 0.373207, 0.609356, 1.07915, 1.95723, 3.71124", \
            "0.247163, 0.338405, 0.510177, 0.763573, 1.23005, 2.10628, 3.85932", \
            "0.331535, 0.452171, 0.67591, 1.00888, 1.50897, 2.37945, 4.12775", \
            "0.441504, 0.598997, 0.88854, 1.31279, 1.95261, 2.87072, 4.6087" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.082209, 0.148645, 0.315144, 0.648242, 1.31439, 2.56347, 5.06164", \
            "0.0821526, 0.148655, 0.315171, 0.64823, 1.3144, 2.56347, 5.06164", \
            "0.0911858, 0.148843, 0.315131, 0.648245, 1.31439, 2.56347, 5.06164", \
            "0.137204, 0.188679, 0.326407, 0.648247, 1.3144, 2.56347, 5.06164", \
            "0.202474, 0.275118, 0.417343, 0.688008, 1.3145, 2.56347, 5.06164", \
            "0.29832, 0.390993, 0.569201, 0.849115, 1.39538, 2.5658, 5.06164", \
            "0.436086, 0.55903, 0.781965, 1.12281, 1.66814, 2.70626, 5.06343" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.0920584, 0.138445, 0.243989, 0.451055, 0.863487, 1.63607, 3.18089", \
            "0.100965, 0.146476, 0.25365, 0.461951, 0.875073, 1.648, 3.19299", \
            "0.127131, 0.171077, 0.278253, 0.487506, 0.901464, 1.6749, 3.22019", \
            "0.162903, 0.225488, 0.340164, 0.54823, 0.962083, 1.73568, 3.28114", \
            "0.208383, 0.296033, 0.45856, 0.694413, 1.10475, 1.87621, 3.42037", \
            "0.25452, 0.371715, 0.587669, 0.903663, 1.36949, 2.13459, 3.67349", \
            "0.297337, 0.451071, 0.73297, 1.14251, 1.74953, 2.60113, 4.12841" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.0668335, 0.122936, 0.263802, 0.545556, 1.1091, 2.16573, 4.27904", \
            "0.0668058, 0.122938, 0.26378, 0.545582, 1.1091, 2.16574, 4.27904", \
            "0.0763891, 0.124598, 0.263804, 0.545571, 1.1091, 2.16574, 4.27904", \
            "0.120835, 0.167548, 0.279047, 0.545583, 1.10909, 2.16574, 4.27904", \
            "0.190815, 0.256369, 0.380583, 0.598109, 1.11306, 2.16574, 4.27904", \
            "0.289159, 0.377802, 0.538952, 0.781569, 1.21871, 2.17821, 4.27904", \
            "0.429251, 0.550117, 0.761848, 1.06724, 1.53603, 2.36385, 4.29649" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.0618877, 0.0637099, 0.0646944, 0.0651222, 0.0653165, 0.0654061, 0.0654516", \
            "0.0597067, 0.0616617, 0.063475, 0.0644757, 0.0649831, 0.0652286, 0.0653569", \
            "0.0590571, 0.0602222, 0.0620502, 0.0635228, 0.0644372, 0.0649262, 0.0651951", \
            "0.0624232, 0.0620266, 0.0622602, 0.0631365, 0.0640376, 0.0646539, 0.0650372", \
            "0.0737077, 0.0715368, 0.0688075, 0.0668785, 0.0659386, 0.0656147, 0.0655159", \
            "0.0962944, 0.0924955, 0.0865231, 0.0802903, 0.0748963, 0.0711737, 0.0687168", \
            "0.137728, 0.132373, 0.122954, 0.111436, 0.0990759, 0.0882993, 0.0796793" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "-0.0139902, -0.0117175, -0.0106471, -0.0102034, -0.0100007, -0.00990713, -0.00985923", \
            "-0.015652, -0.0137344, -0.0118792, -0.0108549, -0.0103321, -0.010079, -0.0099467", \
            "-0.0164722, -0.0151763, -0.0132587, -0.0117707, -0.0108523, -0.0103629, -0.0100945", \
            "-0.013296, -0.0134604, -0.0129677, -0.0120107, -0.0111296, -0.0105558, -0.0102073", \
            "-0.0018884, -0.00380703, -0.00623579, -0.00792125, -0.00881808, -0.00925058, -0.00949637", \
            "0.0210131, 0.0176342, 0.0120748, 0.00614941, 0.00093669, -0.00287488, -0.00562833", \
            "0.0628256, 0.0581641, 0.0495904, 0.0386011, 0.0265428, 0.0158109, 0.00683275" \
          );
        }
      }
    }
  }
}
