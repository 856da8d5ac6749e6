/* Obtrace standard cells, corner ss_125C_1v60: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss, 125 C, 1.6 V.
   Delays 50 % to 50 %; transitions 20-80 % with slew_derate_from_library 1 (tables hold measured 20-80 % times); linear input ramps.
   Input capacitance from the input charge at slew 0.15 ns, load 0.005 pF.
   Every signal pin's max_transition is the last slew, 1.5 ns, every output's max_capacitance the last load, 0.17 pF.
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
library (obtrace_sc__ss_125C_1v60) {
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
  lu_table_template (obtrace_del_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
  }
  lu_table_template (obtrace_con_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.15, 1.5");
    index_2 ("0.01, 0.15, 1.5");
  }
  power_lut_template (obtrace_pwr_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
  }
  power_lut_template (obtrace_pwr_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
  }
  cell (ob_inv_1) {
    area : 3.1968;
    cell_leakage_power : 0.02303365;
    leakage_power () {
      when : "!A";
      value : 0.0195185;
    }
    leakage_power () {
      when : "A";
      value : 0.0265488;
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
      capacitance : 0.0025375;
      rise_capacitance : 0.0025363;
      fall_capacitance : 0.0025388;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.17;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "A";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0061568, 0.0062378, 0.0063167, 0.0063614, 0.006378, 0.006384", \
            "0.00589937, 0.0059987, 0.0061542, 0.0062865, 0.006349, 0.006373", \
            "0.00576584, 0.00579802, 0.0059049, 0.0060992, 0.006257, 0.006335", \
            "0.00590932, 0.00589203, 0.0058868, 0.0059472, 0.006115, 0.006277", \
            "0.00674491, 0.0066393, 0.0064563, 0.0062359, 0.006123, 0.0062");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "-0.000364927, -0.000293292, -0.000225627, -0.000189096, -0.000175405, -0.000170873", \
            "-0.000683289, -0.000556149, -0.000379927, -0.000251744, -0.000197018, -0.000175764", \
            "-0.00095234, -0.000876622, -0.000688067, -0.000431187, -0.000269242, -0.000198732", \
            "-0.000892971, -0.000894357, -0.000851773, -0.000679004, -0.000429759, -0.00026181", \
            "-0.000069232, -0.000174979, -0.000352869, -0.000520059, -0.000505276, -0.000338152");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.034063, 0.044853, 0.076783, 0.178236, 0.490699, 1.593", \
            "0.046933, 0.057778, 0.090149, 0.192145, 0.504898, 1.60731", \
            "0.091094, 0.106774, 0.141733, 0.243969, 0.557278, 1.66003", \
            "0.171306, 0.204413, 0.275711, 0.411576, 0.724985, 1.82817", \
            "0.301801, 0.364213, 0.502672, 0.768447, 1.20554, 2.30945");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.028796, 0.043189, 0.08776, 0.23198, 0.677706, 2.25087", \
            "0.028864, 0.043233, 0.087787, 0.23199, 0.677717, 2.25087", \
            "0.050531, 0.059689, 0.093302, 0.232071, 0.67773, 2.25088", \
            "0.106063, 0.124689, 0.16555, 0.265797, 0.677745, 2.25087", \
            "0.211883, 0.249933, 0.329659, 0.478694, 0.788307, 2.25088");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.027411, 0.035309, 0.05869, 0.133018, 0.361989, 1.16976", \
            "0.038655, 0.04678, 0.070637, 0.145396, 0.374563, 1.18241", \
            "0.069596, 0.083712, 0.115448, 0.19131, 0.420885, 1.22894", \
            "0.114201, 0.142386, 0.204994, 0.329233, 0.569329, 1.37741", \
            "0.158535, 0.211246, 0.328726, 0.560513, 0.959467, 1.8032");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.019688, 0.029662, 0.060596, 0.160788, 0.470529, 1.56377", \
            "0.020495, 0.029735, 0.060636, 0.160805, 0.470534, 1.56377", \
            "0.041295, 0.050346, 0.072208, 0.161337, 0.470569, 1.56378", \
            "0.088099, 0.104458, 0.14137, 0.219916, 0.477172, 1.56378", \
            "0.183029, 0.214185, 0.281219, 0.41348, 0.660814, 1.57693");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 20.7792;
    cell_leakage_power : 0.126069;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.131269;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.119468;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.119096;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.120772;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.131263;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.134546;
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
      capacitance : 0.0017876;
      rise_capacitance : 0.0017879;
      fall_capacitance : 0.0017872;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000584821, 0.00049585, 0.00034598, 0.000294524, 0.000576614");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00596122, 0.00581604, 0.00568621, 0.00568642, 0.00595328");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.081787, 0.014197, -0.403451", \
            "0.136549, 0.069427, -0.350158", \
            "0.50012, 0.434814, -0.008118");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.362885, 0.305678, 0.167069", \
            "0.426324, 0.369263, 0.220856", \
            "0.994549, 0.937256, 0.718627");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.014398, 0.047619, 0.467059", \
            "-0.073624, -0.00946, 0.408569", \
            "-0.423119, -0.35791, 0.074768");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.274645, -0.221539, 0.055071", \
            "-0.339351, -0.286407, -0.010376", \
            "-0.902016, -0.8479, -0.562256");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019011;
      rise_capacitance : 0.0019006;
      fall_capacitance : 0.0019015;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00757991, 0.00749944, 0.00729291, 0.00712999, 0.00740198");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0138609, 0.0137632, 0.0135954, 0.0134753, 0.0137409");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0074286, 0.007352, 0.00715534, 0.00699282, 0.00725669");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0136406, 0.0135371, 0.0133623, 0.013242, 0.0135139");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.373601");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.17;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "D";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.016714, 0.0167641, 0.0168877, 0.0170876, 0.017245, 0.017323", \
            "0.016654, 0.0167048, 0.0168288, 0.0170301, 0.017188, 0.017266", \
            "0.0165778, 0.0166289, 0.0167467, 0.0169394, 0.017102, 0.017186", \
            "0.0165062, 0.0165433, 0.0166361, 0.0167957, 0.016971, 0.017089", \
            "0.0166368, 0.0166498, 0.016695, 0.0167987, 0.016961, 0.017124");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0241469, 0.0241908, 0.0242977, 0.0245428, 0.0248001, 0.0249438", \
            "0.0240849, 0.0241194, 0.0242184, 0.0244621, 0.0247205, 0.0248638", \
            "0.0240164, 0.0240348, 0.0241168, 0.0243549, 0.0246168, 0.0247626", \
            "0.023952, 0.0239586, 0.0240194, 0.024221, 0.0244869, 0.024662", \
            "0.0241811, 0.0241566, 0.0241483, 0.0242487, 0.0244872, 0.0247198");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0236304, 0.0236774, 0.023785, 0.0239506, 0.024109, 0.024208", \
            "0.0235473, 0.0235946, 0.0237028, 0.0238684, 0.024027, 0.024127", \
            "0.0233512, 0.0233964, 0.0235038, 0.0236696, 0.023828, 0.023927", \
            "0.0232367, 0.0232856, 0.0233946, 0.0235624, 0.023717, 0.023815", \
            "0.0235951, 0.0236431, 0.0237546, 0.0239249, 0.024077, 0.024174");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0251315, 0.0251995, 0.025347, 0.0256193, 0.0258527, 0.0259664", \
            "0.0250806, 0.0251355, 0.0252737, 0.0255435, 0.0257792, 0.0258917", \
            "0.0248913, 0.0249237, 0.0250432, 0.0253113, 0.0255464, 0.0256587", \
            "0.0246595, 0.0246833, 0.0247907, 0.0250522, 0.0252912, 0.0254081", \
            "0.0248511, 0.0248747, 0.0249792, 0.0252257, 0.0254693, 0.0255962");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.236943, 0.256778, 0.305734, 0.430569, 0.77223, 1.95816", \
            "0.249434, 0.269272, 0.318231, 0.443069, 0.784731, 1.97066", \
            "0.294307, 0.31416, 0.363103, 0.487887, 0.829562, 2.01553", \
            "0.418994, 0.439116, 0.488326, 0.613176, 0.95501, 2.14121", \
            "0.652458, 0.676714, 0.733035, 0.865266, 1.20984, 2.39637");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060891, 0.077544, 0.125081, 0.269229, 0.731672, 2.40742", \
            "0.060958, 0.0776, 0.125118, 0.269241, 0.731675, 2.40742", \
            "0.06178, 0.07819, 0.125386, 0.269374, 0.731684, 2.40743", \
            "0.063468, 0.079718, 0.126472, 0.26978, 0.73175, 2.40743", \
            "0.079748, 0.096287, 0.142329, 0.280083, 0.734507, 2.40747");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.424499, 0.450549, 0.511062, 0.638403, 0.911639, 1.73287", \
            "0.437628, 0.463679, 0.524195, 0.651552, 0.92479, 1.74602", \
            "0.489005, 0.515022, 0.575527, 0.702905, 0.976175, 1.79741", \
            "0.654498, 0.68053, 0.740893, 0.868118, 1.14154, 1.96295", \
            "1.0608, 1.08875, 1.15269, 1.28446, 1.56068, 2.3829");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.087825, 0.104712, 0.145279, 0.242769, 0.52624, 1.58394", \
            "0.087865, 0.10475, 0.145311, 0.242791, 0.526248, 1.58394", \
            "0.088025, 0.105059, 0.145552, 0.242971, 0.526304, 1.58395", \
            "0.088264, 0.105085, 0.145745, 0.243205, 0.526389, 1.58396", \
            "0.098373, 0.115732, 0.156203, 0.25132, 0.529644, 1.58432");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.350784, 0.370586, 0.419409, 0.544022, 0.885705, 2.07179", \
            "0.36325, 0.383055, 0.431882, 0.556492, 0.898173, 2.08425", \
            "0.409892, 0.429697, 0.478525, 0.603136, 0.944792, 2.13086", \
            "0.528237, 0.548066, 0.59693, 0.721539, 1.06318, 2.24925", \
            "0.716132, 0.735961, 0.784831, 0.909488, 1.25114, 2.4372");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.06092, 0.077587, 0.125172, 0.269332, 0.731692, 2.40742", \
            "0.061005, 0.077622, 0.125205, 0.269346, 0.731695, 2.40742", \
            "0.061312, 0.07798, 0.125488, 0.269384, 0.731724, 2.40743", \
            "0.06178, 0.078239, 0.125363, 0.269448, 0.731716, 2.40743", \
            "0.061428, 0.077942, 0.125496, 0.269402, 0.73176, 2.40743");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.464436, 0.490589, 0.551261, 0.678517, 0.951484, 1.77255", \
            "0.476928, 0.50308, 0.563755, 0.691023, 0.963991, 1.78506", \
            "0.522787, 0.548958, 0.609624, 0.73689, 1.00988, 1.83094", \
            "0.640156, 0.666269, 0.726898, 0.854172, 1.12719, 1.94827", \
            "0.829464, 0.855642, 0.916222, 1.04347, 1.31664, 2.13782");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.087365, 0.10418, 0.144671, 0.242338, 0.526124, 1.58393", \
            "0.087396, 0.104218, 0.144699, 0.242362, 0.526131, 1.58393", \
            "0.087755, 0.104499, 0.144926, 0.242485, 0.526183, 1.58395", \
            "0.087553, 0.104476, 0.144911, 0.242551, 0.526185, 1.58394", \
            "0.087798, 0.10453, 0.145055, 0.242716, 0.52634, 1.58398");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.1386565;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.143976;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.131933;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.131563;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.133237;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.143973;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.147257;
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
      capacitance : 0.0017825;
      rise_capacitance : 0.0017828;
      fall_capacitance : 0.0017822;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00057969, 0.000491372, 0.00034168, 0.000290401, 0.00057284");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0059582, 0.00581297, 0.00568297, 0.0056824, 0.00594932");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.189014, 0.139975, 0.117162", \
            "0.244763, 0.196227, 0.16043", \
            "0.604816, 0.553466, 0.445616");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.329376, 0.264896, 0.040831", \
            "0.392256, 0.328063, 0.100007", \
            "0.960103, 0.898438, 0.641725");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.133166, -0.089321, 0.032564", \
            "-0.190657, -0.14679, -0.022461", \
            "-0.533218, -0.485351, -0.343077");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.240021, -0.181186, 0.05605", \
            "-0.304883, -0.246123, -0.009369", \
            "-0.874324, -0.815674, -0.562256");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019119;
      rise_capacitance : 0.0019113;
      fall_capacitance : 0.0019124;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00711841, 0.00703656, 0.00682358, 0.00665817, 0.0069322");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0137157, 0.0136133, 0.0134431, 0.0133263, 0.0135977");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00685985, 0.00678341, 0.00658265, 0.0064167, 0.00668068");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0135953, 0.0134879, 0.013312, 0.0131958, 0.0134742");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.364324");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.17;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "D";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0165329, 0.0165879, 0.0167158, 0.0169209, 0.017081, 0.017161", \
            "0.0164723, 0.016527, 0.0166561, 0.0168614, 0.017022, 0.017102", \
            "0.0163978, 0.016453, 0.0165767, 0.0167743, 0.016939, 0.017025", \
            "0.0163286, 0.0163699, 0.0164681, 0.0166315, 0.016809, 0.016928", \
            "0.01646, 0.0164768, 0.0165277, 0.0166353, 0.016799, 0.016963");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0243101, 0.0243573, 0.0244677, 0.0247169, 0.0249737, 0.0251162", \
            "0.0242453, 0.0242831, 0.0243867, 0.024634, 0.024892, 0.0250341", \
            "0.0241765, 0.0241988, 0.0242856, 0.0245264, 0.0247879, 0.0249326", \
            "0.0241143, 0.0241243, 0.0241889, 0.024394, 0.0246597, 0.024834", \
            "0.02435, 0.0243286, 0.0243234, 0.0244254, 0.0246638, 0.0248956");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.029085, 0.029138, 0.0292648, 0.0294763, 0.029638, 0.029709", \
            "0.0289825, 0.0290347, 0.0291625, 0.0293734, 0.029535, 0.029606", \
            "0.0287983, 0.0288524, 0.0289801, 0.0291908, 0.029352, 0.029424", \
            "0.028634, 0.0286861, 0.0288074, 0.0290122, 0.02918, 0.029257", \
            "0.0288421, 0.0288856, 0.0289885, 0.0291739, 0.029354, 0.029454");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0324356, 0.0325084, 0.0326519, 0.032899, 0.0331412, 0.0332743", \
            "0.0323523, 0.0324122, 0.0325431, 0.0327889, 0.0330287, 0.0331635", \
            "0.0322163, 0.0322518, 0.032359, 0.032603, 0.0328437, 0.0329785", \
            "0.0321615, 0.0321859, 0.0322892, 0.0325303, 0.0327708, 0.0329036", \
            "0.0325887, 0.0326116, 0.0327133, 0.0329471, 0.0331899, 0.0333319");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.237316, 0.257255, 0.306415, 0.43054, 0.772269, 1.95865", \
            "0.249782, 0.269724, 0.318885, 0.443017, 0.784745, 1.97112", \
            "0.294543, 0.3145, 0.363647, 0.487729, 0.829469, 2.01588", \
            "0.418988, 0.439215, 0.488624, 0.612771, 0.95467, 2.14132", \
            "0.652256, 0.676637, 0.733186, 0.864677, 1.20936, 2.39634");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060829, 0.077564, 0.125126, 0.268309, 0.732146, 2.40947", \
            "0.060913, 0.077598, 0.125158, 0.268323, 0.732148, 2.40947", \
            "0.061735, 0.078225, 0.125416, 0.268457, 0.732161, 2.40948", \
            "0.063394, 0.079721, 0.126517, 0.268871, 0.732225, 2.40948", \
            "0.079641, 0.096282, 0.142339, 0.27917, 0.735007, 2.40951");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.422465, 0.448764, 0.509735, 0.635411, 0.908769, 1.73", \
            "0.435565, 0.461872, 0.522849, 0.648533, 0.921889, 1.74313", \
            "0.486913, 0.513224, 0.574178, 0.699901, 0.973277, 1.79453", \
            "0.652789, 0.679025, 0.739847, 0.865423, 1.13896, 1.96038", \
            "1.06039, 1.08861, 1.15302, 1.28306, 1.55948, 2.38172");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.088264, 0.105329, 0.144739, 0.24072, 0.526156, 1.58287", \
            "0.088289, 0.105364, 0.144772, 0.240741, 0.526162, 1.58287", \
            "0.08861, 0.105603, 0.145007, 0.240965, 0.526229, 1.58288", \
            "0.088538, 0.105713, 0.145239, 0.241165, 0.526296, 1.58288", \
            "0.09889, 0.116444, 0.155664, 0.249302, 0.529629, 1.58324");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.362408, 0.382399, 0.431655, 0.555904, 0.897658, 2.08398", \
            "0.375319, 0.395313, 0.444571, 0.568822, 0.910572, 2.09689", \
            "0.425309, 0.445326, 0.494609, 0.61885, 0.960584, 2.1469", \
            "0.582485, 0.602486, 0.651727, 0.775956, 1.11773, 2.30408", \
            "0.890517, 0.910775, 0.960371, 1.08489, 1.42693, 2.61345");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061206, 0.077888, 0.125347, 0.268386, 0.732152, 2.40947", \
            "0.061259, 0.077955, 0.125384, 0.268398, 0.732153, 2.40947", \
            "0.062112, 0.078572, 0.125571, 0.268516, 0.732175, 2.40948", \
            "0.061739, 0.078264, 0.125705, 0.26847, 0.732183, 2.40947", \
            "0.063646, 0.08004, 0.12677, 0.269173, 0.732335, 2.40948");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.497134, 0.523438, 0.584355, 0.709752, 0.982905, 1.80408", \
            "0.509916, 0.536225, 0.597149, 0.722553, 0.995702, 1.81689", \
            "0.559898, 0.58616, 0.647086, 0.77253, 1.04568, 1.86686", \
            "0.716022, 0.742378, 0.803278, 0.928698, 1.20185, 2.02302", \
            "1.01607, 1.04229, 1.10311, 1.22847, 1.5016, 2.3228");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.087746, 0.104792, 0.144239, 0.240463, 0.526084, 1.58286", \
            "0.087771, 0.104819, 0.144263, 0.240487, 0.526092, 1.58286", \
            "0.087956, 0.105128, 0.144515, 0.240665, 0.526145, 1.58287", \
            "0.08814, 0.105065, 0.14451, 0.240619, 0.526142, 1.58288", \
            "0.087569, 0.10474, 0.144334, 0.24058, 0.526053, 1.58285");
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
