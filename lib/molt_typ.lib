/* molt_typ: written by molt/char/liberty.py (.venv/bin/python -m molt.char.liberty) from ngspice runs on the netlists of signoff extract, */
/* tt, VDD 1.2 V, 25 C */
library (molt_typ) {
  comment : "written by molt/char/liberty.py";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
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
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (molt_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : molt_typ;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 2.4);
  voltage_map (VDDIO, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (MOLT_LSHV_X1) {
    area : 72.576;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3.0, 3.6);
    cell_leakage_power : 78.9853;
    leakage_power () {
      when : "!A";
      value : 38.1252;
    }
    leakage_power () {
      when : "A";
      value : 78.9853;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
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
      capacitance : 0.014743;
      rise_capacitance : 0.014743;
      fall_capacitance : 0.0147386;
      max_transition : 2.5074;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDDIO;
      related_ground_pin : VSS;
      function : "A";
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
            "0.275781, 0.574938, 0.775109, 1.10503, 1.65583, 2.57207, 4.09762", \
            "0.306674, 0.605786, 0.805965, 1.1359, 1.68671, 2.60295, 4.1285", \
            "0.338251, 0.637235, 0.837378, 1.16731, 1.71815, 2.63442, 4.15999", \
            "0.404772, 0.70339, 0.903372, 1.23325, 1.78415, 2.70053, 4.2262", \
            "0.545749, 0.843085, 1.04248, 1.37199, 1.92283, 2.83938, 4.3653", \
            "0.839692, 1.13132, 1.32881, 1.65665, 2.20642, 3.12256, 4.6485", \
            "1.39263, 1.6841, 1.87835, 2.20276, 2.74945, 3.6634, 5.18813" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.123769, 0.680184, 1.08487, 1.75924, 2.89154, 4.78034, 7.92891", \
            "0.123782, 0.680157, 1.08486, 1.75923, 2.89154, 4.78034, 7.92891", \
            "0.123836, 0.680126, 1.08484, 1.75922, 2.89154, 4.78034, 7.92891", \
            "0.123685, 0.680086, 1.08481, 1.75921, 2.89154, 4.78034, 7.92891", \
            "0.123263, 0.680109, 1.08482, 1.75922, 2.89153, 4.78034, 7.92891", \
            "0.125593, 0.680437, 1.08482, 1.75919, 2.89153, 4.78034, 7.92891", \
            "0.14835, 0.687464, 1.08679, 1.75939, 2.89151, 4.78034, 7.92891" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.626858, 0.819629, 0.906119, 1.02786, 1.21028, 1.49778, 1.96859", \
            "0.632645, 0.82529, 0.911766, 1.0335, 1.21593, 1.50342, 1.97424", \
            "0.648337, 0.840801, 0.927266, 1.049, 1.23143, 1.51894, 1.98975", \
            "0.681933, 0.874246, 0.960699, 1.08242, 1.26486, 1.55237, 2.02319", \
            "0.736461, 0.928706, 1.01515, 1.13687, 1.31931, 1.60683, 2.07765", \
            "0.814053, 1.00645, 1.09293, 1.21467, 1.39714, 1.68466, 2.1555", \
            "0.918285, 1.11147, 1.19833, 1.32059, 1.50372, 1.79191, 2.26291" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134567, 0.334268, 0.445817, 0.625822, 0.930894, 1.45317, 2.34565", \
            "0.134645, 0.334421, 0.445943, 0.625913, 0.930939, 1.45318, 2.34565", \
            "0.13482, 0.334531, 0.446007, 0.625975, 0.930972, 1.4532, 2.34566", \
            "0.134792, 0.334591, 0.446073, 0.625988, 0.930993, 1.45321, 2.34566", \
            "0.134799, 0.33466, 0.446123, 0.626027, 0.93101, 1.45321, 2.34566", \
            "0.136334, 0.335468, 0.446717, 0.626455, 0.931261, 1.45335, 2.34572", \
            "0.136028, 0.336675, 0.448381, 0.62864, 0.933633, 1.45549, 2.34737" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000247254, 0.000247834, 0.000247946, 0.000247924, 0.000247949, 0.000247968, 0.000247985", \
            "4.98406e-05, 4.9923e-05, 5.00018e-05, 4.99682e-05, 4.99863e-05, 5.00021e-05, 5.00181e-05", \
            "1.31691e-05, 1.31956e-05, 1.32536e-05, 1.321e-05, 1.32197e-05, 1.32307e-05, 1.32439e-05", \
            "0.00010773, 0.000107738, 0.000107782, 0.000107734, 0.000107737, 0.000107742, 0.000107753", \
            "0.000557566, 0.000557567, 0.000557604, 0.000557562, 0.000557561, 0.000557564, 0.000557571", \
            "0.00184288, 0.00184287, 0.0018429, 0.00184287, 0.00184286, 0.00184287, 0.00184287", \
            "0.00503943, 0.00503943, 0.00503944, 0.00503942, 0.00503942, 0.00503942, 0.00503943" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189542, 0.0189559, 0.018956, 0.0189563, 0.0189563, 0.0189564, 0.0189564", \
            "0.0187547, 0.018755, 0.018755, 0.0187551, 0.0187551, 0.0187551, 0.0187551", \
            "0.0187947, 0.0187947, 0.0187947, 0.0187947, 0.0187948, 0.0187948, 0.0187948", \
            "0.0190153, 0.0190153, 0.0190152, 0.0190153, 0.0190153, 0.0190153, 0.0190153", \
            "0.0196493, 0.0196493, 0.0196493, 0.0196493, 0.0196493, 0.0196493, 0.0196493", \
            "0.0212004, 0.0212004, 0.0212003, 0.0212004, 0.0212004, 0.0212004, 0.0212004", \
            "0.0247301, 0.0247301, 0.0247301, 0.0247301, 0.0247301, 0.0247301, 0.0247301" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDIO;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.152813, 0.151825, 0.152568, 0.153596, 0.154491, 0.155174, 0.155591", \
            "0.152331, 0.151342, 0.152091, 0.153123, 0.154024, 0.154709, 0.155126", \
            "0.152274, 0.151269, 0.152007, 0.153036, 0.153948, 0.154647, 0.155075", \
            "0.153948, 0.152846, 0.153518, 0.154517, 0.155456, 0.156204, 0.156679", \
            "0.161862, 0.16032, 0.160743, 0.16157, 0.162488, 0.163315, 0.163899", \
            "0.185894, 0.182244, 0.181846, 0.181934, 0.182387, 0.183042, 0.183645", \
            "0.233429, 0.226394, 0.224629, 0.22322, 0.222343, 0.222054, 0.222146" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204565, 0.195522, 0.194106, 0.192683, 0.191429, 0.190381, 0.189577", \
            "0.197009, 0.187861, 0.186415, 0.184987, 0.183742, 0.182709, 0.181923", \
            "0.193714, 0.184457, 0.182995, 0.181565, 0.180326, 0.179302, 0.178524", \
            "0.191299, 0.181956, 0.180478, 0.179048, 0.177814, 0.176799, 0.17603", \
            "0.190338, 0.180932, 0.179437, 0.178011, 0.176786, 0.175782, 0.175025", \
            "0.190707, 0.181092, 0.179547, 0.178109, 0.176875, 0.17587, 0.175119", \
            "0.192874, 0.183235, 0.181668, 0.180244, 0.179012, 0.178011, 0.177269" \
          );
        }
      }
    }
  }
  cell (MOLT_TAPH) {
    area : 50.8032;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 318.928;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (MOLT_LSCI_X1) {
    area : 235.872;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (2.16, 2.64);
    cell_leakage_power : 829.346;
    leakage_power () {
      when : "!A";
      value : 829.346;
    }
    leakage_power () {
      when : "A";
      value : 766.499;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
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
      capacitance : 0.00505446;
      rise_capacitance : 0.00505425;
      fall_capacitance : 0.00505446;
      max_transition : 2.5074;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VDD;
      function : "A";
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
            "0.192842, 0.267523, 0.313931, 0.389985, 0.512499, 0.69018, 0.936151", \
            "0.218721, 0.293396, 0.339795, 0.415849, 0.538368, 0.716055, 0.962032", \
            "0.243239, 0.31789, 0.364279, 0.440324, 0.562854, 0.740551, 0.98653", \
            "0.283287, 0.357916, 0.404321, 0.480403, 0.602975, 0.780707, 1.0267", \
            "0.342391, 0.417056, 0.463528, 0.539778, 0.662576, 0.840456, 1.08649", \
            "0.426801, 0.501727, 0.54849, 0.625272, 0.748768, 0.927082, 1.17325", \
            "0.545587, 0.621417, 0.669003, 0.747214, 0.872492, 1.05185, 1.29831" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424959, 0.168357, 0.257688, 0.394511, 0.588808, 0.862769, 1.27131", \
            "0.0426551, 0.168309, 0.257644, 0.39449, 0.58879, 0.862764, 1.27132", \
            "0.0429321, 0.168406, 0.257598, 0.394514, 0.588774, 0.862746, 1.27132", \
            "0.0430023, 0.168479, 0.25772, 0.394641, 0.588936, 0.862886, 1.27141", \
            "0.0430064, 0.168694, 0.258164, 0.395224, 0.589576, 0.863479, 1.27188", \
            "0.0432579, 0.169614, 0.25957, 0.397098, 0.59163, 0.865401, 1.27336", \
            "0.0441691, 0.172248, 0.263649, 0.402286, 0.596988, 0.870255, 1.27712" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212666, 0.326116, 0.405443, 0.52918, 0.704489, 0.945579, 1.2872", \
            "0.237339, 0.350834, 0.430192, 0.553963, 0.729284, 0.970376, 1.312", \
            "0.261019, 0.374754, 0.454354, 0.57841, 0.75392, 0.99509, 1.33673", \
            "0.299573, 0.414467, 0.495221, 0.620645, 0.797018, 1.03852, 1.38025", \
            "0.35352, 0.470535, 0.553428, 0.681353, 0.859244, 1.1013, 1.44315", \
            "0.425157, 0.545589, 0.63198, 0.763839, 0.943954, 1.18675, 1.52871", \
            "0.516968, 0.642531, 0.734294, 0.87192, 1.05501, 1.29867, 1.64067" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0579969, 0.255533, 0.382604, 0.556, 0.794784, 1.12722, 1.563", \
            "0.0581407, 0.255616, 0.382692, 0.556106, 0.794866, 1.12727, 1.56302", \
            "0.0584021, 0.256373, 0.383569, 0.557073, 0.795755, 1.12799, 1.56345", \
            "0.0587008, 0.259651, 0.387807, 0.561607, 0.800005, 1.13138, 1.56542", \
            "0.059448, 0.265737, 0.395632, 0.569839, 0.80771, 1.13741, 1.5688", \
            "0.060789, 0.275621, 0.407973, 0.582812, 0.819663, 1.14657, 1.57358", \
            "0.0627729, 0.290777, 0.426488, 0.601816, 0.836949, 1.1595, 1.5798" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00262603, -0.00307834, -0.00322653, -0.00335165, -0.00344029, -0.00349249, -0.00352033", \
            "-0.00340111, -0.00384963, -0.00399793, -0.00412346, -0.00421201, -0.00426448, -0.0042925", \
            "-0.00349505, -0.0039438, -0.00409025, -0.00421671, -0.00430472, -0.00435757, -0.00438614", \
            "-0.00342106, -0.00386752, -0.00401419, -0.0041422, -0.00423287, -0.00428688, -0.00431609", \
            "-0.00293463, -0.00337056, -0.00351716, -0.003647, -0.00374179, -0.00379911, -0.00383056", \
            "-0.00140041, -0.00181119, -0.001954, -0.00208683, -0.00218865, -0.00225339, -0.0022892", \
            "0.00287764, 0.00251474, 0.00237784, 0.00224305, 0.0021327, 0.00205739, 0.00201253" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0109681, -0.0112406, -0.0113021, -0.0113413, -0.0113717, -0.0114024, -0.0114158", \
            "-0.0116256, -0.0118982, -0.0119591, -0.0119984, -0.0120286, -0.012059, -0.0120723", \
            "-0.0119609, -0.0122297, -0.0122883, -0.0123273, -0.0123575, -0.0123878, -0.0124011", \
            "-0.012456, -0.0127075, -0.0127604, -0.0127969, -0.012827, -0.0128567, -0.0128697", \
            "-0.0126316, -0.0128482, -0.0128897, -0.0129213, -0.0129513, -0.0129799, -0.0129924", \
            "-0.0117363, -0.0118908, -0.0119112, -0.0119348, -0.0119642, -0.0119909, -0.0120027", \
            "-0.00810338, -0.00814596, -0.00813046, -0.00812609, -0.00816573, -0.00819137, -0.0082024" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135014, 0.13592, 0.136218, 0.13647, 0.136649, 0.136754, 0.136811", \
            "0.135134, 0.136033, 0.136331, 0.136585, 0.136763, 0.136869, 0.136926", \
            "0.1348, 0.135699, 0.135994, 0.136249, 0.136426, 0.136533, 0.13659", \
            "0.134482, 0.135376, 0.13567, 0.135928, 0.13611, 0.136219, 0.136278", \
            "0.134619, 0.135492, 0.135785, 0.136046, 0.136237, 0.136352, 0.136415", \
            "0.135704, 0.136526, 0.136811, 0.137078, 0.137282, 0.137412, 0.137484", \
            "0.138063, 0.138788, 0.139061, 0.139331, 0.139552, 0.139703, 0.139793" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.170186, 0.170733, 0.170858, 0.170938, 0.170999, 0.171061, 0.171089", \
            "0.170221, 0.170767, 0.170891, 0.170971, 0.171032, 0.171094, 0.171121", \
            "0.170459, 0.170998, 0.171117, 0.171196, 0.171257, 0.171319, 0.171346", \
            "0.171515, 0.172019, 0.172126, 0.1722, 0.172261, 0.172321, 0.172347", \
            "0.17342, 0.173853, 0.173937, 0.174001, 0.174061, 0.174119, 0.174144", \
            "0.176459, 0.176767, 0.176808, 0.176855, 0.176914, 0.176968, 0.176992", \
            "0.180981, 0.181063, 0.181032, 0.181022, 0.181103, 0.181154, 0.181176" \
          );
        }
      }
    }
  }
  cell (MOLT_LSC_X1) {
    area : 90.72;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (2.16, 2.64);
    cell_leakage_power : 236.179;
    leakage_power () {
      when : "!A";
      value : 210.653;
    }
    leakage_power () {
      when : "A";
      value : 236.179;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      std_cell_main_rail : true;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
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
      capacitance : 0.00577815;
      rise_capacitance : 0.00577799;
      fall_capacitance : 0.00577815;
      max_transition : 2.5074;
      level_shifter_data_pin : true;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDDH;
      related_ground_pin : VDD;
      function : "A";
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
            "0.196327, 0.523992, 0.749525, 1.11962, 1.73516, 2.74901, 4.42435", \
            "0.224669, 0.554824, 0.779977, 1.14958, 1.76468, 2.77818, 4.45328", \
            "0.252228, 0.585441, 0.810776, 1.18033, 1.79529, 2.80867, 4.48369", \
            "0.303407, 0.641733, 0.867981, 1.23804, 1.85321, 2.8667, 4.54184", \
            "0.398966, 0.742934, 0.970641, 1.3418, 1.95769, 2.97165, 4.64725", \
            "0.592131, 0.937528, 1.16649, 1.53877, 2.15544, 3.16996, 4.84626", \
            "0.950508, 1.29908, 1.52686, 1.89923, 2.51601, 3.53025, 5.20652" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.240708, 0.759609, 1.12516, 1.72862, 2.7356, 4.40816, 7.1874", \
            "0.238439, 0.758372, 1.12433, 1.72806, 2.73522, 4.40789, 7.18721", \
            "0.237729, 0.75672, 1.12302, 1.72704, 2.73444, 4.4073, 7.18676", \
            "0.235696, 0.752728, 1.11958, 1.72421, 2.73218, 4.40552, 7.18537", \
            "0.223392, 0.744881, 1.11284, 1.71827, 2.72714, 4.40138, 7.18204", \
            "0.215192, 0.732332, 1.10031, 1.70747, 2.71804, 4.39318, 7.17499", \
            "0.211922, 0.722757, 1.0892, 1.6937, 2.70333, 4.3807, 7.1637" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118892, 0.234475, 0.311359, 0.43751, 0.647433, 0.993612, 1.56323", \
            "0.145238, 0.260609, 0.337172, 0.463029, 0.672662, 1.01864, 1.58809", \
            "0.168139, 0.284074, 0.360436, 0.486097, 0.695495, 1.04127, 1.6106", \
            "0.201909, 0.319409, 0.395572, 0.520787, 0.729706, 1.07518, 1.64428", \
            "0.250269, 0.367596, 0.443952, 0.569344, 0.777539, 1.12185, 1.69036", \
            "0.313392, 0.431609, 0.507642, 0.632119, 0.839792, 1.18482, 1.75239", \
            "0.395341, 0.515095, 0.591436, 0.716007, 0.92317, 1.26604, 1.83309" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.153529, 0.477438, 0.680096, 1.00769, 1.54427, 2.4263, 3.87889", \
            "0.154679, 0.477898, 0.680461, 1.00793, 1.54442, 2.4264, 3.87894", \
            "0.156864, 0.478235, 0.680679, 1.00808, 1.5445, 2.42642, 3.87896", \
            "0.158707, 0.479206, 0.68156, 1.00847, 1.54447, 2.42633, 3.87886", \
            "0.159982, 0.479856, 0.681926, 1.00888, 1.54486, 2.42658, 3.87867", \
            "0.1737, 0.479303, 0.681522, 1.00826, 1.5445, 2.42664, 3.8789", \
            "0.196227, 0.493189, 0.688668, 1.00898, 1.54423, 2.42599, 3.87856" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00612327, -0.0149695, -0.0215393, -0.0324299, -0.0505228, -0.080308, -0.129317", \
            "-0.00673446, -0.0157748, -0.0223015, -0.0331415, -0.0511889, -0.0809395, -0.129925", \
            "-0.00662687, -0.0159742, -0.0225129, -0.0333423, -0.0513722, -0.0811077, -0.130083", \
            "-0.00606637, -0.0159224, -0.0225381, -0.0333996, -0.0514357, -0.0811705, -0.130147", \
            "-0.00500635, -0.0151756, -0.0219011, -0.032831, -0.0508976, -0.0806461, -0.129637", \
            "-0.00299751, -0.0129998, -0.0197513, -0.0307112, -0.0487887, -0.0785372, -0.127539", \
            "0.00138653, -0.00849004, -0.0151741, -0.0260661, -0.0440866, -0.0737673, -0.122715" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00192144, 0.00490768, 0.00750671, 0.0123747, 0.0214597, 0.0380404, 0.0677847", \
            "0.00135432, 0.00439439, 0.0070122, 0.0118984, 0.021, 0.0375943, 0.0673473", \
            "0.00127399, 0.00433354, 0.00695501, 0.0118519, 0.020965, 0.0375681, 0.0673303", \
            "0.00156006, 0.00458796, 0.0072047, 0.0120889, 0.0211954, 0.0377999, 0.0675641", \
            "0.00257455, 0.00559448, 0.00817912, 0.0130407, 0.0221005, 0.0386252, 0.0683568", \
            "0.00458115, 0.00784872, 0.0104766, 0.01532, 0.0243422, 0.0408509, 0.0704862", \
            "0.00902251, 0.0126785, 0.0153714, 0.0202593, 0.0292956, 0.0457622, 0.0753259" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318312, 0.0495072, 0.0626642, 0.0844325, 0.120669, 0.180256, 0.278294", \
            "0.0325183, 0.0506454, 0.0637205, 0.0853926, 0.121539, 0.18106, 0.279052", \
            "0.0333138, 0.0520826, 0.0651864, 0.0868448, 0.122961, 0.182455, 0.28043", \
            "0.0349469, 0.0548352, 0.0681047, 0.0898437, 0.125984, 0.185489, 0.283476", \
            "0.0389963, 0.0599659, 0.0735037, 0.0954229, 0.131653, 0.191216, 0.289256", \
            "0.0484968, 0.0701428, 0.0838862, 0.105975, 0.142288, 0.201904, 0.300007", \
            "0.0656582, 0.0875636, 0.101354, 0.123449, 0.159721, 0.21925, 0.317277" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0363743, 0.0517189, 0.0609601, 0.0747735, 0.0954713, 0.126239, 0.172062", \
            "0.0370493, 0.0522768, 0.0614042, 0.075111, 0.0957089, 0.126404, 0.172173", \
            "0.037305, 0.0526558, 0.06173, 0.0753684, 0.0958904, 0.126525, 0.172251", \
            "0.037474, 0.0531052, 0.062128, 0.0756745, 0.0960948, 0.126652, 0.17232", \
            "0.0377885, 0.053555, 0.0626103, 0.0761167, 0.0964075, 0.126817, 0.172396", \
            "0.0387544, 0.054158, 0.063106, 0.0765288, 0.09679, 0.127163, 0.172599", \
            "0.0406763, 0.0553151, 0.0640925, 0.0773303, 0.0973837, 0.127517, 0.172879" \
          );
        }
      }
    }
  }
}
