/* Obtrace standard cells, corner tt_025C_1v80: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt, 25 C, 1.8 V.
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
library (obtrace_sc__tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 0.001389335;
    leakage_power () {
      when : "!A";
      value : 0.0001294;
    }
    leakage_power () {
      when : "A";
      value : 0.00264927;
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
      capacitance : 0.0025628;
      rise_capacitance : 0.0025633;
      fall_capacitance : 0.0025622;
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
            "0.00749737, 0.0076384, 0.0077958, 0.0078942, 0.007932, 0.007947", \
            "0.00717213, 0.0072842, 0.0075007, 0.0077377, 0.007869, 0.007924", \
            "0.00711006, 0.0071399, 0.0071992, 0.0074271, 0.007687, 0.007848", \
            "0.00748057, 0.0074241, 0.0073521, 0.0073304, 0.007476, 0.007726", \
            "0.0091819, 0.0089573, 0.0085816, 0.008106, 0.007732, 0.007659");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "-0.000709812, -0.000598409, -0.000489398, -0.000429439, -0.000406142, -0.000399101", \
            "-0.00113347, -0.00097189, -0.000727001, -0.000530403, -0.000442618, -0.000408602", \
            "-0.0013851, -0.00133188, -0.00111717, -0.000793593, -0.000556517, -0.000445757", \
            "-0.00112964, -0.00117282, -0.00119353, -0.00106637, -0.000778651, -0.000540281", \
            "0.000534813, 0.000288969, -0.000122486, -0.000556646, -0.000734455, -0.000611609");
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
            "0.026036, 0.034491, 0.059287, 0.137496, 0.377911, 1.2258", \
            "0.038927, 0.047189, 0.072114, 0.150823, 0.391588, 1.23963", \
            "0.076746, 0.091052, 0.12241, 0.200997, 0.442151, 1.29057", \
            "0.148071, 0.176137, 0.237978, 0.358806, 0.604738, 1.4532", \
            "0.283455, 0.332098, 0.443843, 0.668759, 1.05427, 1.91974");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.021205, 0.032368, 0.066919, 0.178684, 0.524077, 1.74311", \
            "0.022402, 0.03251, 0.066949, 0.178694, 0.524089, 1.74311", \
            "0.044402, 0.053689, 0.077608, 0.178903, 0.524093, 1.74312", \
            "0.090005, 0.107653, 0.145843, 0.2281, 0.527243, 1.74312", \
            "0.174922, 0.207841, 0.280945, 0.420214, 0.67841, 1.7474");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.018323, 0.023513, 0.038739, 0.086926, 0.235229, 0.758353", \
            "0.028153, 0.034125, 0.049579, 0.098051, 0.246502, 0.769686", \
            "0.044129, 0.056375, 0.083747, 0.139605, 0.288133, 0.811401", \
            "0.053454, 0.077073, 0.129792, 0.235381, 0.422342, 0.944767", \
            "0.019486, 0.061359, 0.15628, 0.348373, 0.68569, 1.32926");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0122, 0.018603, 0.038495, 0.10292, 0.302092, 1.00507", \
            "0.015813, 0.020762, 0.038697, 0.102944, 0.302102, 1.00507", \
            "0.035217, 0.043214, 0.060528, 0.110009, 0.302167, 1.0051", \
            "0.074895, 0.089365, 0.121384, 0.186872, 0.335209, 1.00509", \
            "0.154948, 0.181246, 0.239404, 0.35437, 0.561444, 1.0906");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 19.1808;
    cell_leakage_power : 0.01248236;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00854759;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0176168;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0157547;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.010115;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00855097;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0143091;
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
      capacitance : 0.0020932;
      rise_capacitance : 0.0020927;
      fall_capacitance : 0.0020937;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000136778, -0.000416607, -0.000611977, -0.000391941, 0.000937192");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00693897, 0.00671804, 0.00666246, 0.00696701, 0.00829071");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.042733, -0.022159, -0.390784", \
            "0.086577, 0.021162, -0.351667", \
            "0.267675, 0.202886, -0.184613");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.138115, 0.092653, -0.044487", \
            "0.199016, 0.15303, -0.001845", \
            "0.602792, 0.550916, 0.315735");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.008618, 0.071147, 0.429548", \
            "-0.03753, 0.026237, 0.386135", \
            "-0.199329, -0.134929, 0.233527");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.088257, -0.036439, 0.250896", \
            "-0.151273, -0.099008, 0.187796", \
            "-0.534386, -0.476681, -0.174489");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019172;
      rise_capacitance : 0.0019151;
      fall_capacitance : 0.0019194;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0122366, 0.0120847, 0.0118217, 0.0118284, 0.0127519");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0156809, 0.0154811, 0.0152729, 0.0153386, 0.0162527");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0120568, 0.0119149, 0.0116625, 0.0116586, 0.0125583");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0154829, 0.0152741, 0.0150662, 0.0151416, 0.0160744");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.178783");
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
            "0.0187022, 0.0187302, 0.018733, 0.0186138, 0.018465, 0.01836", \
            "0.0185323, 0.0185598, 0.0185722, 0.0184715, 0.018301, 0.018194", \
            "0.0184354, 0.0184683, 0.0184931, 0.0184339, 0.018296, 0.018182", \
            "0.0184157, 0.0184213, 0.0184554, 0.0184454, 0.018354, 0.018235", \
            "0.0192994, 0.0192993, 0.0192964, 0.0192953, 0.019239, 0.019111");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0284296, 0.0284578, 0.0285247, 0.0285919, 0.0285948, 0.0285891", \
            "0.0282945, 0.0283215, 0.0283925, 0.0284607, 0.0284703, 0.0284651", \
            "0.0281419, 0.0281615, 0.0282307, 0.0283167, 0.0283511, 0.0283525", \
            "0.0282312, 0.0282342, 0.0282703, 0.0283521, 0.0284284, 0.0284511", \
            "0.0294615, 0.0294083, 0.0293509, 0.0293499, 0.0294003, 0.0294201");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0311319, 0.031169, 0.0312274, 0.0312409, 0.031295, 0.031164", \
            "0.0309804, 0.0310173, 0.0310761, 0.0311145, 0.031135, 0.031016", \
            "0.0307899, 0.0308284, 0.0308888, 0.0309216, 0.030942, 0.030858", \
            "0.0309056, 0.0309471, 0.0310068, 0.0310421, 0.031056, 0.031027", \
            "0.0319847, 0.0320182, 0.0320812, 0.0321309, 0.032139, 0.032137");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0327954, 0.0328492, 0.0329909, 0.0332032, 0.0334126, 0.0334935", \
            "0.0326341, 0.0326876, 0.032831, 0.0330627, 0.033251, 0.0333374", \
            "0.0322579, 0.0323047, 0.032436, 0.0326697, 0.032876, 0.0329925", \
            "0.0321319, 0.0321827, 0.0323026, 0.032532, 0.0327633, 0.0329578", \
            "0.0329799, 0.0330191, 0.0331476, 0.0333456, 0.0335944, 0.0338965");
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
            "0.132334, 0.14416, 0.174565, 0.258302, 0.504209, 1.36998", \
            "0.142936, 0.154762, 0.18519, 0.269086, 0.515023, 1.38079", \
            "0.179149, 0.190988, 0.221439, 0.305482, 0.551508, 1.41724", \
            "0.256939, 0.269932, 0.302268, 0.388073, 0.634606, 1.50027", \
            "0.353051, 0.369996, 0.408933, 0.500823, 0.749002, 1.61497");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.038329, 0.049659, 0.082811, 0.191969, 0.538687, 1.77865", \
            "0.038419, 0.04974, 0.082836, 0.191952, 0.538683, 1.77865", \
            "0.038922, 0.050515, 0.083241, 0.191995, 0.538707, 1.77866", \
            "0.044009, 0.055072, 0.086957, 0.194047, 0.538982, 1.77866", \
            "0.061042, 0.071914, 0.101713, 0.202148, 0.540883, 1.77917");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.18191, 0.196337, 0.229892, 0.302797, 0.469652, 0.998989", \
            "0.194984, 0.209401, 0.242995, 0.316045, 0.482997, 1.01233", \
            "0.244452, 0.258909, 0.292456, 0.365652, 0.532702, 1.06204", \
            "0.384562, 0.399648, 0.434395, 0.508697, 0.676297, 1.20574", \
            "0.648717, 0.667148, 0.708249, 0.792016, 0.968032, 1.50024");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.050564, 0.059973, 0.083262, 0.145255, 0.330934, 1.02859", \
            "0.0506, 0.060033, 0.083283, 0.145227, 0.330911, 1.02859", \
            "0.051113, 0.060609, 0.083643, 0.145443, 0.33099, 1.02861", \
            "0.05497, 0.064107, 0.086751, 0.146987, 0.331423, 1.02864", \
            "0.072734, 0.082235, 0.104598, 0.163385, 0.341911, 1.03082");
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
            "0.220074, 0.231979, 0.262646, 0.347066, 0.59377, 1.45946", \
            "0.231098, 0.243004, 0.273683, 0.358184, 0.604893, 1.47063", \
            "0.268509, 0.280445, 0.311111, 0.395586, 0.642262, 1.50814", \
            "0.327529, 0.33946, 0.370139, 0.454637, 0.701285, 1.56739", \
            "0.381892, 0.393831, 0.424537, 0.509091, 0.755735, 1.62198");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.038547, 0.049813, 0.082837, 0.191876, 0.538652, 1.77865", \
            "0.03864, 0.049842, 0.082856, 0.191892, 0.538651, 1.77865", \
            "0.039363, 0.050728, 0.083278, 0.19196, 0.538678, 1.77866", \
            "0.03917, 0.050683, 0.083198, 0.191922, 0.538681, 1.77865", \
            "0.039738, 0.050791, 0.083217, 0.191936, 0.538716, 1.77869");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.243605, 0.257884, 0.291426, 0.364548, 0.531521, 1.06036", \
            "0.254498, 0.268773, 0.302323, 0.375536, 0.542527, 1.07139", \
            "0.290998, 0.305204, 0.338762, 0.412023, 0.57909, 1.10803", \
            "0.350677, 0.364926, 0.3985, 0.471784, 0.638955, 1.16809", \
            "0.408283, 0.422539, 0.45603, 0.529295, 0.696594, 1.22602");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.049029, 0.058598, 0.082082, 0.144346, 0.330575, 1.02858", \
            "0.049071, 0.05863, 0.082113, 0.144334, 0.33056, 1.02858", \
            "0.049749, 0.059149, 0.082602, 0.144591, 0.330632, 1.02857", \
            "0.049786, 0.059293, 0.082672, 0.144559, 0.330614, 1.02858", \
            "0.049762, 0.059342, 0.082625, 0.144756, 0.330756, 1.02861");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.012485328;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00855421;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0176172;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0157551;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0101216;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00855446;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0143094;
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
      capacitance : 0.0020951;
      rise_capacitance : 0.002095;
      fall_capacitance : 0.0020953;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000136374, -0.000416401, -0.00061087, -0.000390485, 0.000938459");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00693692, 0.00671722, 0.00666271, 0.00696581, 0.00829195");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.095869, 0.067535, 0.154284", \
            "0.141211, 0.112457, 0.178359", \
            "0.320271, 0.281632, 0.28605");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.116148, 0.074122, 0.088975", \
            "0.175874, 0.133849, 0.120938", \
            "0.581104, 0.534417, 0.438547");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.065392, -0.038226, -0.034121", \
            "-0.1121, -0.0843, -0.076358", \
            "-0.267896, -0.233966, -0.213118");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.075508, -0.035014, 0.054023", \
            "-0.138528, -0.097743, -0.007447", \
            "-0.534401, -0.491067, -0.390964");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019613;
      rise_capacitance : 0.0019614;
      fall_capacitance : 0.0019611;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00977279, 0.00965292, 0.00941939, 0.00939831, 0.0102669");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0181043, 0.0179149, 0.0176991, 0.0177474, 0.0186356");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00954671, 0.00943296, 0.009207, 0.0091762, 0.0100217");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0179556, 0.017759, 0.0175417, 0.0175959, 0.018495");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.18768");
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
            "0.0186845, 0.0187172, 0.0187242, 0.018614, 0.018469, 0.018364", \
            "0.0185123, 0.0185448, 0.0185636, 0.0184632, 0.018296, 0.01819", \
            "0.018405, 0.0184433, 0.0184751, 0.0184205, 0.018285, 0.018171", \
            "0.0184269, 0.0184363, 0.0184774, 0.0184729, 0.018385, 0.018266", \
            "0.0192987, 0.0193038, 0.0193075, 0.0193117, 0.019258, 0.01913");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0283831, 0.0284136, 0.0284829, 0.0285503, 0.0285589, 0.0285553", \
            "0.0282462, 0.0282755, 0.0283491, 0.0284194, 0.0284326, 0.0284292", \
            "0.0280911, 0.0281128, 0.0281842, 0.0282742, 0.0283115, 0.0283142", \
            "0.0282001, 0.028204, 0.0282409, 0.0283245, 0.0284022, 0.028426", \
            "0.0294492, 0.0294, 0.0293453, 0.029345, 0.0293953, 0.0294156");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0362343, 0.0362791, 0.0363652, 0.036482, 0.036527, 0.036386", \
            "0.0360437, 0.036088, 0.0361761, 0.0362826, 0.036329, 0.0362", \
            "0.0358349, 0.0358636, 0.0359538, 0.0360596, 0.036113, 0.036024", \
            "0.0357834, 0.0358152, 0.0359017, 0.0360072, 0.036071, 0.03605", \
            "0.0366302, 0.0366461, 0.0367152, 0.0368108, 0.036884, 0.036907");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0406837, 0.0407266, 0.0408408, 0.0410124, 0.0411879, 0.041284", \
            "0.0404866, 0.0405321, 0.0406454, 0.0408144, 0.0409865, 0.041093", \
            "0.0402686, 0.0403146, 0.0404323, 0.0406033, 0.040796, 0.0409325", \
            "0.0404737, 0.0405186, 0.040633, 0.0407926, 0.04099, 0.0412028", \
            "0.0416655, 0.0417053, 0.0418131, 0.0419505, 0.0421285, 0.0424235");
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
            "0.132242, 0.144078, 0.174584, 0.258012, 0.50394, 1.3692", \
            "0.142852, 0.154689, 0.185222, 0.268805, 0.514757, 1.38001", \
            "0.179066, 0.190915, 0.221465, 0.305203, 0.551245, 1.41646", \
            "0.256893, 0.269881, 0.302276, 0.387743, 0.634288, 1.49943", \
            "0.353123, 0.370044, 0.408938, 0.500334, 0.748553, 1.61399");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.038554, 0.049982, 0.082764, 0.191695, 0.538128, 1.77631", \
            "0.038641, 0.050061, 0.082769, 0.191677, 0.538126, 1.77631", \
            "0.039155, 0.050814, 0.0832, 0.191714, 0.538151, 1.77632", \
            "0.044181, 0.05532, 0.086843, 0.193734, 0.538428, 1.77632", \
            "0.061235, 0.072139, 0.101309, 0.20174, 0.540375, 1.77683");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.182019, 0.19653, 0.230266, 0.302363, 0.469119, 0.998143", \
            "0.195075, 0.209577, 0.243353, 0.315593, 0.482447, 1.01147", \
            "0.244533, 0.259083, 0.292788, 0.365196, 0.532145, 1.06117", \
            "0.38452, 0.399683, 0.434567, 0.508071, 0.675586, 1.20471", \
            "0.648644, 0.667166, 0.708356, 0.791167, 0.967112, 1.49899");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.050862, 0.060374, 0.083053, 0.144169, 0.330261, 1.02643", \
            "0.050895, 0.060426, 0.083076, 0.14414, 0.330242, 1.02643", \
            "0.051382, 0.060966, 0.083429, 0.144387, 0.330326, 1.02643", \
            "0.05522, 0.06442, 0.086476, 0.145943, 0.330786, 1.02648", \
            "0.072985, 0.082535, 0.104106, 0.16213, 0.341279, 1.02865");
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
            "0.227676, 0.239665, 0.270614, 0.35508, 0.601818, 1.46696", \
            "0.240318, 0.25231, 0.283279, 0.36782, 0.614661, 1.47985", \
            "0.290391, 0.302387, 0.333343, 0.41786, 0.664714, 1.53005", \
            "0.435448, 0.447518, 0.478569, 0.563158, 0.810061, 1.67568", \
            "0.705211, 0.717578, 0.749076, 0.834107, 1.08121, 1.947");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039006, 0.050326, 0.08288, 0.191643, 0.538086, 1.77631", \
            "0.039116, 0.05037, 0.08292, 0.191642, 0.538094, 1.77631", \
            "0.039482, 0.051013, 0.083347, 0.191785, 0.538107, 1.77632", \
            "0.040402, 0.051238, 0.083422, 0.191858, 0.538126, 1.77632", \
            "0.042072, 0.053031, 0.084796, 0.192609, 0.538274, 1.77634");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.276033, 0.290337, 0.323851, 0.395942, 0.562686, 1.09124", \
            "0.28863, 0.302929, 0.336462, 0.408639, 0.575492, 1.10407", \
            "0.338674, 0.352966, 0.386469, 0.458741, 0.625654, 1.1543", \
            "0.483258, 0.497479, 0.53098, 0.603135, 0.770053, 1.29889", \
            "0.747607, 0.761721, 0.795044, 0.867018, 1.03386, 1.56291");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.049458, 0.059089, 0.082022, 0.143402, 0.329954, 1.02641", \
            "0.049477, 0.059139, 0.082049, 0.143398, 0.329969, 1.02641", \
            "0.049923, 0.059302, 0.082525, 0.143686, 0.330004, 1.02643", \
            "0.050004, 0.05953, 0.082448, 0.143621, 0.329991, 1.02642", \
            "0.049556, 0.059156, 0.082092, 0.143438, 0.329952, 1.02641");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.01382634;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.00610719;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0176226;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0208794;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.015361;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00867785;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.01431;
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
      capacitance : 0.0066543;
      rise_capacitance : 0.0066579;
      fall_capacitance : 0.0066508;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00357656, -0.0037749, -0.00398275, -0.00384828, -0.00274767");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0142307, 0.0139958, 0.0138825, 0.0140887, 0.0151106");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.143816");
        }
        fall_constraint (scalar) {
          values ("0.144888");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0024695;
      rise_capacitance : 0.0024695;
      fall_capacitance : 0.0024695;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.016241, 0.0160554, 0.0158494, 0.0158791, 0.017011");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0240773, 0.023843, 0.023627, 0.0237553, 0.0249904");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000204653, -0.000485925, -0.000690466, -0.000397016, 0.00125033");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00752645, 0.00724279, 0.00718352, 0.0075536, 0.00914");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.191543, 0.151286, 0.261634", \
            "0.232591, 0.192335, 0.300863", \
            "0.335855, 0.295453, 0.402348");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.152766, 0.187477, 0.401755", \
            "0.214753, 0.249621, 0.464436", \
            "0.595962, 0.625582, 0.842545");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.095321, -0.061573, -0.085437", \
            "-0.13637, -0.101641, -0.123508", \
            "-0.242933, -0.200208, -0.206263");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.125987, -0.170228, -0.378991", \
            "-0.187977, -0.232256, -0.441658", \
            "-0.550854, -0.597316, -0.816378");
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
            "0.00560346, 0.0056942, 0.0058368, 0.0058976, 0.005923, 0.005901", \
            "0.00526386, 0.0053448, 0.0054761, 0.0055638, 0.005561, 0.005538", \
            "0.00476506, 0.0048329, 0.0049309, 0.0050571, 0.005119, 0.005122", \
            "0.00492388, 0.0049582, 0.0050244, 0.0051446, 0.00525, 0.005292", \
            "0.00697031, 0.0069644, 0.0069803, 0.0070499, 0.007147, 0.007202");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.02412, 0.0242871, 0.0245513, 0.024744, 0.0248404, 0.024861", \
            "0.0236469, 0.0237996, 0.0240634, 0.0242734, 0.0243361, 0.0243563", \
            "0.0232086, 0.0233353, 0.0235495, 0.0238123, 0.0239642, 0.0240136", \
            "0.0234561, 0.023516, 0.0236841, 0.0239604, 0.024205, 0.0243223", \
            "0.0254616, 0.0254648, 0.0255353, 0.0257473, 0.0260267, 0.0262248");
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
            "0.084678, 0.095088, 0.122821, 0.203816, 0.449344, 1.31593", \
            "0.094717, 0.105079, 0.132766, 0.213886, 0.459573, 1.32616", \
            "0.13062, 0.141099, 0.168776, 0.250019, 0.496004, 1.36269", \
            "0.187219, 0.198909, 0.228183, 0.310627, 0.557669, 1.42441", \
            "0.231235, 0.24719, 0.282765, 0.36807, 0.614697, 1.48295");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.032015, 0.042846, 0.076292, 0.187881, 0.539964, 1.7858", \
            "0.032037, 0.042858, 0.0763, 0.18789, 0.539965, 1.7858", \
            "0.034244, 0.044541, 0.076941, 0.188027, 0.539992, 1.78581", \
            "0.041359, 0.051044, 0.081405, 0.190278, 0.540983, 1.78581", \
            "0.060175, 0.069555, 0.095836, 0.194809, 0.542131, 1.78739");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091513, 0.099545, 0.119454, 0.17161, 0.32077, 0.844391", \
            "0.103946, 0.111953, 0.131855, 0.184068, 0.333353, 0.856972", \
            "0.153513, 0.161506, 0.181359, 0.233723, 0.383169, 0.906851", \
            "0.274621, 0.284559, 0.307494, 0.362995, 0.513716, 1.03734", \
            "0.484268, 0.498223, 0.529504, 0.594813, 0.749208, 1.27423");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.024148, 0.030615, 0.049603, 0.110693, 0.307139, 1.01115", \
            "0.024252, 0.03074, 0.04968, 0.110713, 0.307133, 1.01115", \
            "0.0257, 0.032095, 0.050555, 0.110961, 0.30714, 1.01117", \
            "0.035495, 0.041014, 0.05851, 0.115819, 0.308418, 1.01117", \
            "0.054624, 0.062019, 0.079969, 0.131631, 0.313867, 1.01313");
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
