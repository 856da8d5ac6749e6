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
    cell_leakage_power : 0.123027333;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.127366;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.11688;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.116812;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.117798;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.127667;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.131641;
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
      capacitance : 0.001789;
      rise_capacitance : 0.0017894;
      fall_capacitance : 0.0017886;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000261393, 0.000154464, 0.000002701, -0.00002133, 0.000298358");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00491705, 0.00476097, 0.00464752, 0.00466645, 0.00495965");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.049844, -0.013867, -0.441714", \
            "0.104359, 0.039573, -0.38964", \
            "0.451657, 0.386447, -0.066405");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.319443, 0.263219, 0.123572", \
            "0.382529, 0.32645, 0.175289", \
            "0.932613, 0.875524, 0.64468");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.009192, 0.071622, 0.502085", \
            "-0.047408, 0.015585, 0.444952", \
            "-0.37665, -0.311742, 0.130849");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.2359, -0.183341, 0.108723", \
            "-0.300709, -0.248007, 0.044193", \
            "-0.842952, -0.788612, -0.48689");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019083;
      rise_capacitance : 0.0019078;
      fall_capacitance : 0.0019088;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00751869, 0.00744439, 0.00724544, 0.00707575, 0.00733486");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0143002, 0.0142055, 0.0140411, 0.0139224, 0.0141828");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00737024, 0.00729947, 0.00710939, 0.00694023, 0.00719167");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0140796, 0.0139796, 0.0138085, 0.0136884, 0.013955");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.352968");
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
            "0.016102, 0.0161534, 0.0162822, 0.0165039, 0.016654, 0.016725", \
            "0.016037, 0.0160921, 0.0162252, 0.0164295, 0.01658, 0.016651", \
            "0.0159603, 0.0160143, 0.0161434, 0.0163393, 0.016496, 0.016574", \
            "0.0158812, 0.0159244, 0.0160231, 0.0161872, 0.016362, 0.016477", \
            "0.016029, 0.0160413, 0.0160886, 0.0161974, 0.016363, 0.016525");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0220533, 0.0220901, 0.0222044, 0.0224585, 0.0227034, 0.0228318", \
            "0.0219813, 0.0220134, 0.022123, 0.0223797, 0.0226246, 0.0227526", \
            "0.0218946, 0.0219207, 0.022021, 0.0222737, 0.0225224, 0.0226534", \
            "0.0218248, 0.0218389, 0.0219156, 0.02213, 0.0223906, 0.0225547", \
            "0.0220569, 0.0220373, 0.0220401, 0.0221554, 0.022398, 0.0226221");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0232856, 0.0233291, 0.0234389, 0.0236233, 0.02378, 0.023879", \
            "0.0232105, 0.0232606, 0.0233728, 0.0235406, 0.023697, 0.023796", \
            "0.0230196, 0.0230711, 0.0231841, 0.0233511, 0.023507, 0.023606", \
            "0.0228957, 0.0229474, 0.023061, 0.0232315, 0.023385, 0.023482", \
            "0.0232369, 0.0232876, 0.0234053, 0.0235768, 0.023727, 0.023823");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0239541, 0.0240076, 0.0241463, 0.0244428, 0.0246624, 0.024769", \
            "0.0238986, 0.0239481, 0.0240879, 0.0243615, 0.0245878, 0.0246929", \
            "0.0237078, 0.0237439, 0.0238758, 0.0241477, 0.0243735, 0.0244787", \
            "0.0234694, 0.0235033, 0.0236254, 0.0238931, 0.0241223, 0.0242323", \
            "0.0236616, 0.023693, 0.0238093, 0.0240626, 0.0242982, 0.024419");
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
            "0.218071, 0.237398, 0.285292, 0.40883, 0.750734, 1.93926", \
            "0.230506, 0.24988, 0.297823, 0.421446, 0.763357, 1.95187", \
            "0.274795, 0.294186, 0.342103, 0.465697, 0.807633, 1.99619", \
            "0.394666, 0.414568, 0.463039, 0.586858, 0.928989, 2.11781", \
            "0.614513, 0.638513, 0.694087, 0.825049, 1.16973, 2.35892");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.058051, 0.074634, 0.122313, 0.268018, 0.73438, 2.41923", \
            "0.058099, 0.07465, 0.122332, 0.268025, 0.734377, 2.41923", \
            "0.058961, 0.075141, 0.122657, 0.268114, 0.734388, 2.41923", \
            "0.061129, 0.077436, 0.124337, 0.268685, 0.734433, 2.41923", \
            "0.077816, 0.094195, 0.139863, 0.27861, 0.737082, 2.41928");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.387132, 0.412272, 0.470692, 0.593498, 0.860799, 1.67832", \
            "0.400236, 0.425464, 0.483958, 0.606912, 0.874214, 1.69174", \
            "0.451528, 0.476727, 0.535212, 0.658231, 0.925565, 1.7431", \
            "0.615814, 0.641016, 0.699309, 0.822235, 1.08977, 1.90749", \
            "1.00477, 1.03223, 1.09499, 1.22373, 1.49523, 2.31384");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.082633, 0.09912, 0.138785, 0.234438, 0.51725, 1.5768", \
            "0.082667, 0.099143, 0.13878, 0.234459, 0.517247, 1.5768", \
            "0.08298, 0.099412, 0.139, 0.234568, 0.517311, 1.57681", \
            "0.083021, 0.09965, 0.139221, 0.234915, 0.517386, 1.57681", \
            "0.094854, 0.111905, 0.151749, 0.245095, 0.52174, 1.57722");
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
            "0.343917, 0.363221, 0.410987, 0.534331, 0.876302, 2.06501", \
            "0.356412, 0.375761, 0.423571, 0.546992, 0.888966, 2.07768", \
            "0.403028, 0.422396, 0.470216, 0.593649, 0.935597, 2.1243", \
            "0.524105, 0.543475, 0.591304, 0.714752, 1.05668, 2.24537", \
            "0.717535, 0.736917, 0.784775, 0.90825, 1.25019, 2.43888");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.058186, 0.074776, 0.1225, 0.268143, 0.734398, 2.41923", \
            "0.058201, 0.074784, 0.122477, 0.268156, 0.734399, 2.41923", \
            "0.058901, 0.075079, 0.122768, 0.268165, 0.734409, 2.41923", \
            "0.058797, 0.075145, 0.122742, 0.268171, 0.734413, 2.41923", \
            "0.058863, 0.07517, 0.122779, 0.26819, 0.734444, 2.41923");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.44809, 0.473326, 0.531893, 0.654708, 0.921824, 1.73924", \
            "0.460642, 0.485946, 0.544564, 0.66746, 0.934578, 1.75199", \
            "0.506663, 0.531984, 0.590609, 0.713531, 0.98066, 1.79807", \
            "0.62689, 0.652227, 0.710787, 0.833694, 1.10085, 1.91828", \
            "0.822495, 0.847784, 0.906339, 1.02926, 1.29658, 2.11412");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.082311, 0.098747, 0.138362, 0.23416, 0.517176, 1.57679", \
            "0.082327, 0.098745, 0.138338, 0.234165, 0.517176, 1.57679", \
            "0.082667, 0.099079, 0.138663, 0.23431, 0.517209, 1.5768", \
            "0.082578, 0.099116, 0.138625, 0.234318, 0.517216, 1.57681", \
            "0.082754, 0.099113, 0.138831, 0.234537, 0.51735, 1.57683");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.122918167;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.127664;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.117173;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.116499;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.117482;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.12736;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.131331;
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
      capacitance : 0.0017761;
      rise_capacitance : 0.0017765;
      fall_capacitance : 0.0017758;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00024772, 0.000140601, -0.00001115, -0.000034751, 0.000285269");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00490106, 0.0047449, 0.00463184, 0.00465142, 0.00494519");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.17197, 0.124514, 0.106764", \
            "0.226808, 0.179486, 0.147651", \
            "0.570294, 0.51911, 0.411014");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.295678, 0.230268, 0.01307", \
            "0.357713, 0.292552, 0.070481", \
            "0.90844, 0.84739, 0.589338");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.119001, -0.076316, 0.042646", \
            "-0.175767, -0.132875, -0.011941", \
            "-0.500371, -0.452192, -0.310103");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.208096, -0.150034, 0.086807", \
            "-0.272967, -0.214946, 0.021109", \
            "-0.82539, -0.767039, -0.511873");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019321;
      rise_capacitance : 0.0019317;
      fall_capacitance : 0.0019326;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0082568, 0.00817335, 0.00795348, 0.00778668, 0.00806166");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0131248, 0.0130222, 0.0128486, 0.0127252, 0.0129905");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00800147, 0.00792355, 0.00771524, 0.00754637, 0.00781003");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0130024, 0.0128946, 0.0127155, 0.0125942, 0.0128673");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.350678");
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
            "0.0160352, 0.0160859, 0.016212, 0.0164346, 0.016586, 0.016659", \
            "0.0159695, 0.0160237, 0.0161541, 0.01636, 0.016512, 0.016584", \
            "0.0158938, 0.0159456, 0.0160732, 0.0162689, 0.016427, 0.016506", \
            "0.0158168, 0.0158615, 0.0159589, 0.0161224, 0.016298, 0.016412", \
            "0.0159662, 0.0159787, 0.0160256, 0.0161332, 0.016298, 0.01646");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0222736, 0.0223116, 0.0224265, 0.022679, 0.0229234, 0.0230515", \
            "0.0222036, 0.022236, 0.0223452, 0.0226004, 0.0228446, 0.0229724", \
            "0.0221198, 0.0221451, 0.0222443, 0.0224962, 0.022744, 0.0228748", \
            "0.0220507, 0.0220642, 0.0221399, 0.0223529, 0.0226128, 0.0227764", \
            "0.0222845, 0.022264, 0.0222654, 0.0223784, 0.0226193, 0.0228432");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0283125, 0.028364, 0.028494, 0.0287042, 0.02886, 0.028927", \
            "0.0282106, 0.0282619, 0.028391, 0.0286008, 0.028757, 0.028824", \
            "0.0280267, 0.0280757, 0.0282048, 0.0284152, 0.028571, 0.028639", \
            "0.0278508, 0.0278992, 0.0280247, 0.0282278, 0.02839, 0.028464", \
            "0.0280475, 0.0280857, 0.0281913, 0.0283765, 0.028554, 0.02865");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0309661, 0.0310213, 0.0311555, 0.0313926, 0.0316336, 0.0317626", \
            "0.030875, 0.0309229, 0.0310451, 0.0312883, 0.0315212, 0.0316516", \
            "0.0307132, 0.0307483, 0.0308574, 0.031101, 0.0313352, 0.0314647", \
            "0.0306501, 0.0306756, 0.0307823, 0.0310242, 0.0312583, 0.0313868", \
            "0.0310849, 0.0311108, 0.031215, 0.0314495, 0.0316859, 0.0318228");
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
            "0.220892, 0.240378, 0.288568, 0.412352, 0.754373, 1.94291", \
            "0.233292, 0.252827, 0.30106, 0.424934, 0.76696, 1.95549", \
            "0.277449, 0.296996, 0.34521, 0.469046, 0.811107, 1.99968", \
            "0.397373, 0.417402, 0.466115, 0.590158, 0.932405, 2.12124", \
            "0.618304, 0.642494, 0.698341, 0.829608, 1.17443, 2.36363");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.058443, 0.075075, 0.122808, 0.268266, 0.734401, 2.41919", \
            "0.058494, 0.075099, 0.122798, 0.268257, 0.734399, 2.41919", \
            "0.05929, 0.075622, 0.123018, 0.268381, 0.73443, 2.41919", \
            "0.061605, 0.077859, 0.124612, 0.268948, 0.734477, 2.4192", \
            "0.077776, 0.094491, 0.140355, 0.278967, 0.737144, 2.41924");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.389087, 0.41459, 0.473701, 0.597583, 0.866106, 1.6842", \
            "0.402245, 0.427806, 0.486989, 0.61102, 0.879542, 1.69763", \
            "0.453531, 0.479124, 0.538285, 0.66236, 0.930918, 1.74902", \
            "0.618302, 0.643816, 0.702828, 0.826802, 1.09557, 1.91386", \
            "1.00967, 1.03751, 1.10085, 1.23059, 1.5032, 2.32239");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.083722, 0.100345, 0.140212, 0.236098, 0.518677, 1.57714", \
            "0.083748, 0.100359, 0.140211, 0.236102, 0.518681, 1.57714", \
            "0.084049, 0.100732, 0.140442, 0.236271, 0.518704, 1.57715", \
            "0.084071, 0.100789, 0.140782, 0.236536, 0.518818, 1.57715", \
            "0.095759, 0.11292, 0.152987, 0.246529, 0.523062, 1.57757");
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
            "0.350079, 0.369646, 0.417956, 0.541869, 0.883945, 2.07244", \
            "0.362993, 0.382612, 0.430975, 0.555005, 0.897081, 2.08558", \
            "0.412998, 0.432637, 0.481018, 0.605068, 0.947124, 2.13562", \
            "0.569304, 0.588941, 0.637315, 0.761325, 1.10345, 2.29198", \
            "0.872272, 0.892189, 0.94095, 1.06531, 1.40769, 2.59639");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.058952, 0.075517, 0.123107, 0.26838, 0.734407, 2.41919", \
            "0.058984, 0.075536, 0.123118, 0.26837, 0.734404, 2.41919", \
            "0.059692, 0.075905, 0.123408, 0.268431, 0.734412, 2.41919", \
            "0.059842, 0.076136, 0.123341, 0.268501, 0.734437, 2.41919", \
            "0.061529, 0.077711, 0.124609, 0.269153, 0.734582, 2.4192");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.48146, 0.506946, 0.56597, 0.689644, 0.958061, 1.77615", \
            "0.494273, 0.519811, 0.578891, 0.702679, 0.971096, 1.78919", \
            "0.544179, 0.569774, 0.628842, 0.752673, 1.02109, 1.83918", \
            "0.699759, 0.725295, 0.78439, 0.908221, 1.17664, 1.99472", \
            "0.996481, 1.02195, 1.08095, 1.20475, 1.47316, 2.29128");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.083373, 0.099988, 0.13992, 0.23599, 0.518651, 1.57714", \
            "0.083385, 0.099991, 0.139937, 0.235996, 0.518651, 1.57714", \
            "0.083714, 0.100388, 0.140173, 0.236141, 0.518674, 1.57715", \
            "0.083719, 0.100207, 0.140206, 0.236101, 0.518714, 1.57715", \
            "0.083393, 0.100042, 0.139931, 0.236121, 0.518654, 1.57714");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.122244333;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.115524;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.112119;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.11851;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.119498;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.131919;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.135896;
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
      capacitance : 0.0065754;
      rise_capacitance : 0.0065746;
      fall_capacitance : 0.0065762;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00254155, -0.00265367, -0.00283948, -0.00289763, -0.00252035");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0128055, 0.0126706, 0.0125171, 0.0125175, 0.0128676");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.22185");
        }
        fall_constraint (scalar) {
          values ("0.273064");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0019342;
      rise_capacitance : 0.0019343;
      fall_capacitance : 0.0019342;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0131068, 0.0130428, 0.0129443, 0.0128376, 0.0129543");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0185524, 0.0184627, 0.0183418, 0.0182465, 0.018382");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000112812, 0.000005504, -0.000146813, -0.000172218, 0.000146298");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00508693, 0.00493119, 0.00481763, 0.00483683, 0.00512941");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.332902, 0.274983, 0.219698", \
            "0.389648, 0.331729, 0.276623", \
            "0.711228, 0.652778, 0.593216");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.3075, 0.332089, 0.586685", \
            "0.3721, 0.39647, 0.650824", \
            "0.89595, 0.917308, 1.165959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.172528, -0.115786, -0.006379", \
            "-0.229274, -0.172348, -0.063504", \
            "-0.549022, -0.487245, -0.351262");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.259182, -0.296857, -0.534744", \
            "-0.323624, -0.36127, -0.598946", \
            "-0.83297, -0.869615, -1.109464");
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
            "0.00454225, 0.00461299, 0.0047463, 0.0048609, 0.004897, 0.004899", \
            "0.00432989, 0.00439888, 0.0045292, 0.004641, 0.00467, 0.00467", \
            "0.00398338, 0.00403507, 0.0041397, 0.0042603, 0.004318, 0.00433", \
            "0.00379073, 0.00382489, 0.003897, 0.0040119, 0.004114, 0.004159", \
            "0.00450626, 0.00450934, 0.0045346, 0.0046135, 0.004719, 0.004794");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.02067, 0.0208031, 0.0210279, 0.0211939, 0.021285, 0.0213107", \
            "0.0204182, 0.0205506, 0.0207773, 0.0209666, 0.021033, 0.0210562", \
            "0.020054, 0.0201567, 0.020348, 0.0205621, 0.0206727, 0.0207093", \
            "0.0199071, 0.0199738, 0.0201225, 0.0203571, 0.0205485, 0.0206396", \
            "0.0205947, 0.0206117, 0.0206892, 0.0208761, 0.0211047, 0.0212637");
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
            "0.141608, 0.15687, 0.195703, 0.303066, 0.622088, 1.74609", \
            "0.152417, 0.167665, 0.206501, 0.314015, 0.633165, 1.75716", \
            "0.194769, 0.209874, 0.248475, 0.356042, 0.675418, 1.79949", \
            "0.304538, 0.320933, 0.361394, 0.470826, 0.790574, 1.91485", \
            "0.468185, 0.489932, 0.537836, 0.651696, 0.973411, 2.09909");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.045594, 0.059701, 0.102156, 0.243146, 0.694078, 2.29558", \
            "0.045657, 0.059727, 0.102167, 0.24315, 0.694074, 2.29558", \
            "0.046194, 0.060032, 0.102479, 0.243213, 0.694092, 2.29559", \
            "0.053088, 0.066414, 0.10707, 0.245512, 0.6942, 2.29558", \
            "0.076376, 0.088795, 0.124018, 0.252834, 0.69815, 2.29659");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.133188, 0.145391, 0.175588, 0.255198, 0.485402, 1.29409", \
            "0.146154, 0.158352, 0.188586, 0.268335, 0.498605, 1.30729", \
            "0.195993, 0.208101, 0.238247, 0.318139, 0.548591, 1.35734", \
            "0.338135, 0.351579, 0.384063, 0.466265, 0.697195, 1.50612", \
            "0.578536, 0.597425, 0.639283, 0.731638, 0.966979, 1.77702");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.034428, 0.044452, 0.073856, 0.169012, 0.475065, 1.56869", \
            "0.034518, 0.044545, 0.073891, 0.169013, 0.475068, 1.5687", \
            "0.035611, 0.045142, 0.074447, 0.169114, 0.475091, 1.56871", \
            "0.04284, 0.05249, 0.080266, 0.171982, 0.475301, 1.5687", \
            "0.066453, 0.076774, 0.103457, 0.187991, 0.481535, 1.56995");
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
