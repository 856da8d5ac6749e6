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
    area : 20.7792;
    cell_leakage_power : 0.012712718;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00853194;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0180926;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.016227;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0101021;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00853817;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0147845;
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
      capacitance : 0.0018218;
      rise_capacitance : 0.0018217;
      fall_capacitance : 0.0018219;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000132844, -0.000031938, -0.000186729, -0.000026062, 0.00099985");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00593227, 0.00571869, 0.00564964, 0.00584984, 0.00677244");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.025819, -0.035665, -0.423764", \
            "0.07102, 0.006901, -0.385123", \
            "0.248154, 0.183864, -0.219488");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.193474, 0.143694, -0.029854", \
            "0.254727, 0.204472, 0.016158", \
            "0.730634, 0.676829, 0.408125");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.021727, 0.083675, 0.460891", \
            "-0.023516, 0.038855, 0.41748", \
            "-0.180762, -0.116983, 0.269497");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.133246, -0.079331, 0.229058", \
            "-0.196021, -0.14214, 0.166749", \
            "-0.647302, -0.589266, -0.263141");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019376;
      rise_capacitance : 0.0019387;
      fall_capacitance : 0.0019366;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00929382, 0.00916842, 0.00887904, 0.00881725, 0.00967573");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0179597, 0.0177719, 0.0175523, 0.0175715, 0.0184482");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00911578, 0.0089969, 0.00871823, 0.0086497, 0.00948985");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0177668, 0.017571, 0.0173456, 0.0173682, 0.0182564");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.208912");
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
            "0.0198422, 0.0199281, 0.0201293, 0.0203863, 0.020639, 0.020733", \
            "0.0197505, 0.0198363, 0.0200319, 0.0203184, 0.020539, 0.020634", \
            "0.0196705, 0.0197523, 0.0199281, 0.0201953, 0.020423, 0.020542", \
            "0.019658, 0.0196984, 0.0198212, 0.0200294, 0.020283, 0.020468", \
            "0.020316, 0.0203167, 0.0203612, 0.020489, 0.02071, 0.020953");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0273796, 0.0274135, 0.0275655, 0.0279237, 0.0281911, 0.0283279", \
            "0.0272508, 0.0272849, 0.0274415, 0.0277803, 0.0280622, 0.0281988", \
            "0.0271198, 0.0271485, 0.0272873, 0.0276139, 0.0279071, 0.028054", \
            "0.0271476, 0.0271558, 0.0272395, 0.027496, 0.0278234, 0.0280345", \
            "0.0281307, 0.02806, 0.0280029, 0.0280891, 0.0283625, 0.028636");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0289522, 0.029028, 0.0291814, 0.0293927, 0.029649, 0.029786", \
            "0.0288266, 0.0289017, 0.0290621, 0.0292957, 0.029515, 0.029653", \
            "0.0285483, 0.0286197, 0.0287828, 0.0290151, 0.029233, 0.02937", \
            "0.028565, 0.028653, 0.0288073, 0.029043, 0.029256, 0.029391", \
            "0.0295861, 0.0296604, 0.0298234, 0.0300636, 0.030273, 0.030407");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0296071, 0.0296652, 0.0298493, 0.0301799, 0.0304692, 0.030584", \
            "0.0294873, 0.0295432, 0.029735, 0.0300853, 0.0303428, 0.0304557", \
            "0.0291504, 0.029202, 0.0293892, 0.0297333, 0.0299922, 0.0301068", \
            "0.0290239, 0.0290842, 0.0292612, 0.0296019, 0.0298651, 0.0299867", \
            "0.0298362, 0.0298771, 0.0300454, 0.0303667, 0.0306438, 0.0307826");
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
            "0.130403, 0.143856, 0.178262, 0.270971, 0.53502, 1.45837", \
            "0.141247, 0.154699, 0.189114, 0.281947, 0.545958, 1.46931", \
            "0.177002, 0.190444, 0.224742, 0.317437, 0.581531, 1.50499", \
            "0.25271, 0.267285, 0.303222, 0.39711, 0.661523, 1.58523", \
            "0.342866, 0.361705, 0.404193, 0.503104, 0.768593, 1.69284");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.038368, 0.051163, 0.088342, 0.204001, 0.572048, 1.89315", \
            "0.038445, 0.051202, 0.088371, 0.204003, 0.572046, 1.89315", \
            "0.039422, 0.051961, 0.088736, 0.204067, 0.572082, 1.89316", \
            "0.044499, 0.056613, 0.092552, 0.205922, 0.572284, 1.89316", \
            "0.061185, 0.073294, 0.10668, 0.213058, 0.573998, 1.89362");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.238594, 0.256141, 0.295937, 0.376845, 0.552031, 1.08275", \
            "0.251359, 0.268904, 0.308732, 0.389731, 0.565037, 1.09576", \
            "0.301172, 0.318693, 0.358453, 0.439508, 0.614884, 1.14563", \
            "0.456639, 0.474289, 0.514119, 0.595389, 0.771133, 1.30209", \
            "0.776171, 0.797466, 0.844343, 0.935284, 1.11978, 1.65374");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.05699, 0.067938, 0.092861, 0.15397, 0.33624, 1.01492", \
            "0.057031, 0.067959, 0.092885, 0.153961, 0.336234, 1.01492", \
            "0.057275, 0.06817, 0.093177, 0.154242, 0.336318, 1.01494", \
            "0.058871, 0.069882, 0.094391, 0.154985, 0.33656, 1.01495", \
            "0.077928, 0.08909, 0.113741, 0.172236, 0.347685, 1.0171");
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
            "0.214652, 0.22808, 0.262349, 0.354907, 0.619003, 1.54254", \
            "0.225691, 0.239119, 0.273403, 0.366036, 0.630126, 1.55366", \
            "0.26461, 0.278036, 0.312319, 0.404913, 0.668966, 1.5925", \
            "0.331155, 0.344575, 0.378856, 0.471472, 0.735523, 1.65904", \
            "0.397291, 0.410721, 0.445014, 0.537667, 0.801712, 1.72525");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.03854, 0.051324, 0.088514, 0.204102, 0.572059, 1.89316", \
            "0.038589, 0.051376, 0.088536, 0.204094, 0.57206, 1.89315", \
            "0.039823, 0.052194, 0.088661, 0.204182, 0.572084, 1.89317", \
            "0.039702, 0.052076, 0.088781, 0.204192, 0.572083, 1.89316", \
            "0.039642, 0.052036, 0.088833, 0.204214, 0.572096, 1.89319");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.271958, 0.289478, 0.329202, 0.409896, 0.585027, 1.11567", \
            "0.282989, 0.300505, 0.340247, 0.421034, 0.596156, 1.1268", \
            "0.321309, 0.33881, 0.378511, 0.459345, 0.634487, 1.16513", \
            "0.388408, 0.405852, 0.445536, 0.526414, 0.701614, 1.23228", \
            "0.457621, 0.475141, 0.514732, 0.595539, 0.770853, 1.30159");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.056122, 0.067129, 0.092214, 0.153605, 0.33613, 1.01491", \
            "0.056139, 0.067161, 0.092218, 0.153616, 0.336136, 1.01491", \
            "0.056415, 0.06739, 0.092479, 0.153839, 0.336203, 1.01493", \
            "0.05643, 0.06752, 0.092765, 0.153952, 0.336237, 1.01492", \
            "0.056427, 0.067486, 0.092643, 0.154008, 0.33631, 1.01497");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.012705387;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0085318;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0180797;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0162177;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0100927;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00852882;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0147816;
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
      capacitance : 0.0018091;
      rise_capacitance : 0.001809;
      fall_capacitance : 0.0018093;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000122546, -0.000042969, -0.000196688, -0.000035711, 0.000990267");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00591215, 0.0056986, 0.00563038, 0.00583182, 0.00675657");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.099022, 0.069774, 0.156454", \
            "0.143862, 0.114614, 0.181859", \
            "0.319581, 0.281202, 0.288361");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.183085, 0.137577, 0.120867", \
            "0.243354, 0.198226, 0.163894", \
            "0.72453, 0.678741, 0.59452");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.066834, -0.040492, -0.04575", \
            "-0.113169, -0.086274, -0.087493", \
            "-0.263619, -0.229889, -0.216606");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.131973, -0.09218, -0.013982", \
            "-0.194894, -0.154942, -0.077716", \
            "-0.66801, -0.626784, -0.539571");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019601;
      rise_capacitance : 0.0019601;
      fall_capacitance : 0.0019601;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0102002, 0.0100578, 0.00974474, 0.00969458, 0.0105879");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0164958, 0.0162971, 0.0160683, 0.0160881, 0.0169748");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00997905, 0.00984672, 0.00954452, 0.00948333, 0.0103521");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0163388, 0.0161327, 0.0159012, 0.0159284, 0.0168294");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.226984");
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
            "0.0197542, 0.0198385, 0.0200312, 0.0202877, 0.020548, 0.020644", \
            "0.0196611, 0.0197457, 0.0199394, 0.0202266, 0.02045, 0.020546", \
            "0.0195839, 0.0196686, 0.0198416, 0.0201096, 0.020339, 0.020458", \
            "0.0195715, 0.0196109, 0.0197335, 0.0199417, 0.020195, 0.02038", \
            "0.0202417, 0.0202429, 0.0202835, 0.0204098, 0.02063, 0.020873");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0276668, 0.0277009, 0.0278574, 0.0282087, 0.0284738, 0.028609", \
            "0.0275404, 0.0275741, 0.0277304, 0.0280671, 0.0283463, 0.0284815", \
            "0.0274093, 0.0274402, 0.0275789, 0.0279027, 0.0281932, 0.0283386", \
            "0.027435, 0.0274425, 0.0275253, 0.0277803, 0.0281058, 0.0283162", \
            "0.028411, 0.0283425, 0.0282873, 0.0283725, 0.0286446, 0.0289179");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0352837, 0.03536, 0.0355404, 0.0358467, 0.036058, 0.036156", \
            "0.0350884, 0.0351641, 0.0353441, 0.0356357, 0.035855, 0.035953", \
            "0.0348636, 0.0349282, 0.0351101, 0.0353963, 0.035619, 0.035718", \
            "0.0347801, 0.0348391, 0.0350055, 0.0352798, 0.03552, 0.035638", \
            "0.0356265, 0.0356849, 0.0358093, 0.0360509, 0.036313, 0.036471");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039459, 0.0394987, 0.0396622, 0.0399969, 0.0402667, 0.0404067", \
            "0.039251, 0.0392923, 0.0394521, 0.0397735, 0.0400473, 0.0401887", \
            "0.0390112, 0.0390542, 0.0392097, 0.0395333, 0.0398086, 0.0399485", \
            "0.0391639, 0.0392042, 0.0393588, 0.0396795, 0.0399562, 0.0400998", \
            "0.0403137, 0.0403394, 0.0404872, 0.0408064, 0.0410948, 0.0412552");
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
            "0.132007, 0.145554, 0.18013, 0.272967, 0.537012, 1.46037", \
            "0.142796, 0.156344, 0.19093, 0.283857, 0.547901, 1.47126", \
            "0.178434, 0.191979, 0.226439, 0.319223, 0.583362, 1.50682", \
            "0.254458, 0.269146, 0.305228, 0.399214, 0.663665, 1.58737", \
            "0.345792, 0.364739, 0.407358, 0.506435, 0.771995, 1.69624");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.038588, 0.051436, 0.088562, 0.204055, 0.572025, 1.89313", \
            "0.038681, 0.051482, 0.088569, 0.204061, 0.572028, 1.89313", \
            "0.039303, 0.052007, 0.089016, 0.204171, 0.572063, 1.89313", \
            "0.044553, 0.056696, 0.092808, 0.205954, 0.57227, 1.89313", \
            "0.06102, 0.073671, 0.106945, 0.213259, 0.574002, 1.8936");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.238568, 0.256424, 0.296813, 0.378568, 0.554655, 1.08584", \
            "0.25136, 0.269212, 0.309633, 0.391479, 0.567685, 1.09888", \
            "0.301211, 0.319056, 0.359413, 0.441292, 0.617567, 1.14878", \
            "0.457622, 0.475545, 0.515948, 0.598072, 0.774715, 1.30614", \
            "0.779389, 0.801052, 0.848525, 0.940358, 1.12578, 1.66024");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.057927, 0.068982, 0.094032, 0.155242, 0.337338, 1.01524", \
            "0.057955, 0.069013, 0.094046, 0.155214, 0.337333, 1.01524", \
            "0.05821, 0.069164, 0.094445, 0.155522, 0.337387, 1.01526", \
            "0.059842, 0.070859, 0.095554, 0.156168, 0.33767, 1.01528", \
            "0.078852, 0.090431, 0.115036, 0.173574, 0.348849, 1.01744");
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
            "0.225084, 0.238694, 0.273337, 0.366282, 0.630301, 1.55368", \
            "0.237631, 0.251241, 0.28591, 0.378937, 0.643043, 1.56642", \
            "0.287562, 0.301212, 0.335862, 0.428846, 0.69296, 1.61633", \
            "0.429371, 0.443081, 0.477795, 0.5708, 0.834998, 1.75844", \
            "0.690644, 0.704624, 0.739705, 0.833042, 1.09744, 2.02107");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039094, 0.051873, 0.08887, 0.204176, 0.572036, 1.89313", \
            "0.039152, 0.05191, 0.0889, 0.204173, 0.572034, 1.89313", \
            "0.040063, 0.052573, 0.089285, 0.204246, 0.572066, 1.89313", \
            "0.040234, 0.052649, 0.089587, 0.204375, 0.572073, 1.89313", \
            "0.042472, 0.054584, 0.090731, 0.20502, 0.572203, 1.89315");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.303307, 0.321001, 0.361104, 0.442568, 0.61856, 1.14973", \
            "0.315754, 0.333447, 0.373579, 0.455125, 0.631204, 1.16238", \
            "0.365543, 0.383263, 0.423384, 0.504997, 0.681098, 1.21226", \
            "0.505703, 0.523377, 0.563403, 0.644936, 0.821021, 1.35219", \
            "0.762636, 0.780042, 0.819782, 0.901161, 1.07726, 1.60848");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.056999, 0.068165, 0.093492, 0.154988, 0.337239, 1.01523", \
            "0.057017, 0.068198, 0.093487, 0.154969, 0.337247, 1.01522", \
            "0.057487, 0.068683, 0.093879, 0.155211, 0.337342, 1.01524", \
            "0.056993, 0.068398, 0.093658, 0.15516, 0.337297, 1.01523", \
            "0.056581, 0.067732, 0.093336, 0.15493, 0.337227, 1.01523");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.013998357;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.00597598;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0180978;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.021354;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.015229;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00854546;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.0147879;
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
      capacitance : 0.0066782;
      rise_capacitance : 0.0066788;
      fall_capacitance : 0.0066776;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00346271, -0.00363338, -0.00385498, -0.00377225, -0.00275698");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0161377, 0.0159044, 0.015762, 0.0159345, 0.016896");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.141297");
        }
        fall_constraint (scalar) {
          values ("0.17981");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0019683;
      rise_capacitance : 0.0019683;
      fall_capacitance : 0.0019683;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0163106, 0.0162139, 0.0160803, 0.0160436, 0.0166839");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0229473, 0.0227945, 0.0226279, 0.0226452, 0.0233534");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000054454, -0.000220805, -0.000377278, -0.000218531, 0.000805052");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00614932, 0.00593682, 0.00586822, 0.00606875, 0.00699118");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.203745, 0.163162, 0.271392", \
            "0.249413, 0.208831, 0.315385", \
            "0.394516, 0.353653, 0.459225");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.19654, 0.228839, 0.451122", \
            "0.259258, 0.291332, 0.513927", \
            "0.701394, 0.729005, 0.948076");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.107018, -0.069377, -0.074586", \
            "-0.152687, -0.114254, -0.116556", \
            "-0.300635, -0.254231, -0.237436");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.16362, -0.208742, -0.425684", \
            "-0.22626, -0.271344, -0.488605", \
            "-0.649251, -0.696303, -0.918508");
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
            "0.00524826, 0.005339, 0.0054859, 0.0055625, 0.005594, 0.005578", \
            "0.00493097, 0.0050142, 0.0051503, 0.0052478, 0.005255, 0.005239", \
            "0.00443607, 0.00451124, 0.0046113, 0.0047399, 0.004807, 0.004817", \
            "0.00455387, 0.00458976, 0.0046556, 0.0047757, 0.004881, 0.004927", \
            "0.00652775, 0.0065194, 0.0065315, 0.006599, 0.006694, 0.006749");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0258744, 0.0260494, 0.0263321, 0.0265492, 0.0266538, 0.0266806", \
            "0.025407, 0.0255666, 0.0258487, 0.0260785, 0.0261554, 0.026182", \
            "0.0249477, 0.0250734, 0.0253011, 0.0255783, 0.0257421, 0.0257993", \
            "0.0251708, 0.0252347, 0.0254063, 0.0256906, 0.025945, 0.0260722", \
            "0.0271246, 0.0271245, 0.0271931, 0.0274066, 0.027692, 0.0278982");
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
            "0.0838, 0.094447, 0.122427, 0.203549, 0.449115, 1.31576", \
            "0.093804, 0.104412, 0.132344, 0.213581, 0.459321, 1.32597", \
            "0.1298, 0.140537, 0.168479, 0.249814, 0.495836, 1.36258", \
            "0.186599, 0.198745, 0.228436, 0.31104, 0.558106, 1.4249", \
            "0.230485, 0.247252, 0.283791, 0.369508, 0.616138, 1.48445");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030015, 0.040892, 0.074251, 0.185581, 0.537228, 1.78164", \
            "0.030119, 0.040944, 0.074296, 0.18558, 0.537227, 1.78164", \
            "0.032547, 0.042532, 0.07488, 0.185736, 0.537229, 1.78164", \
            "0.039821, 0.049354, 0.079524, 0.188035, 0.538237, 1.78165", \
            "0.058177, 0.068046, 0.094363, 0.192742, 0.539435, 1.78325");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.090644, 0.098946, 0.119186, 0.171592, 0.320885, 0.844729", \
            "0.103079, 0.111353, 0.131583, 0.184043, 0.333446, 0.857287", \
            "0.152702, 0.160936, 0.181101, 0.233698, 0.383261, 0.907171", \
            "0.273896, 0.284301, 0.307752, 0.3636, 0.514458, 1.03832", \
            "0.483541, 0.498247, 0.530484, 0.596586, 0.751306, 1.27657");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.022887, 0.029405, 0.048433, 0.109413, 0.305512, 1.00872", \
            "0.023015, 0.029533, 0.048521, 0.109419, 0.305519, 1.00872", \
            "0.024494, 0.031031, 0.049464, 0.109654, 0.305542, 1.00874", \
            "0.033967, 0.039984, 0.057438, 0.114564, 0.306803, 1.00874", \
            "0.052902, 0.06069, 0.079242, 0.130768, 0.312373, 1.0107");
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
