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
    cell_leakage_power : 0.012763768;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00858904;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0181406;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0162783;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0101529;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00858907;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0148327;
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
      capacitance : 0.0018206;
      rise_capacitance : 0.0018204;
      fall_capacitance : 0.0018208;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000502889, 0.000356336, 0.000185748, 0.000300009, 0.00125405");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.007176, 0.00695372, 0.00685764, 0.00703008, 0.00789795");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.046819, -0.018159, -0.397829", \
            "0.091905, 0.026731, -0.356989", \
            "0.283499, 0.218902, -0.175638");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.218669, 0.168243, -0.00299", \
            "0.280112, 0.229349, 0.044891", \
            "0.773338, 0.720198, 0.463074");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.006346, 0.068177, 0.436526", \
            "-0.041546, 0.021807, 0.390911", \
            "-0.214084, -0.14998, 0.225891");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.155812, -0.102152, 0.197058", \
            "-0.218745, -0.165111, 0.134507", \
            "-0.68861, -0.630565, -0.312122");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019302;
      rise_capacitance : 0.0019303;
      fall_capacitance : 0.00193;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00939327, 0.00925885, 0.0089641, 0.00891813, 0.0098066");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0174369, 0.0172478, 0.0170273, 0.0170522, 0.0179426");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00920695, 0.00908073, 0.00879899, 0.00874655, 0.00961561");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0172447, 0.0170473, 0.0168208, 0.0168502, 0.0177553");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.22161");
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
            "0.0205987, 0.0206777, 0.0208583, 0.0211231, 0.021375, 0.021476", \
            "0.0205097, 0.0205889, 0.020773, 0.0210587, 0.021278, 0.02138", \
            "0.0204517, 0.020533, 0.0206961, 0.0209579, 0.021189, 0.021312", \
            "0.0204243, 0.0204793, 0.02059, 0.0207906, 0.02104, 0.021227", \
            "0.0210439, 0.0210447, 0.0210888, 0.0212116, 0.021427, 0.021668");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0299937, 0.0300127, 0.0301405, 0.0304819, 0.0307703, 0.0309233", \
            "0.0298661, 0.0298848, 0.0300125, 0.0303391, 0.0306394, 0.0307925", \
            "0.0297212, 0.0297361, 0.029854, 0.0301682, 0.0304776, 0.0306404", \
            "0.0297556, 0.0297517, 0.0298168, 0.0300593, 0.0303901, 0.0306136", \
            "0.0307397, 0.0306626, 0.0305921, 0.0306579, 0.0309215, 0.0312045");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0294366, 0.0295076, 0.0296528, 0.0298666, 0.030124, 0.030262", \
            "0.0293041, 0.029375, 0.0295283, 0.0297562, 0.029982, 0.03012", \
            "0.0290318, 0.0291049, 0.0292581, 0.0294869, 0.029706, 0.029843", \
            "0.0290637, 0.0291469, 0.0292934, 0.0295259, 0.02974, 0.029876", \
            "0.030112, 0.0301882, 0.0303424, 0.030579, 0.03079, 0.030924");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0312397, 0.0312902, 0.0314582, 0.0318007, 0.0320918, 0.0322127", \
            "0.0311027, 0.0311521, 0.0313306, 0.0316812, 0.0319503, 0.0320689", \
            "0.0307338, 0.0307719, 0.0309406, 0.0312855, 0.0315543, 0.0316741", \
            "0.0305713, 0.0306216, 0.030792, 0.0311356, 0.0314122, 0.0315408", \
            "0.0313895, 0.0314202, 0.0315808, 0.0319045, 0.0321915, 0.0323358");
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
            "0.140324, 0.153952, 0.1887, 0.281653, 0.544958, 1.46545", \
            "0.151228, 0.164855, 0.199623, 0.292664, 0.555973, 1.47647", \
            "0.18815, 0.201789, 0.236453, 0.329349, 0.592732, 1.51332", \
            "0.268641, 0.28328, 0.319514, 0.413588, 0.677226, 1.59805", \
            "0.369261, 0.388249, 0.431212, 0.530783, 0.795721, 1.71706");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039886, 0.052636, 0.089512, 0.203845, 0.568872, 1.88109", \
            "0.039895, 0.052684, 0.089534, 0.203847, 0.568877, 1.88109", \
            "0.040627, 0.053191, 0.089956, 0.203949, 0.568911, 1.8811", \
            "0.045687, 0.058092, 0.093473, 0.205766, 0.569082, 1.8811", \
            "0.062442, 0.074983, 0.108173, 0.213516, 0.57099, 1.88154");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.259213, 0.277348, 0.318516, 0.402346, 0.581437, 1.11501", \
            "0.272012, 0.290142, 0.331357, 0.415279, 0.594471, 1.12805", \
            "0.321876, 0.340045, 0.381173, 0.465123, 0.644384, 1.17798", \
            "0.48007, 0.498178, 0.539307, 0.623369, 0.80291, 1.33671", \
            "0.814673, 0.836381, 0.884219, 0.977421, 1.16529, 1.70199");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060818, 0.07197, 0.097411, 0.159572, 0.342588, 1.02123", \
            "0.060835, 0.072008, 0.097425, 0.159561, 0.342591, 1.02123", \
            "0.0611, 0.072271, 0.097874, 0.159726, 0.342655, 1.02123", \
            "0.062286, 0.073236, 0.098607, 0.160455, 0.342895, 1.02126", \
            "0.081622, 0.092762, 0.117488, 0.177071, 0.353548, 1.02329");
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
            "0.218214, 0.231808, 0.266423, 0.35917, 0.622528, 1.54318", \
            "0.229247, 0.242842, 0.277474, 0.370296, 0.633651, 1.5543", \
            "0.267552, 0.281183, 0.315805, 0.40858, 0.671909, 1.59255", \
            "0.33146, 0.345052, 0.379699, 0.472506, 0.735816, 1.65645", \
            "0.393644, 0.407285, 0.441939, 0.534752, 0.798077, 1.71875");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039991, 0.052741, 0.089642, 0.203927, 0.56889, 1.88109", \
            "0.040077, 0.052813, 0.089639, 0.203931, 0.568888, 1.88109", \
            "0.040882, 0.053375, 0.090021, 0.203982, 0.568917, 1.8811", \
            "0.041173, 0.053514, 0.089912, 0.204037, 0.568921, 1.8811", \
            "0.040657, 0.053244, 0.090068, 0.204023, 0.568964, 1.88113");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.280545, 0.298635, 0.339718, 0.423266, 0.602179, 1.13563", \
            "0.291501, 0.309578, 0.350681, 0.434315, 0.613223, 1.14668", \
            "0.328914, 0.346956, 0.388035, 0.471713, 0.650646, 1.1841", \
            "0.392972, 0.411067, 0.452138, 0.535799, 0.714786, 1.24826", \
            "0.457633, 0.47568, 0.516595, 0.600217, 0.779318, 1.31287");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059547, 0.070791, 0.096445, 0.159022, 0.342417, 1.02121", \
            "0.059559, 0.070812, 0.096466, 0.159024, 0.342416, 1.02121", \
            "0.06001, 0.071059, 0.096799, 0.15927, 0.342512, 1.02123", \
            "0.059723, 0.071185, 0.096846, 0.159206, 0.342512, 1.02122", \
            "0.059539, 0.071085, 0.096871, 0.159288, 0.342567, 1.02125");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.012752675;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00857634;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.018128;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0162656;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0101466;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00857631;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0148232;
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
      capacitance : 0.0018149;
      rise_capacitance : 0.0018146;
      fall_capacitance : 0.0018153;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000503473, 0.000357015, 0.000187957, 0.000303417, 0.00125876");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00711943, 0.00689625, 0.00680067, 0.00697393, 0.00784429");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.108102, 0.078335, 0.163724", \
            "0.154041, 0.124275, 0.192119", \
            "0.343258, 0.305545, 0.314498");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.201246, 0.15568, 0.137791", \
            "0.261807, 0.216606, 0.18289", \
            "0.757314, 0.711943, 0.633026");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.074732, -0.047922, -0.052918", \
            "-0.122094, -0.095147, -0.096634", \
            "-0.287015, -0.254734, -0.242761");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.149771, -0.110457, -0.03624", \
            "-0.212752, -0.173289, -0.100015", \
            "-0.701301, -0.661086, -0.57931");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019501;
      rise_capacitance : 0.0019501;
      fall_capacitance : 0.0019501;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00896248, 0.00882227, 0.00851684, 0.00847061, 0.00936609");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0168607, 0.0166643, 0.0164438, 0.0164748, 0.0173735");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00873582, 0.00860567, 0.00831321, 0.00825792, 0.00913068");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0167056, 0.0165027, 0.0162786, 0.0163156, 0.0172272");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.231503");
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
            "0.0199099, 0.0199886, 0.0201677, 0.0204319, 0.020687, 0.020789", \
            "0.0198206, 0.0198993, 0.0200816, 0.0203657, 0.020587, 0.02069", \
            "0.0197595, 0.0198403, 0.0200046, 0.0202673, 0.020499, 0.020623", \
            "0.0197236, 0.0197798, 0.0198913, 0.0200926, 0.020342, 0.020529", \
            "0.0203832, 0.0203847, 0.0204279, 0.0205498, 0.020765, 0.021006");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0297613, 0.0297817, 0.0299123, 0.0302517, 0.0305369, 0.030687", \
            "0.029635, 0.0296547, 0.0297854, 0.030111, 0.0304069, 0.0305571", \
            "0.0294868, 0.0295054, 0.0296281, 0.0299449, 0.0302511, 0.0304116", \
            "0.0295318, 0.0295258, 0.0295898, 0.0298307, 0.0301586, 0.0303802", \
            "0.0305175, 0.0304408, 0.0303691, 0.030433, 0.0306949, 0.0309763");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0354509, 0.0355212, 0.0356933, 0.0359913, 0.036208, 0.03631", \
            "0.0352574, 0.0353289, 0.0354991, 0.0357836, 0.036004, 0.036107", \
            "0.0350349, 0.0350998, 0.0352677, 0.0355498, 0.035776, 0.035879", \
            "0.0349676, 0.0350307, 0.0351861, 0.0354544, 0.035696, 0.035816", \
            "0.0358433, 0.0358822, 0.0360072, 0.0362425, 0.036502, 0.036661");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0405423, 0.040576, 0.0407306, 0.0410587, 0.0413437, 0.0414885", \
            "0.0403383, 0.0403737, 0.0405242, 0.0408441, 0.0411248, 0.0412712", \
            "0.0400966, 0.0401354, 0.0402874, 0.0406088, 0.0408918, 0.0410366", \
            "0.0402595, 0.0402963, 0.0404461, 0.0407645, 0.0410493, 0.0411983", \
            "0.0413938, 0.0414255, 0.0415565, 0.0418747, 0.0421734, 0.0423412");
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
            "0.140978, 0.154642, 0.189475, 0.282155, 0.54525, 1.46573", \
            "0.151835, 0.165498, 0.200349, 0.293121, 0.55622, 1.47671", \
            "0.188569, 0.202245, 0.23699, 0.329631, 0.5928, 1.51337", \
            "0.268977, 0.28365, 0.31997, 0.41379, 0.677215, 1.59802", \
            "0.369814, 0.388845, 0.431905, 0.531267, 0.795999, 1.71732");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039963, 0.05279, 0.089223, 0.20332, 0.568627, 1.88098", \
            "0.040029, 0.052862, 0.089241, 0.20333, 0.568632, 1.88098", \
            "0.040624, 0.053248, 0.089725, 0.203439, 0.568665, 1.88099", \
            "0.045777, 0.058214, 0.093185, 0.205267, 0.56884, 1.88099", \
            "0.062568, 0.075062, 0.107869, 0.213044, 0.57075, 1.88143");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.25727, 0.275654, 0.317235, 0.40114, 0.580643, 1.1144", \
            "0.270077, 0.28847, 0.330084, 0.414084, 0.593689, 1.12744", \
            "0.320023, 0.338349, 0.379937, 0.463946, 0.643623, 1.1774", \
            "0.478806, 0.497182, 0.538706, 0.622867, 0.802833, 1.33681", \
            "0.814723, 0.836753, 0.885111, 0.978488, 1.16682, 1.70372");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061592, 0.072795, 0.097736, 0.159823, 0.342993, 1.02125", \
            "0.06162, 0.072814, 0.097759, 0.159805, 0.342999, 1.02125", \
            "0.061988, 0.073115, 0.098215, 0.159986, 0.343081, 1.02125", \
            "0.063026, 0.074082, 0.09888, 0.160732, 0.343306, 1.02129", \
            "0.082805, 0.094021, 0.118051, 0.177463, 0.353969, 1.02333");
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
            "0.231145, 0.244848, 0.279725, 0.372487, 0.63555, 1.55603", \
            "0.243721, 0.257425, 0.292333, 0.385174, 0.648314, 1.5688", \
            "0.293696, 0.307396, 0.342301, 0.435127, 0.698257, 1.61874", \
            "0.436168, 0.449938, 0.484892, 0.577727, 0.840928, 1.76148", \
            "0.699611, 0.713628, 0.748903, 0.842036, 1.10543, 2.02616");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.040372, 0.053151, 0.089492, 0.203422, 0.568635, 1.88098", \
            "0.040474, 0.053161, 0.089513, 0.203424, 0.568638, 1.88098", \
            "0.041619, 0.053954, 0.089646, 0.203536, 0.568646, 1.88099", \
            "0.041719, 0.054167, 0.08998, 0.203631, 0.568649, 1.88099", \
            "0.04358, 0.055682, 0.091192, 0.204238, 0.568788, 1.88101");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.310077, 0.328268, 0.369517, 0.45302, 0.632317, 1.16601", \
            "0.32256, 0.340749, 0.382034, 0.465614, 0.644987, 1.17868", \
            "0.372362, 0.390589, 0.431821, 0.51546, 0.694859, 1.22854", \
            "0.512961, 0.531087, 0.572232, 0.655768, 0.835145, 1.36884", \
            "0.770971, 0.788837, 0.829615, 0.912979, 1.09235, 1.62608");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060158, 0.071517, 0.096814, 0.159347, 0.342836, 1.02123", \
            "0.060193, 0.07154, 0.096813, 0.159344, 0.342832, 1.02122", \
            "0.060363, 0.071875, 0.097224, 0.159515, 0.342876, 1.02123", \
            "0.060055, 0.07143, 0.097031, 0.159362, 0.342867, 1.02122", \
            "0.059391, 0.070834, 0.096382, 0.1593, 0.34281, 1.02122");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 19.1808;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.013986562;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.00596649;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0180884;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0213373;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.0152159;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00853358;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.0147777;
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
      capacitance : 0.0065088;
      rise_capacitance : 0.0065108;
      fall_capacitance : 0.0065068;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00344172, -0.00365053, -0.00384452, -0.00369032, -0.00256974");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0135195, 0.0132931, 0.0132078, 0.0134284, 0.0144766");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.153262");
        }
        fall_constraint (scalar) {
          values ("0.187871");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0020121;
      rise_capacitance : 0.0020121;
      fall_capacitance : 0.0020121;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0167315, 0.0166325, 0.016511, 0.0164826, 0.0171114");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0258859, 0.025737, 0.0255816, 0.0255976, 0.026302");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000276267, -0.000447654, -0.000595954, -0.000425336, 0.000610477");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00613704, 0.00593047, 0.0058719, 0.00608317, 0.00702549");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.209561, 0.166691, 0.267454", \
            "0.255401, 0.212684, 0.310694", \
            "0.409543, 0.366189, 0.461941");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.207797, 0.237847, 0.467847", \
            "0.270557, 0.300764, 0.530459", \
            "0.720281, 0.745163, 0.967583");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.119837, -0.080522, -0.107151", \
            "-0.165677, -0.125112, -0.147499", \
            "-0.322544, -0.274761, -0.275873");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.169554, -0.215681, -0.444778", \
            "-0.232265, -0.278549, -0.507375", \
            "-0.661862, -0.70983, -0.940556");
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
            "0.00695248, 0.0070108, 0.0071033, 0.0071477, 0.007204, 0.007197", \
            "0.00661252, 0.0066694, 0.0067646, 0.0068352, 0.00684, 0.006829", \
            "0.0061503, 0.0061834, 0.0062695, 0.0063728, 0.006422, 0.006426", \
            "0.00627628, 0.0062836, 0.0063509, 0.006452, 0.006539, 0.006572", \
            "0.00827654, 0.0082609, 0.0082782, 0.0083357, 0.008416, 0.008459");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0244912, 0.024625, 0.0248608, 0.0250736, 0.0251838, 0.0252178", \
            "0.0240431, 0.0241746, 0.024414, 0.0246325, 0.0247187, 0.0247512", \
            "0.0236218, 0.0237404, 0.0239374, 0.0241959, 0.0243574, 0.024417", \
            "0.0238574, 0.0238909, 0.0240566, 0.024324, 0.0245766, 0.0247067", \
            "0.0258064, 0.0258245, 0.0258928, 0.0260988, 0.026381, 0.0265898");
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
            "0.094938, 0.105033, 0.132428, 0.213009, 0.457557, 1.32056", \
            "0.104869, 0.114957, 0.142365, 0.223035, 0.467712, 1.3307", \
            "0.141503, 0.151663, 0.179104, 0.259885, 0.504764, 1.36781", \
            "0.203203, 0.214563, 0.243745, 0.325847, 0.571642, 1.43473", \
            "0.256273, 0.271567, 0.306808, 0.392052, 0.637543, 1.502");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.035501, 0.046148, 0.079009, 0.189092, 0.538079, 1.77328", \
            "0.035598, 0.046229, 0.079033, 0.189097, 0.53808, 1.77328", \
            "0.036843, 0.0475, 0.079698, 0.189245, 0.538088, 1.77328", \
            "0.044505, 0.053781, 0.084094, 0.191722, 0.538994, 1.77329", \
            "0.0633, 0.072581, 0.098902, 0.19674, 0.540234, 1.77479");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.101377, 0.109362, 0.129545, 0.182344, 0.331791, 0.855652", \
            "0.113808, 0.121792, 0.141982, 0.194827, 0.344384, 0.868241", \
            "0.163123, 0.171106, 0.191275, 0.244244, 0.393944, 0.917859", \
            "0.28918, 0.298746, 0.321915, 0.378112, 0.529034, 1.05294", \
            "0.507512, 0.521309, 0.552918, 0.619646, 0.775235, 1.30044");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.02661, 0.033137, 0.052196, 0.112926, 0.309072, 1.01496", \
            "0.026753, 0.033214, 0.052237, 0.112935, 0.309075, 1.01495", \
            "0.028051, 0.034416, 0.053056, 0.113226, 0.309115, 1.01496", \
            "0.036994, 0.043442, 0.06085, 0.118132, 0.310264, 1.01498", \
            "0.056804, 0.064636, 0.083302, 0.135096, 0.316446, 1.01673");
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
