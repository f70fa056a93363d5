/* molt_slow: written by molt/char/liberty.py (.venv/bin/python -m molt.char.liberty) from ngspice runs on the netlists of signoff extract, */
/* ss, VDD 1.08 V, 125 C */
library (molt_slow) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (molt_slow) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : molt_slow;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 2.16);
  voltage_map (VDDIO, 3);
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
    cell_leakage_power : 547.972;
    leakage_power () {
      when : "!A";
      value : 232.756;
    }
    leakage_power () {
      when : "A";
      value : 547.972;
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
      capacitance : 0.0141088;
      rise_capacitance : 0.0141088;
      fall_capacitance : 0.0141045;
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
            "0.603611, 1.09314, 1.40684, 1.92653, 2.7968, 4.24634, 6.66092", \
            "0.634827, 1.12433, 1.43804, 1.95775, 2.82804, 4.27757, 6.69214", \
            "0.66593, 1.15531, 1.46904, 1.98876, 2.85906, 4.30861, 6.72319", \
            "0.730439, 1.21954, 1.53324, 2.05296, 2.92329, 4.37288, 6.78749", \
            "0.867234, 1.35581, 1.66934, 2.18895, 3.05929, 4.50899, 6.92374", \
            "1.15857, 1.64594, 1.9589, 2.47796, 3.34806, 4.79787, 7.21289", \
            "1.77358, 2.25522, 2.56616, 3.08312, 3.95156, 5.40049, 7.81534" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.246318, 1.10422, 1.73331, 2.79678, 4.59197, 7.58931, 12.5867", \
            "0.24637, 1.10416, 1.73328, 2.79677, 4.59197, 7.58931, 12.5867", \
            "0.246236, 1.10402, 1.7332, 2.79674, 4.59197, 7.58931, 12.5867", \
            "0.245764, 1.1037, 1.73303, 2.79669, 4.59195, 7.58931, 12.5867", \
            "0.245145, 1.1033, 1.73285, 2.79663, 4.59194, 7.58931, 12.5867", \
            "0.244041, 1.10287, 1.7327, 2.79658, 4.59193, 7.5893, 12.5867", \
            "0.240625, 1.10207, 1.73244, 2.79649, 4.59191, 7.5893, 12.5867" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.13511, 1.44872, 1.58727, 1.78088, 2.0687, 2.5182, 3.25022", \
            "1.13937, 1.45317, 1.59172, 1.78535, 2.07316, 2.52265, 3.25469", \
            "1.15245, 1.46606, 1.6046, 1.79824, 2.08606, 2.53556, 3.26759", \
            "1.18735, 1.50064, 1.63916, 1.8328, 2.12062, 2.57012, 3.30217", \
            "1.25646, 1.56954, 1.70803, 1.90167, 2.18948, 2.63899, 3.37104", \
            "1.36639, 1.67937, 1.81784, 2.01149, 2.29929, 2.74881, 3.48087", \
            "1.52239, 1.83642, 1.975, 2.16875, 2.4566, 2.90614, 3.6382" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.222121, 0.545733, 0.723608, 1.00919, 1.49096, 2.3145, 3.72174", \
            "0.222155, 0.545861, 0.723722, 1.00927, 1.49099, 2.31449, 3.72173", \
            "0.222193, 0.545938, 0.723798, 1.00933, 1.49102, 2.3145, 3.72173", \
            "0.222247, 0.546046, 0.723888, 1.00936, 1.49105, 2.31451, 3.72173", \
            "0.22224, 0.546123, 0.723962, 1.0094, 1.49108, 2.31452, 3.72174", \
            "0.222253, 0.546235, 0.724061, 1.00946, 1.49111, 2.31454, 3.72174", \
            "0.224878, 0.548265, 0.725553, 1.01047, 1.49175, 2.3149, 3.72191" \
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
            "0.000325664, 0.000326128, 0.000326169, 0.000326238, 0.000326203, 0.000326212, 0.000326219", \
            "0.000179802, 0.000179961, 0.000179999, 0.000180069, 0.000180038, 0.000180051, 0.000180059", \
            "0.000121031, 0.000121079, 0.000121101, 0.00012116, 0.000121126, 0.000121135, 0.000121142", \
            "9.94447e-05, 9.9446e-05, 9.94523e-05, 9.94985e-05, 9.94582e-05, 9.94631e-05, 9.9467e-05", \
            "0.000209006, 0.000209005, 0.000209006, 0.000209044, 0.000209001, 0.000209002, 0.000209004", \
            "0.000638094, 0.000638093, 0.000638095, 0.000638128, 0.000638089, 0.000638088, 0.000638088", \
            "0.00179726, 0.00179726, 0.00179726, 0.00179729, 0.00179726, 0.00179725, 0.00179725" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147605, 0.0147617, 0.0147613, 0.0147609, 0.0147608, 0.0147607, 0.0147606", \
            "0.0145748, 0.0145755, 0.0145756, 0.0145756, 0.0145756, 0.0145757, 0.0145757", \
            "0.0145319, 0.0145322, 0.0145322, 0.0145322, 0.0145323, 0.0145323, 0.0145323", \
            "0.0145546, 0.0145547, 0.0145547, 0.0145547, 0.0145547, 0.0145547, 0.0145547", \
            "0.0147243, 0.0147243, 0.0147243, 0.0147243, 0.0147243, 0.0147243, 0.0147243", \
            "0.0152236, 0.0152236, 0.0152236, 0.0152235, 0.0152236, 0.0152236, 0.0152236", \
            "0.0164672, 0.0164672, 0.0164672, 0.0164672, 0.0164672, 0.0164672, 0.0164672" \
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
            "0.139578, 0.135771, 0.135649, 0.13578, 0.136244, 0.136625, 0.136929", \
            "0.139249, 0.135444, 0.135325, 0.135462, 0.135927, 0.136308, 0.136609", \
            "0.138895, 0.135103, 0.134987, 0.13513, 0.135597, 0.13598, 0.136283", \
            "0.138569, 0.134798, 0.134678, 0.134824, 0.135295, 0.135688, 0.135999", \
            "0.13962, 0.135855, 0.135697, 0.13582, 0.136289, 0.136709, 0.137052", \
            "0.145725, 0.141885, 0.141595, 0.141598, 0.142004, 0.142448, 0.142856", \
            "0.165301, 0.160845, 0.160097, 0.159627, 0.159637, 0.159885, 0.160256" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.169769, 0.16285, 0.161777, 0.160827, 0.159841, 0.15905, 0.158428", \
            "0.165801, 0.158897, 0.157813, 0.156859, 0.155875, 0.155091, 0.154478", \
            "0.163362, 0.156405, 0.155312, 0.154357, 0.153377, 0.152599, 0.151991", \
            "0.160564, 0.153532, 0.152427, 0.15147, 0.150494, 0.149722, 0.14912", \
            "0.1585, 0.151409, 0.15029, 0.149332, 0.148359, 0.147593, 0.146997", \
            "0.157669, 0.150537, 0.149405, 0.148444, 0.147479, 0.146722, 0.146134", \
            "0.158105, 0.150807, 0.149638, 0.148647, 0.147677, 0.146915, 0.146325" \
          );
        }
      }
    }
  }
  cell (MOLT_TAPH) {
    area : 50.8032;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 88.5846;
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
    cell_leakage_power : 4354.92;
    leakage_power () {
      when : "!A";
      value : 4354.92;
    }
    leakage_power () {
      when : "A";
      value : 3729.4;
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
      capacitance : 0.00487576;
      rise_capacitance : 0.00487559;
      fall_capacitance : 0.00487576;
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
            "0.310793, 0.433687, 0.51064, 0.636842, 0.840744, 1.13276, 1.52669", \
            "0.337203, 0.460087, 0.537037, 0.663234, 0.867136, 1.15915, 1.55309", \
            "0.36416, 0.487031, 0.563971, 0.69016, 0.894061, 1.18608, 1.58002", \
            "0.41479, 0.537612, 0.614526, 0.740684, 0.944554, 1.23656, 1.63049", \
            "0.496341, 0.619037, 0.695908, 0.822029, 1.02589, 1.3179, 1.71183", \
            "0.616145, 0.738764, 0.81569, 0.941981, 1.14611, 1.43829, 1.83226", \
            "0.787218, 0.910235, 0.987645, 1.11485, 1.32021, 1.61306, 2.00716" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0694554, 0.276022, 0.422938, 0.646935, 0.955661, 1.3795, 2.00432", \
            "0.0695304, 0.275957, 0.422888, 0.646902, 0.955634, 1.37949, 2.00432", \
            "0.0697476, 0.275987, 0.422823, 0.646872, 0.955592, 1.37947, 2.00431", \
            "0.0697962, 0.275979, 0.422766, 0.646795, 0.955496, 1.37936, 2.00422", \
            "0.069589, 0.275822, 0.422681, 0.646654, 0.955369, 1.37927, 2.00415", \
            "0.0696712, 0.275968, 0.423051, 0.647229, 0.956027, 1.37986, 2.00463", \
            "0.0702529, 0.277434, 0.425498, 0.650508, 0.959434, 1.38293, 2.00696" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.341513, 0.538008, 0.678938, 0.893741, 1.18581, 1.57952, 2.13912", \
            "0.367187, 0.56373, 0.704699, 0.919538, 1.21162, 1.60534, 2.16494", \
            "0.393279, 0.589874, 0.730893, 0.945772, 1.23786, 1.63158, 2.19118", \
            "0.442198, 0.639496, 0.781257, 0.996957, 1.28951, 1.6834, 2.24306", \
            "0.519278, 0.719291, 0.863931, 1.08284, 1.37712, 1.77161, 2.33143", \
            "0.626096, 0.830888, 0.980714, 1.2053, 1.50249, 1.89791, 2.45792", \
            "0.767209, 0.97957, 1.13782, 1.37117, 1.67243, 2.06902, 2.62918" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0971823, 0.453778, 0.669709, 0.952182, 1.33552, 1.87126, 2.57205", \
            "0.097249, 0.453883, 0.669828, 0.952309, 1.33563, 1.87134, 2.57208", \
            "0.0973645, 0.454039, 0.669952, 0.952455, 1.33574, 1.8714, 2.57209", \
            "0.0976071, 0.45614, 0.672552, 0.955183, 1.3383, 1.87345, 2.5733", \
            "0.098372, 0.464277, 0.682655, 0.965688, 1.34805, 1.8811, 2.57756", \
            "0.0999856, 0.478802, 0.70055, 0.984154, 1.3651, 1.89428, 2.58452", \
            "0.102372, 0.502146, 0.72863, 1.01274, 1.3912, 1.914, 2.59414" \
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
            "-0.00250758, -0.00288318, -0.00299216, -0.00308071, -0.00314171, -0.00317564, -0.0031924", \
            "-0.00296875, -0.0033426, -0.00345191, -0.00354055, -0.00360152, -0.00363552, -0.00365238", \
            "-0.00324596, -0.00361956, -0.00372812, -0.00381688, -0.00387775, -0.00391187, -0.00392885", \
            "-0.00328124, -0.00365621, -0.00376498, -0.00385432, -0.00391563, -0.0039505, -0.00396787", \
            "-0.00319355, -0.00356584, -0.00367493, -0.00376592, -0.00382944, -0.00386593, -0.00388469", \
            "-0.0028185, -0.00318078, -0.0032893, -0.00338241, -0.00345024, -0.00349044, -0.00351162", \
            "-0.00162397, -0.00196157, -0.00206753, -0.0021635, -0.00223832, -0.00228565, -0.00231197" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00931822, -0.00958658, -0.00963103, -0.00965072, -0.00967656, -0.00967612, -0.00968013", \
            "-0.00972266, -0.00999155, -0.0100358, -0.0100556, -0.010081, -0.0100808, -0.0100845", \
            "-0.00998517, -0.0102531, -0.0102969, -0.0103173, -0.0103427, -0.0103427, -0.0103463", \
            "-0.0103564, -0.010621, -0.0106637, -0.0106839, -0.0107087, -0.0107089, -0.0107119", \
            "-0.0109049, -0.0111541, -0.0111927, -0.0112122, -0.0112359, -0.0112367, -0.0112384", \
            "-0.0112475, -0.0114834, -0.0115139, -0.0115317, -0.0115533, -0.0115554, -0.0115544", \
            "-0.0108346, -0.0110088, -0.011026, -0.0110405, -0.0110591, -0.0110633, -0.0110589" \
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
            "0.10962, 0.110373, 0.110592, 0.11077, 0.110893, 0.110962, 0.110995", \
            "0.109693, 0.110442, 0.110662, 0.110841, 0.110963, 0.111032, 0.111066", \
            "0.10971, 0.110459, 0.110677, 0.110856, 0.110979, 0.111047, 0.111081", \
            "0.109295, 0.110047, 0.110265, 0.110446, 0.110569, 0.110638, 0.110673", \
            "0.108944, 0.10969, 0.109909, 0.110092, 0.110219, 0.110292, 0.11033", \
            "0.109106, 0.109831, 0.110049, 0.110235, 0.110371, 0.110452, 0.110494", \
            "0.110206, 0.110881, 0.111093, 0.111286, 0.111435, 0.11153, 0.111582" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137861, 0.138399, 0.138489, 0.13853, 0.138582, 0.138582, 0.138591", \
            "0.13788, 0.138419, 0.138508, 0.138549, 0.1386, 0.138601, 0.138609", \
            "0.137901, 0.138438, 0.138527, 0.138568, 0.13862, 0.138621, 0.138629", \
            "0.138204, 0.138734, 0.13882, 0.138861, 0.138912, 0.138913, 0.138919", \
            "0.139317, 0.139816, 0.139894, 0.139933, 0.139982, 0.139984, 0.139987", \
            "0.141255, 0.141726, 0.141787, 0.141824, 0.141867, 0.141872, 0.14187", \
            "0.144423, 0.144769, 0.144803, 0.144833, 0.14487, 0.144879, 0.14487" \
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
    cell_leakage_power : 1167.75;
    leakage_power () {
      when : "!A";
      value : 934.857;
    }
    leakage_power () {
      when : "A";
      value : 1167.75;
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
      capacitance : 0.00562002;
      rise_capacitance : 0.00561995;
      fall_capacitance : 0.00562002;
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
            "0.300416, 0.790829, 1.12841, 1.68206, 2.6035, 4.12959, 6.65038", \
            "0.329048, 0.821599, 1.15865, 1.71171, 2.63263, 4.15833, 6.67884", \
            "0.358536, 0.853868, 1.19076, 1.74346, 2.664, 4.18938, 6.70968", \
            "0.416466, 0.917281, 1.2547, 1.80746, 2.72783, 4.253, 6.77316", \
            "0.524667, 1.03378, 1.37311, 1.9271, 2.84816, 4.3737, 6.89417", \
            "0.728519, 1.24524, 1.58725, 2.14359, 3.06644, 4.59322, 7.11477", \
            "1.12529, 1.65009, 1.99475, 2.55368, 3.47878, 5.00724, 7.53049" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.371526, 1.16473, 1.72494, 2.65098, 4.19827, 6.77171, 11.0538", \
            "0.368683, 1.1636, 1.72425, 2.65056, 4.19801, 6.77155, 11.0537", \
            "0.367352, 1.16237, 1.7234, 2.64998, 4.19762, 6.77128, 11.0535", \
            "0.365959, 1.15924, 1.7209, 2.64808, 4.19623, 6.77028, 11.0528", \
            "0.359377, 1.15177, 1.71449, 2.64287, 4.19219, 6.76726, 11.0506", \
            "0.341494, 1.13739, 1.70302, 2.63274, 4.18373, 6.76056, 11.0456", \
            "0.330851, 1.1193, 1.6831, 2.6146, 4.16977, 6.74833, 11.0356" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192445, 0.378723, 0.501441, 0.702516, 1.0368, 1.58986, 2.5043", \
            "0.22029, 0.405852, 0.528132, 0.728826, 1.06284, 1.6157, 2.53002", \
            "0.247714, 0.433638, 0.555603, 0.756002, 1.08974, 1.6424, 2.55658", \
            "0.294874, 0.482032, 0.603715, 0.803707, 1.13702, 1.68933, 2.60326", \
            "0.364104, 0.553525, 0.674822, 0.873968, 1.20649, 1.75826, 2.67183", \
            "0.460846, 0.650521, 0.771509, 0.971169, 1.30278, 1.85235, 2.76497", \
            "0.586929, 0.777291, 0.898603, 1.09692, 1.42736, 1.9779, 2.88956" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.240222, 0.744775, 1.05833, 1.56182, 2.38364, 3.72812, 5.93847", \
            "0.240648, 0.745339, 1.05878, 1.56214, 2.38388, 3.7283, 5.93859", \
            "0.2425, 0.746096, 1.05939, 1.56263, 2.38424, 3.72856, 5.93879", \
            "0.24708, 0.747237, 1.0601, 1.56309, 2.38453, 3.72873, 5.93887", \
            "0.250699, 0.74914, 1.06137, 1.56429, 2.38467, 3.72868, 5.93873", \
            "0.258028, 0.751006, 1.06266, 1.56483, 2.3853, 3.72864, 5.93841", \
            "0.284575, 0.755567, 1.06133, 1.56415, 2.38505, 3.72928, 5.93881" \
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
            "-0.00395538, -0.00898861, -0.0128053, -0.0191653, -0.0297714, -0.0472964, -0.0762542", \
            "-0.00444264, -0.00954175, -0.0133306, -0.0196611, -0.0302416, -0.0477476, -0.0766925", \
            "-0.00457514, -0.00980217, -0.0135803, -0.0198919, -0.0304532, -0.0479437, -0.0768778", \
            "-0.00446261, -0.00997701, -0.0137767, -0.020086, -0.0306346, -0.0481121, -0.0770369", \
            "-0.00397879, -0.00991357, -0.0137979, -0.0201515, -0.0307163, -0.0481987, -0.0771273", \
            "-0.00314547, -0.00924027, -0.0132181, -0.0196456, -0.0302535, -0.0477596, -0.0767076", \
            "-0.00145066, -0.00743137, -0.0114242, -0.0178906, -0.0285362, -0.0460698, -0.0750458" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00149544, 0.00372112, 0.00550918, 0.00885726, 0.0151739, 0.0268779, 0.0482186", \
            "0.00108341, 0.00333474, 0.00513114, 0.00848664, 0.0148101, 0.0265194, 0.0478639", \
            "0.000907591, 0.00316951, 0.00497318, 0.00833879, 0.014672, 0.0263896, 0.0477405", \
            "0.000820283, 0.00308125, 0.00489545, 0.00827322, 0.0146188, 0.0263464, 0.0477042", \
            "0.0010665, 0.00326169, 0.00506601, 0.00843291, 0.0147777, 0.026513, 0.0478765", \
            "0.00181571, 0.00405255, 0.00582699, 0.00916739, 0.0154773, 0.0271436, 0.0484853", \
            "0.00337125, 0.00579415, 0.00761122, 0.0109702, 0.017261, 0.0289118, 0.0501766" \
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
            "0.0241327, 0.0341494, 0.0418099, 0.0545436, 0.0757606, 0.110773, 0.168536", \
            "0.0243825, 0.034575, 0.0421803, 0.0548561, 0.0760234, 0.111, 0.168738", \
            "0.0247144, 0.0351866, 0.0427722, 0.0554126, 0.0765435, 0.111491, 0.16921", \
            "0.0254292, 0.0365048, 0.0441363, 0.0567778, 0.0778896, 0.112817, 0.170522", \
            "0.02695, 0.039003, 0.046814, 0.0595585, 0.0807186, 0.115671, 0.173399", \
            "0.0307866, 0.0437313, 0.0517931, 0.0647334, 0.0860201, 0.121058, 0.17886", \
            "0.0391861, 0.0529254, 0.0611862, 0.0743201, 0.0957579, 0.130909, 0.188821" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0295021, 0.0418005, 0.0495351, 0.0612775, 0.0790946, 0.10583, 0.145905", \
            "0.029926, 0.0421104, 0.0497772, 0.0614598, 0.0792297, 0.105931, 0.145983", \
            "0.0302003, 0.0424266, 0.0500448, 0.0616734, 0.0793925, 0.106054, 0.146078", \
            "0.0304217, 0.0428364, 0.0504036, 0.0619604, 0.0796062, 0.106207, 0.146187", \
            "0.0305995, 0.0432893, 0.0508235, 0.0622953, 0.0798449, 0.106366, 0.146291", \
            "0.0309879, 0.0437223, 0.0513005, 0.0627575, 0.0802015, 0.106572, 0.146412", \
            "0.0319753, 0.0443388, 0.0518211, 0.0631834, 0.0805828, 0.106934, 0.146671" \
          );
        }
      }
    }
  }
}
