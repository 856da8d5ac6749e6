/* Obtrace standard cells, corner ss_n40C_1v60: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss, -40 C, 1.6 V.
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
library (obtrace_sc__ss_n40C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.6;
  operating_conditions (ss_n40C_1v60) {
    process : 1;
    temperature : -40;
    voltage : 1.6;
  }
  default_operating_conditions : ss_n40C_1v60;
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
    cell_leakage_power : 0.000197808;
    leakage_power () {
      when : "!A";
      value : 0.000000058;
    }
    leakage_power () {
      when : "A";
      value : 0.000395557;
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
      capacitance : 0.0023758;
      rise_capacitance : 0.0023755;
      fall_capacitance : 0.0023761;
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
            "0.00572612, 0.00579615, 0.0058709, 0.0059162, 0.005933, 0.00594", \
            "0.00551775, 0.00559156, 0.005718, 0.0058402, 0.005903, 0.005928", \
            "0.00537294, 0.00541534, 0.0055025, 0.0056603, 0.005808, 0.005888", \
            "0.00531382, 0.00534388, 0.0053911, 0.0054912, 0.005655, 0.005821", \
            "0.00526722, 0.00528693, 0.005325, 0.0053878, 0.005493, 0.005675");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "-0.000254597, -0.000219466, -0.000190436, -0.000175459, -0.000169725, -0.000168362", \
            "-0.000431918, -0.000350481, -0.000257953, -0.000200892, -0.000178387, -0.000169472", \
            "-0.000656505, -0.000582448, -0.000438015, -0.000285993, -0.000209518, -0.000179128", \
            "-0.000828809, -0.000776738, -0.000662768, -0.000469741, -0.000300497, -0.000212182", \
            "-0.000923413, -0.000889177, -0.000816264, -0.000677684, -0.000471585, -0.00028952");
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
            "0.045236, 0.060491, 0.105987, 0.250831, 0.69703, 2.27114", \
            "0.061396, 0.076661, 0.122601, 0.268149, 0.714767, 2.28905", \
            "0.126794, 0.14166, 0.187098, 0.33288, 0.780259, 2.35506", \
            "0.304567, 0.333773, 0.396445, 0.54281, 0.990109, 2.56563", \
            "0.710708, 0.771892, 0.899382, 1.13547, 1.59305, 3.16802");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.037525, 0.057152, 0.117879, 0.314381, 0.921761, 3.06545", \
            "0.037564, 0.057169, 0.117899, 0.314393, 0.921765, 3.06545", \
            "0.043347, 0.05979, 0.118012, 0.31446, 0.921786, 3.06545", \
            "0.089277, 0.105517, 0.145286, 0.31576, 0.921777, 3.06545", \
            "0.196472, 0.224699, 0.287336, 0.418648, 0.928409, 3.06545");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.022723, 0.029094, 0.048195, 0.109298, 0.297764, 0.96275", \
            "0.03615, 0.042672, 0.061993, 0.123257, 0.311787, 0.976801", \
            "0.073038, 0.085192, 0.112249, 0.174767, 0.363372, 1.02842", \
            "0.142227, 0.167324, 0.221657, 0.328067, 0.528377, 1.19309", \
            "0.253352, 0.305728, 0.414798, 0.618429, 0.961062, 1.66504");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.015471, 0.023429, 0.048086, 0.127924, 0.374715, 1.24575", \
            "0.016493, 0.023671, 0.048127, 0.127934, 0.374719, 1.24575", \
            "0.034495, 0.042257, 0.059601, 0.129092, 0.374777, 1.24576", \
            "0.075843, 0.089462, 0.120202, 0.184457, 0.383053, 1.24577", \
            "0.17395, 0.196937, 0.248313, 0.354875, 0.555461, 1.26336");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 19.1808;
    cell_leakage_power : 0.002675018;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0017132;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0038833;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.00351366;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.00226738;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00171316;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.00295941;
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
      capacitance : 0.0019506;
      rise_capacitance : 0.0019505;
      fall_capacitance : 0.0019508;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00012732, 0.000024218, -0.000142111, -0.000263113, -0.000333397");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00540258, 0.00526971, 0.005177, 0.00512586, 0.00509111");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.051869, -0.034782, -0.785698", \
            "0.112949, 0.025247, -0.724505", \
            "0.576777, 0.491973, -0.28682");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.314822, 0.235217, -0.15004", \
            "0.39437, 0.315224, -0.093186", \
            "1.157211, 1.079064, 0.581526");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.038734, 0.119104, 0.87366", \
            "-0.023873, 0.05581, 0.805697", \
            "-0.47488, -0.390879, 0.366763");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.234333, -0.165642, 0.389828", \
            "-0.316456, -0.247778, 0.307883", \
            "-1.083938, -1.01341, -0.456073");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0017917;
      rise_capacitance : 0.0017913;
      fall_capacitance : 0.001792;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00954036, 0.00949386, 0.00936252, 0.00920472, 0.00908927");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0120177, 0.0119209, 0.0117941, 0.0116738, 0.0115739");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00954615, 0.00950297, 0.00938183, 0.00922715, 0.00910989");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0118998, 0.0117987, 0.0116714, 0.0115498, 0.0114484");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.384521");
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
            "0.0145678, 0.0145981, 0.0146116, 0.0145201, 0.014375, 0.01428", \
            "0.0144969, 0.014516, 0.0145207, 0.0144411, 0.014301, 0.014203", \
            "0.0144062, 0.0144235, 0.0144285, 0.0143652, 0.014242, 0.01414", \
            "0.0142711, 0.0142916, 0.0143114, 0.0142895, 0.014203, 0.014102", \
            "0.0141124, 0.0141368, 0.0141722, 0.0141881, 0.014144, 0.014059");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0218895, 0.0219392, 0.0220316, 0.0221243, 0.0221482, 0.0221524", \
            "0.0218178, 0.0218767, 0.0219788, 0.022062, 0.0220863, 0.0220889", \
            "0.0217238, 0.0217785, 0.0218767, 0.0219746, 0.0220073, 0.0220073", \
            "0.0216157, 0.0216651, 0.0217538, 0.0218606, 0.0219193, 0.0219281", \
            "0.0214855, 0.0215292, 0.0216092, 0.0217222, 0.0218175, 0.0218595");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0240456, 0.0240815, 0.0241296, 0.0241544, 0.024155, 0.024058", \
            "0.0239971, 0.0240242, 0.0240646, 0.0240963, 0.024098, 0.024009", \
            "0.0238695, 0.0238952, 0.0239347, 0.0239659, 0.023968, 0.023907", \
            "0.0237668, 0.0237933, 0.0238323, 0.0238621, 0.023862, 0.02384", \
            "0.0237272, 0.023754, 0.0237964, 0.023831, 0.023832, 0.023831");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0255876, 0.025666, 0.0257919, 0.0259573, 0.0260768, 0.026112", \
            "0.0255482, 0.0256097, 0.0257302, 0.0258969, 0.0260315, 0.0260673", \
            "0.0253712, 0.0254268, 0.0255483, 0.0257171, 0.0258665, 0.0259151", \
            "0.0251451, 0.0252012, 0.0253165, 0.0254828, 0.0256549, 0.0257474", \
            "0.0249617, 0.0250174, 0.0251308, 0.0252942, 0.0254783, 0.0256428");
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
            "0.220847, 0.239506, 0.290511, 0.441134, 0.895848, 2.50189", \
            "0.234915, 0.253626, 0.3047, 0.455554, 0.910315, 2.51634", \
            "0.285299, 0.304016, 0.355107, 0.506145, 0.961076, 2.56705", \
            "0.428965, 0.447888, 0.4993, 0.650795, 1.10608, 2.71205", \
            "0.746887, 0.767932, 0.822789, 0.977057, 1.4334, 3.03936");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059366, 0.078816, 0.137866, 0.333199, 0.947411, 3.13011", \
            "0.059384, 0.078832, 0.137864, 0.333198, 0.94741, 3.13011", \
            "0.060014, 0.079281, 0.138001, 0.333239, 0.947426, 3.13011", \
            "0.060707, 0.079887, 0.138251, 0.333234, 0.947401, 3.13011", \
            "0.069759, 0.088629, 0.1455, 0.33673, 0.948235, 3.13011");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.389887, 0.410122, 0.457269, 0.557277, 0.77653, 1.451", \
            "0.406872, 0.427243, 0.474493, 0.574652, 0.793903, 1.46836", \
            "0.471436, 0.491786, 0.539065, 0.639375, 0.858649, 1.53309", \
            "0.679616, 0.69992, 0.74714, 0.847616, 1.06706, 1.74154", \
            "1.2421, 1.26296, 1.31098, 1.41221, 1.63215, 2.30682");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.074492, 0.087306, 0.118646, 0.195592, 0.420106, 1.27148", \
            "0.074518, 0.087317, 0.11863, 0.195529, 0.420088, 1.27148", \
            "0.07472, 0.087589, 0.1189, 0.195644, 0.420115, 1.27148", \
            "0.074908, 0.087582, 0.118899, 0.195693, 0.420098, 1.27149", \
            "0.077853, 0.090351, 0.120943, 0.196643, 0.420337, 1.2715");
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
            "0.405306, 0.424087, 0.47552, 0.627347, 1.08348, 2.68952", \
            "0.419467, 0.4383, 0.489779, 0.641751, 1.09789, 2.70402", \
            "0.472043, 0.490871, 0.542346, 0.694322, 1.15046, 2.75684", \
            "0.60994, 0.628777, 0.68025, 0.832234, 1.28836, 2.89514", \
            "0.873718, 0.892554, 0.944029, 1.09605, 1.5522, 3.15916");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059478, 0.078913, 0.13784, 0.333123, 0.947384, 3.13011", \
            "0.059534, 0.078912, 0.137851, 0.333118, 0.947384, 3.13011", \
            "0.06, 0.07919, 0.138061, 0.333172, 0.947401, 3.13011", \
            "0.059886, 0.079248, 0.13796, 0.333126, 0.947394, 3.13011", \
            "0.059832, 0.079218, 0.137996, 0.333187, 0.947418, 3.13011");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.485528, 0.505924, 0.553479, 0.654126, 0.873524, 1.5475", \
            "0.499751, 0.5202, 0.567817, 0.668631, 0.888059, 1.56205", \
            "0.550732, 0.571148, 0.618735, 0.719627, 0.939142, 1.61318", \
            "0.686622, 0.707042, 0.754614, 0.855504, 1.07514, 1.74935", \
            "0.950545, 0.970996, 1.01859, 1.11954, 1.33933, 2.01385");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.074084, 0.086974, 0.118289, 0.195074, 0.419899, 1.27148", \
            "0.074107, 0.086988, 0.118305, 0.195082, 0.419888, 1.27148", \
            "0.074298, 0.087211, 0.118545, 0.195217, 0.419932, 1.27148", \
            "0.074369, 0.087274, 0.118556, 0.195235, 0.419928, 1.27148", \
            "0.074464, 0.087361, 0.118667, 0.195384, 0.420022, 1.27149");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.002680862;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00172173;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.00389194;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.00351676;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.00227032;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00171615;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.00296827;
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
      capacitance : 0.0019523;
      rise_capacitance : 0.0019522;
      fall_capacitance : 0.0019524;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000124741, 0.000020915, -0.000144983, -0.000266237, -0.00033644");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00540137, 0.00526888, 0.00517681, 0.00512472, 0.00509107");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.167398, 0.111358, -0.053894", \
            "0.2301, 0.174247, -0.000983", \
            "0.687244, 0.627846, 0.401926");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.283013, 0.201329, -0.135159", \
            "0.361554, 0.280332, -0.061804", \
            "1.120163, 1.046585, 0.656687");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.121253, -0.071533, 0.148113", \
            "-0.185698, -0.136144, 0.084628", \
            "-0.633949, -0.577737, -0.337815");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.198055, -0.123957, 0.229499", \
            "-0.280116, -0.20584, 0.146094", \
            "-1.050384, -0.97813, -0.597979");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0018337;
      rise_capacitance : 0.0018328;
      fall_capacitance : 0.0018346;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00763204, 0.00760252, 0.00750459, 0.00735164, 0.00722926");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0138803, 0.0137941, 0.0136632, 0.0135458, 0.013447");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00748732, 0.00745958, 0.00736792, 0.0072172, 0.00709138");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0139185, 0.0138291, 0.013697, 0.0135777, 0.0134773");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.42524");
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
            "0.014554, 0.014589, 0.0146087, 0.0145173, 0.014373, 0.014279", \
            "0.0144822, 0.0145043, 0.0145134, 0.0144363, 0.014296, 0.0142", \
            "0.0143926, 0.0144141, 0.0144248, 0.0143649, 0.014242, 0.01414", \
            "0.0142709, 0.0142955, 0.0143213, 0.0143036, 0.014218, 0.014117", \
            "0.0141182, 0.014145, 0.0141839, 0.014203, 0.014161, 0.014076");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0218487, 0.0219001, 0.021994, 0.0220894, 0.0221148, 0.022121", \
            "0.021775, 0.021836, 0.0219393, 0.0220259, 0.022052, 0.022056", \
            "0.0216814, 0.0217392, 0.0218395, 0.0219385, 0.0219723, 0.0219732", \
            "0.0215772, 0.0216294, 0.0217219, 0.021831, 0.0218909, 0.0219004", \
            "0.0214546, 0.0215009, 0.0215848, 0.0216999, 0.0217962, 0.021839");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0279441, 0.0279674, 0.0280164, 0.0280966, 0.028134, 0.02804", \
            "0.027858, 0.0278894, 0.0279423, 0.0280086, 0.028046, 0.027961", \
            "0.0277219, 0.0277541, 0.027808, 0.0278753, 0.027914, 0.027854", \
            "0.0275759, 0.0276065, 0.0276609, 0.02773, 0.027771, 0.027754", \
            "0.027415, 0.0274456, 0.0274964, 0.027561, 0.027606, 0.027614");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0310924, 0.0311551, 0.0312682, 0.031405, 0.0315467, 0.0315986", \
            "0.031012, 0.0310806, 0.0311905, 0.0313211, 0.0314568, 0.0315139", \
            "0.0308865, 0.0309462, 0.0310497, 0.0311826, 0.0313329, 0.0314039", \
            "0.0307607, 0.0308194, 0.0309238, 0.031055, 0.0312195, 0.0313358", \
            "0.0307458, 0.0307993, 0.0309059, 0.0310311, 0.0311963, 0.0313811");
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
            "0.221085, 0.239841, 0.291154, 0.441134, 0.895931, 2.50154", \
            "0.235166, 0.253977, 0.305356, 0.45557, 0.910412, 2.516", \
            "0.285543, 0.304359, 0.355754, 0.506157, 0.961167, 2.5667", \
            "0.429149, 0.448156, 0.499854, 0.650725, 1.10609, 2.71163", \
            "0.747086, 0.768202, 0.823317, 0.976858, 1.4333, 3.03882");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.05986, 0.079459, 0.137814, 0.332704, 0.947029, 3.12849", \
            "0.059885, 0.079452, 0.137801, 0.332703, 0.94703, 3.12849", \
            "0.06049, 0.079906, 0.137966, 0.332749, 0.947045, 3.1285", \
            "0.061129, 0.080448, 0.138203, 0.332748, 0.947022, 3.1285", \
            "0.070187, 0.089176, 0.14533, 0.336166, 0.947858, 3.1285");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.390104, 0.410494, 0.458175, 0.556889, 0.775695, 1.44993", \
            "0.407049, 0.427584, 0.475372, 0.574226, 0.793031, 1.46726", \
            "0.471604, 0.492118, 0.539947, 0.638945, 0.857772, 1.53199", \
            "0.679779, 0.70025, 0.747998, 0.847185, 1.06618, 1.74043", \
            "1.24188, 1.2629, 1.31146, 1.41141, 1.63091, 2.30536");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.074934, 0.088013, 0.118769, 0.193552, 0.419263, 1.26974", \
            "0.074954, 0.08802, 0.118751, 0.193504, 0.419241, 1.26974", \
            "0.075146, 0.088306, 0.119044, 0.193606, 0.419245, 1.26975", \
            "0.075359, 0.08827, 0.119034, 0.193697, 0.419272, 1.26976", \
            "0.078284, 0.091062, 0.121097, 0.194674, 0.419546, 1.26978");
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
            "0.428014, 0.446924, 0.498813, 0.650482, 1.10705, 2.7127", \
            "0.444375, 0.463383, 0.515338, 0.667072, 1.12365, 2.72937", \
            "0.507981, 0.526997, 0.578952, 0.730709, 1.18729, 2.79326", \
            "0.716455, 0.735472, 0.787432, 0.939184, 1.39578, 3.00216", \
            "1.29188, 1.31095, 1.36297, 1.51474, 1.97139, 3.57802");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060279, 0.079793, 0.137955, 0.332678, 0.946992, 3.12849", \
            "0.0603, 0.079808, 0.137953, 0.332678, 0.946994, 3.12849", \
            "0.060706, 0.080136, 0.138079, 0.332692, 0.947006, 3.1285", \
            "0.060919, 0.080251, 0.138113, 0.332733, 0.947, 3.1285", \
            "0.061041, 0.080453, 0.138225, 0.332771, 0.947005, 3.1285");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.570404, 0.590717, 0.638319, 0.737205, 0.956014, 1.62974", \
            "0.586683, 0.607102, 0.654772, 0.753724, 0.972553, 1.64629", \
            "0.650254, 0.670666, 0.718328, 0.817362, 1.03625, 1.71004", \
            "0.858864, 0.879297, 0.926967, 1.02602, 1.24498, 1.91896", \
            "1.43342, 1.45385, 1.5015, 1.60056, 1.81955, 2.49382");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.074361, 0.087544, 0.118409, 0.193173, 0.419104, 1.26974", \
            "0.074385, 0.087547, 0.118415, 0.193161, 0.41909, 1.26974", \
            "0.074607, 0.087733, 0.118607, 0.193349, 0.419118, 1.26976", \
            "0.074658, 0.08769, 0.118569, 0.19335, 0.419137, 1.26975", \
            "0.074655, 0.087682, 0.11856, 0.193399, 0.41914, 1.26974");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.002937657;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.0011804;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.00374589;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.00461427;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.0033681;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00173895;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.00297833;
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
      capacitance : 0.0063604;
      rise_capacitance : 0.0063602;
      fall_capacitance : 0.0063605;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00244996, -0.00251374, -0.00263872, -0.00275782, -0.00281972");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0106781, 0.0105515, 0.0104401, 0.0103879, 0.0103542");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.245167");
        }
        fall_constraint (scalar) {
          values ("0.282644");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0023135;
      rise_capacitance : 0.0023135;
      fall_capacitance : 0.0023135;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0126376, 0.0125647, 0.0124439, 0.012289, 0.0121471");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0184209, 0.0182864, 0.0181316, 0.0179957, 0.0178801");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000080878, -0.000025089, -0.00020264, -0.000335167, -0.000410208");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00590119, 0.00571131, 0.00559229, 0.00552737, 0.00548544");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.344303, 0.274386, 0.030182", \
            "0.402679, 0.332763, 0.088842", \
            "0.732042, 0.662555, 0.421152");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.304428, 0.344186, 0.948297", \
            "0.384878, 0.424636, 1.028661", \
            "1.141081, 1.179454, 1.782494");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.166224, -0.11317, 0.118746", \
            "-0.224601, -0.170721, 0.060585", \
            "-0.554673, -0.495988, -0.257393");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.267414, -0.319431, -0.910521", \
            "-0.347811, -0.399982, -0.990679", \
            "-1.100041, -1.151184, -1.743941");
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
            "0.00457322, 0.00462836, 0.0047195, 0.0047803, 0.004756, 0.004731", \
            "0.00446747, 0.00451902, 0.0046059, 0.0046605, 0.004644, 0.004614", \
            "0.00423394, 0.00427259, 0.0043388, 0.0044167, 0.004443, 0.004422", \
            "0.00392025, 0.0039515, 0.0040009, 0.0040808, 0.004148, 0.004161", \
            "0.00371586, 0.00373991, 0.0037864, 0.0038574, 0.003939, 0.00399");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0185789, 0.0186774, 0.01882, 0.0189028, 0.0189301, 0.0189318", \
            "0.0183347, 0.0184322, 0.0185857, 0.0186857, 0.0186958, 0.0186939", \
            "0.0180524, 0.0181371, 0.0182726, 0.0183927, 0.0184303, 0.018427", \
            "0.0178215, 0.0178797, 0.0180031, 0.0181598, 0.0182527, 0.0182747", \
            "0.0176436, 0.0176952, 0.0177929, 0.0179533, 0.0181026, 0.0181769");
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
            "0.14039, 0.157523, 0.20585, 0.354004, 0.808597, 2.41405", \
            "0.153903, 0.171001, 0.219331, 0.367795, 0.822621, 2.42801", \
            "0.203562, 0.220446, 0.268527, 0.417213, 0.87253, 2.47801", \
            "0.339317, 0.356725, 0.405679, 0.554903, 1.01057, 2.61638", \
            "0.596977, 0.615859, 0.6661, 0.815904, 1.27378, 2.87968");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.052172, 0.071172, 0.130737, 0.328794, 0.947248, 3.1314", \
            "0.05223, 0.071203, 0.130767, 0.328798, 0.947249, 3.1314", \
            "0.052524, 0.071536, 0.130877, 0.328853, 0.947258, 3.1314", \
            "0.055405, 0.074246, 0.133174, 0.329507, 0.947268, 3.1314", \
            "0.065104, 0.081923, 0.137568, 0.33211, 0.949815, 3.1314");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.171189, 0.182039, 0.2086, 0.276508, 0.466594, 1.13201", \
            "0.187334, 0.198192, 0.224813, 0.292863, 0.483063, 1.14847", \
            "0.25039, 0.261157, 0.287727, 0.355876, 0.546169, 1.21156", \
            "0.458293, 0.469061, 0.495696, 0.564083, 0.754623, 1.42012", \
            "0.981901, 0.996063, 1.02837, 1.10263, 1.29557, 1.96081");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.035658, 0.043823, 0.067432, 0.141861, 0.382725, 1.2538", \
            "0.035706, 0.043873, 0.067468, 0.141829, 0.382719, 1.2538", \
            "0.03637, 0.044642, 0.067898, 0.142011, 0.382739, 1.25381", \
            "0.037115, 0.044915, 0.068224, 0.142144, 0.382772, 1.25382", \
            "0.053442, 0.06156, 0.083266, 0.151738, 0.385563, 1.25383");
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
