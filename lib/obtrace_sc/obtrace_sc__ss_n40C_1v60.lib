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
    cell_leakage_power : 0.002831485;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00172749;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.00418097;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.00381133;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.00228451;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00172745;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.00325716;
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
      capacitance : 0.0016985;
      rise_capacitance : 0.0016989;
      fall_capacitance : 0.0016981;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000223047, 0.000168019, 0.000057164, -0.000040288, -0.000097765");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00469022, 0.00456307, 0.00447674, 0.0044309, 0.00439807");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.053897, -0.033865, -0.783724", \
            "0.114747, 0.026394, -0.723643", \
            "0.576665, 0.491943, -0.288084");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.448884, 0.366455, -0.056985", \
            "0.528005, 0.445849, 0.008989", \
            "1.317133, 1.236147, 0.729342");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.040092, 0.12041, 0.874035", \
            "-0.022547, 0.057288, 0.806632", \
            "-0.472841, -0.388804, 0.370149");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.352544, -0.279249, 0.275659", \
            "-0.433393, -0.359943, 0.194965", \
            "-1.229365, -1.155769, -0.598839");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0017963;
      rise_capacitance : 0.001796;
      fall_capacitance : 0.0017965;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00881213, 0.00876609, 0.00863857, 0.00848233, 0.00836712");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0122259, 0.0121294, 0.0120028, 0.0118835, 0.0117849");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00881813, 0.00877582, 0.00865831, 0.00850489, 0.00838761");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0121103, 0.0120096, 0.0118826, 0.0117613, 0.0116608");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.475459");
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
            "0.0147422, 0.0147655, 0.0147757, 0.0147019, 0.014572, 0.014486", \
            "0.0147053, 0.0147245, 0.0147316, 0.0146601, 0.014534, 0.014447", \
            "0.0146557, 0.014673, 0.014681, 0.0146247, 0.014512, 0.01442", \
            "0.0145612, 0.0145813, 0.0146031, 0.0145861, 0.014506, 0.014412", \
            "0.0144291, 0.0144532, 0.0144881, 0.0145068, 0.014467, 0.014387");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0212697, 0.0213515, 0.0214502, 0.0215088, 0.0215105, 0.0215028", \
            "0.0212275, 0.0213017, 0.0213958, 0.02145, 0.0214541, 0.0214465", \
            "0.0211843, 0.0212338, 0.0213082, 0.0213702, 0.0213823, 0.0213737", \
            "0.0211202, 0.0211582, 0.0212224, 0.0212897, 0.0213145, 0.0213088", \
            "0.0210242, 0.0210574, 0.0211195, 0.0211982, 0.0212504, 0.0212628");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0233744, 0.0234136, 0.0234673, 0.0234799, 0.023477, 0.023393", \
            "0.0233271, 0.0233544, 0.0233945, 0.0234248, 0.023422, 0.023346", \
            "0.0231995, 0.0232287, 0.023273, 0.0233045, 0.023303, 0.023251", \
            "0.0230936, 0.0231191, 0.0231589, 0.0231892, 0.023186, 0.023168", \
            "0.0230611, 0.0230898, 0.0231338, 0.0231674, 0.023165, 0.02316");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0249927, 0.0251228, 0.0252824, 0.0254258, 0.0255551, 0.0255798", \
            "0.0249851, 0.0250797, 0.0252144, 0.0253671, 0.0255136, 0.025539", \
            "0.024871, 0.0249294, 0.0250387, 0.0251902, 0.0253593, 0.0253997", \
            "0.0246684, 0.0247142, 0.0248096, 0.0249612, 0.0251648, 0.0252606", \
            "0.0244855, 0.0245296, 0.024626, 0.0247734, 0.0249915, 0.0251847");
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
            "0.223721, 0.243269, 0.297002, 0.456407, 0.938197, 2.64015", \
            "0.237936, 0.257552, 0.31135, 0.470957, 0.952787, 2.65472", \
            "0.288261, 0.307879, 0.3617, 0.521485, 1.00346, 2.70534", \
            "0.431446, 0.451257, 0.505398, 0.665633, 1.14793, 2.84979", \
            "0.749179, 0.771104, 0.828596, 0.99145, 1.47471, 3.17654");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061973, 0.082522, 0.144839, 0.351579, 1.00108, 3.30782", \
            "0.062019, 0.082548, 0.144842, 0.351579, 1.00108, 3.30782", \
            "0.062292, 0.082704, 0.14499, 0.351583, 1.0011, 3.30782", \
            "0.063274, 0.083542, 0.14523, 0.351629, 1.00107, 3.30783", \
            "0.07202, 0.092029, 0.152174, 0.354894, 1.0018, 3.30782");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.524554, 0.548221, 0.602722, 0.715665, 0.951032, 1.63293", \
            "0.540963, 0.564764, 0.619422, 0.732485, 0.967869, 1.64976", \
            "0.604754, 0.628575, 0.68325, 0.796437, 1.03187, 1.71375", \
            "0.812814, 0.836556, 0.891249, 1.00446, 1.23996, 1.92185", \
            "1.40098, 1.42484, 1.47955, 1.59298, 1.82866, 2.51065");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.090522, 0.104864, 0.13907, 0.219236, 0.441065, 1.27114", \
            "0.090533, 0.104876, 0.139062, 0.219233, 0.441041, 1.27113", \
            "0.090785, 0.105013, 0.13926, 0.219334, 0.441056, 1.27115", \
            "0.090699, 0.105099, 0.13922, 0.219321, 0.441068, 1.27114", \
            "0.091119, 0.105357, 0.139473, 0.21931, 0.440993, 1.27113");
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
            "0.401476, 0.421136, 0.475261, 0.635794, 1.11891, 2.82089", \
            "0.415647, 0.43537, 0.489545, 0.650205, 1.13332, 2.83539", \
            "0.468263, 0.487988, 0.542162, 0.702825, 1.18594, 2.88825", \
            "0.607096, 0.626824, 0.680989, 0.841666, 1.32477, 3.02742", \
            "0.872897, 0.892624, 0.946801, 1.10751, 1.59063, 3.29343");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.062014, 0.082549, 0.144768, 0.351494, 1.00106, 3.30782", \
            "0.06205, 0.082546, 0.144796, 0.351497, 1.00106, 3.30782", \
            "0.062322, 0.082729, 0.144926, 0.351528, 1.00107, 3.30783", \
            "0.062569, 0.082905, 0.14495, 0.351511, 1.00108, 3.30783", \
            "0.062372, 0.08274, 0.144947, 0.351571, 1.00109, 3.30783");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.576344, 0.600113, 0.654923, 0.768174, 1.00337, 1.68446", \
            "0.590534, 0.614373, 0.669238, 0.782644, 1.01787, 1.69897", \
            "0.641758, 0.665551, 0.720446, 0.833905, 1.06927, 1.75042", \
            "0.778905, 0.802732, 0.857542, 0.971056, 1.20659, 1.88794", \
            "1.04478, 1.06857, 1.12346, 1.23702, 1.47272, 2.1545");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.089779, 0.104173, 0.138324, 0.218445, 0.44073, 1.27114", \
            "0.089792, 0.104177, 0.138322, 0.218442, 0.440718, 1.27113", \
            "0.090004, 0.10437, 0.138513, 0.218599, 0.440755, 1.27114", \
            "0.089989, 0.104379, 0.138482, 0.218502, 0.440684, 1.27111", \
            "0.089992, 0.104497, 0.138578, 0.218717, 0.440755, 1.27109");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.002802627;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00169905;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.00415264;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.00378302;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.00225323;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00169902;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0032288;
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
      capacitance : 0.0017336;
      rise_capacitance : 0.001734;
      fall_capacitance : 0.0017332;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00019205, 0.000136504, 0.000025815, -0.000071869, -0.000129256");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0047287, 0.00460172, 0.00451573, 0.0044681, 0.00443755");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.165404, 0.10921, -0.057751", \
            "0.228319, 0.172124, -0.00459", \
            "0.68246, 0.622922, 0.395548");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.41522, 0.343248, -0.035228", \
            "0.493458, 0.421486, 0.040537", \
            "1.277337, 1.206042, 0.808353");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.118041, -0.068242, 0.151461", \
            "-0.182898, -0.132977, 0.087857", \
            "-0.628, -0.571476, -0.330531");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.318699, -0.241674, 0.124255", \
            "-0.399459, -0.322438, 0.042787", \
            "-1.195204, -1.121367, -0.738294");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0018347;
      rise_capacitance : 0.0018337;
      fall_capacitance : 0.0018356;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00762673, 0.0075971, 0.00749888, 0.00734547, 0.00722305");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0138728, 0.0137864, 0.0136555, 0.0135382, 0.0134396");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00748366, 0.00745587, 0.0073642, 0.00721339, 0.00708768");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0139111, 0.0138216, 0.0136896, 0.0135702, 0.0134699");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.511603");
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
            "0.0146038, 0.014621, 0.0146476, 0.0145712, 0.014442, 0.014359", \
            "0.0145659, 0.0145885, 0.0145992, 0.0145287, 0.014403, 0.014316", \
            "0.0145138, 0.0145346, 0.0145471, 0.0144948, 0.014384, 0.014291", \
            "0.0144292, 0.014452, 0.014478, 0.0144652, 0.014389, 0.014296", \
            "0.0143022, 0.0143296, 0.0143679, 0.014388, 0.014351, 0.014275");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0209878, 0.021064, 0.021158, 0.0212119, 0.0212056, 0.0211932", \
            "0.0209388, 0.0210098, 0.021103, 0.0211531, 0.0211493, 0.0211362", \
            "0.020884, 0.0209352, 0.0210134, 0.0210753, 0.0210801, 0.0210639", \
            "0.0208187, 0.0208594, 0.020928, 0.0209976, 0.0210197, 0.0210053", \
            "0.020723, 0.0207595, 0.0208258, 0.0209071, 0.0209597, 0.0209677");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0279224, 0.0279474, 0.0279929, 0.0280742, 0.028111, 0.028024", \
            "0.0278363, 0.0278677, 0.0279208, 0.0279863, 0.028024, 0.027945", \
            "0.0277001, 0.0277321, 0.0277859, 0.0278527, 0.02789, 0.027835", \
            "0.0275539, 0.027585, 0.0276394, 0.0277079, 0.027748, 0.027733", \
            "0.0273932, 0.0274236, 0.0274747, 0.0275387, 0.027583, 0.027591");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030813, 0.0309373, 0.0310926, 0.0312314, 0.0313974, 0.0314456", \
            "0.0307688, 0.0308791, 0.0310178, 0.0311474, 0.0313103, 0.0313647", \
            "0.0307112, 0.0307791, 0.0308821, 0.0310111, 0.0311957, 0.0312682", \
            "0.0306135, 0.0306632, 0.0307559, 0.0308836, 0.0310938, 0.0312313", \
            "0.0306064, 0.0306504, 0.0307405, 0.0308536, 0.0310594, 0.031298");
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
            "0.219297, 0.238844, 0.292607, 0.451017, 0.93215, 2.63138", \
            "0.233528, 0.253131, 0.306976, 0.465607, 0.946775, 2.64598", \
            "0.283881, 0.303483, 0.35734, 0.51617, 0.997492, 2.69662", \
            "0.426721, 0.446535, 0.500711, 0.66001, 1.14168, 2.84082", \
            "0.742629, 0.764555, 0.822054, 0.983816, 1.46643, 3.16555");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061351, 0.08198, 0.143311, 0.349446, 0.997494, 3.29712", \
            "0.061384, 0.081966, 0.143341, 0.349443, 0.997493, 3.29712", \
            "0.061959, 0.08239, 0.143487, 0.349486, 0.997499, 3.29713", \
            "0.062872, 0.083095, 0.143843, 0.349507, 0.997491, 3.29712", \
            "0.071494, 0.091665, 0.150631, 0.352615, 0.998196, 3.29712");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.51508, 0.538723, 0.59332, 0.703543, 0.937298, 1.6197", \
            "0.531426, 0.555215, 0.60996, 0.720333, 0.954101, 1.6365", \
            "0.595163, 0.618978, 0.673728, 0.784277, 1.01809, 1.70048", \
            "0.803284, 0.827013, 0.881791, 0.992371, 1.22627, 1.90867", \
            "1.39099, 1.41484, 1.46965, 1.58047, 1.8146, 2.4971");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.089113, 0.10374, 0.137131, 0.21506, 0.44018, 1.27711", \
            "0.08912, 0.103732, 0.137117, 0.215025, 0.440177, 1.27711", \
            "0.089378, 0.103913, 0.13733, 0.215121, 0.440218, 1.27711", \
            "0.089338, 0.103942, 0.137283, 0.215056, 0.440175, 1.27711", \
            "0.089792, 0.104319, 0.137612, 0.215158, 0.440137, 1.27709");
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
            "0.429646, 0.449356, 0.503676, 0.663783, 1.14664, 2.84586", \
            "0.446007, 0.465807, 0.520228, 0.680371, 1.16323, 2.86254", \
            "0.509619, 0.529418, 0.58385, 0.744016, 1.22688, 2.92642", \
            "0.718087, 0.737896, 0.792318, 0.952485, 1.43537, 3.13532", \
            "1.29348, 1.31333, 1.36782, 1.52801, 2.01094, 3.71113");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061763, 0.082313, 0.143464, 0.349422, 0.997465, 3.29712", \
            "0.0618, 0.08232, 0.143467, 0.349425, 0.997466, 3.29712", \
            "0.062096, 0.082589, 0.143638, 0.349466, 0.997478, 3.29713", \
            "0.062279, 0.082637, 0.143692, 0.349441, 0.997484, 3.29712", \
            "0.062306, 0.08278, 0.143846, 0.349513, 0.997484, 3.29713");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.647602, 0.67124, 0.725891, 0.836387, 1.07008, 1.75171", \
            "0.663872, 0.687619, 0.742372, 0.852909, 1.08664, 1.76828", \
            "0.727404, 0.751175, 0.805919, 0.916545, 1.15038, 1.83208", \
            "0.935967, 0.959737, 1.0145, 1.12512, 1.35907, 2.04104", \
            "1.50838, 1.53211, 1.58683, 1.69739, 1.93136, 2.61376");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.088498, 0.103164, 0.136551, 0.214391, 0.439902, 1.27711", \
            "0.088506, 0.103168, 0.136547, 0.214405, 0.439882, 1.2771", \
            "0.088676, 0.103365, 0.136704, 0.214553, 0.439895, 1.2771", \
            "0.088773, 0.103332, 0.136766, 0.214549, 0.439891, 1.27709", \
            "0.088699, 0.103253, 0.136768, 0.214608, 0.439927, 1.27707");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.003062775;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.00116621;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.00401528;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.00487929;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.00335261;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00172091;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.00324235;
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
      capacitance : 0.0064207;
      rise_capacitance : 0.0064207;
      fall_capacitance : 0.0064206;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00229299, -0.00235327, -0.00247841, -0.00259999, -0.00266338");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0106081, 0.0104815, 0.0103695, 0.0103167, 0.0102832");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.245604");
        }
        fall_constraint (scalar) {
          values ("0.347252");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0018932;
      rise_capacitance : 0.0018933;
      fall_capacitance : 0.0018932;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0124845, 0.0124484, 0.0123822, 0.0122738, 0.0121556");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0171712, 0.0170934, 0.0169891, 0.0168893, 0.0167939");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000097856, 0.000043278, -0.000068209, -0.000167544, -0.000225583");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00482217, 0.00469456, 0.00460525, 0.00455788, 0.00452601");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.361093, 0.29195, 0.046396", \
            "0.425493, 0.35635, 0.111188", \
            "0.851828, 0.783107, 0.543013");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.39392, 0.428965, 1.039081", \
            "0.474145, 0.50919, 1.118816", \
            "1.259598, 1.294303, 1.899858");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.187641, -0.131625, 0.101793", \
            "-0.252041, -0.195631, 0.037394", \
            "-0.67901, -0.61985, -0.377989");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.349777, -0.39835, -0.998701", \
            "-0.429911, -0.478555, -1.078191", \
            "-1.212941, -1.261336, -1.858777");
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
            "0.00474597, 0.0048009, 0.0048906, 0.0049463, 0.004919, 0.004894", \
            "0.00464288, 0.00469407, 0.0047804, 0.0048333, 0.004814, 0.004782", \
            "0.00440886, 0.00444709, 0.0045127, 0.0045897, 0.004615, 0.004592", \
            "0.00409309, 0.0041241, 0.0041732, 0.0042525, 0.004319, 0.00433", \
            "0.00388622, 0.00391058, 0.0039568, 0.0040275, 0.004109, 0.004159");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0185378, 0.0186356, 0.0187769, 0.0188589, 0.0188834, 0.0188845", \
            "0.018294, 0.0183911, 0.0185433, 0.0186409, 0.0186494, 0.0186465", \
            "0.0180122, 0.0180955, 0.0182309, 0.0183489, 0.0183838, 0.0183789", \
            "0.0177788, 0.0178371, 0.0179598, 0.0181157, 0.0182069, 0.0182267", \
            "0.0175999, 0.0176515, 0.017749, 0.017909, 0.0180577, 0.0181303");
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
            "0.140691, 0.157821, 0.206142, 0.354269, 0.808842, 2.41428", \
            "0.154214, 0.171307, 0.219635, 0.368081, 0.822885, 2.42826", \
            "0.203865, 0.220749, 0.26882, 0.417497, 0.872796, 2.47826", \
            "0.339713, 0.357111, 0.406063, 0.555276, 1.01093, 2.61672", \
            "0.597611, 0.616489, 0.666731, 0.816531, 1.27438, 2.88027");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.052316, 0.071298, 0.130864, 0.32891, 0.947362, 3.13152", \
            "0.052352, 0.071346, 0.130894, 0.328916, 0.947365, 3.13152", \
            "0.052707, 0.071642, 0.130987, 0.328968, 0.947372, 3.13152", \
            "0.055486, 0.074351, 0.133286, 0.329623, 0.947384, 3.13152", \
            "0.065205, 0.082071, 0.137701, 0.332227, 0.949914, 3.13152");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.171524, 0.182372, 0.208935, 0.27686, 0.466953, 1.13237", \
            "0.187672, 0.198525, 0.225152, 0.29322, 0.483427, 1.14883", \
            "0.250718, 0.261489, 0.288071, 0.356239, 0.546536, 1.21193", \
            "0.458632, 0.4694, 0.496039, 0.564452, 0.754999, 1.42048", \
            "0.982508, 0.996636, 1.02895, 1.10323, 1.29619, 1.96142");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.035743, 0.043899, 0.067527, 0.141956, 0.382782, 1.25385", \
            "0.035786, 0.043977, 0.067553, 0.141925, 0.382782, 1.25385", \
            "0.036431, 0.044745, 0.068039, 0.142088, 0.382792, 1.25385", \
            "0.037185, 0.044973, 0.068284, 0.142237, 0.382829, 1.25386", \
            "0.053578, 0.06159, 0.083365, 0.151848, 0.385618, 1.25388");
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
