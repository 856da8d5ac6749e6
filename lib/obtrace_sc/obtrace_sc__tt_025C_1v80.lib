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
   ob_inv_1: netlist Magic RC-extracted netlist of build/cells/ob_inv_1.gds; area from build/cells/ob_inv_1.lef.
   ob_dlxtp_1: netlist Magic RC-extracted netlist of build/cells/ob_dlxtp_1.gds; area from build/cells/ob_dlxtp_1.lef.
   ob_dlxtn_1: netlist Magic RC-extracted netlist of build/cells/ob_dlxtn_1.gds; area from build/cells/ob_dlxtn_1.lef.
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
            "0.0205994, 0.0206791, 0.0208643, 0.0211518, 0.021365, 0.021466", \
            "0.0205097, 0.0205889, 0.020773, 0.0210596, 0.021275, 0.021377", \
            "0.0204517, 0.020533, 0.0206961, 0.0209579, 0.021189, 0.021312", \
            "0.0204243, 0.0204793, 0.02059, 0.0207906, 0.02104, 0.021227", \
            "0.0210439, 0.0210447, 0.0210888, 0.0212116, 0.021427, 0.021668");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0299959, 0.0300153, 0.0301429, 0.0304719, 0.0307717, 0.030925", \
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
            "0.0294361, 0.0295073, 0.0296605, 0.0298906, 0.030113, 0.03025", \
            "0.0293041, 0.029375, 0.0295283, 0.0297577, 0.02998, 0.030118", \
            "0.0290318, 0.0291049, 0.0292581, 0.0294869, 0.029706, 0.029843", \
            "0.0290637, 0.0291469, 0.0292934, 0.0295259, 0.02974, 0.029876", \
            "0.030112, 0.0301882, 0.0303424, 0.030579, 0.03079, 0.030924");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0312398, 0.0312883, 0.0314662, 0.0318191, 0.0320847, 0.0322055", \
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
            "0.140348, 0.153976, 0.188749, 0.2818, 0.545113, 1.46561", \
            "0.151228, 0.164855, 0.199623, 0.292668, 0.555985, 1.47649", \
            "0.18815, 0.201789, 0.236453, 0.329349, 0.592732, 1.51332", \
            "0.268641, 0.28328, 0.319514, 0.413588, 0.677226, 1.59805", \
            "0.369261, 0.388249, 0.431212, 0.530783, 0.795721, 1.71706");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039842, 0.052615, 0.089493, 0.20382, 0.568868, 1.88109", \
            "0.039895, 0.052684, 0.089534, 0.203827, 0.568873, 1.88109", \
            "0.040627, 0.053191, 0.089956, 0.203949, 0.568911, 1.8811", \
            "0.045687, 0.058092, 0.093473, 0.205766, 0.569082, 1.8811", \
            "0.062442, 0.074983, 0.108173, 0.213516, 0.57099, 1.88154");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.259245, 0.27738, 0.318592, 0.402534, 0.58173, 1.11531", \
            "0.272012, 0.290142, 0.331357, 0.415309, 0.594513, 1.12809", \
            "0.321876, 0.340045, 0.381173, 0.465123, 0.644384, 1.17798", \
            "0.48007, 0.498178, 0.539307, 0.623369, 0.80291, 1.33671", \
            "0.814673, 0.836381, 0.884219, 0.977421, 1.16529, 1.70199");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060808, 0.071964, 0.097389, 0.159507, 0.342564, 1.02122", \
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
            "0.218233, 0.231826, 0.26646, 0.359286, 0.622645, 1.5433", \
            "0.229247, 0.242842, 0.277474, 0.370295, 0.633652, 1.5543", \
            "0.267552, 0.281183, 0.315805, 0.40858, 0.671909, 1.59255", \
            "0.33146, 0.345052, 0.379699, 0.472506, 0.735816, 1.65645", \
            "0.393644, 0.407285, 0.441939, 0.534752, 0.798077, 1.71875");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039945, 0.052719, 0.089613, 0.203906, 0.56888, 1.88109", \
            "0.040077, 0.052813, 0.089639, 0.20392, 0.568882, 1.88109", \
            "0.040882, 0.053375, 0.090021, 0.203982, 0.568917, 1.8811", \
            "0.041173, 0.053514, 0.089912, 0.204037, 0.568921, 1.8811", \
            "0.040657, 0.053244, 0.090068, 0.204023, 0.568964, 1.88113");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.280592, 0.298677, 0.339786, 0.423422, 0.602331, 1.13579", \
            "0.291501, 0.309578, 0.350681, 0.434324, 0.61324, 1.1467", \
            "0.328914, 0.346956, 0.388035, 0.471713, 0.650646, 1.1841", \
            "0.392972, 0.411067, 0.452138, 0.535799, 0.714786, 1.24826", \
            "0.457633, 0.47568, 0.516595, 0.600217, 0.779318, 1.31287");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059533, 0.070777, 0.09642, 0.158963, 0.342389, 1.0212", \
            "0.059559, 0.070812, 0.096466, 0.159, 0.342397, 1.0212", \
            "0.06001, 0.071059, 0.096799, 0.15927, 0.342512, 1.02123", \
            "0.059723, 0.071185, 0.096846, 0.159206, 0.342512, 1.02122", \
            "0.059539, 0.071085, 0.096871, 0.159288, 0.342567, 1.02125");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.012779943;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00860199;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0181547;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0162924;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0101734;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00860517;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.014852;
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
      capacitance : 0.0018154;
      rise_capacitance : 0.0018151;
      fall_capacitance : 0.0018157;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00050317, 0.000357496, 0.000188063, 0.000302158, 0.00125573");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00717319, 0.00695001, 0.00685351, 0.00702588, 0.00789498");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.107849, 0.077731, 0.161198", \
            "0.153783, 0.123443, 0.189636", \
            "0.343415, 0.305175, 0.311034");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.201299, 0.155429, 0.134776", \
            "0.261999, 0.216368, 0.180573", \
            "0.758143, 0.712402, 0.630189");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.074341, -0.046823, -0.04866", \
            "-0.12172, -0.094147, -0.092957", \
            "-0.286002, -0.253173, -0.237976");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.149176, -0.109496, -0.032024", \
            "-0.212299, -0.172424, -0.095978", \
            "-0.700056, -0.659667, -0.575074");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019412;
      rise_capacitance : 0.0019416;
      fall_capacitance : 0.0019408;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00878515, 0.00864725, 0.00834255, 0.00829221, 0.00917867");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0172899, 0.0170895, 0.0168667, 0.0168952, 0.0177903");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00855947, 0.00843095, 0.00813887, 0.00807954, 0.00894383");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0171344, 0.0169274, 0.0167014, 0.0167353, 0.0176433");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.232976");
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
            "0.0202886, 0.0203735, 0.0205656, 0.0208594, 0.021077, 0.02118", \
            "0.0201996, 0.0202847, 0.0204754, 0.0207681, 0.020988, 0.021091", \
            "0.0201432, 0.0202301, 0.0204009, 0.0206691, 0.020904, 0.021029", \
            "0.020109, 0.0201695, 0.0202883, 0.0204945, 0.020747, 0.020935", \
            "0.0207528, 0.020759, 0.0208084, 0.0209347, 0.021152, 0.021395");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0300539, 0.0300795, 0.0302161, 0.0305481, 0.0308445, 0.0309948", \
            "0.0299218, 0.0299468, 0.0300841, 0.0304151, 0.0307133, 0.0308634", \
            "0.029774, 0.0297984, 0.0299284, 0.0302483, 0.0305547, 0.0307147", \
            "0.0298196, 0.0298184, 0.0298876, 0.0301322, 0.0304613, 0.0306826", \
            "0.0308114, 0.0307372, 0.0306694, 0.0307359, 0.0309988, 0.0312794");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0362587, 0.0363354, 0.0365133, 0.0368057, 0.037033, 0.037136", \
            "0.0360582, 0.036135, 0.0363122, 0.0366047, 0.036833, 0.036936", \
            "0.0358148, 0.035889, 0.0360623, 0.0363501, 0.036579, 0.036683", \
            "0.0357489, 0.0358216, 0.0359824, 0.0362578, 0.036502, 0.036625", \
            "0.036618, 0.0366632, 0.0367942, 0.0370342, 0.037297, 0.037458");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0411818, 0.0412225, 0.0413821, 0.0417065, 0.0419928, 0.0421373", \
            "0.0409694, 0.0410109, 0.041168, 0.0414933, 0.0417766, 0.0419225", \
            "0.0407335, 0.0407772, 0.0409366, 0.0412607, 0.0415447, 0.0416902", \
            "0.0408771, 0.0409191, 0.0410791, 0.0414006, 0.0416863, 0.0418357", \
            "0.0420073, 0.0420455, 0.0421883, 0.0425064, 0.0428065, 0.0429747");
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
            "0.140552, 0.154258, 0.189215, 0.281685, 0.545086, 1.46609", \
            "0.151388, 0.165093, 0.200043, 0.29251, 0.555916, 1.47692", \
            "0.188161, 0.20188, 0.236717, 0.329048, 0.592517, 1.5136", \
            "0.268494, 0.283211, 0.319623, 0.413122, 0.676848, 1.59817", \
            "0.368995, 0.388089, 0.431243, 0.530223, 0.795279, 1.71712");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039818, 0.052721, 0.089149, 0.203156, 0.56934, 1.8832", \
            "0.039855, 0.052803, 0.089192, 0.203165, 0.569343, 1.8832", \
            "0.0406, 0.053259, 0.089655, 0.203284, 0.569384, 1.88321", \
            "0.045624, 0.058178, 0.093157, 0.205108, 0.569556, 1.88321", \
            "0.062363, 0.075097, 0.107729, 0.212873, 0.571486, 1.88365");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.256774, 0.275184, 0.316753, 0.399618, 0.579048, 1.1126", \
            "0.269521, 0.287938, 0.329503, 0.412381, 0.591815, 1.12537", \
            "0.319449, 0.337809, 0.379334, 0.462224, 0.641705, 1.17528", \
            "0.478227, 0.496632, 0.538082, 0.621114, 0.800886, 1.33467", \
            "0.813906, 0.836016, 0.884245, 0.976347, 1.16462, 1.70131");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.061441, 0.072664, 0.096928, 0.158298, 0.342559, 1.02023", \
            "0.061468, 0.072701, 0.096951, 0.15833, 0.342571, 1.02023", \
            "0.061863, 0.072945, 0.097394, 0.158621, 0.342688, 1.02025", \
            "0.062859, 0.073954, 0.098065, 0.159298, 0.342876, 1.02027", \
            "0.082682, 0.093897, 0.117078, 0.175924, 0.353693, 1.02232");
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
            "0.232497, 0.24624, 0.281243, 0.373788, 0.637239, 1.55824", \
            "0.245028, 0.25877, 0.293771, 0.386316, 0.649763, 1.57076", \
            "0.294963, 0.308718, 0.343716, 0.436227, 0.699655, 1.62065", \
            "0.438337, 0.452177, 0.487204, 0.579726, 0.843237, 1.7643", \
            "0.704053, 0.718121, 0.753482, 0.846318, 1.11004, 2.03128");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.040236, 0.0531, 0.08941, 0.203256, 0.569345, 1.8832", \
            "0.040305, 0.053198, 0.089441, 0.203267, 0.569347, 1.8832", \
            "0.041506, 0.053943, 0.089722, 0.203368, 0.569367, 1.88322", \
            "0.041382, 0.054046, 0.090111, 0.203441, 0.56939, 1.88321", \
            "0.043022, 0.055635, 0.091315, 0.20415, 0.569524, 1.88322");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.311076, 0.329282, 0.370511, 0.452944, 0.632131, 1.16562", \
            "0.323492, 0.341707, 0.382919, 0.465365, 0.644553, 1.17805", \
            "0.373323, 0.391559, 0.432728, 0.515243, 0.694446, 1.22793", \
            "0.514786, 0.532948, 0.574008, 0.656439, 0.835617, 1.36911", \
            "0.77512, 0.792926, 0.833647, 0.915846, 1.09501, 1.62854");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059958, 0.071344, 0.095982, 0.157825, 0.342384, 1.0202", \
            "0.060004, 0.071383, 0.096012, 0.157862, 0.342397, 1.02021", \
            "0.060154, 0.071771, 0.096388, 0.158054, 0.342465, 1.02021", \
            "0.059717, 0.071429, 0.096187, 0.157938, 0.342435, 1.02021", \
            "0.059062, 0.070374, 0.095601, 0.15781, 0.342418, 1.02021");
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
