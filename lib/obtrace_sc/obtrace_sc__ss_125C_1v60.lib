/* Obtrace standard cells, corner ss_125C_1v60: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss, 125 C, 1.6 V.
   Delays 50 % to 50 %; transitions 20-80 % with slew_derate_from_library 1 (tables hold measured 20-80 % times); linear input ramps.
   Input capacitance from the input charge at slew 0.15 ns, load 0.005 pF.
   Internal energy (pJ) per transition from VPWR+VPB: output rising less C_load*VDD^2, output
   falling as drawn; input pins with the output unchanged.  Leakage of a logic cell: an operating
   point per input state; of a latch: each state reached by a transient and averaged while
   settled (gear integration).
   Latches (char/latchchar.py): setup = t50(closing edge) - t50(D), hold = t50(D) - t50(closing
   edge), Q load 0.005 pF, found by 12 halvings of a window.  Setup passes when Q
   reaches the new value and crosses 50 % within 1.1 x the transparent D->Q delay; hold passes
   while Q stays within 10 % of VDD of its rail.  min_pulse_width: the narrowest enable pulse
   (50-50 %, slew 0.01 ns) that writes either value, the larger of the two.
   ob_inv_1: netlist Magic RC-extracted netlist of build/cells/ob_inv_1.gds; area from build/cells/ob_inv_1.lef.
   ob_dlxtp_1: netlist Magic RC-extracted netlist of build/cells/ob_dlxtp_1.gds; area from build/cells/ob_dlxtp_1.lef.
   ob_dlxtn_1: netlist Magic RC-extracted netlist of build/cells/ob_dlxtn_1.gds; area from build/cells/ob_dlxtn_1.lef.
   ob_tapvpwrvgnd_1: netlist -; area from build/cells/ob_tapvpwrvgnd_1.lef.
   ob_fill_1: netlist -; area from build/cells/ob_fill_1.lef.
*/
library (obtrace_sc) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.6;
  operating_conditions (ss_125C_1v60) {
    process : 1;
    temperature : 125;
    voltage : 1.6;
  }
  default_operating_conditions : ss_125C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  lu_table_template (obtrace_del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
  }
  lu_table_template (obtrace_con_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.15, 1.5");
    index_2 ("0.01, 0.15, 1.5");
  }
  power_lut_template (obtrace_pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
  }
  power_lut_template (obtrace_pwr_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
  }
  cell (ob_inv_1) {
    area : 3.1968;
    cell_leakage_power : 0.02303375;
    leakage_power () {
      when : "!A";
      value : 0.0195186;
    }
    leakage_power () {
      when : "A";
      value : 0.0265489;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024871;
      rise_capacitance : 0.0024859;
      fall_capacitance : 0.0024882;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "A";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.00600999, 0.0060963, 0.0061788, 0.0062239, 0.00624", \
            "0.00575611, 0.00585776, 0.0060161, 0.0061495, 0.006212", \
            "0.00562782, 0.0056622, 0.0057682, 0.0059654, 0.00612", \
            "0.00577738, 0.0057591, 0.0057525, 0.0058121, 0.005979", \
            "0.00662045, 0.0065119, 0.0063251, 0.0061023, 0.005988");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "-0.000431162, -0.000354256, -0.000283221, -0.000245957, -0.000231853", \
            "-0.000750071, -0.000619127, -0.000438208, -0.000308009, -0.000252843", \
            "-0.00101413, -0.000937663, -0.00074634, -0.000487684, -0.000325164", \
            "-0.000946493, -0.000948906, -0.000907659, -0.000735269, -0.000485769", \
            "-0.000115008, -0.000223641, -0.000404976, -0.0005746, -0.000560891");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.033235, 0.044106, 0.07615, 0.177857, 0.491068", \
            "0.046123, 0.057037, 0.089515, 0.191768, 0.50527", \
            "0.089859, 0.10581, 0.141077, 0.24358, 0.557637", \
            "0.168795, 0.202474, 0.274545, 0.411133, 0.725299", \
            "0.297156, 0.36054, 0.500392, 0.767531, 1.20575");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.027966, 0.042366, 0.086995, 0.231439, 0.677882", \
            "0.027989, 0.042367, 0.087017, 0.23145, 0.677894", \
            "0.049795, 0.059124, 0.092599, 0.231532, 0.677908", \
            "0.104846, 0.123694, 0.164948, 0.265364, 0.67792", \
            "0.209108, 0.247861, 0.328563, 0.478273, 0.788409");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.02683, 0.034813, 0.058338, 0.13302, 0.363038", \
            "0.038072, 0.046276, 0.070284, 0.145403, 0.375619", \
            "0.068519, 0.082961, 0.115037, 0.191295, 0.421926", \
            "0.112218, 0.140915, 0.204187, 0.329161, 0.570304", \
            "0.154881, 0.208448, 0.327164, 0.560259, 0.960598");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.019157, 0.02918, 0.060261, 0.160925, 0.472116", \
            "0.019926, 0.029228, 0.060305, 0.160942, 0.472123", \
            "0.040917, 0.050019, 0.072025, 0.161467, 0.472134", \
            "0.086988, 0.103761, 0.141056, 0.220045, 0.478667", \
            "0.180973, 0.212674, 0.280485, 0.413589, 0.661955");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 20.7792;
    cell_leakage_power : 0.138612;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.143933;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.13189;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.131518;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.133191;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.143931;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.147209;
    }
    latch ("IQ","IQ_N") {
      data_in : "D";
      enable : "GATE";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017827;
      rise_capacitance : 0.0017832;
      fall_capacitance : 0.0017823;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000487315, 0.000385014, 0.000238288, 0.000202564, 0.000500429");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00549686, 0.00534781, 0.00523441, 0.00524718, 0.00552927");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.07099, 0.004324, -0.424979", \
            "0.125327, 0.059357, -0.372314", \
            "0.493366, 0.42749, -0.029907");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.362885, 0.305249, 0.163156", \
            "0.426324, 0.368805, 0.216827", \
            "0.992522, 0.935058, 0.708374");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.005835, 0.056205, 0.491525", \
            "-0.064807, -0.000763, 0.433746", \
            "-0.41704, -0.35205, 0.096558");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.272784, -0.219392, 0.068772", \
            "-0.338149, -0.284118, 0.003723", \
            "-0.899315, -0.84497, -0.546875");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0018466;
      rise_capacitance : 0.0018416;
      fall_capacitance : 0.0018516;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00833632, 0.00826178, 0.00806484, 0.00789138, 0.00814168");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0149534, 0.0148597, 0.01469, 0.0145633, 0.0148123");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0081623, 0.0080921, 0.00790513, 0.00773286, 0.00797531");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0147567, 0.0146572, 0.0144803, 0.0143515, 0.0146062");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.390691");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "D";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0164387, 0.0164851, 0.0165995, 0.0167919, 0.016947", \
            "0.0163738, 0.0164207, 0.0165354, 0.0167285, 0.016884", \
            "0.0162997, 0.0163459, 0.0164552, 0.0166399, 0.0168", \
            "0.0162415, 0.0162755, 0.0163593, 0.0165119, 0.016686", \
            "0.016373, 0.0163833, 0.0164228, 0.0165204, 0.016681");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0247674, 0.0248179, 0.0249223, 0.0251429, 0.0253771", \
            "0.0247135, 0.0247519, 0.0248462, 0.0250638, 0.0252989", \
            "0.0246667, 0.0246841, 0.0247547, 0.0249651, 0.0252033", \
            "0.024616, 0.0246194, 0.0246684, 0.0248458, 0.0250844", \
            "0.0248487, 0.024823, 0.0248093, 0.0248934, 0.0251043");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0242144, 0.0242553, 0.0243464, 0.0244135, 0.02423", \
            "0.0241374, 0.0241795, 0.024271, 0.0243383, 0.024157", \
            "0.0239487, 0.0239915, 0.0240823, 0.0241531, 0.023983", \
            "0.0238208, 0.0238634, 0.0239508, 0.0240326, 0.023905", \
            "0.0241628, 0.0242017, 0.0242896, 0.024385, 0.024326");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0269373, 0.0270167, 0.0271574, 0.0273999, 0.0276666", \
            "0.0269018, 0.026963, 0.0270905, 0.0273279, 0.0275981", \
            "0.0267511, 0.026778, 0.0268794, 0.0271107, 0.0273802", \
            "0.0265159, 0.0265313, 0.0266179, 0.0268444, 0.0271001", \
            "0.0266857, 0.0266998, 0.0267822, 0.0269963, 0.0272267");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.244157, 0.263214, 0.310085, 0.428084, 0.753559", \
            "0.25672, 0.27578, 0.322653, 0.440658, 0.766134", \
            "0.301532, 0.320602, 0.367437, 0.485405, 0.810895", \
            "0.426409, 0.445723, 0.492817, 0.610849, 0.936517", \
            "0.663647, 0.687006, 0.741274, 0.867249, 1.19637");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.060236, 0.075747, 0.11953, 0.256768, 0.697442", \
            "0.060308, 0.075823, 0.119572, 0.256786, 0.697445", \
            "0.06065, 0.076268, 0.119814, 0.256921, 0.697474", \
            "0.062855, 0.077774, 0.120888, 0.257309, 0.697539", \
            "0.078853, 0.094483, 0.137095, 0.268717, 0.700962");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.431254, 0.457501, 0.518568, 0.648801, 0.92801", \
            "0.44446, 0.470717, 0.531792, 0.662034, 0.941245", \
            "0.495875, 0.522158, 0.583212, 0.713467, 0.992709", \
            "0.661205, 0.687382, 0.748331, 0.878459, 1.15783", \
            "1.06727, 1.09544, 1.15985, 1.29441, 1.57641");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.089092, 0.106123, 0.146922, 0.248368, 0.533713", \
            "0.089109, 0.106138, 0.146948, 0.248385, 0.533719", \
            "0.089482, 0.106368, 0.147137, 0.248543, 0.533795", \
            "0.089295, 0.106552, 0.147407, 0.248832, 0.533852", \
            "0.099575, 0.116903, 0.157634, 0.256537, 0.536981");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.371373, 0.390336, 0.436939, 0.553985, 0.87715", \
            "0.38378, 0.402746, 0.449353, 0.566407, 0.889586", \
            "0.430335, 0.449298, 0.495913, 0.613005, 0.936243", \
            "0.552919, 0.571899, 0.618493, 0.735669, 1.05918", \
            "0.750436, 0.769426, 0.81605, 0.933329, 1.25727");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.060127, 0.075662, 0.119541, 0.256971, 0.697617", \
            "0.060218, 0.075732, 0.11958, 0.256988, 0.697618", \
            "0.060559, 0.076187, 0.119888, 0.257093, 0.697639", \
            "0.06048, 0.076194, 0.119857, 0.25709, 0.697613", \
            "0.061093, 0.07628, 0.1199, 0.257014, 0.697572");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.494008, 0.520309, 0.581447, 0.711632, 0.990675", \
            "0.506443, 0.532755, 0.593901, 0.724091, 1.00315", \
            "0.552341, 0.578667, 0.639827, 0.770025, 1.04913", \
            "0.673661, 0.699971, 0.761114, 0.891291, 1.17042", \
            "0.872256, 0.898567, 0.959683, 1.08988, 1.36911");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.088675, 0.10567, 0.146453, 0.248033, 0.533597", \
            "0.088702, 0.105702, 0.146488, 0.248051, 0.533604", \
            "0.089014, 0.105911, 0.146721, 0.248186, 0.533649", \
            "0.088966, 0.105913, 0.146728, 0.248213, 0.533655", \
            "0.089033, 0.106012, 0.146795, 0.248464, 0.533827");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.1258725;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.130916;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.119423;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.119053;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.120727;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.130916;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.1342;
    }
    latch ("IQ","IQ_N") {
      data_in : "D";
      enable : "!GATE_N";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017728;
      rise_capacitance : 0.0017732;
      fall_capacitance : 0.0017724;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000475241, 0.000384871, 0.000234691, 0.000186348, 0.000472868");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00589033, 0.00574344, 0.00561495, 0.00561657, 0.00588648");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.173377, 0.124522, 0.085847", \
            "0.228733, 0.180205, 0.128204", \
            "0.581851, 0.529297, 0.404602");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.299964, 0.235277, -0.00027", \
            "0.362598, 0.298308, 0.056702", \
            "0.926331, 0.865478, 0.58661");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.120881, -0.075584, 0.067793", \
            "-0.178231, -0.133056, 0.012787", \
            "-0.512279, -0.462645, -0.300781");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.212096, -0.154571, 0.103022", \
            "-0.277229, -0.219573, 0.036957", \
            "-0.839199, -0.780517, -0.505859");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0018947;
      rise_capacitance : 0.0018942;
      fall_capacitance : 0.0018951;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00760673, 0.00753552, 0.00734043, 0.00716329, 0.00740798");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0153628, 0.0152694, 0.0151023, 0.0149772, 0.0152279");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00735138, 0.00728446, 0.00710001, 0.0069232, 0.00715863");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0152405, 0.0151427, 0.0149706, 0.0148458, 0.0151023");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.367254");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "D";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0167931, 0.0168489, 0.0169804, 0.0171849, 0.017338", \
            "0.0167315, 0.016787, 0.0169197, 0.0171249, 0.017279", \
            "0.0166567, 0.0167096, 0.0168353, 0.0170319, 0.017192", \
            "0.0165644, 0.0166128, 0.0167101, 0.0168733, 0.01705", \
            "0.0166984, 0.016713, 0.0167635, 0.0168722, 0.017038");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0243259, 0.0243674, 0.0244795, 0.0247381, 0.0249913", \
            "0.0242534, 0.0242886, 0.0243973, 0.0246545, 0.0249084", \
            "0.0241682, 0.0241953, 0.0242896, 0.0245429, 0.0248008", \
            "0.0240945, 0.0241112, 0.0241864, 0.0244006, 0.0246666", \
            "0.0243288, 0.0243107, 0.0243117, 0.0244223, 0.0246656");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0310638, 0.0311163, 0.0312443, 0.0314536, 0.031611", \
            "0.0309691, 0.0310211, 0.0311498, 0.0313586, 0.031516", \
            "0.0307909, 0.0308429, 0.030973, 0.0311813, 0.031339", \
            "0.0306203, 0.030672, 0.0307982, 0.0310019, 0.031164", \
            "0.0307974, 0.03084, 0.0309428, 0.0311276, 0.031306");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0342728, 0.0343403, 0.034482, 0.0347323, 0.0349717", \
            "0.0341919, 0.0342495, 0.0343823, 0.0346318, 0.0348686", \
            "0.0340465, 0.0340853, 0.0342031, 0.0344497, 0.0346885", \
            "0.0339652, 0.0339973, 0.0341091, 0.0343578, 0.0345948", \
            "0.0343813, 0.0344136, 0.0345253, 0.0347642, 0.0350042");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.226472, 0.245792, 0.293781, 0.417717, 0.759961", \
            "0.238927, 0.258249, 0.306237, 0.43018, 0.772425", \
            "0.283676, 0.30301, 0.350967, 0.474858, 0.817129", \
            "0.4067, 0.42643, 0.474794, 0.598814, 0.941261", \
            "0.633478, 0.657301, 0.71274, 0.843901, 1.18891");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.05884, 0.075384, 0.123025, 0.268112, 0.733814", \
            "0.058905, 0.075454, 0.12306, 0.268125, 0.733814", \
            "0.059704, 0.075873, 0.123379, 0.268196, 0.733821", \
            "0.061947, 0.077962, 0.124684, 0.268737, 0.733871", \
            "0.078055, 0.094506, 0.140382, 0.278674, 0.736534");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.402366, 0.427624, 0.486437, 0.610306, 0.879576", \
            "0.415439, 0.440699, 0.499516, 0.623391, 0.892652", \
            "0.466731, 0.492012, 0.550822, 0.674694, 0.943988", \
            "0.632452, 0.657618, 0.716259, 0.84005, 1.10952", \
            "1.03318, 1.06049, 1.12311, 1.25203, 1.52493");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.08445, 0.100942, 0.140862, 0.236581, 0.522149", \
            "0.084477, 0.100967, 0.140896, 0.236598, 0.522153", \
            "0.084756, 0.1013, 0.141214, 0.23676, 0.522222", \
            "0.084833, 0.101267, 0.141346, 0.237046, 0.522284", \
            "0.095965, 0.112958, 0.152919, 0.246219, 0.526137");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.370614, 0.390044, 0.438207, 0.562338, 0.904647", \
            "0.383593, 0.403026, 0.451193, 0.575324, 0.91763", \
            "0.433561, 0.453018, 0.501199, 0.625323, 0.967608", \
            "0.592995, 0.612443, 0.660599, 0.784706, 1.12703", \
            "0.916362, 0.936092, 0.984646, 1.10913, 1.45174");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.059518, 0.075987, 0.123464, 0.268295, 0.733835", \
            "0.059614, 0.07603, 0.123492, 0.268307, 0.733838", \
            "0.060372, 0.076491, 0.123792, 0.268372, 0.733837", \
            "0.060035, 0.076484, 0.123789, 0.268384, 0.733856", \
            "0.061866, 0.077976, 0.125104, 0.269078, 0.73401");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.501296, 0.526516, 0.58519, 0.708731, 0.97779", \
            "0.514146, 0.539371, 0.598049, 0.721584, 0.990642", \
            "0.564031, 0.589303, 0.647964, 0.771527, 1.04059", \
            "0.723035, 0.748241, 0.806923, 0.930491, 1.19954", \
            "1.04, 1.0652, 1.12374, 1.24722, 1.51624");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.083706, 0.100217, 0.140264, 0.2363, 0.522065", \
            "0.083728, 0.100245, 0.14028, 0.236317, 0.522069", \
            "0.08407, 0.100633, 0.140507, 0.2365, 0.522108", \
            "0.084018, 0.100498, 0.140457, 0.236465, 0.522116", \
            "0.083596, 0.10025, 0.140324, 0.236408, 0.522018");
        }
      }
    }
  }
  cell (ob_tapvpwrvgnd_1) {
    area : 1.5984;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (ob_fill_1) {
    area : 1.5984;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
  }
}
