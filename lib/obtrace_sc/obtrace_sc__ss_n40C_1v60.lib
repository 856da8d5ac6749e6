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
            "0.000550161, 0.000507355, 0.00040575, 0.000298656, 0.000232972");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00569691, 0.00557197, 0.00547105, 0.00541759, 0.00538497");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.051257, -0.033882, -0.787062", \
            "0.114105, 0.027313, -0.725799", \
            "0.588606, 0.503662, -0.281127");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.496918, 0.414287, -0.034521", \
            "0.576221, 0.493774, 0.034546", \
            "1.36809, 1.28662, 0.764771");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.038471, 0.118879, 0.874157", \
            "-0.025929, 0.054169, 0.806366", \
            "-0.488638, -0.404785, 0.359314");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.398255, -0.323279, 0.242961", \
            "-0.478828, -0.404053, 0.162842", \
            "-1.27622, -1.20239, -0.634034");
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
            "0.00724698, 0.0072102, 0.00707365, 0.00689076, 0.00675492");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.013349, 0.0132602, 0.0131328, 0.013006, 0.0128947");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00725021, 0.00721617, 0.00708973, 0.00691045, 0.00677289");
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
          values ("0.498602");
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
            "0.0159228, 0.0159744, 0.0160804, 0.0162464, 0.016381, 0.016449", \
            "0.0158895, 0.0159409, 0.0160464, 0.0162134, 0.016349, 0.016416", \
            "0.0158348, 0.0158858, 0.0159885, 0.0161466, 0.016287, 0.01636", \
            "0.0157458, 0.0157914, 0.0158767, 0.0160054, 0.016151, 0.016257", \
            "0.0156047, 0.0156414, 0.0157098, 0.0158131, 0.015945, 0.016088");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.022835, 0.0229875, 0.0232133, 0.0234586, 0.0236277, 0.0237053", \
            "0.022812, 0.0229406, 0.0231467, 0.0233899, 0.0235601, 0.0236368", \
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
            "0.0226372, 0.0226851, 0.0227733, 0.022894, 0.023019, 0.023117", \
            "0.022597, 0.0226445, 0.0227323, 0.022853, 0.022978, 0.023077", \
            "0.0224563, 0.0225038, 0.0225924, 0.022714, 0.022838, 0.022938", \
            "0.022319, 0.0223676, 0.0224563, 0.0225796, 0.022703, 0.022799", \
            "0.0222631, 0.0223116, 0.0224006, 0.0225255, 0.02265, 0.022743");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0240027, 0.0241745, 0.0244129, 0.0246504, 0.0247979, 0.0248579", \
            "0.0240185, 0.0241618, 0.0243784, 0.0246122, 0.0247621, 0.0248209", \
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
            "0.235248, 0.256608, 0.314241, 0.480228, 0.964498, 2.66383", \
            "0.249459, 0.270823, 0.328461, 0.494457, 0.978736, 2.67807", \
            "0.300396, 0.32176, 0.379344, 0.54523, 1.02955, 2.72894", \
            "0.445761, 0.467168, 0.524683, 0.690297, 1.17468, 2.87441", \
            "0.771677, 0.79531, 0.856041, 1.0236, 1.50833, 3.20829");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060754, 0.082228, 0.147099, 0.351373, 0.993954, 3.29114", \
            "0.060826, 0.082281, 0.147116, 0.351376, 0.993955, 3.29114", \
            "0.061109, 0.082652, 0.147285, 0.351438, 0.99397, 3.29115", \
            "0.061956, 0.083055, 0.147451, 0.351531, 0.993979, 3.29115", \
            "0.07065, 0.091905, 0.154487, 0.354691, 0.994635, 3.29115");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.571579, 0.597903, 0.657033, 0.774653, 1.013, 1.69725", \
            "0.587869, 0.614191, 0.673323, 0.790986, 1.02933, 1.71359", \
            "0.651592, 0.677905, 0.737023, 0.854713, 1.09309, 1.77734", \
            "0.859442, 0.885721, 0.944741, 1.0624, 1.30088, 1.98519", \
            "1.45057, 1.47681, 1.53571, 1.65344, 1.89224, 2.5768");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091887, 0.107004, 0.142721, 0.220448, 0.443108, 1.27129", \
            "0.091917, 0.10702, 0.142744, 0.220464, 0.443114, 1.27129", \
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
            "0.390282, 0.411603, 0.469049, 0.634591, 1.11878, 2.81843", \
            "0.404475, 0.4258, 0.483251, 0.64879, 1.13298, 2.83263", \
            "0.456822, 0.47815, 0.535597, 0.701107, 1.18529, 2.88494", \
            "0.599168, 0.620497, 0.677951, 0.843485, 1.32765, 3.02727", \
            "0.874386, 0.895717, 0.953174, 1.11876, 1.60296, 3.30255");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060782, 0.082268, 0.147173, 0.35146, 0.99397, 3.29114", \
            "0.060814, 0.082305, 0.1472, 0.351469, 0.993972, 3.29114", \
            "0.061322, 0.082484, 0.14737, 0.351504, 0.993994, 3.29114", \
            "0.061255, 0.082542, 0.14738, 0.351489, 0.993994, 3.29115", \
            "0.061035, 0.08264, 0.147396, 0.351546, 0.994013, 3.29115");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.590947, 0.617238, 0.6762, 0.793578, 1.03175, 1.71593", \
            "0.605086, 0.631356, 0.690312, 0.807732, 1.04591, 1.73009", \
            "0.656365, 0.682627, 0.74157, 0.859013, 1.09722, 1.7814", \
            "0.797614, 0.823867, 0.882775, 1.00021, 1.23845, 1.92264", \
            "1.07313, 1.09936, 1.15829, 1.2758, 1.51414, 2.19837");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091164, 0.106334, 0.142249, 0.220255, 0.443072, 1.27129", \
            "0.091185, 0.106363, 0.142271, 0.220279, 0.443082, 1.27129", \
            "0.091399, 0.106539, 0.14246, 0.220395, 0.443171, 1.27131", \
            "0.091405, 0.10653, 0.142482, 0.220433, 0.44317, 1.2713", \
            "0.091444, 0.106705, 0.14264, 0.22056, 0.443249, 1.27132");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.002853662;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00175015;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.00420075;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.00383395;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.00230723;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00175014;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.00327975;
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
      capacitance : 0.0017073;
      rise_capacitance : 0.001707;
      fall_capacitance : 0.0017075;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000547371, 0.000504438, 0.000403217, 0.000296198, 0.000230684");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00569418, 0.00556905, 0.0054678, 0.00541385, 0.00538074");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.186408, 0.128814, -0.037456", \
            "0.249573, 0.192106, 0.017426", \
            "0.717618, 0.658203, 0.436645");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.47793, 0.409994, 0.029088", \
            "0.556984, 0.488738, 0.107056", \
            "1.34713, 1.27857, 0.887817");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.1354, -0.085887, 0.128466", \
            "-0.200677, -0.15091, 0.064148", \
            "-0.660204, -0.604004, -0.372558");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.37815, -0.302673, 0.057029", \
            "-0.458788, -0.383454, -0.024475", \
            "-1.25731, -1.18409, -0.812194");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0018142;
      rise_capacitance : 0.0018139;
      fall_capacitance : 0.0018144;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00681744, 0.0067801, 0.00664067, 0.00645493, 0.00631959");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0131707, 0.0130766, 0.012946, 0.0128198, 0.0127095");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0066724, 0.00663877, 0.00651046, 0.00632735, 0.00618787");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0132058, 0.013108, 0.0129757, 0.012846, 0.0127342");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.543036");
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
            "0.0157046, 0.0157608, 0.0158699, 0.0160401, 0.016177, 0.016246", \
            "0.0156713, 0.0157268, 0.015837, 0.0160077, 0.016146, 0.016214", \
            "0.0156189, 0.015673, 0.0157794, 0.015941, 0.016083, 0.016157", \
            "0.0155294, 0.0155775, 0.0156666, 0.0157988, 0.015946, 0.016053", \
            "0.0153937, 0.0154345, 0.0155069, 0.0156128, 0.015746, 0.01589");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0229492, 0.0231061, 0.0233362, 0.0235838, 0.0237515, 0.0238282", \
            "0.0229245, 0.0230582, 0.0232696, 0.0235147, 0.0236838, 0.0237596", \
            "0.0229137, 0.0230071, 0.0231793, 0.0234196, 0.0235926, 0.0236681", \
            "0.022868, 0.022939, 0.0230845, 0.0233064, 0.0234881, 0.0235767", \
            "0.022767, 0.022825, 0.0229405, 0.0231284, 0.0233332, 0.0234696");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0279047, 0.0279569, 0.0280591, 0.0282314, 0.028385, 0.028454", \
            "0.0278114, 0.0278631, 0.0279663, 0.0281382, 0.028292, 0.028361", \
            "0.0276787, 0.0277306, 0.0278339, 0.0280059, 0.028159, 0.028229", \
            "0.0275211, 0.0275727, 0.0276765, 0.0278479, 0.028002, 0.028073", \
            "0.0273547, 0.0274049, 0.0275017, 0.0276607, 0.027821, 0.027907");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0310696, 0.0312847, 0.0315638, 0.0317947, 0.0319497, 0.0320223", \
            "0.0310453, 0.0312235, 0.0314684, 0.0316953, 0.0318483, 0.0319224", \
            "0.0310475, 0.0311575, 0.031339, 0.0315572, 0.0317117, 0.031786", \
            "0.0309639, 0.0310375, 0.0311925, 0.0314085, 0.0315626, 0.0316343", \
            "0.0309278, 0.0310004, 0.0311478, 0.0313594, 0.0315169, 0.031593");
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
            "0.235501, 0.256968, 0.314843, 0.479693, 0.963958, 2.66373", \
            "0.249678, 0.271149, 0.329026, 0.493885, 0.978159, 2.67792", \
            "0.300521, 0.321993, 0.379812, 0.544566, 1.02888, 2.7287", \
            "0.445798, 0.467311, 0.525063, 0.689545, 1.17392, 2.87407", \
            "0.771574, 0.795326, 0.856315, 1.02272, 1.50746, 3.20785");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060733, 0.082289, 0.146763, 0.349924, 0.994057, 3.29242", \
            "0.060807, 0.082342, 0.146782, 0.349932, 0.994059, 3.29242", \
            "0.061104, 0.08272, 0.146945, 0.349985, 0.994076, 3.29242", \
            "0.061921, 0.083094, 0.147112, 0.350094, 0.99408, 3.29242", \
            "0.070581, 0.091951, 0.15413, 0.353244, 0.994746, 3.29242");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.570032, 0.596651, 0.656488, 0.772299, 1.01041, 1.69482", \
            "0.586371, 0.612995, 0.672836, 0.788663, 1.02679, 1.71119", \
            "0.650115, 0.676691, 0.736514, 0.852395, 1.09054, 1.77494", \
            "0.857927, 0.884525, 0.944236, 1.06008, 1.29832, 1.98278", \
            "1.44988, 1.47641, 1.53601, 1.65195, 1.89052, 2.57523");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.092401, 0.107825, 0.142476, 0.217976, 0.442898, 1.27062", \
            "0.092416, 0.107846, 0.142493, 0.217992, 0.442906, 1.27062", \
            "0.092572, 0.108043, 0.142663, 0.218168, 0.442963, 1.27064", \
            "0.092636, 0.108056, 0.142802, 0.218265, 0.44302, 1.27063", \
            "0.093038, 0.108453, 0.143343, 0.218799, 0.443145, 1.27064");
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
            "0.432527, 0.454032, 0.511942, 0.67687, 1.16129, 2.86106", \
            "0.44876, 0.470267, 0.528181, 0.693112, 1.17754, 2.87731", \
            "0.512235, 0.533745, 0.591646, 0.756555, 1.24098, 2.94074", \
            "0.7203, 0.741811, 0.799716, 0.964615, 1.44904, 3.14883", \
            "1.29125, 1.3128, 1.37071, 1.53553, 2.02003, 3.71997");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061093, 0.082623, 0.146993, 0.34998, 0.994052, 3.29242", \
            "0.06115, 0.082669, 0.147007, 0.349991, 0.994055, 3.29242", \
            "0.061681, 0.083076, 0.147131, 0.350048, 0.994061, 3.29242", \
            "0.061433, 0.082978, 0.147206, 0.349998, 0.994075, 3.29242", \
            "0.061905, 0.083112, 0.147385, 0.350115, 0.994079, 3.29242");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.665661, 0.692191, 0.751793, 0.867282, 1.10526, 1.78964", \
            "0.68176, 0.708288, 0.767882, 0.883375, 1.12136, 1.80574", \
            "0.745109, 0.771665, 0.831255, 0.94677, 1.18477, 1.86914", \
            "0.953095, 0.979618, 1.0392, 1.15473, 1.39272, 2.07709", \
            "1.51975, 1.54628, 1.60583, 1.72136, 1.95938, 2.64377");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091881, 0.107368, 0.142188, 0.217932, 0.442896, 1.27062", \
            "0.091904, 0.107392, 0.14221, 0.217961, 0.442911, 1.27062", \
            "0.092126, 0.107528, 0.142383, 0.218138, 0.442978, 1.27063", \
            "0.092052, 0.107536, 0.14234, 0.218147, 0.44296, 1.27064", \
            "0.092075, 0.107502, 0.142406, 0.218186, 0.442982, 1.27063");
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
