/* neguard_hv_typ_3p30V_25C: neguard_hv thick-oxide (sg13_hv, 3.3 V) cells for IHP SG13G2 at spec corner typ:
   mos_tt, res_typ, rc_typ (parasitic R x 1.0, C x 1.0), 3.3 V, 25 C.
   Characterised with ngspice from the pex netlists by char/write_liberty.py; never edit by hand:
   `make liberty` regenerates build/lib/, `make liberty-promote` copies it to views/lib/.
   cell_leakage_power is the maximum over the input states; internal power excludes the
   0.5 C V^2 load switching energy per transition; pin capacitance is the larger of rise/fall;
   an output's max_capacitance is the load it drives within default_max_transition. */
library (neguard_hv_typ_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p30V_25C;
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
    cell_leakage_power : 0.856653;
    leakage_power () {
      when : "!A";
      value : 0.0494403;
    }
    leakage_power () {
      when : "A";
      value : 0.856653;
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
      capacitance : 0.00703381;
      rise_capacitance : 0.00703381;
      fall_capacitance : 0.00676917;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.269806;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.062615, 0.0957828, 0.172672, 0.322692, 0.620959, 1.1794, 2.29588", \
            "0.0728224, 0.105407, 0.183226, 0.334319, 0.633278, 1.19209, 2.30879", \
            "0.0992237, 0.135113, 0.211286, 0.362325, 0.661748, 1.22096, 2.33793", \
            "0.136879, 0.186801, 0.280736, 0.429942, 0.72796, 1.28666, 2.40344", \
            "0.200004, 0.268627, 0.395489, 0.585742, 0.885335, 1.44008, 2.55416", \
            "0.286187, 0.378177, 0.545572, 0.791063, 1.16484, 1.7239, 2.8303", \
            "0.40865, 0.529427, 0.748318, 1.06423, 1.53579, 2.21866, 3.32883" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.0493539, 0.0914353, 0.19686, 0.407756, 0.829449, 1.62013, 3.20157", \
            "0.0492846, 0.0914387, 0.196867, 0.407739, 0.829437, 1.62014, 3.20157", \
            "0.0695943, 0.100954, 0.196838, 0.407735, 0.829435, 1.62014, 3.20157", \
            "0.10265, 0.144378, 0.22624, 0.412624, 0.829448, 1.62014, 3.20157", \
            "0.160007, 0.213261, 0.318293, 0.485767, 0.850451, 1.62014, 3.20157", \
            "0.241978, 0.313878, 0.444601, 0.64877, 0.983871, 1.66719, 3.20157", \
            "0.359986, 0.457808, 0.629178, 0.876821, 1.27245, 1.89804, 3.27772" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.058926, 0.0886852, 0.157703, 0.292342, 0.560065, 1.06136, 2.06362", \
            "0.0673011, 0.0966077, 0.166375, 0.301879, 0.570158, 1.07175, 2.07417", \
            "0.0853807, 0.120677, 0.189599, 0.325016, 0.593575, 1.09541, 2.098", \
            "0.103537, 0.152373, 0.243248, 0.381246, 0.648414, 1.14956, 2.15177", \
            "0.121304, 0.189022, 0.313974, 0.498953, 0.77971, 1.27692, 2.27619", \
            "0.127029, 0.217586, 0.383244, 0.62536, 0.989249, 1.5141, 2.50562", \
            "0.109571, 0.227897, 0.443837, 0.756942, 1.22166, 1.88676, 2.92237" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.0401786, 0.076127, 0.166261, 0.346576, 0.707139, 1.38321, 2.73538", \
            "0.0401421, 0.0761242, 0.166261, 0.34658, 0.70715, 1.38321, 2.73537", \
            "0.0615473, 0.0881905, 0.167668, 0.346579, 0.70715, 1.38321, 2.73537", \
            "0.09573, 0.132777, 0.204539, 0.357208, 0.707144, 1.38321, 2.73538", \
            "0.156451, 0.20759, 0.302119, 0.44876, 0.744771, 1.3836, 2.73538", \
            "0.24282, 0.314144, 0.438698, 0.621696, 0.912203, 1.46594, 2.73713", \
            "0.367696, 0.466391, 0.634701, 0.868277, 1.22108, 1.75705, 2.87683" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "0.0715087, 0.0740271, 0.0758104, 0.0766843, 0.0771015, 0.0772938, 0.0773926", \
            "0.0690777, 0.0711976, 0.0737518, 0.0754848, 0.0764558, 0.0769442, 0.0772051", \
            "0.0712202, 0.07143, 0.0726783, 0.0743601, 0.0756888, 0.0764884, 0.0769559", \
            "0.0812397, 0.0792722, 0.0771889, 0.0763527, 0.0764176, 0.076746, 0.0770445", \
            "0.107888, 0.103569, 0.0970581, 0.0905822, 0.0853723, 0.0820369, 0.079976", \
            "0.158095, 0.151722, 0.140719, 0.127473, 0.113449, 0.101495, 0.0921701", \
            "0.248045, 0.239797, 0.224334, 0.203431, 0.17802, 0.152033, 0.127658" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3");
          values ( \
            "-0.0184762, -0.0160688, -0.0143356, -0.013548, -0.0131793, -0.0130075, -0.0129191", \
            "-0.0206744, -0.0185562, -0.0161142, -0.014566, -0.0137165, -0.0132907, -0.0130642", \
            "-0.0188355, -0.0183142, -0.0168798, -0.0153573, -0.0142485, -0.0136036, -0.0132334", \
            "-0.00902034, -0.0107092, -0.0123295, -0.0129768, -0.0130507, -0.0129779, -0.0129101", \
            "0.0177304, 0.0137565, 0.00758948, 0.00153634, -0.00341651, -0.00688087, -0.00931124", \
            "0.0681905, 0.0623723, 0.0519153, 0.03899, 0.025397, 0.0137024, 0.00414807", \
            "0.158467, 0.151023, 0.136638, 0.116439, 0.0913279, 0.0657741, 0.0416293" \
          );
        }
      }
    }
  }
}
