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
            "0.05129, -0.034206, -0.787517", \
            "0.113768, 0.027082, -0.72598", \
            "0.588475, 0.503617, -0.281844");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.496806, 0.414173, -0.034292", \
            "0.576037, 0.493549, 0.033909", \
            "1.367932, 1.286488, 0.763843");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.038054, 0.118435, 0.873771", \
            "-0.025886, 0.054075, 0.806088", \
            "-0.488647, -0.404854, 0.359231");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.398381, -0.323568, 0.242665", \
            "-0.479042, -0.404075, 0.161966", \
            "-1.276891, -1.202452, -0.634285");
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
            "0.0132374, 0.0131445, 0.0130151, 0.0128837, 0.0127706");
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
            "0.390245, 0.411512, 0.468865, 0.634279, 1.11846, 2.81811", \
            "0.404475, 0.4258, 0.483238, 0.648757, 1.13294, 2.83259", \
            "0.456822, 0.47815, 0.535597, 0.701107, 1.18529, 2.88494", \
            "0.599168, 0.620497, 0.677951, 0.843486, 1.32765, 3.02727", \
            "0.874387, 0.895718, 0.953174, 1.11877, 1.60296, 3.30255");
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
            "0.590838, 0.617046, 0.67589, 0.793164, 1.03134, 1.71552", \
            "0.605086, 0.631356, 0.690295, 0.807687, 1.04587, 1.73005", \
            "0.656365, 0.682627, 0.74157, 0.859013, 1.09722, 1.7814", \
            "0.797614, 0.823867, 0.882776, 1.00021, 1.23845, 1.92264", \
            "1.07313, 1.09937, 1.15829, 1.2758, 1.51414, 2.19837");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091178, 0.106362, 0.142284, 0.220314, 0.443094, 1.27129", \
            "0.091184, 0.106363, 0.142279, 0.220309, 0.443095, 1.27129", \
            "0.091399, 0.106539, 0.14246, 0.220395, 0.443171, 1.27131", \
            "0.091405, 0.10653, 0.142482, 0.220433, 0.44317, 1.2713", \
            "0.091444, 0.106705, 0.14264, 0.22056, 0.443249, 1.27132");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.002818092;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00171318;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0041695;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.00379409;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.00227018;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00171594;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.00324566;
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
      capacitance : 0.001717;
      rise_capacitance : 0.0017173;
      fall_capacitance : 0.0017168;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000013429, -0.000044743, -0.000156419, -0.00025257, -0.000309245");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0048197, 0.00469082, 0.0046065, 0.0045598, 0.0045291");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.189168, 0.131366, -0.025283", \
            "0.252045, 0.194483, 0.028789", \
            "0.719415, 0.660099, 0.444028");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.463142, 0.394277, 0.016039", \
            "0.542051, 0.473186, 0.093657", \
            "1.329572, 1.260554, 0.871023");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.138305, -0.088985, 0.119068", \
            "-0.203165, -0.153364, 0.055401", \
            "-0.66275, -0.60625, -0.377287");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.361009, -0.283992, 0.070315", \
            "-0.441981, -0.364815, -0.011041", \
            "-1.237824, -1.163747, -0.795623");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0018744;
      rise_capacitance : 0.0018739;
      fall_capacitance : 0.0018748;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00814333, 0.00810255, 0.00796079, 0.00777623, 0.00764099");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0130059, 0.0129125, 0.0127811, 0.012651, 0.0125387");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00800434, 0.00796805, 0.00783637, 0.0076527, 0.00751285");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0130385, 0.0129414, 0.0128081, 0.0126757, 0.012562");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.561545");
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
            "0.0158665, 0.0159255, 0.0160306, 0.0161832, 0.016307, 0.016367", \
            "0.0158284, 0.0158754, 0.0159739, 0.0161327, 0.016257, 0.016317", \
            "0.0157795, 0.0158272, 0.0159234, 0.0160734, 0.016203, 0.016268", \
            "0.0156794, 0.0157194, 0.0157971, 0.015922, 0.016062, 0.016162", \
            "0.0155158, 0.015549, 0.0156129, 0.0157137, 0.015845, 0.015986");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0233615, 0.0235186, 0.0237544, 0.0239979, 0.024156, 0.0242275", \
            "0.0233496, 0.0234895, 0.0237049, 0.0239377, 0.0240958, 0.0241663", \
            "0.0233637, 0.023454, 0.0236225, 0.0238519, 0.0240134, 0.0240833", \
            "0.0233274, 0.0233903, 0.0235273, 0.0237382, 0.0239102, 0.0239938", \
            "0.0232186, 0.0232672, 0.0233728, 0.0235523, 0.0237508, 0.0238829");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0284024, 0.0284376, 0.0285184, 0.0286866, 0.028832, 0.028905", \
            "0.0283111, 0.0283531, 0.0284417, 0.0285959, 0.028741, 0.028814", \
            "0.0281704, 0.0282145, 0.0283057, 0.0284618, 0.028607, 0.028679", \
            "0.0280261, 0.028067, 0.0281564, 0.0283119, 0.028458, 0.028531", \
            "0.0278478, 0.0278883, 0.0279734, 0.0281201, 0.028272, 0.028357");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0321664, 0.0324071, 0.0327162, 0.032951, 0.0331106, 0.0331831", \
            "0.0321679, 0.0323717, 0.0326386, 0.0328613, 0.0330094, 0.033084", \
            "0.0322136, 0.0323264, 0.0325086, 0.0327221, 0.0328722, 0.0329458", \
            "0.0321553, 0.0322213, 0.0323657, 0.0325736, 0.0327241, 0.032795", \
            "0.032138, 0.0322022, 0.0323389, 0.0325443, 0.032699, 0.0327748");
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
            "0.239095, 0.260385, 0.317898, 0.483142, 0.967623, 2.66691", \
            "0.253387, 0.274739, 0.332323, 0.497719, 0.982211, 2.68149", \
            "0.303694, 0.325045, 0.382589, 0.547896, 1.03244, 2.73178", \
            "0.447897, 0.469287, 0.526761, 0.691842, 1.17651, 2.8762", \
            "0.774754, 0.798374, 0.859132, 1.02622, 1.51132, 3.21128");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.06049, 0.081941, 0.146141, 0.350616, 0.993795, 3.29133", \
            "0.060555, 0.081961, 0.146135, 0.350619, 0.993794, 3.29133", \
            "0.061163, 0.082358, 0.146255, 0.350687, 0.99381, 3.29134", \
            "0.061571, 0.082649, 0.146567, 0.350755, 0.993822, 3.29134", \
            "0.070632, 0.091473, 0.153592, 0.353932, 0.994483, 3.29134");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.561767, 0.588851, 0.649364, 0.770227, 1.01368, 1.7001", \
            "0.578313, 0.605534, 0.666165, 0.787139, 1.03059, 1.717", \
            "0.64213, 0.669375, 0.730041, 0.851074, 1.09455, 1.78096", \
            "0.849976, 0.877139, 0.937685, 1.05871, 1.30232, 1.98879", \
            "1.43925, 1.46639, 1.52684, 1.64799, 1.89195, 2.57868");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.09176, 0.10733, 0.143499, 0.224852, 0.447602, 1.27062", \
            "0.091777, 0.107343, 0.143496, 0.224843, 0.447597, 1.27062", \
            "0.091951, 0.107443, 0.143616, 0.224975, 0.447676, 1.27063", \
            "0.091956, 0.107603, 0.143765, 0.225098, 0.447662, 1.27064", \
            "0.092493, 0.108053, 0.144404, 0.225604, 0.447842, 1.27065");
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
            "0.441395, 0.462673, 0.520159, 0.6855, 1.17019, 2.86961", \
            "0.457607, 0.478991, 0.536566, 0.701968, 1.18666, 2.88608", \
            "0.521069, 0.542453, 0.600028, 0.765452, 1.25014, 2.94955", \
            "0.729149, 0.750538, 0.80813, 0.973536, 1.45823, 3.15765", \
            "1.29893, 1.32035, 1.37795, 1.5433, 2.02806, 3.7276");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060895, 0.082317, 0.146388, 0.350669, 0.993786, 3.29133", \
            "0.060919, 0.082311, 0.146387, 0.350669, 0.993783, 3.29133", \
            "0.061322, 0.082724, 0.146522, 0.350709, 0.993795, 3.29134", \
            "0.061392, 0.082547, 0.146557, 0.350684, 0.993805, 3.29134", \
            "0.061808, 0.082925, 0.146636, 0.350783, 0.993803, 3.29134");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.68217, 0.7092, 0.769549, 0.890231, 1.13361, 1.82002", \
            "0.698276, 0.725416, 0.785853, 0.9066, 1.14998, 1.83638", \
            "0.761609, 0.788759, 0.849233, 0.970033, 1.21341, 1.89981", \
            "0.969629, 0.99676, 1.05723, 1.17804, 1.42144, 2.10784", \
            "1.53574, 1.56283, 1.62326, 1.74407, 1.98749, 2.67391");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091413, 0.107049, 0.143334, 0.224855, 0.447612, 1.27062", \
            "0.091429, 0.107057, 0.143342, 0.22486, 0.447612, 1.27062", \
            "0.091593, 0.107181, 0.143479, 0.224985, 0.447688, 1.27063", \
            "0.091608, 0.10728, 0.143493, 0.22497, 0.447655, 1.27064", \
            "0.091496, 0.107204, 0.143534, 0.225022, 0.447691, 1.27064");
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
            "-0.454288, -0.50139, -1.117505", \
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
