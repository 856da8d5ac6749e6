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
    cell_leakage_power : 0.002845842;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00174448;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.00419662;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.00382402;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.00229731;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0017415;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.00327112;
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
      capacitance : 0.0017123;
      rise_capacitance : 0.001712;
      fall_capacitance : 0.0017125;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000550161, 0.000507355, 0.00040575, 0.000298662, 0.00023297");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00569691, 0.00557197, 0.00547105, 0.00541751, 0.00538333");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.05129, -0.034206, -0.787515", \
            "0.113768, 0.027083, -0.725979", \
            "0.588475, 0.503617, -0.281845");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.496806, 0.414173, -0.034292", \
            "0.576037, 0.493549, 0.033908", \
            "1.367931, 1.286487, 0.763843");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.038053, 0.118435, 0.87377", \
            "-0.025886, 0.054074, 0.806087", \
            "-0.488647, -0.404854, 0.35923");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.398381, -0.323569, 0.242664", \
            "-0.479042, -0.404075, 0.161965", \
            "-1.276892, -1.202453, -0.634285");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0018031;
      rise_capacitance : 0.0018029;
      fall_capacitance : 0.0018033;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00724698, 0.0072102, 0.00707365, 0.00689085, 0.00675505");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.013349, 0.0132602, 0.0131328, 0.0130061, 0.0128947");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00725021, 0.00721617, 0.00708973, 0.0069105, 0.00677334");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0132373, 0.0131445, 0.0130151, 0.0128837, 0.0127706");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.501491");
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
            "0.0159218, 0.0159767, 0.0160819, 0.0162531, 0.016388, 0.016456", \
            "0.0158895, 0.0159409, 0.0160449, 0.0162105, 0.016346, 0.016413", \
            "0.0158348, 0.0158858, 0.0159885, 0.0161466, 0.016287, 0.01636", \
            "0.0157458, 0.0157914, 0.0158767, 0.0160054, 0.016151, 0.016257", \
            "0.0156047, 0.0156414, 0.0157098, 0.0158131, 0.015945, 0.016088");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0228339, 0.0229867, 0.0232003, 0.0234531, 0.0236232, 0.0237009", \
            "0.022812, 0.0229406, 0.023146, 0.0233873, 0.0235575, 0.0236342", \
            "0.0228018, 0.0228896, 0.0230561, 0.0232949, 0.0234693, 0.0235456", \
            "0.0227571, 0.0228214, 0.0229601, 0.0231809, 0.0233638, 0.0234533", \
            "0.0226549, 0.0227071, 0.022817, 0.0230033, 0.0232079, 0.0233451");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0226352, 0.0226902, 0.0227969, 0.0228983, 0.023023, 0.023122", \
            "0.022597, 0.0226445, 0.0227299, 0.0228529, 0.022978, 0.023077", \
            "0.0224563, 0.0225038, 0.0225924, 0.022714, 0.022838, 0.022938", \
            "0.022319, 0.0223676, 0.0224563, 0.0225796, 0.022703, 0.022799", \
            "0.0222631, 0.0223116, 0.0224006, 0.0225255, 0.02265, 0.022743");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0240001, 0.0241824, 0.0244375, 0.024659, 0.0248002, 0.0248602", \
            "0.0240185, 0.0241618, 0.0243757, 0.0246117, 0.0247626, 0.0248206", \
            "0.0239351, 0.0240272, 0.0242014, 0.0244303, 0.0245808, 0.0246396", \
            "0.0237278, 0.0237995, 0.0239504, 0.0241746, 0.0243292, 0.024391", \
            "0.0235343, 0.023605, 0.0237514, 0.0239699, 0.0241291, 0.0241952");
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
            "0.235212, 0.256517, 0.314084, 0.479903, 0.964172, 2.66351", \
            "0.249459, 0.270823, 0.328448, 0.494421, 0.978701, 2.67803", \
            "0.300396, 0.32176, 0.379344, 0.54523, 1.02955, 2.72894", \
            "0.445761, 0.467168, 0.524683, 0.690297, 1.17468, 2.87441", \
            "0.771677, 0.79531, 0.856041, 1.0236, 1.50833, 3.20829");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060772, 0.082249, 0.147136, 0.351387, 0.99396, 3.29114", \
            "0.060826, 0.082281, 0.147118, 0.351384, 0.993959, 3.29114", \
            "0.061109, 0.082652, 0.147285, 0.351438, 0.99397, 3.29115", \
            "0.061956, 0.083055, 0.147451, 0.351531, 0.993979, 3.29115", \
            "0.07065, 0.091905, 0.154487, 0.354691, 0.994635, 3.29115");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.571477, 0.597737, 0.656659, 0.774185, 1.01254, 1.69679", \
            "0.587869, 0.614191, 0.673295, 0.790915, 1.02926, 1.71352", \
            "0.651592, 0.677905, 0.737023, 0.854713, 1.09309, 1.77734", \
            "0.859442, 0.885721, 0.944741, 1.0624, 1.30088, 1.98519", \
            "1.45057, 1.47681, 1.53571, 1.65344, 1.89224, 2.5768");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0919, 0.107019, 0.142753, 0.220504, 0.443128, 1.27129", \
            "0.091917, 0.10702, 0.142755, 0.22047, 0.443131, 1.27129", \
            "0.092065, 0.107189, 0.142885, 0.220653, 0.443177, 1.2713", \
            "0.092097, 0.107272, 0.143033, 0.220692, 0.443224, 1.27131", \
            "0.092521, 0.10764, 0.143551, 0.221209, 0.443365, 1.27132");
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
            "0.390245, 0.411512, 0.468865, 0.634278, 1.11846, 2.81811", \
            "0.404475, 0.4258, 0.483238, 0.648757, 1.13294, 2.83259", \
            "0.456822, 0.47815, 0.535597, 0.701107, 1.18529, 2.88494", \
            "0.599168, 0.620497, 0.677951, 0.843485, 1.32765, 3.02727", \
            "0.874386, 0.895717, 0.953174, 1.11876, 1.60296, 3.30255");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060803, 0.082294, 0.147201, 0.351471, 0.993976, 3.29114", \
            "0.060814, 0.082305, 0.147211, 0.351467, 0.993975, 3.29114", \
            "0.061322, 0.082484, 0.14737, 0.351504, 0.993994, 3.29114", \
            "0.061255, 0.082542, 0.14738, 0.351489, 0.993994, 3.29115", \
            "0.061035, 0.08264, 0.147396, 0.351546, 0.994013, 3.29115");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.590837, 0.617046, 0.675889, 0.793164, 1.03134, 1.71552", \
            "0.605086, 0.631356, 0.690294, 0.807687, 1.04587, 1.73005", \
            "0.656365, 0.682627, 0.74157, 0.859013, 1.09722, 1.7814", \
            "0.797614, 0.823867, 0.882775, 1.00021, 1.23845, 1.92264", \
            "1.07313, 1.09936, 1.15829, 1.2758, 1.51414, 2.19837");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091178, 0.106362, 0.142284, 0.220314, 0.443094, 1.27129", \
            "0.091185, 0.106363, 0.142279, 0.220309, 0.443095, 1.27129", \
            "0.091399, 0.106539, 0.14246, 0.220395, 0.443171, 1.27131", \
            "0.091405, 0.10653, 0.142482, 0.220433, 0.44317, 1.2713", \
            "0.091444, 0.106705, 0.14264, 0.22056, 0.443249, 1.27132");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.002833667;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0017303;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.00418248;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.00381286;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.00228615;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0017303;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.00325991;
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
      capacitance : 0.0017068;
      rise_capacitance : 0.0017066;
      fall_capacitance : 0.001707;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000548053, 0.000504761, 0.000403216, 0.000296404, 0.00023104");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0056522, 0.00552678, 0.00542589, 0.00537216, 0.00533836");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.18621, 0.128893, -0.033344", \
            "0.249551, 0.192385, 0.02174", \
            "0.717148, 0.657874, 0.441359");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.478574, 0.410304, 0.03232", \
            "0.557093, 0.488823, 0.110002", \
            "1.344999, 1.276232, 0.889584");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.136522, -0.087114, 0.123577", \
            "-0.201847, -0.152074, 0.059208", \
            "-0.66166, -0.605959, -0.37758");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.379511, -0.304106, 0.051642", \
            "-0.460189, -0.384637, -0.029301", \
            "-1.258751, -1.185477, -0.817704");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0018238;
      rise_capacitance : 0.0018234;
      fall_capacitance : 0.0018242;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0069591, 0.00692058, 0.00677848, 0.00659251, 0.00645706");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0128345, 0.0127416, 0.0126125, 0.0124854, 0.0123747");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00681348, 0.00677877, 0.00664826, 0.00646503, 0.00632636");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0128691, 0.0127728, 0.0126421, 0.0125115, 0.0123994");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.535504");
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
            "0.0153817, 0.0154383, 0.0155439, 0.015712, 0.015848, 0.015916", \
            "0.0153493, 0.0154006, 0.0155036, 0.0156697, 0.015806, 0.015874", \
            "0.0152988, 0.0153484, 0.0154494, 0.0156072, 0.015748, 0.015821", \
            "0.015209, 0.0152527, 0.0153369, 0.0154658, 0.015611, 0.015717", \
            "0.0150737, 0.0151111, 0.0151791, 0.0152819, 0.015413, 0.015557");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0226417, 0.0227907, 0.0230122, 0.0232644, 0.0234324, 0.023509", \
            "0.0226201, 0.0227513, 0.0229589, 0.0231989, 0.0233669, 0.0234426", \
            "0.0226116, 0.0227023, 0.0228704, 0.0231074, 0.0232794, 0.0233546", \
            "0.0225676, 0.0226342, 0.0227751, 0.0229945, 0.023175, 0.0232635", \
            "0.0224657, 0.0225195, 0.0226305, 0.0228157, 0.0230184, 0.0231557");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0272463, 0.0272871, 0.0273782, 0.0275581, 0.027709, 0.027778", \
            "0.0271555, 0.0272032, 0.027301, 0.0274685, 0.02762, 0.027688", \
            "0.0270198, 0.0270696, 0.0271703, 0.0273393, 0.027491, 0.027559", \
            "0.0268723, 0.0269186, 0.0270168, 0.0271851, 0.027337, 0.027407", \
            "0.0266988, 0.0267434, 0.0268348, 0.0269909, 0.027149, 0.027235");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0304766, 0.0306783, 0.0309496, 0.0311843, 0.031344, 0.0314163", \
            "0.0304556, 0.0306307, 0.0308709, 0.0310933, 0.0312445, 0.0313184", \
            "0.0304562, 0.0305631, 0.0307419, 0.0309574, 0.0311107, 0.031184", \
            "0.0303786, 0.0304488, 0.0305999, 0.0308135, 0.0309664, 0.0310374", \
            "0.030346, 0.0304126, 0.0305573, 0.0307655, 0.0309223, 0.030998");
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
            "0.236329, 0.257681, 0.315342, 0.480619, 0.964507, 2.66382", \
            "0.250542, 0.271952, 0.329674, 0.495103, 0.979001, 2.6783", \
            "0.301361, 0.322772, 0.380455, 0.545804, 1.02974, 2.7291", \
            "0.446577, 0.46803, 0.525652, 0.690734, 1.17473, 2.87442", \
            "0.772695, 0.796371, 0.857226, 1.02427, 1.50862, 3.20854");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060903, 0.082399, 0.146893, 0.350375, 0.993573, 3.29096", \
            "0.060937, 0.082413, 0.14688, 0.350371, 0.993573, 3.29096", \
            "0.061381, 0.082821, 0.147018, 0.350427, 0.993583, 3.29097", \
            "0.062012, 0.083128, 0.147242, 0.350521, 0.993591, 3.29096", \
            "0.07088, 0.091997, 0.154267, 0.353697, 0.994242, 3.29096");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.571548, 0.598003, 0.657587, 0.774762, 1.01384, 1.6984", \
            "0.587944, 0.614534, 0.674242, 0.791506, 1.03058, 1.71514", \
            "0.651666, 0.678252, 0.737978, 0.855317, 1.09442, 1.77898", \
            "0.859518, 0.886062, 0.945682, 1.063, 1.30221, 1.98682", \
            "1.45147, 1.47796, 1.53747, 1.6549, 1.89442, 2.57929");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.092591, 0.107925, 0.143135, 0.220536, 0.443871, 1.27138", \
            "0.092609, 0.107922, 0.143133, 0.220526, 0.443863, 1.27138", \
            "0.092742, 0.10808, 0.14328, 0.220702, 0.44392, 1.27138", \
            "0.092791, 0.108176, 0.143417, 0.220786, 0.443941, 1.2714", \
            "0.093223, 0.108617, 0.143988, 0.221232, 0.444091, 1.27141");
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
            "0.428836, 0.450177, 0.507839, 0.673268, 1.15731, 2.85662", \
            "0.445123, 0.466569, 0.524327, 0.689818, 1.17386, 2.87317", \
            "0.508621, 0.530072, 0.587847, 0.753354, 1.23739, 2.9367", \
            "0.716721, 0.738173, 0.795949, 0.961437, 1.44548, 3.14481", \
            "1.28584, 1.30733, 1.3651, 1.53053, 2.01464, 3.71412");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061241, 0.082737, 0.147113, 0.350419, 0.993567, 3.29096", \
            "0.061284, 0.082724, 0.147113, 0.350418, 0.99357, 3.29096", \
            "0.061565, 0.083044, 0.147288, 0.350424, 0.993586, 3.29096", \
            "0.061875, 0.083025, 0.147218, 0.350471, 0.993584, 3.29096", \
            "0.061953, 0.083396, 0.147448, 0.350539, 0.993582, 3.29097");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.663314, 0.689702, 0.749074, 0.865944, 1.10488, 1.78941", \
            "0.679493, 0.705993, 0.765467, 0.882402, 1.12135, 1.80588", \
            "0.742854, 0.769385, 0.828876, 0.945856, 1.18481, 1.86934", \
            "0.95091, 0.977379, 1.03688, 1.15389, 1.39283, 2.07736", \
            "1.51556, 1.542, 1.60145, 1.71847, 1.95746, 2.642");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.09208, 0.107475, 0.142839, 0.220474, 0.44387, 1.27138", \
            "0.092088, 0.10748, 0.142838, 0.220497, 0.443863, 1.27138", \
            "0.092287, 0.107564, 0.142977, 0.220656, 0.443927, 1.27138", \
            "0.092242, 0.10769, 0.142999, 0.220629, 0.443906, 1.2714", \
            "0.09216, 0.107642, 0.143017, 0.220699, 0.443931, 1.27139");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 19.1808;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.003059633;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.00116061;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.00400944;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.00487707;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.00334743;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00171877;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.00324448;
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
      capacitance : 0.006219;
      rise_capacitance : 0.0062211;
      fall_capacitance : 0.0062169;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00234306, -0.00241279, -0.0025405, -0.00265317, -0.00271073");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0101286, 0.00999795, 0.00990406, 0.00985776, 0.00982589");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.260989");
        }
        fall_constraint (scalar) {
          values ("0.388705");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0019038;
      rise_capacitance : 0.0019039;
      fall_capacitance : 0.0019036;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0129288, 0.01289, 0.0128279, 0.0127283, 0.012613");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0198648, 0.0197861, 0.0196893, 0.0195917, 0.0194953");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000072351, -0.000130813, -0.000243383, -0.000338935, -0.000394868");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00481131, 0.00468197, 0.00459855, 0.00455309, 0.00452234");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.380375, 0.310598, 0.053602", \
            "0.444872, 0.375095, 0.118099", \
            "0.883475, 0.813974, 0.559103");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.427255, 0.45809, 1.084065", \
            "0.507705, 0.53854, 1.163998", \
            "1.294761, 1.325821, 1.946213");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.230254, -0.167502, 0.079109", \
            "-0.294751, -0.232223, 0.016225", \
            "-0.731627, -0.669884, -0.413612");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.373942, -0.420911, -1.037712", \
            "-0.454288, -0.501391, -1.117505", \
            "-1.239678, -1.286644, -1.898723");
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
            "0.00559646, 0.00562943, 0.0056847, 0.005751, 0.00574, 0.005731", \
            "0.00549772, 0.00553059, 0.0055874, 0.0056284, 0.005625, 0.005609", \
            "0.00527482, 0.00530061, 0.00535, 0.005408, 0.005426, 0.005411", \
            "0.0049599, 0.00497746, 0.0050254, 0.0050921, 0.005146, 0.005156", \
            "0.00474644, 0.00476758, 0.0048094, 0.0048726, 0.004942, 0.004987");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0188502, 0.0189297, 0.0190532, 0.0191487, 0.0191881, 0.0192005", \
            "0.0186208, 0.0187015, 0.0188364, 0.0189428, 0.018971, 0.0189792", \
            "0.0183377, 0.0184249, 0.0185456, 0.0186663, 0.018716, 0.0187223", \
            "0.0181084, 0.0181697, 0.0182797, 0.0184324, 0.0185308, 0.0185623", \
            "0.0179298, 0.0179769, 0.0180685, 0.0182243, 0.0183757, 0.018458");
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
            "0.156094, 0.172751, 0.220422, 0.368143, 0.821991, 2.42399", \
            "0.169476, 0.186133, 0.233859, 0.381798, 0.835785, 2.43773", \
            "0.218849, 0.235449, 0.283066, 0.431134, 0.885397, 2.48734", \
            "0.35898, 0.376085, 0.424656, 0.573125, 1.0277, 2.62989", \
            "0.627479, 0.64604, 0.696075, 0.845518, 1.30218, 2.90441");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.056579, 0.075423, 0.134568, 0.331849, 0.948157, 3.1244", \
            "0.056613, 0.075449, 0.134578, 0.331847, 0.948155, 3.1244", \
            "0.056975, 0.07581, 0.134744, 0.331879, 0.948164, 3.1244", \
            "0.059656, 0.078129, 0.136735, 0.33233, 0.948167, 3.1244", \
            "0.069172, 0.086273, 0.141623, 0.335219, 0.950507, 3.1244");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.189501, 0.20043, 0.227591, 0.296674, 0.487387, 1.15289", \
            "0.205762, 0.216702, 0.24392, 0.313129, 0.503889, 1.16938", \
            "0.268544, 0.279485, 0.306669, 0.375974, 0.56681, 1.23229", \
            "0.476264, 0.487154, 0.514424, 0.583922, 0.774977, 1.44055", \
            "1.011, 1.02507, 1.0577, 1.13308, 1.32654, 1.99194");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.038494, 0.046844, 0.070601, 0.144538, 0.384434, 1.25633", \
            "0.038554, 0.046866, 0.070598, 0.144539, 0.384439, 1.25633", \
            "0.039339, 0.047623, 0.070939, 0.14467, 0.384459, 1.25635", \
            "0.039857, 0.047756, 0.071447, 0.144833, 0.384481, 1.25634", \
            "0.055159, 0.063511, 0.085713, 0.154236, 0.3871, 1.25636");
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
