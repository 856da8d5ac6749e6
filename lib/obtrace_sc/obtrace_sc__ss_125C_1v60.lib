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
            "0.000584821, 0.00049585, 0.00034598, 0.000294516, 0.000576496");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00596122, 0.00581604, 0.00568621, 0.00568618, 0.00595177");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.081867, 0.014252, -0.404077", \
            "0.136411, 0.069364, -0.350196", \
            "0.500096, 0.434525, -0.008839");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.362687, 0.305616, 0.167214", \
            "0.426037, 0.369162, 0.220689", \
            "0.994006, 0.936753, 0.717598");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.014647, 0.047173, 0.466392", \
            "-0.073838, -0.00983, 0.407938", \
            "-0.423307, -0.358256, 0.073721");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.274789, -0.221918, 0.054223", \
            "-0.339736, -0.286724, -0.010616", \
            "-0.902054, -0.847974, -0.56328");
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
            "0.00757991, 0.00749944, 0.00729291, 0.0071301, 0.00740236");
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
            "0.0074286, 0.007352, 0.00715534, 0.00699278, 0.00725705");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0136407, 0.0135372, 0.0133624, 0.013242, 0.0135141");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.373687");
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
            "0.0167141, 0.016759, 0.0168775, 0.0170983, 0.017255, 0.017334", \
            "0.016654, 0.0167048, 0.0168267, 0.017026, 0.017184, 0.017262", \
            "0.0165778, 0.0166289, 0.0167467, 0.0169394, 0.017102, 0.017186", \
            "0.0165062, 0.0165433, 0.0166361, 0.0167957, 0.016971, 0.017089", \
            "0.0166368, 0.0166498, 0.016695, 0.0167987, 0.016961, 0.017124");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0241455, 0.0241895, 0.0242976, 0.0245387, 0.0247972, 0.0249407", \
            "0.0240849, 0.0241194, 0.0242178, 0.0244599, 0.0247184, 0.0248617", \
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
            "0.0236296, 0.0236711, 0.0237713, 0.0239587, 0.024117, 0.024217", \
            "0.0235473, 0.0235946, 0.0237025, 0.0238682, 0.024027, 0.024126", \
            "0.0233512, 0.0233964, 0.0235038, 0.0236696, 0.023828, 0.023927", \
            "0.0232367, 0.0232856, 0.0233946, 0.0235624, 0.023717, 0.023815", \
            "0.0235951, 0.0236431, 0.0237546, 0.0239249, 0.024077, 0.024174");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0251324, 0.0251957, 0.0253345, 0.0256314, 0.0258587, 0.0259723", \
            "0.0250806, 0.0251355, 0.0252733, 0.0255422, 0.0257787, 0.0258905", \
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
            "0.236912, 0.256693, 0.305593, 0.430329, 0.771983, 1.95791", \
            "0.249434, 0.269272, 0.318222, 0.443041, 0.784698, 1.97063", \
            "0.294307, 0.31416, 0.363103, 0.487887, 0.829562, 2.01553", \
            "0.418994, 0.439116, 0.488326, 0.613176, 0.95501, 2.14121", \
            "0.652458, 0.676714, 0.733035, 0.865266, 1.20984, 2.39637");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060918, 0.077598, 0.125127, 0.269247, 0.731681, 2.40743", \
            "0.060958, 0.0776, 0.125136, 0.269257, 0.731677, 2.40742", \
            "0.06178, 0.07819, 0.125386, 0.269374, 0.731684, 2.40743", \
            "0.063468, 0.079718, 0.126472, 0.26978, 0.73175, 2.40743", \
            "0.079748, 0.096287, 0.142329, 0.280083, 0.734507, 2.40747");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.42444, 0.450419, 0.510867, 0.63804, 0.911279, 1.73251", \
            "0.437628, 0.463679, 0.524184, 0.651505, 0.924745, 1.74597", \
            "0.489005, 0.515022, 0.575527, 0.702905, 0.976175, 1.79741", \
            "0.654498, 0.68053, 0.740893, 0.868118, 1.14154, 1.96295", \
            "1.0608, 1.08875, 1.15269, 1.28446, 1.56068, 2.3829");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.087835, 0.104736, 0.145317, 0.242817, 0.526258, 1.58394", \
            "0.087865, 0.10475, 0.145317, 0.242812, 0.52625, 1.58394", \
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
            "0.350755, 0.370508, 0.41928, 0.54381, 0.885486, 2.07156", \
            "0.363251, 0.383055, 0.431878, 0.556475, 0.898156, 2.08423", \
            "0.409892, 0.429697, 0.478525, 0.603136, 0.944792, 2.13086", \
            "0.528237, 0.548066, 0.59693, 0.72154, 1.06318, 2.24925", \
            "0.716132, 0.735961, 0.784832, 0.909488, 1.25114, 2.4372");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060947, 0.077621, 0.125204, 0.269354, 0.731695, 2.40743", \
            "0.061005, 0.077622, 0.12521, 0.269363, 0.7317, 2.40742", \
            "0.061312, 0.07798, 0.125488, 0.269384, 0.731724, 2.40743", \
            "0.06178, 0.078239, 0.125364, 0.269448, 0.731716, 2.40743", \
            "0.061428, 0.077942, 0.125496, 0.269402, 0.73176, 2.40743");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.464398, 0.490475, 0.551086, 0.678258, 0.951228, 1.77229", \
            "0.476928, 0.50308, 0.563747, 0.690996, 0.963964, 1.78503", \
            "0.522787, 0.548958, 0.609624, 0.736891, 1.00988, 1.83094", \
            "0.640156, 0.666269, 0.726898, 0.854172, 1.12719, 1.94827", \
            "0.829464, 0.855643, 0.916223, 1.04347, 1.31664, 2.13782");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.087375, 0.1042, 0.144705, 0.242384, 0.52614, 1.58393", \
            "0.087396, 0.104218, 0.1447, 0.242375, 0.526137, 1.58394", \
            "0.087755, 0.104499, 0.144926, 0.242485, 0.526183, 1.58395", \
            "0.087553, 0.104476, 0.144911, 0.242551, 0.526185, 1.58394", \
            "0.087798, 0.10453, 0.145055, 0.242716, 0.52634, 1.58398");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.126056;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.131252;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.119452;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.119082;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.120758;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.131254;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.134538;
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
      capacitance : 0.001782;
      rise_capacitance : 0.0017824;
      fall_capacitance : 0.0017817;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000580236, 0.00049124, 0.000341522, 0.000290931, 0.000573813");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00591622, 0.00577048, 0.00564091, 0.00564086, 0.00590789");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.189703, 0.141027, 0.121194", \
            "0.245224, 0.196908, 0.16411", \
            "0.60487, 0.554269, 0.449543");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.329833, 0.265185, 0.044864", \
            "0.392229, 0.327741, 0.103542", \
            "0.958512, 0.897437, 0.644375");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.133991, -0.090797, 0.027504", \
            "-0.191495, -0.148096, -0.028227", \
            "-0.534442, -0.487249, -0.348465");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.24122, -0.182593, 0.05082", \
            "-0.306203, -0.247447, -0.014774", \
            "-0.875848, -0.817412, -0.567685");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019215;
      rise_capacitance : 0.0019209;
      fall_capacitance : 0.001922;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00725985, 0.00717614, 0.00696087, 0.00679741, 0.00707581");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0133812, 0.0132791, 0.0131093, 0.0129927, 0.0132665");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00700098, 0.00692283, 0.00672013, 0.00655581, 0.00682399");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0132604, 0.0131531, 0.0129777, 0.0128626, 0.0131433");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.361348");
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
            "0.0161722, 0.0162179, 0.0163351, 0.0165563, 0.016715, 0.016793", \
            "0.0161107, 0.0161613, 0.0162854, 0.0164842, 0.016643, 0.016721", \
            "0.016035, 0.0160862, 0.016204, 0.0163969, 0.01656, 0.016644", \
            "0.0159686, 0.016006, 0.0160984, 0.0162574, 0.016433, 0.016551", \
            "0.0161009, 0.0161138, 0.0161599, 0.0162636, 0.016426, 0.016589");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0239575, 0.0240015, 0.0241105, 0.0243521, 0.0246088, 0.0247514", \
            "0.0238977, 0.0239319, 0.0240304, 0.024273, 0.0245303, 0.0246724", \
            "0.0238303, 0.0238487, 0.0239308, 0.0241684, 0.0244289, 0.0245735", \
            "0.0237683, 0.0237742, 0.0238337, 0.0240353, 0.0242999, 0.0244741", \
            "0.0240024, 0.0239771, 0.0239677, 0.0240671, 0.0243044, 0.0245361");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0283876, 0.0284375, 0.0285607, 0.0287652, 0.028925, 0.028995", \
            "0.0282878, 0.0283361, 0.0284575, 0.0286631, 0.028823, 0.028893", \
            "0.0281034, 0.0281535, 0.0282753, 0.0284821, 0.028642, 0.028713", \
            "0.0279414, 0.0279895, 0.0281049, 0.0283051, 0.02847, 0.028547", \
            "0.028151, 0.0281909, 0.0282885, 0.0284691, 0.028647, 0.028745");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0317977, 0.0318646, 0.032009, 0.0322437, 0.0324908, 0.0326239", \
            "0.0317183, 0.0317737, 0.0318999, 0.0321407, 0.0323792, 0.032514", \
            "0.0315828, 0.0316142, 0.0317167, 0.0319577, 0.0321978, 0.0323322", \
            "0.0315304, 0.0315502, 0.0316481, 0.0318855, 0.0321253, 0.0322578", \
            "0.031962, 0.0319823, 0.0320769, 0.0323081, 0.03255, 0.032692");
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
            "0.238137, 0.257981, 0.30701, 0.431475, 0.77292, 1.95883", \
            "0.250633, 0.270533, 0.319615, 0.444159, 0.785604, 1.97151", \
            "0.295369, 0.315287, 0.364365, 0.488871, 0.830344, 2.01629", \
            "0.419773, 0.439959, 0.489289, 0.613869, 0.955491, 2.14167", \
            "0.653358, 0.677656, 0.734136, 0.866137, 1.2105, 2.39701");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.06108, 0.07777, 0.12518, 0.26876, 0.731327, 2.40729", \
            "0.061145, 0.077784, 0.125198, 0.26875, 0.731321, 2.40729", \
            "0.061965, 0.078414, 0.125411, 0.26888, 0.731338, 2.40729", \
            "0.06346, 0.079854, 0.126552, 0.269265, 0.7314, 2.4073", \
            "0.07985, 0.096411, 0.142325, 0.279596, 0.734161, 2.40733");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.423477, 0.449686, 0.510572, 0.637681, 0.911445, 1.73288", \
            "0.436677, 0.462949, 0.523896, 0.651155, 0.924918, 1.74635", \
            "0.488048, 0.514304, 0.57525, 0.702563, 0.976357, 1.7978", \
            "0.653902, 0.680136, 0.740945, 0.868102, 1.14205, 1.96366", \
            "1.06169, 1.08986, 1.15426, 1.28594, 1.56268, 2.3851");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.088511, 0.105528, 0.145611, 0.242964, 0.526721, 1.58393", \
            "0.088537, 0.105534, 0.145611, 0.242956, 0.526716, 1.58393", \
            "0.088779, 0.105839, 0.145823, 0.243123, 0.526765, 1.58394", \
            "0.088889, 0.105832, 0.146062, 0.243362, 0.526861, 1.58395", \
            "0.099089, 0.116528, 0.156516, 0.251429, 0.530063, 1.58431");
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
            "0.360579, 0.380474, 0.429612, 0.554164, 0.895627, 2.08148", \
            "0.373518, 0.393473, 0.442655, 0.567325, 0.90879, 2.09464", \
            "0.423535, 0.44351, 0.492719, 0.6174, 0.958854, 2.1447", \
            "0.580113, 0.60008, 0.649265, 0.773923, 1.11543, 2.30131", \
            "0.885072, 0.905259, 0.954751, 1.07971, 1.42146, 2.6075");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061442, 0.078093, 0.125389, 0.268822, 0.731327, 2.40729", \
            "0.061498, 0.0781, 0.125397, 0.268834, 0.73133, 2.40729", \
            "0.062235, 0.078644, 0.125648, 0.268922, 0.731338, 2.40729", \
            "0.062121, 0.078616, 0.125733, 0.268919, 0.731361, 2.4073", \
            "0.063523, 0.079734, 0.126868, 0.269504, 0.731505, 2.4073");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.4959, 0.522118, 0.582967, 0.709844, 0.983401, 1.80477", \
            "0.508746, 0.535025, 0.595915, 0.722909, 0.996468, 1.81784", \
            "0.558713, 0.58497, 0.645882, 0.772931, 1.0465, 1.86786", \
            "0.714231, 0.740532, 0.801447, 0.928451, 1.20201, 2.02338", \
            "1.01117, 1.03741, 1.0982, 1.22518, 1.49871, 2.32011");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.088012, 0.104999, 0.145127, 0.242705, 0.526652, 1.58393", \
            "0.088038, 0.105013, 0.14512, 0.242708, 0.526654, 1.58393", \
            "0.088216, 0.105328, 0.145348, 0.242844, 0.526694, 1.58393", \
            "0.088349, 0.105242, 0.145324, 0.242807, 0.526703, 1.58394", \
            "0.087987, 0.10492, 0.145157, 0.242817, 0.52663, 1.58392");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 19.1808;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.116538167;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.108979;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.105442;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.113135;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.113622;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.126792;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.131259;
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
      capacitance : 0.0064077;
      rise_capacitance : 0.0064086;
      fall_capacitance : 0.0064069;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00250892, -0.00265472, -0.00283685, -0.00284961, -0.0024154");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0107641, 0.0106104, 0.0104844, 0.0105173, 0.0109099");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.241089");
        }
        fall_constraint (scalar) {
          values ("0.294501");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.001978;
      rise_capacitance : 0.001978;
      fall_capacitance : 0.0019779;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0133988, 0.0133311, 0.0132396, 0.013144, 0.0132581");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0208299, 0.0207403, 0.0206282, 0.0205375, 0.0206693");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000089527, -0.000204848, -0.000353272, -0.000369212, -0.000041375");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00502738, 0.0048685, 0.00476386, 0.00479155, 0.00509283");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.343101, 0.285303, 0.219454", \
            "0.399867, 0.342069, 0.275639", \
            "0.729794, 0.671384, 0.596924");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.328257, 0.350012, 0.616408", \
            "0.392857, 0.414612, 0.680558", \
            "0.923102, 0.941332, 1.196822");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.18781, -0.130938, -0.054358", \
            "-0.244576, -0.18742, -0.109706", \
            "-0.573574, -0.513234, -0.40249");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.270907, -0.307613, -0.562344", \
            "-0.335458, -0.372195, -0.626567", \
            "-0.850014, -0.885538, -1.138155");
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
            "0.00590241, 0.0059521, 0.0060456, 0.0061122, 0.006187, 0.006196", \
            "0.00567443, 0.0057242, 0.0058194, 0.0059089, 0.00594, 0.005946", \
            "0.00531207, 0.00536102, 0.0054424, 0.0055434, 0.005593, 0.005605", \
            "0.00514065, 0.00517287, 0.0052273, 0.005333, 0.005423, 0.005463", \
            "0.00586657, 0.00587336, 0.0058963, 0.0059669, 0.006063, 0.006131");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0195908, 0.019696, 0.0198809, 0.0200584, 0.0201349, 0.0201659", \
            "0.0193381, 0.0194435, 0.0196342, 0.0198133, 0.0198838, 0.0199117", \
            "0.0189833, 0.0190809, 0.0192486, 0.0194484, 0.0195579, 0.0195961", \
            "0.0188511, 0.018906, 0.0190421, 0.0192647, 0.0194523, 0.0195444", \
            "0.0195349, 0.0195555, 0.0196306, 0.0198085, 0.0200344, 0.0201945");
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
            "0.159441, 0.173916, 0.211995, 0.318884, 0.636971, 1.75741", \
            "0.170232, 0.184711, 0.222834, 0.329864, 0.648036, 1.76845", \
            "0.212157, 0.226568, 0.264624, 0.371706, 0.690023, 1.81048", \
            "0.326632, 0.34208, 0.381798, 0.490541, 0.809188, 1.9298", \
            "0.50265, 0.522578, 0.568922, 0.682379, 1.00303, 2.12487");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.052885, 0.066752, 0.108671, 0.248226, 0.696224, 2.28836", \
            "0.052956, 0.066792, 0.108676, 0.248229, 0.696221, 2.28836", \
            "0.053484, 0.067262, 0.109021, 0.248253, 0.696244, 2.28836", \
            "0.059812, 0.072747, 0.113371, 0.250344, 0.696325, 2.28836", \
            "0.083108, 0.094863, 0.13041, 0.258319, 0.700173, 2.28923");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.148639, 0.160367, 0.190367, 0.270369, 0.50068, 1.30919", \
            "0.161725, 0.173453, 0.203508, 0.283617, 0.513982, 1.32247", \
            "0.211405, 0.223048, 0.253069, 0.333313, 0.56382, 1.37236", \
            "0.357421, 0.370176, 0.402202, 0.484346, 0.71535, 1.52408", \
            "0.610399, 0.628058, 0.669001, 0.761838, 0.99764, 1.80733");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039901, 0.049876, 0.079202, 0.173916, 0.479891, 1.5762", \
            "0.039962, 0.04991, 0.079217, 0.17391, 0.479885, 1.5762", \
            "0.04063, 0.050711, 0.079797, 0.17409, 0.479925, 1.57622", \
            "0.047593, 0.057307, 0.084979, 0.176469, 0.480117, 1.57622", \
            "0.071616, 0.081636, 0.108738, 0.193506, 0.486494, 1.57725");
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
