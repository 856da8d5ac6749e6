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
   edge), Q load 0.005 pF, each to 0.25 ps between a passing and a failing run
   (char/search.py).  Setup passes when Q reaches the new value and crosses 50 % within 1.1 x
   the transparent D->Q delay; hold passes while Q stays within 10 % of VDD of its rail.
   min_pulse_width: the narrowest enable pulse (50-50 %, slew 0.01 ns) that writes either
   value, Q there 2.0 ns after the pulse; the larger of the two.
   Clock gates (char/gatechar.py): setup = t50(CLK rising) - t50(GATE), hold = t50(GATE) -
   t50(CLK rising), GCLK load 0.005 pF, each to 0.25 ps between a passing and a failing run.
   Where the gate must pass the edge, GCLK crosses 50 % within 1.1 x the CLK->GCLK delay,
   never falls back through it and ends within 10 % of VDD; where it must block the edge,
   GCLK stays within 10 % of VDD of 0 V through 2.0 ns after the edges.
   min_pulse_width of CLK (50-50 %, slew 0.01 ns): high, the narrowest pulse that takes GCLK
   to full height; low, the narrowest that writes the enable, GCLK telling it 2.0 ns after
   CLK's return (either value, the larger of the two).
   ob_inv_1: netlist Magic RC-extracted netlist of build/cells/ob_inv_1.gds; area from build/cells/ob_inv_1.lef.
   ob_dlxtp_1: netlist Magic RC-extracted netlist of build/cells/ob_dlxtp_1.gds; area from build/cells/ob_dlxtp_1.lef.
   ob_dlxtn_1: netlist Magic RC-extracted netlist of build/cells/ob_dlxtn_1.gds; area from build/cells/ob_dlxtn_1.lef.
   ob_dlclkp_1: netlist Magic RC-extracted netlist of build/cells/ob_dlclkp_1.gds; area from build/cells/ob_dlclkp_1.lef.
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
    area : 19.1808;
    cell_leakage_power : 0.123217167;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.127722;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.117707;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.117036;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.118022;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.127421;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.131395;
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
      capacitance : 0.0017732;
      rise_capacitance : 0.0017736;
      fall_capacitance : 0.0017728;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000225418, 0.000116156, -0.000033558, -0.000055545, 0.000265161");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00492658, 0.00477107, 0.00466145, 0.00468419, 0.00497808");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.077159, 0.008819, -0.400075", \
            "0.130226, 0.062818, -0.348375", \
            "0.476031, 0.410403, -0.024954");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.327978, 0.271914, 0.15066", \
            "0.391363, 0.335299, 0.203838", \
            "0.945073, 0.888524, 0.684197");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.006729, 0.055053, 0.465357", \
            "-0.064943, -0.000837, 0.408194", \
            "-0.396219, -0.331022, 0.09216");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.243203, -0.191597, 0.070825", \
            "-0.308232, -0.256495, 0.006057", \
            "-0.85594, -0.8027, -0.530322");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.001894;
      rise_capacitance : 0.0018935;
      fall_capacitance : 0.0018946;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00918029, 0.00908739, 0.00887879, 0.008745, 0.00904231");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0127339, 0.0126276, 0.0124599, 0.0123617, 0.012646");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00903373, 0.00894561, 0.00874622, 0.00861048, 0.00889727");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0125111, 0.0123985, 0.0122251, 0.012131, 0.0124236");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.352013");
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
            "0.0155016, 0.015528, 0.0155705, 0.015596, 0.015558, 0.015528", \
            "0.0154356, 0.0154652, 0.0155122, 0.0155247, 0.015489, 0.015459", \
            "0.0153594, 0.0153861, 0.0154333, 0.0154559, 0.015432, 0.015403", \
            "0.0152872, 0.0153154, 0.0153564, 0.0153946, 0.015398, 0.015379", \
            "0.0154364, 0.0154435, 0.0154642, 0.015497, 0.01552, 0.015519");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.022431, 0.0224423, 0.022459, 0.0224581, 0.0224337, 0.0224121", \
            "0.0223616, 0.0223677, 0.0223794, 0.0223845, 0.0223638, 0.0223433", \
            "0.0222807, 0.0222782, 0.022283, 0.0222941, 0.0222836, 0.0222647", \
            "0.0222158, 0.0222065, 0.0222036, 0.0222217, 0.0222311, 0.0222214", \
            "0.0224647, 0.022434, 0.022394, 0.0223806, 0.0223954, 0.0223955");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0244355, 0.0244629, 0.0245194, 0.0246121, 0.024665, 0.024599", \
            "0.0243415, 0.0243748, 0.0244387, 0.0245095, 0.024564, 0.024504", \
            "0.0241405, 0.0241716, 0.0242358, 0.0243074, 0.024365, 0.024324", \
            "0.0240732, 0.0241085, 0.0241711, 0.0242439, 0.0243, 0.024295", \
            "0.0244698, 0.0245025, 0.0245652, 0.0246433, 0.024696, 0.024723");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0260642, 0.0261008, 0.0261753, 0.0263609, 0.0265333, 0.0265886", \
            "0.0259913, 0.0260233, 0.0261016, 0.0262587, 0.0264474, 0.0265042", \
            "0.0257746, 0.0257912, 0.0258617, 0.0260188, 0.0262274, 0.0263009", \
            "0.0255601, 0.0255739, 0.0256371, 0.0257931, 0.0260341, 0.0261663", \
            "0.0257715, 0.025786, 0.0258449, 0.0259931, 0.0262492, 0.0264835");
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
            "0.225194, 0.243259, 0.288798, 0.408822, 0.748923, 1.93795", \
            "0.237651, 0.255771, 0.301367, 0.421491, 0.761613, 1.95063", \
            "0.282014, 0.300149, 0.345751, 0.465967, 0.80616, 1.99518", \
            "0.402866, 0.421503, 0.467777, 0.588519, 0.928955, 2.11805", \
            "0.626386, 0.648847, 0.702134, 0.830604, 1.17393, 2.36322");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.06155, 0.077348, 0.123277, 0.269728, 0.738507, 2.42732", \
            "0.061612, 0.077356, 0.123278, 0.269728, 0.738508, 2.42732", \
            "0.06216, 0.077698, 0.123445, 0.26981, 0.73852, 2.42733", \
            "0.064571, 0.079903, 0.124858, 0.270271, 0.738552, 2.42732", \
            "0.081049, 0.096643, 0.140788, 0.280681, 0.741322, 2.42737");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.392937, 0.416609, 0.472645, 0.594761, 0.863444, 1.68229", \
            "0.406096, 0.429854, 0.485961, 0.608257, 0.87696, 1.69582", \
            "0.45749, 0.481267, 0.537372, 0.65979, 0.928537, 1.7474", \
            "0.622644, 0.646342, 0.702472, 0.824947, 1.09384, 1.91275", \
            "1.01565, 1.04159, 1.10205, 1.23049, 1.50309, 2.32259");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.088099, 0.103903, 0.142898, 0.241868, 0.524437, 1.58458", \
            "0.088122, 0.103906, 0.142889, 0.241848, 0.524428, 1.58458", \
            "0.088429, 0.104207, 0.143098, 0.24198, 0.524433, 1.58458", \
            "0.088384, 0.104273, 0.143251, 0.241959, 0.524417, 1.58458", \
            "0.100496, 0.116466, 0.15529, 0.251653, 0.528474, 1.58499");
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
            "0.353172, 0.371289, 0.417, 0.537486, 0.878216, 2.06699", \
            "0.365611, 0.383779, 0.429535, 0.550091, 0.890833, 2.07965", \
            "0.412169, 0.43036, 0.476119, 0.596677, 0.937428, 2.12637", \
            "0.52622, 0.544421, 0.590198, 0.710771, 1.05151, 2.24073", \
            "0.704735, 0.722904, 0.768719, 0.889343, 1.2301, 2.41953");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061606, 0.07736, 0.123213, 0.269605, 0.738461, 2.42732", \
            "0.06167, 0.077359, 0.123222, 0.269623, 0.73846, 2.42732", \
            "0.062221, 0.077688, 0.12336, 0.269714, 0.738483, 2.42732", \
            "0.062441, 0.077817, 0.123422, 0.269694, 0.738483, 2.42732", \
            "0.062028, 0.077893, 0.123497, 0.269698, 0.738503, 2.42733");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.451475, 0.47532, 0.53178, 0.654616, 0.923361, 1.74135", \
            "0.463961, 0.487864, 0.544372, 0.667292, 0.936072, 1.75407", \
            "0.509659, 0.533511, 0.590052, 0.713002, 0.981911, 1.79998", \
            "0.622634, 0.646481, 0.702982, 0.825935, 1.09502, 1.91336", \
            "0.802231, 0.826152, 0.88261, 1.0056, 1.27485, 2.09376");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.087327, 0.10305, 0.141865, 0.240704, 0.523888, 1.58455", \
            "0.08735, 0.103058, 0.141862, 0.240691, 0.523879, 1.58455", \
            "0.087554, 0.103281, 0.142135, 0.240823, 0.523886, 1.58455", \
            "0.087521, 0.10328, 0.142134, 0.240773, 0.523835, 1.58454", \
            "0.087656, 0.103398, 0.142109, 0.241009, 0.523946, 1.58455");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.123184333;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.127691;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.117673;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.117;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.117994;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.127387;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.131361;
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
      capacitance : 0.0018083;
      rise_capacitance : 0.0018087;
      fall_capacitance : 0.0018079;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000192537, 0.000082923, -0.000066502, -0.000088544, 0.000231829");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00496501, 0.00480963, 0.0047005, 0.00472172, 0.00501715");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.167347, 0.119837, 0.095635", \
            "0.222304, 0.174968, 0.135775", \
            "0.56471, 0.513072, 0.395874");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.280636, 0.214586, -0.009632", \
            "0.342747, 0.277057, 0.046961", \
            "0.892401, 0.830745, 0.558887");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.114348, -0.070829, 0.061129", \
            "-0.171306, -0.127609, 0.006361", \
            "-0.495317, -0.446355, -0.291808");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.196071, -0.137827, 0.113337", \
            "-0.26105, -0.202855, 0.047435", \
            "-0.812515, -0.753517, -0.483648");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019325;
      rise_capacitance : 0.001931;
      fall_capacitance : 0.001934;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00796467, 0.00789124, 0.0077087, 0.00756342, 0.00783168");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0144084, 0.014314, 0.0141485, 0.014044, 0.014314");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00770742, 0.00763784, 0.00746402, 0.00731779, 0.00757548");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0142919, 0.0141931, 0.0140232, 0.01392, 0.0141957");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.339345");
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
            "0.0153645, 0.015398, 0.0154445, 0.0154674, 0.015424, 0.015392", \
            "0.015299, 0.015333, 0.0153838, 0.0153959, 0.015355, 0.015321", \
            "0.0152221, 0.0152527, 0.0153046, 0.0153276, 0.015299, 0.015265", \
            "0.0151493, 0.0151811, 0.0152281, 0.0152705, 0.015274, 0.01525", \
            "0.015309, 0.0153189, 0.0153415, 0.0153765, 0.015401, 0.015398");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0221364, 0.0221481, 0.0221657, 0.0221649, 0.022135, 0.0221088", \
            "0.0220637, 0.0220706, 0.0220854, 0.0220916, 0.0220654, 0.0220399", \
            "0.0219786, 0.0219789, 0.0219871, 0.0220017, 0.0219865, 0.0219611", \
            "0.0219162, 0.0219091, 0.0219088, 0.0219302, 0.0219386, 0.021923", \
            "0.0221715, 0.0221423, 0.0221041, 0.0220937, 0.022111, 0.0221089");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0290601, 0.0291023, 0.0291875, 0.029306, 0.029374, 0.029284", \
            "0.0289666, 0.0290054, 0.0290906, 0.029211, 0.02928, 0.029197", \
            "0.0287852, 0.0288261, 0.0289092, 0.0290302, 0.029103, 0.02904", \
            "0.028628, 0.028666, 0.0287479, 0.028868, 0.02895, 0.028933", \
            "0.028824, 0.0288573, 0.02893, 0.0290422, 0.029133, 0.029166");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0319791, 0.03202, 0.0320902, 0.0322053, 0.0324005, 0.0324778", \
            "0.0318967, 0.0319276, 0.0319897, 0.0321108, 0.032303, 0.0323862", \
            "0.0317477, 0.031766, 0.0318162, 0.0319397, 0.0321535, 0.0322553", \
            "0.0317065, 0.0317186, 0.031769, 0.0318874, 0.0321224, 0.0322869", \
            "0.0321623, 0.0321751, 0.032224, 0.0323302, 0.0325532, 0.0328133");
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
            "0.221117, 0.239057, 0.284381, 0.403039, 0.742471, 1.92859", \
            "0.233579, 0.251575, 0.296958, 0.415721, 0.755173, 1.94128", \
            "0.277888, 0.295887, 0.341291, 0.460154, 0.799691, 1.98579", \
            "0.398259, 0.416743, 0.462836, 0.582265, 0.922082, 2.10826", \
            "0.619731, 0.642142, 0.695223, 0.822172, 1.16481, 2.3512");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060669, 0.076404, 0.121969, 0.267034, 0.733842, 2.41198", \
            "0.060736, 0.076447, 0.121942, 0.267025, 0.733843, 2.41198", \
            "0.061376, 0.077032, 0.122267, 0.267081, 0.733856, 2.41199", \
            "0.063779, 0.079244, 0.123821, 0.267561, 0.733891, 2.41199", \
            "0.080206, 0.095906, 0.13925, 0.277776, 0.736611, 2.41204");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.386384, 0.410041, 0.465997, 0.585918, 0.853542, 1.67331", \
            "0.399519, 0.42325, 0.479289, 0.599393, 0.867041, 1.68681", \
            "0.45093, 0.474619, 0.530693, 0.650919, 0.918622, 1.73839", \
            "0.616012, 0.639734, 0.69573, 0.816069, 1.08394, 1.90376", \
            "1.00694, 1.03296, 1.09343, 1.21982, 1.49164, 2.31208");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.086847, 0.102794, 0.141018, 0.238879, 0.524997, 1.59351", \
            "0.086861, 0.102812, 0.141022, 0.23887, 0.524988, 1.59351", \
            "0.087101, 0.103048, 0.141318, 0.239009, 0.525004, 1.59351", \
            "0.087353, 0.103197, 0.141397, 0.238922, 0.524974, 1.59351", \
            "0.099451, 0.115623, 0.153632, 0.248958, 0.52924, 1.59392");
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
            "0.358404, 0.376498, 0.422271, 0.541828, 0.882058, 2.06779", \
            "0.37146, 0.389611, 0.435424, 0.555099, 0.89534, 2.08111", \
            "0.421708, 0.439881, 0.485699, 0.605393, 0.945652, 2.13156", \
            "0.580452, 0.598616, 0.644457, 0.764148, 1.10447, 2.29071", \
            "0.896012, 0.914463, 0.960713, 1.08083, 1.42138, 2.60797");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061157, 0.076813, 0.122108, 0.266958, 0.733791, 2.41198", \
            "0.061195, 0.076809, 0.122112, 0.266952, 0.733793, 2.41198", \
            "0.061675, 0.077204, 0.122322, 0.267034, 0.73381, 2.41198", \
            "0.061793, 0.077442, 0.122467, 0.267023, 0.73382, 2.41198", \
            "0.063574, 0.078799, 0.123606, 0.267744, 0.733958, 2.41198");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.488, 0.511712, 0.567861, 0.688224, 0.956, 1.77494", \
            "0.500997, 0.524774, 0.58096, 0.701438, 0.969249, 1.78821", \
            "0.551281, 0.575033, 0.631252, 0.751784, 1.0197, 1.83874", \
            "0.709778, 0.733566, 0.789754, 0.910267, 1.1783, 1.99766", \
            "1.01934, 1.04308, 1.09916, 1.21954, 1.48749, 2.30732");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.086094, 0.102012, 0.140161, 0.237971, 0.524544, 1.59349", \
            "0.086125, 0.102015, 0.140159, 0.237954, 0.52453, 1.59349", \
            "0.08637, 0.102244, 0.14048, 0.23812, 0.524547, 1.59348", \
            "0.086327, 0.102303, 0.140314, 0.238131, 0.524504, 1.59348", \
            "0.086034, 0.101935, 0.140136, 0.237954, 0.524476, 1.59346");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.1257775;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.118796;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.115394;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.122563;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.123552;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.135196;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.139164;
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
    statetable ("CLK GATE", "M") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin (M) {
      direction : internal;
      internal_node : "M";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0066099;
      rise_capacitance : 0.0066092;
      fall_capacitance : 0.0066106;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.0024629, -0.0025925, -0.00278259, -0.00281473, -0.00239902");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.011244, 0.0110957, 0.0109515, 0.0109708, 0.011347");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.225635");
        }
        fall_constraint (scalar) {
          values ("0.26349");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0019676;
      rise_capacitance : 0.0019676;
      fall_capacitance : 0.0019676;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0129711, 0.0129063, 0.0128061, 0.0126982, 0.0128157");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0181519, 0.0180617, 0.0179405, 0.0178452, 0.0179833");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000101074, -0.000007122, -0.000159653, -0.000184297, 0.000135305");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00505832, 0.00490289, 0.00479026, 0.00481029, 0.00510381");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.326881, 0.269407, 0.216803", \
            "0.383592, 0.326117, 0.273514", \
            "0.701942, 0.644045, 0.585457");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.301654, 0.326559, 0.579368", \
            "0.366029, 0.390934, 0.643606", \
            "0.887129, 0.908513, 1.15599");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.171552, -0.116457, -0.031513", \
            "-0.228263, -0.172816, -0.088274", \
            "-0.544727, -0.484805, -0.37085");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.25444, -0.292323, -0.529358", \
            "-0.318878, -0.356786, -0.593602", \
            "-0.825123, -0.861886, -1.101622");
        }
      }
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK & M";
      max_capacitance : 0.17;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "CLK";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.00504727, 0.00511717, 0.0052463, 0.0053138, 0.005372, 0.005367", \
            "0.00481931, 0.0048869, 0.0050127, 0.0051141, 0.005132, 0.005124", \
            "0.0044709, 0.00451862, 0.0046184, 0.0047325, 0.004782, 0.004786", \
            "0.00428573, 0.0043173, 0.0043882, 0.0045009, 0.004598, 0.004637", \
            "0.00502673, 0.00503254, 0.005059, 0.0051382, 0.005243, 0.005314");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0192969, 0.0194231, 0.0196286, 0.0197969, 0.0198542, 0.0198742", \
            "0.0190282, 0.019153, 0.0193643, 0.0195322, 0.0195863, 0.0196038", \
            "0.0186677, 0.0187641, 0.018943, 0.0191425, 0.0192401, 0.0192692", \
            "0.018529, 0.0185935, 0.0187355, 0.0189612, 0.0191429, 0.0192247", \
            "0.0192308, 0.0192504, 0.0193272, 0.0195112, 0.0197338, 0.0198845");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.143533, 0.15831, 0.196583, 0.303591, 0.622441, 1.74615", \
            "0.154398, 0.169156, 0.207438, 0.314615, 0.633588, 1.75729", \
            "0.196791, 0.211409, 0.249443, 0.35671, 0.675934, 1.7997", \
            "0.306444, 0.32218, 0.361961, 0.471034, 0.790663, 1.91464", \
            "0.470481, 0.491021, 0.53758, 0.650761, 0.972331, 2.09772");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0487, 0.062669, 0.105146, 0.246478, 0.697851, 2.30061", \
            "0.048767, 0.062692, 0.105165, 0.246464, 0.697853, 2.30061", \
            "0.049321, 0.063243, 0.105456, 0.246557, 0.697854, 2.30061", \
            "0.056131, 0.069066, 0.109964, 0.248761, 0.697983, 2.30062", \
            "0.078997, 0.091063, 0.126437, 0.255836, 0.70185, 2.30162");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.135089, 0.146861, 0.176519, 0.255752, 0.485781, 1.29412", \
            "0.148055, 0.159818, 0.189526, 0.268902, 0.498998, 1.30733", \
            "0.197885, 0.209572, 0.239192, 0.318726, 0.549005, 1.35739", \
            "0.339859, 0.352821, 0.384635, 0.466425, 0.697181, 1.50573", \
            "0.580495, 0.598377, 0.638988, 0.73045, 0.965457, 1.77512");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.036721, 0.04662, 0.075979, 0.17133, 0.477733, 1.57213", \
            "0.036808, 0.046708, 0.075984, 0.171329, 0.477732, 1.57213", \
            "0.037768, 0.047633, 0.076448, 0.171397, 0.477735, 1.57214", \
            "0.045319, 0.054633, 0.082417, 0.174259, 0.477963, 1.57214", \
            "0.068941, 0.078743, 0.105271, 0.189954, 0.484107, 1.57338");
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
