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
    area : 20.7792;
    cell_leakage_power : 0.002803947;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00169892;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.00415534;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.00378577;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.00225607;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00169893;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.00322865;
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
      capacitance : 0.0017145;
      rise_capacitance : 0.0017151;
      fall_capacitance : 0.0017138;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000258207, 0.000204798, 0.000093855, -0.000005079, -0.000063107");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00468031, 0.00455231, 0.00446293, 0.00441457, 0.00438327");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.010884, -0.067522, -0.822789", \
            "0.075031, -0.007213, -0.763393", \
            "0.535559, 0.451238, -0.336197");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.434997, 0.35365, -0.100545", \
            "0.513474, 0.432391, -0.033578", \
            "1.300245, 1.220746, 0.688867");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.067247, 0.147299, 0.91093", \
            "0.004266, 0.083457, 0.844015", \
            "-0.439817, -0.355841, 0.411347");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.341446, -0.269011, 0.310972", \
            "-0.422052, -0.34946, 0.230361", \
            "-1.214906, -1.142159, -0.559961");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0018102;
      rise_capacitance : 0.0018107;
      fall_capacitance : 0.0018096;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00716765, 0.0071343, 0.00700764, 0.00682498, 0.00668611");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0137822, 0.0136948, 0.0135663, 0.0134435, 0.0133331");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0071754, 0.00714389, 0.00702569, 0.00684594, 0.0067051");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.013671, 0.0135799, 0.0134492, 0.0133214, 0.0132093");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.467263");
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
            "0.0153368, 0.0153922, 0.0155008, 0.015678, 0.015807, 0.015869", \
            "0.0153017, 0.0153569, 0.0154687, 0.0156362, 0.015766, 0.015827", \
            "0.0152508, 0.0153057, 0.015413, 0.0155734, 0.01571, 0.015778", \
            "0.0151508, 0.015198, 0.0152858, 0.0154181, 0.015565, 0.015669", \
            "0.0150015, 0.0150392, 0.0151097, 0.0152158, 0.015351, 0.015496");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0208695, 0.0209776, 0.0211645, 0.0214038, 0.0215584, 0.0216261", \
            "0.0208233, 0.0209248, 0.0211063, 0.0213394, 0.0214936, 0.0215603", \
            "0.0207687, 0.0208491, 0.0210131, 0.0212472, 0.0214054, 0.0214716", \
            "0.0206996, 0.0207675, 0.0209112, 0.0211286, 0.0212999, 0.0213809", \
            "0.0205872, 0.0206412, 0.0207552, 0.0209421, 0.0211416, 0.0212712");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0222663, 0.0223185, 0.0224148, 0.0225356, 0.02266, 0.022759", \
            "0.0222314, 0.0222812, 0.0223713, 0.0224934, 0.022618, 0.022717", \
            "0.0221036, 0.0221535, 0.0222445, 0.0223672, 0.022491, 0.02259", \
            "0.0219535, 0.0220037, 0.0220959, 0.0222212, 0.022344, 0.02244", \
            "0.0219004, 0.0219515, 0.0220434, 0.02217, 0.022294, 0.022386");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0228658, 0.0230033, 0.0232082, 0.0234352, 0.0235703, 0.0236265", \
            "0.0228673, 0.0229821, 0.0231707, 0.0233952, 0.0235372, 0.0235919", \
            "0.0227635, 0.0228486, 0.0230164, 0.0232391, 0.0233807, 0.0234359", \
            "0.0225525, 0.0226271, 0.0227814, 0.0230016, 0.0231471, 0.0232049", \
            "0.0223681, 0.0224431, 0.0225928, 0.0228087, 0.0229596, 0.0230215");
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
            "0.21711, 0.238154, 0.295275, 0.46118, 0.946218, 2.64823", \
            "0.231305, 0.252399, 0.309584, 0.47566, 0.960709, 2.66272", \
            "0.281555, 0.302645, 0.359757, 0.525742, 1.01086, 2.71293", \
            "0.423697, 0.444931, 0.502037, 0.667785, 1.15302, 2.85546", \
            "0.7379, 0.761296, 0.821557, 0.989088, 1.47475, 3.17745");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.05846, 0.079968, 0.145388, 0.351213, 0.995764, 3.29922", \
            "0.058496, 0.079996, 0.14539, 0.351211, 0.995763, 3.29922", \
            "0.058907, 0.080411, 0.145544, 0.351268, 0.995777, 3.29922", \
            "0.060081, 0.081279, 0.145981, 0.35137, 0.995784, 3.29922", \
            "0.068818, 0.089513, 0.15281, 0.354418, 0.996507, 3.29922");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.51578, 0.540929, 0.597533, 0.710463, 0.942734, 1.62243", \
            "0.532132, 0.557393, 0.614101, 0.727151, 0.959422, 1.63911", \
            "0.59581, 0.621103, 0.677811, 0.790951, 1.02324, 1.70292", \
            "0.80366, 0.828859, 0.885445, 0.998572, 1.231, 1.91076", \
            "1.38984, 1.41505, 1.47154, 1.58487, 1.81764, 2.49765");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.085977, 0.100728, 0.135697, 0.21195, 0.433825, 1.26469", \
            "0.085983, 0.100728, 0.135702, 0.211946, 0.433814, 1.26469", \
            "0.086192, 0.100962, 0.135862, 0.212092, 0.433873, 1.2647", \
            "0.086226, 0.100965, 0.13603, 0.212237, 0.433907, 1.26471", \
            "0.086814, 0.101612, 0.136624, 0.212745, 0.434037, 1.26471");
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
            "0.380584, 0.401591, 0.45851, 0.623971, 1.10898, 2.81138", \
            "0.394819, 0.415872, 0.472844, 0.638452, 1.12346, 2.82586", \
            "0.447177, 0.468231, 0.525207, 0.690803, 1.17581, 2.8782", \
            "0.592134, 0.613187, 0.670156, 0.83579, 1.32078, 3.02314", \
            "0.873063, 0.89412, 0.951113, 1.11678, 1.6018, 3.30413");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.058553, 0.080075, 0.145491, 0.351301, 0.995783, 3.29922", \
            "0.058582, 0.080096, 0.145502, 0.351297, 0.995784, 3.29922", \
            "0.059097, 0.080259, 0.145636, 0.351335, 0.9958, 3.29922", \
            "0.058797, 0.080453, 0.145652, 0.351329, 0.995787, 3.29922", \
            "0.059002, 0.080198, 0.14567, 0.35136, 0.995815, 3.29922");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.562331, 0.587484, 0.643981, 0.756737, 0.988915, 1.66856", \
            "0.576631, 0.601837, 0.65839, 0.771314, 1.00349, 1.68314", \
            "0.628268, 0.653438, 0.710022, 0.822963, 1.05517, 1.73482", \
            "0.772459, 0.797591, 0.854122, 0.967089, 1.19933, 1.87898", \
            "1.05389, 1.07905, 1.13561, 1.24863, 1.48098, 2.16067");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.085415, 0.100235, 0.135406, 0.211843, 0.433801, 1.26469", \
            "0.085435, 0.100242, 0.135398, 0.211836, 0.433802, 1.26469", \
            "0.085594, 0.10039, 0.135562, 0.211931, 0.43384, 1.26471", \
            "0.08563, 0.100379, 0.135617, 0.211955, 0.433859, 1.26471", \
            "0.085708, 0.100492, 0.135759, 0.212097, 0.433942, 1.26472");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.00279638;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0016933;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0041469;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.00377722;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.00224468;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00169323;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.00322295;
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
      capacitance : 0.0017017;
      rise_capacitance : 0.0017023;
      fall_capacitance : 0.001701;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000246724, 0.000192577, 0.00008168, -0.000017084, -0.000074923");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00466484, 0.00453669, 0.00444719, 0.004399, 0.00436772");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.169326, 0.1133, -0.047476", \
            "0.232067, 0.17582, 0.006243", \
            "0.686473, 0.62718, 0.409004");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.426357, 0.356383, -0.011703", \
            "0.50448, 0.434319, 0.064538", \
            "1.287575, 1.217788, 0.833401");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.12209, -0.073149, 0.13696", \
            "-0.186646, -0.137448, 0.073588", \
            "-0.632111, -0.575861, -0.345584");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.330016, -0.253585, 0.097966", \
            "-0.41068, -0.334096, 0.016691", \
            "-1.204768, -1.131742, -0.763782");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0018343;
      rise_capacitance : 0.0018341;
      fall_capacitance : 0.0018346;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00793866, 0.00789928, 0.00775363, 0.00756521, 0.00742835");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0125599, 0.0124673, 0.0123371, 0.0122065, 0.0120933");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00779694, 0.00776083, 0.00762568, 0.00743917, 0.00729872");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.012593, 0.0124966, 0.0123649, 0.0122318, 0.0121175");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.517229");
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
            "0.0152696, 0.0153266, 0.0154358, 0.0156115, 0.015741, 0.015804", \
            "0.0152338, 0.0152885, 0.0153993, 0.0155681, 0.015699, 0.015761", \
            "0.015185, 0.0152393, 0.0153465, 0.0155074, 0.015644, 0.015713", \
            "0.0150849, 0.0151319, 0.0152199, 0.0153527, 0.0155, 0.015604", \
            "0.014935, 0.014973, 0.0150434, 0.0151499, 0.015286, 0.015431");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0210807, 0.0211932, 0.0213847, 0.0216238, 0.0217773, 0.021845", \
            "0.0210364, 0.021142, 0.0213274, 0.0215596, 0.021713, 0.0217795", \
            "0.0209883, 0.0210713, 0.0212354, 0.0214689, 0.0216263, 0.0216923", \
            "0.0209222, 0.0209908, 0.0211347, 0.0213507, 0.021521, 0.0216018", \
            "0.0208085, 0.0208631, 0.0209756, 0.0211625, 0.0213613, 0.0214911");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0271477, 0.0271928, 0.0272901, 0.0274733, 0.027623, 0.027688", \
            "0.0270572, 0.0271085, 0.0272112, 0.0273826, 0.027532, 0.027597", \
            "0.0269204, 0.0269731, 0.0270782, 0.0272509, 0.027401, 0.027466", \
            "0.0267667, 0.0268174, 0.0269216, 0.0270934, 0.027243, 0.02731", \
            "0.0265898, 0.0266369, 0.0267326, 0.0268923, 0.02705, 0.027133");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0297175, 0.029872, 0.0300913, 0.0303137, 0.030468, 0.0305385", \
            "0.0296705, 0.029808, 0.0300091, 0.030222, 0.0303684, 0.0304404", \
            "0.0296175, 0.0297095, 0.029874, 0.0300851, 0.030233, 0.0303045", \
            "0.029504, 0.0295754, 0.0297255, 0.0299346, 0.0300828, 0.030152", \
            "0.029476, 0.0295469, 0.0296897, 0.0298939, 0.0300457, 0.030119");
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
            "0.219853, 0.241007, 0.298302, 0.464215, 0.949258, 2.65128", \
            "0.234003, 0.255208, 0.312564, 0.478652, 0.963707, 2.66572", \
            "0.28416, 0.305365, 0.362669, 0.528647, 1.01377, 2.71585", \
            "0.426437, 0.447765, 0.505051, 0.670791, 1.15603, 2.85847", \
            "0.741853, 0.765375, 0.825806, 0.993377, 1.47904, 3.18174");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.058726, 0.080271, 0.145593, 0.351129, 0.995702, 3.29916", \
            "0.058775, 0.080288, 0.145588, 0.351123, 0.995702, 3.29916", \
            "0.059408, 0.080682, 0.14569, 0.351195, 0.995722, 3.29917", \
            "0.060336, 0.081354, 0.146076, 0.35129, 0.995728, 3.29916", \
            "0.068705, 0.090018, 0.152927, 0.354368, 0.996451, 3.29916");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.520251, 0.545779, 0.603158, 0.717184, 0.950865, 1.63138", \
            "0.536615, 0.562276, 0.619763, 0.733917, 0.967596, 1.64811", \
            "0.60036, 0.62597, 0.683481, 0.797725, 1.03143, 1.71194", \
            "0.808165, 0.833787, 0.891173, 1.00538, 1.23921, 1.91979", \
            "1.39559, 1.4211, 1.47842, 1.59285, 1.82705, 2.50788");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.087212, 0.102125, 0.137343, 0.213798, 0.43561, 1.26529", \
            "0.087222, 0.102127, 0.137343, 0.213789, 0.435617, 1.26528", \
            "0.087384, 0.102263, 0.137541, 0.213938, 0.43567, 1.26529", \
            "0.087426, 0.102375, 0.137645, 0.214072, 0.43571, 1.2653", \
            "0.08795, 0.102935, 0.138354, 0.214582, 0.435829, 1.2653");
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
            "0.416623, 0.437799, 0.495125, 0.661208, 1.14644, 2.84849", \
            "0.432867, 0.454136, 0.51154, 0.677694, 1.16293, 2.86498", \
            "0.49636, 0.517632, 0.575056, 0.741212, 1.22645, 2.9285", \
            "0.704459, 0.72573, 0.783138, 0.949292, 1.43453, 3.13659", \
            "1.27248, 1.2938, 1.35124, 1.51732, 2.00264, 3.70487");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059175, 0.080683, 0.145868, 0.351196, 0.995694, 3.29916", \
            "0.059225, 0.080671, 0.145867, 0.35119, 0.995696, 3.29916", \
            "0.059793, 0.080925, 0.146012, 0.351218, 0.995711, 3.29916", \
            "0.059788, 0.081127, 0.145997, 0.351246, 0.995712, 3.29917", \
            "0.059975, 0.081108, 0.146288, 0.351285, 0.995711, 3.29917");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.638423, 0.663878, 0.721037, 0.834879, 1.0685, 1.74902", \
            "0.65456, 0.680108, 0.737353, 0.85127, 1.08489, 1.76541", \
            "0.71791, 0.743454, 0.800749, 0.914706, 1.14835, 1.82886", \
            "0.925903, 0.951505, 1.00874, 1.12272, 1.35635, 2.03686", \
            "1.48999, 1.51556, 1.57276, 1.68676, 1.92042, 2.60095");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.086858, 0.101837, 0.137226, 0.213844, 0.435632, 1.26529", \
            "0.086878, 0.101847, 0.137209, 0.213844, 0.435623, 1.26529", \
            "0.086976, 0.10201, 0.137413, 0.213969, 0.435699, 1.2653", \
            "0.087124, 0.102063, 0.137327, 0.213967, 0.435672, 1.2653", \
            "0.087058, 0.102043, 0.13737, 0.213993, 0.435694, 1.2653");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.003064302;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.00116899;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.00401515;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0048813;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.00335443;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00172159;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.00324435;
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
      capacitance : 0.006386;
      rise_capacitance : 0.0063854;
      fall_capacitance : 0.0063866;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.0023775, -0.00242949, -0.00254335, -0.00267035, -0.00274177");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0121682, 0.01205, 0.0119299, 0.0118711, 0.0118352");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.240146");
        }
        fall_constraint (scalar) {
          values ("0.360018");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0018599;
      rise_capacitance : 0.0018599;
      fall_capacitance : 0.0018599;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0126201, 0.0125847, 0.0125195, 0.0124123, 0.0122954");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0175715, 0.0174942, 0.01739, 0.0172902, 0.0171946");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000109353, 0.000055489, -0.000055629, -0.000155206, -0.000213464");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00485035, 0.00472237, 0.00463259, 0.00458493, 0.00455307");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.367576, 0.297663, 0.047168", \
            "0.432086, 0.362173, 0.112104", \
            "0.861499, 0.791994, 0.548821");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.402635, 0.437029, 1.049538", \
            "0.48286, 0.517254, 1.129242", \
            "1.26911, 1.303504, 1.911496");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.188814, -0.131034, 0.125236", \
            "-0.253324, -0.195239, 0.060786", \
            "-0.683412, -0.622773, -0.357077");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.357184, -0.405485, -1.009331", \
            "-0.437308, -0.485683, -1.08891", \
            "-1.221538, -1.269752, -1.870464");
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
            "0.00425122, 0.00430627, 0.0043965, 0.004466, 0.00445, 0.004431", \
            "0.00415654, 0.0042085, 0.0042968, 0.0043581, 0.00435, 0.004326", \
            "0.00393194, 0.00397271, 0.0040393, 0.0041186, 0.00415, 0.004135", \
            "0.00362723, 0.00365946, 0.0037098, 0.0037898, 0.003857, 0.003875", \
            "0.00341383, 0.00344027, 0.0034881, 0.0035594, 0.00364, 0.003693");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0199418, 0.0200466, 0.0202052, 0.0203088, 0.0203402, 0.020347", \
            "0.0197084, 0.0198118, 0.0199768, 0.0200919, 0.0201128, 0.0201161", \
            "0.0194171, 0.0195087, 0.0196546, 0.0197849, 0.0198329, 0.0198363", \
            "0.0191893, 0.0192508, 0.0193796, 0.0195429, 0.0196433, 0.0196738", \
            "0.0190113, 0.0190658, 0.0191675, 0.0193318, 0.0194857, 0.019567");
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
            "0.138425, 0.155822, 0.204397, 0.352766, 0.807671, 2.41391", \
            "0.151899, 0.169274, 0.217839, 0.36648, 0.821617, 2.42781", \
            "0.201557, 0.218741, 0.26706, 0.415854, 0.871425, 2.47771", \
            "0.33767, 0.355448, 0.40471, 0.554066, 1.00995, 2.61655", \
            "0.596054, 0.615555, 0.666353, 0.81636, 1.27448, 2.88114");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.048285, 0.067291, 0.126737, 0.324677, 0.943138, 3.12736", \
            "0.048361, 0.067337, 0.126761, 0.324676, 0.943139, 3.12736", \
            "0.04888, 0.067801, 0.126966, 0.324722, 0.943158, 3.12736", \
            "0.051892, 0.07048, 0.12917, 0.325366, 0.943154, 3.12736", \
            "0.061431, 0.078452, 0.13377, 0.328054, 0.945739, 3.12736");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.170474, 0.181777, 0.208909, 0.277282, 0.467633, 1.1335", \
            "0.186618, 0.197919, 0.225099, 0.29361, 0.484058, 1.14992", \
            "0.249645, 0.26087, 0.287985, 0.356584, 0.547126, 1.21298", \
            "0.45757, 0.468776, 0.49595, 0.564776, 0.755555, 1.42151", \
            "0.981643, 0.996537, 1.02976, 1.1047, 1.29793, 1.96364");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.033949, 0.042249, 0.065991, 0.140327, 0.380932, 1.25177", \
            "0.034011, 0.042308, 0.066028, 0.140311, 0.380924, 1.25177", \
            "0.034843, 0.042933, 0.06643, 0.14049, 0.380947, 1.25177", \
            "0.035311, 0.043466, 0.066772, 0.140643, 0.380981, 1.25178", \
            "0.051451, 0.059955, 0.081917, 0.150374, 0.383775, 1.2518");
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
