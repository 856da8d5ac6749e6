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
   edge), Q load 0.005 pF, found by 12 halvings of a window.  Setup passes when Q
   reaches the new value and crosses 50 % within 1.1 x the transparent D->Q delay; hold passes
   while Q stays within 10 % of VDD of its rail.  min_pulse_width: the narrowest enable pulse
   (50-50 %, slew 0.01 ns) that writes either value, the larger of the two.
   Clock gates (char/gatechar.py): setup = t50(CLK rising) - t50(GATE), hold = t50(GATE) -
   t50(CLK rising), GCLK load 0.005 pF, 12 halvings.  Where the gate must pass the edge, GCLK
   crosses 50 % within 1.1 x the CLK->GCLK delay, never falls back through it and ends within 10 % of VDD;
   where it must block the edge, GCLK stays within 10 % of VDD of 0 V.  min_pulse_width of CLK (50-50 %,
   slew 0.01 ns): high, the narrowest pulse that takes GCLK to full height; low, the narrowest that writes
   the enable (either value, the larger of the two).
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
            "0.000502889, 0.000356336, 0.000185748, 0.000300038, 0.00125464");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.007176, 0.00695372, 0.00685764, 0.00703015, 0.0078986");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.046789, -0.017999, -0.397579", \
            "0.092061, 0.026855, -0.356201", \
            "0.283975, 0.219483, -0.174744");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.218798, 0.168308, -0.002227", \
            "0.280435, 0.229645, 0.045624", \
            "0.773679, 0.72046, 0.463561");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.006452, 0.068224, 0.436723", \
            "-0.04116, 0.022125, 0.391448", \
            "-0.213728, -0.149902, 0.226015");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.155505, -0.10177, 0.197946", \
            "-0.218712, -0.1651, 0.134643", \
            "-0.688573, -0.630371, -0.311034");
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
            "0.00939327, 0.00925885, 0.0089641, 0.00891804, 0.00980599");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0174369, 0.0172478, 0.0170273, 0.0170517, 0.0179424");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00920695, 0.00908073, 0.00879899, 0.00874654, 0.00961479");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0172447, 0.0170473, 0.0168208, 0.0168499, 0.0177545");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.221745");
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
            "0.0205987, 0.0206777, 0.0208632, 0.0211507, 0.021364, 0.021465", \
            "0.0205097, 0.0205889, 0.020773, 0.0210596, 0.021275, 0.021377", \
            "0.0204517, 0.020533, 0.0206961, 0.0209579, 0.021189, 0.021312", \
            "0.0204243, 0.0204793, 0.02059, 0.0207906, 0.02104, 0.021227", \
            "0.0210439, 0.0210447, 0.0210888, 0.0212116, 0.021427, 0.021668");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0299937, 0.0300127, 0.0301412, 0.0304682, 0.0307689, 0.0309223", \
            "0.0298661, 0.0298848, 0.0300125, 0.0303405, 0.030642, 0.0307951", \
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
            "0.0294366, 0.0295076, 0.029661, 0.0298911, 0.030113, 0.030251", \
            "0.0293041, 0.029375, 0.0295283, 0.0297577, 0.02998, 0.030118", \
            "0.0290318, 0.0291049, 0.0292581, 0.0294869, 0.029706, 0.029843", \
            "0.0290637, 0.0291469, 0.0292934, 0.0295259, 0.02974, 0.029876", \
            "0.030112, 0.0301882, 0.0303424, 0.030579, 0.03079, 0.030924");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0312397, 0.0312902, 0.0314676, 0.0318211, 0.0320849, 0.0322058", \
            "0.0311027, 0.0311521, 0.0313306, 0.0316808, 0.031949, 0.0320687", \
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
            "0.140324, 0.153952, 0.188724, 0.281775, 0.545087, 1.46558", \
            "0.151228, 0.164855, 0.199623, 0.292668, 0.555985, 1.47649", \
            "0.18815, 0.201789, 0.236453, 0.329349, 0.592732, 1.51332", \
            "0.268641, 0.28328, 0.319514, 0.413588, 0.677226, 1.59805", \
            "0.369261, 0.388249, 0.431212, 0.530783, 0.795721, 1.71706");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039886, 0.052636, 0.089507, 0.203826, 0.56887, 1.88109", \
            "0.039895, 0.052684, 0.089534, 0.203827, 0.568873, 1.88109", \
            "0.040627, 0.053191, 0.089956, 0.203949, 0.568911, 1.8811", \
            "0.045687, 0.058092, 0.093473, 0.205766, 0.569082, 1.8811", \
            "0.062442, 0.074983, 0.108173, 0.213516, 0.57099, 1.88154");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.259213, 0.277348, 0.318554, 0.402496, 0.581697, 1.11527", \
            "0.272012, 0.290142, 0.331357, 0.415309, 0.594513, 1.12809", \
            "0.321876, 0.340045, 0.381173, 0.465123, 0.644384, 1.17798", \
            "0.48007, 0.498178, 0.539307, 0.623369, 0.80291, 1.33671", \
            "0.814673, 0.836381, 0.884219, 0.977421, 1.16529, 1.70199");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060818, 0.07197, 0.097401, 0.159519, 0.34257, 1.02122", \
            "0.060835, 0.072008, 0.097425, 0.159541, 0.342578, 1.02123", \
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
            "0.218214, 0.231808, 0.266442, 0.359267, 0.622626, 1.54328", \
            "0.229247, 0.242842, 0.277474, 0.370295, 0.633652, 1.5543", \
            "0.267552, 0.281183, 0.315805, 0.40858, 0.671909, 1.59255", \
            "0.33146, 0.345052, 0.379699, 0.472506, 0.735816, 1.65645", \
            "0.393644, 0.407285, 0.441939, 0.534752, 0.798077, 1.71875");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039991, 0.052741, 0.089628, 0.20391, 0.568881, 1.88109", \
            "0.040077, 0.052813, 0.089639, 0.20392, 0.568882, 1.88109", \
            "0.040882, 0.053375, 0.090021, 0.203982, 0.568917, 1.8811", \
            "0.041173, 0.053514, 0.089912, 0.204037, 0.568921, 1.8811", \
            "0.040657, 0.053244, 0.090068, 0.204023, 0.568964, 1.88113");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.280545, 0.298635, 0.339745, 0.423386, 0.602299, 1.13576", \
            "0.291501, 0.309578, 0.350681, 0.434324, 0.61324, 1.1467", \
            "0.328914, 0.346956, 0.388035, 0.471713, 0.650646, 1.1841", \
            "0.392972, 0.411067, 0.452138, 0.535799, 0.714786, 1.24826", \
            "0.457633, 0.47568, 0.516595, 0.600217, 0.779318, 1.31287");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059547, 0.070791, 0.096435, 0.158976, 0.342393, 1.0212", \
            "0.059559, 0.070812, 0.096466, 0.159, 0.342397, 1.0212", \
            "0.06001, 0.071059, 0.096799, 0.15927, 0.342512, 1.02123", \
            "0.059723, 0.071185, 0.096846, 0.159206, 0.342512, 1.02122", \
            "0.059539, 0.071085, 0.096871, 0.159288, 0.342567, 1.02125");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.012730485;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00855398;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0181059;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0162436;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0101222;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00855393;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0148033;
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
      capacitance : 0.0018252;
      rise_capacitance : 0.0018254;
      fall_capacitance : 0.0018251;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000160321, -0.000330942, -0.000480513, -0.000314978, 0.000713222");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00614591, 0.00593894, 0.00587859, 0.00608764, 0.00702672");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.109338, 0.079448, 0.170006", \
            "0.154585, 0.124816, 0.196686", \
            "0.344766, 0.305907, 0.313597");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.194225, 0.148562, 0.130862", \
            "0.255185, 0.209502, 0.175537", \
            "0.748687, 0.702148, 0.617371");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.074713, -0.04811, -0.054531", \
            "-0.121319, -0.094605, -0.096985", \
            "-0.286677, -0.252441, -0.237976");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.140985, -0.100912, -0.023216", \
            "-0.203883, -0.164184, -0.086914", \
            "-0.688573, -0.647216, -0.55841");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0020013;
      rise_capacitance : 0.0020008;
      fall_capacitance : 0.0020017;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0104705, 0.010328, 0.0100197, 0.00996686, 0.0108504");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0170894, 0.0168904, 0.0166629, 0.0166826, 0.0175642");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0102536, 0.0101217, 0.00982355, 0.00975861, 0.0106168");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0169312, 0.016724, 0.0164929, 0.0165215, 0.0174174");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.237859");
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
            "0.0205328, 0.0206042, 0.020778, 0.0210499, 0.021249, 0.021343", \
            "0.0204402, 0.0205115, 0.0206836, 0.0209549, 0.021156, 0.02125", \
            "0.0203793, 0.0204575, 0.0206036, 0.0208539, 0.021072, 0.021188", \
            "0.0203609, 0.0204088, 0.0205051, 0.0206988, 0.020942, 0.021122", \
            "0.0209731, 0.0209694, 0.0210074, 0.0211223, 0.021333, 0.02157");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0306661, 0.0306945, 0.0308349, 0.0311614, 0.0314483, 0.0315922", \
            "0.0305501, 0.030577, 0.0307168, 0.0310444, 0.0313319, 0.0314753", \
            "0.0304106, 0.0304406, 0.0305711, 0.0308854, 0.0311822, 0.0313349", \
            "0.0304464, 0.0304471, 0.0305165, 0.0307626, 0.031087, 0.0313029", \
            "0.0313843, 0.0313142, 0.0312543, 0.0313337, 0.0316026, 0.0318829");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.036913, 0.0369747, 0.0371288, 0.0373967, 0.03762, 0.037729", \
            "0.0367194, 0.0367813, 0.0369354, 0.0372034, 0.037427, 0.037536", \
            "0.0364551, 0.0365242, 0.0366742, 0.0369431, 0.037167, 0.037276", \
            "0.0364239, 0.0364888, 0.0366242, 0.0368794, 0.037114, 0.037236", \
            "0.0372472, 0.0372801, 0.0374004, 0.0376249, 0.037877, 0.038035");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0427584, 0.042792, 0.0429433, 0.0432552, 0.0435399, 0.0436847", \
            "0.0425507, 0.0425867, 0.0427337, 0.0430488, 0.043328, 0.0434744", \
            "0.0423188, 0.0423558, 0.0424996, 0.042816, 0.0430964, 0.0432424", \
            "0.0424777, 0.0425124, 0.0426562, 0.0429682, 0.0432515, 0.0434007", \
            "0.0436515, 0.0436876, 0.0438143, 0.0441118, 0.0444058, 0.0445741");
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
            "0.142111, 0.155776, 0.190607, 0.28349, 0.547028, 1.46775", \
            "0.152972, 0.166637, 0.201462, 0.294342, 0.557887, 1.47861", \
            "0.189103, 0.202769, 0.23749, 0.330241, 0.593862, 1.51467", \
            "0.269505, 0.284205, 0.320558, 0.414548, 0.678451, 1.59951", \
            "0.370764, 0.389853, 0.433029, 0.532722, 0.798105, 1.71968");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.040263, 0.052969, 0.089425, 0.203744, 0.569267, 1.88256", \
            "0.040359, 0.053034, 0.089452, 0.203758, 0.56927, 1.88256", \
            "0.040781, 0.053428, 0.089904, 0.203885, 0.569313, 1.88257", \
            "0.046098, 0.058443, 0.093497, 0.205731, 0.569471, 1.88257", \
            "0.062769, 0.07511, 0.108279, 0.213759, 0.571511, 1.883");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.253245, 0.271734, 0.313588, 0.399404, 0.581192, 1.11562", \
            "0.266147, 0.284644, 0.326494, 0.412321, 0.594114, 1.12855", \
            "0.316016, 0.334504, 0.376311, 0.462169, 0.644018, 1.17847", \
            "0.474037, 0.492552, 0.534271, 0.620221, 0.802384, 1.33705", \
            "0.805895, 0.827964, 0.876587, 0.972106, 1.16293, 1.70066");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060037, 0.071514, 0.097414, 0.161636, 0.344447, 1.01975", \
            "0.06007, 0.071532, 0.097448, 0.16165, 0.344452, 1.01975", \
            "0.060519, 0.071942, 0.097694, 0.161947, 0.344546, 1.01976", \
            "0.061323, 0.072797, 0.098697, 0.16259, 0.344768, 1.0198", \
            "0.079975, 0.091693, 0.117624, 0.179485, 0.355747, 1.02195");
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
            "0.238392, 0.252114, 0.287, 0.379965, 0.643611, 1.5644", \
            "0.250926, 0.264648, 0.299534, 0.392497, 0.656142, 1.57693", \
            "0.300908, 0.314621, 0.349492, 0.442428, 0.706059, 1.62684", \
            "0.443854, 0.457618, 0.492543, 0.585487, 0.849167, 1.77", \
            "0.708656, 0.72269, 0.757962, 0.851177, 1.11503, 2.03603");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.040775, 0.053433, 0.089757, 0.203864, 0.569269, 1.88256", \
            "0.040817, 0.053467, 0.089787, 0.203864, 0.569272, 1.88256", \
            "0.041548, 0.054134, 0.090139, 0.203987, 0.569304, 1.88257", \
            "0.042024, 0.054432, 0.09025, 0.204081, 0.569299, 1.88257", \
            "0.043823, 0.055838, 0.091257, 0.204624, 0.569415, 1.88259");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.318339, 0.336677, 0.378257, 0.463762, 0.6454, 1.1798", \
            "0.330779, 0.349116, 0.390696, 0.476203, 0.657843, 1.19224", \
            "0.380658, 0.398979, 0.440561, 0.526072, 0.707731, 1.24212", \
            "0.522119, 0.540376, 0.581895, 0.667343, 0.848997, 1.3834", \
            "0.783188, 0.801252, 0.842475, 0.927783, 1.10943, 1.64385");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059088, 0.070671, 0.096821, 0.161357, 0.344344, 1.01974", \
            "0.059106, 0.070703, 0.096858, 0.161374, 0.34435, 1.01974", \
            "0.059459, 0.070875, 0.097255, 0.161582, 0.344446, 1.01976", \
            "0.059233, 0.070647, 0.097129, 0.161505, 0.344422, 1.01976", \
            "0.058789, 0.070263, 0.096646, 0.161369, 0.344338, 1.01971");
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
            "-0.00344172, -0.00365053, -0.00384452, -0.00369038, -0.00257119");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0135195, 0.0132931, 0.0132078, 0.0134285, 0.0144743");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.153386");
        }
        fall_constraint (scalar) {
          values ("0.188053");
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
            "0.0167315, 0.0166325, 0.016511, 0.016483, 0.0171113");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0258859, 0.025737, 0.0255816, 0.0255975, 0.0263011");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000276267, -0.000447654, -0.000595954, -0.000425333, 0.000610291");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00613704, 0.00593047, 0.0058719, 0.00608312, 0.00702624");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.209862, 0.16702, 0.267865", \
            "0.255586, 0.212706, 0.311493", \
            "0.409609, 0.366698, 0.462279");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.208001, 0.237852, 0.468479", \
            "0.270817, 0.301055, 0.531036", \
            "0.720318, 0.74536, 0.968565");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.119763, -0.080306, -0.106397", \
            "-0.165405, -0.124816, -0.147339", \
            "-0.322476, -0.274413, -0.275146");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.169281, -0.215529, -0.444013", \
            "-0.231938, -0.278168, -0.506866", \
            "-0.661555, -0.709473, -0.940368");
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
            "0.00695248, 0.0070108, 0.0071033, 0.0071585, 0.007159, 0.007152", \
            "0.00661252, 0.0066694, 0.0067646, 0.0068352, 0.00684, 0.006829", \
            "0.0061503, 0.0061834, 0.0062695, 0.0063728, 0.006422, 0.006426", \
            "0.00627628, 0.0062836, 0.0063509, 0.006452, 0.006539, 0.006572", \
            "0.00827654, 0.0082609, 0.0082782, 0.0083357, 0.008416, 0.008459");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0244912, 0.024625, 0.0248608, 0.0250712, 0.0251649, 0.0251995", \
            "0.0240431, 0.0241746, 0.024414, 0.0246325, 0.0247276, 0.0247605", \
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
            "0.094938, 0.105033, 0.132428, 0.213031, 0.457709, 1.32071", \
            "0.104869, 0.114957, 0.142365, 0.223035, 0.467732, 1.33072", \
            "0.141503, 0.151663, 0.179104, 0.259885, 0.504764, 1.36781", \
            "0.203203, 0.214563, 0.243745, 0.325847, 0.571642, 1.43473", \
            "0.256273, 0.271567, 0.306808, 0.392052, 0.637543, 1.502");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.035501, 0.046148, 0.079009, 0.18909, 0.538074, 1.77328", \
            "0.035598, 0.046229, 0.079033, 0.189097, 0.538075, 1.77328", \
            "0.036843, 0.0475, 0.079698, 0.189245, 0.538088, 1.77328", \
            "0.044505, 0.053781, 0.084094, 0.191722, 0.538994, 1.77329", \
            "0.0633, 0.072581, 0.098902, 0.19674, 0.540234, 1.77479");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.101377, 0.109362, 0.129545, 0.182367, 0.331949, 0.85581", \
            "0.113808, 0.121792, 0.141982, 0.194827, 0.344413, 0.868273", \
            "0.163123, 0.171106, 0.191275, 0.244244, 0.393944, 0.917859", \
            "0.28918, 0.298746, 0.321915, 0.378112, 0.529034, 1.05294", \
            "0.507512, 0.521309, 0.552918, 0.619646, 0.775235, 1.30044");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.02661, 0.033137, 0.052196, 0.112927, 0.30906, 1.01495", \
            "0.026753, 0.033214, 0.052237, 0.112935, 0.309063, 1.01495", \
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
