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
    cell_leakage_power : 0.01275755;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00857966;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0181341;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.016272;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0101503;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00857984;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0148294;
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
      capacitance : 0.0018065;
      rise_capacitance : 0.0018067;
      fall_capacitance : 0.0018063;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000088667, -0.000078179, -0.000229905, -0.000066692, 0.000959881");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00594076, 0.00573309, 0.00566869, 0.00587519, 0.00680486");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.043625, -0.021693, -0.39115", \
            "0.087133, 0.021556, -0.352636", \
            "0.263896, 0.199266, -0.188854");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.195394, 0.146537, -0.012239", \
            "0.256949, 0.207608, 0.035454", \
            "0.734275, 0.682078, 0.436649");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.009401, 0.071696, 0.430705", \
            "-0.036902, 0.026791, 0.387748", \
            "-0.195092, -0.130663, 0.239383");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.13485, -0.080859, 0.211969", \
            "-0.198052, -0.144172, 0.148872", \
            "-0.656623, -0.59742, -0.290765");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019221;
      rise_capacitance : 0.0019202;
      fall_capacitance : 0.001924;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0113119, 0.0111635, 0.0109043, 0.0109104, 0.0118322");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0159406, 0.0157416, 0.0155348, 0.0156023, 0.0165207");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0111333, 0.0109947, 0.010746, 0.0107415, 0.0116397");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0157472, 0.0155392, 0.0153317, 0.0154076, 0.0163422");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.208119");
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
            "0.0190159, 0.0190436, 0.019056, 0.0189319, 0.018808, 0.018711", \
            "0.0189247, 0.0189522, 0.0189673, 0.0188749, 0.018729, 0.01863", \
            "0.0188822, 0.0189183, 0.0189435, 0.018893, 0.018766, 0.01866", \
            "0.0188668, 0.0188737, 0.018907, 0.0189016, 0.018818, 0.018706", \
            "0.019556, 0.0195494, 0.0195433, 0.0195426, 0.019493, 0.019375");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0277521, 0.0277363, 0.0277136, 0.027662, 0.0275596, 0.0275039", \
            "0.0276284, 0.0276119, 0.0275919, 0.0275351, 0.0274511, 0.0273968", \
            "0.0274909, 0.0274763, 0.0274554, 0.0274142, 0.0273471, 0.027293", \
            "0.0275592, 0.0275325, 0.0275033, 0.0274706, 0.0274211, 0.0273654", \
            "0.02856, 0.0284829, 0.0283774, 0.0282852, 0.0282054, 0.0281083");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0302575, 0.0302948, 0.0303447, 0.0303684, 0.030413, 0.030302", \
            "0.0301096, 0.0301472, 0.0302065, 0.0302407, 0.030254, 0.030154", \
            "0.0299219, 0.0299605, 0.0300173, 0.0300469, 0.030061, 0.029992", \
            "0.0300348, 0.0300784, 0.0301335, 0.0301681, 0.030176, 0.030152", \
            "0.0311043, 0.0311439, 0.0312037, 0.0312519, 0.031254, 0.031249");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0322321, 0.0322582, 0.0323363, 0.0324943, 0.0326784, 0.0327407", \
            "0.0320765, 0.0321006, 0.0321896, 0.0323539, 0.0325261, 0.0325947", \
            "0.0317132, 0.0317315, 0.0318178, 0.0319769, 0.0321753, 0.0322784", \
            "0.0315653, 0.0315883, 0.0316703, 0.0318318, 0.0320655, 0.0322639", \
            "0.0324249, 0.0324499, 0.0325179, 0.0326658, 0.0329114, 0.0332516");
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
            "0.133733, 0.146163, 0.17828, 0.267324, 0.52954, 1.45332", \
            "0.144567, 0.156998, 0.189145, 0.27833, 0.540561, 1.46433", \
            "0.18056, 0.192986, 0.225164, 0.314497, 0.576817, 1.50054", \
            "0.257758, 0.271321, 0.305347, 0.396395, 0.65915, 1.5828", \
            "0.350964, 0.368584, 0.409168, 0.506106, 0.770387, 1.69431");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.040264, 0.052359, 0.087757, 0.204559, 0.575369, 1.90011", \
            "0.040282, 0.052399, 0.087766, 0.204551, 0.57537, 1.90011", \
            "0.040885, 0.052757, 0.088063, 0.204591, 0.57539, 1.90012", \
            "0.046208, 0.057777, 0.091967, 0.206462, 0.575621, 1.90012", \
            "0.063081, 0.074641, 0.106417, 0.214294, 0.577378, 1.90057");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.238748, 0.255307, 0.293464, 0.374602, 0.551242, 1.08341", \
            "0.251577, 0.268136, 0.306343, 0.387602, 0.564379, 1.09655", \
            "0.301509, 0.318051, 0.356238, 0.43763, 0.614471, 1.14664", \
            "0.458494, 0.475221, 0.513695, 0.595363, 0.772366, 1.30454", \
            "0.781488, 0.801864, 0.847338, 0.939014, 1.12474, 1.65969");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060916, 0.07138, 0.096406, 0.160073, 0.341829, 1.02136", \
            "0.060936, 0.071397, 0.096424, 0.160051, 0.341828, 1.02136", \
            "0.061245, 0.07161, 0.096672, 0.160267, 0.341856, 1.02136", \
            "0.062725, 0.073047, 0.097585, 0.160491, 0.341993, 1.02139", \
            "0.082516, 0.093071, 0.117363, 0.178151, 0.353322, 1.02362");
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
            "0.219946, 0.232441, 0.264791, 0.354464, 0.617437, 1.54116", \
            "0.230981, 0.243479, 0.275845, 0.365591, 0.628569, 1.55235", \
            "0.268656, 0.281183, 0.313539, 0.40325, 0.666194, 1.5901", \
            "0.32856, 0.341063, 0.373431, 0.463169, 0.726093, 1.65019", \
            "0.384107, 0.396641, 0.429035, 0.518831, 0.781743, 1.70596");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.040389, 0.052419, 0.087724, 0.204467, 0.575346, 1.90011", \
            "0.040424, 0.052477, 0.087737, 0.204464, 0.575345, 1.90011", \
            "0.041024, 0.053094, 0.087888, 0.204555, 0.575364, 1.90012", \
            "0.040925, 0.052876, 0.087946, 0.204585, 0.575347, 1.90012", \
            "0.040951, 0.053082, 0.087963, 0.204555, 0.575401, 1.90014");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.27319, 0.289691, 0.327967, 0.409374, 0.586074, 1.11754", \
            "0.284084, 0.30058, 0.338877, 0.420367, 0.597093, 1.12858", \
            "0.320715, 0.337152, 0.375403, 0.456964, 0.633797, 1.16537", \
            "0.380856, 0.397366, 0.435572, 0.517164, 0.69411, 1.22591", \
            "0.438834, 0.455347, 0.49348, 0.574997, 0.752024, 1.28421");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059002, 0.069585, 0.094765, 0.158693, 0.341222, 1.02131", \
            "0.059014, 0.069595, 0.094769, 0.158709, 0.341213, 1.02131", \
            "0.059323, 0.069815, 0.095083, 0.158928, 0.341259, 1.02131", \
            "0.059103, 0.069764, 0.095208, 0.158906, 0.341271, 1.02131", \
            "0.059077, 0.069813, 0.095062, 0.15907, 0.341295, 1.02132");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.012706397;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00852852;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0180829;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0162272;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0100959;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00852876;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0147751;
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
      capacitance : 0.0018416;
      rise_capacitance : 0.001842;
      fall_capacitance : 0.0018412;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000053225, -0.00011417, -0.000265417, -0.000102236, 0.000923565");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00598921, 0.00578239, 0.00571819, 0.00592236, 0.00685443");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.094391, 0.065606, 0.151273", \
            "0.139583, 0.110521, 0.175077", \
            "0.312828, 0.273782, 0.277026");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.172369, 0.127322, 0.110978", \
            "0.232862, 0.187586, 0.151305", \
            "0.710305, 0.663692, 0.568409");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.063204, -0.035975, -0.03175", \
            "-0.10989, -0.081969, -0.07373", \
            "-0.259464, -0.224843, -0.20288");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.124136, -0.082705, 0.006868", \
            "-0.187282, -0.14569, -0.057033", \
            "-0.658026, -0.615344, -0.516611");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019622;
      rise_capacitance : 0.0019624;
      fall_capacitance : 0.0019621;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00976512, 0.00964494, 0.00941084, 0.00938954, 0.0102592");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0180944, 0.017905, 0.0176894, 0.017738, 0.0186261");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00954208, 0.00942821, 0.00920225, 0.00917154, 0.0100173");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0179462, 0.0177495, 0.0175322, 0.0175865, 0.0184858");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.219552");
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
            "0.0188396, 0.0188731, 0.0188886, 0.0187755, 0.018656, 0.018564", \
            "0.0187465, 0.0187796, 0.0188014, 0.018711, 0.018569, 0.018473", \
            "0.0187006, 0.018736, 0.0187709, 0.0187262, 0.018603, 0.018499", \
            "0.0186964, 0.0187049, 0.0187452, 0.0187467, 0.018669, 0.018562", \
            "0.0193964, 0.0193862, 0.0193859, 0.0193881, 0.019343, 0.019234");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0273778, 0.0273663, 0.0273491, 0.0272942, 0.0271858, 0.0271249", \
            "0.0272504, 0.0272386, 0.0272244, 0.0271686, 0.0270777, 0.0270176", \
            "0.027114, 0.027101, 0.0270896, 0.0270518, 0.0269792, 0.0269171", \
            "0.0271925, 0.0271684, 0.0271394, 0.0271116, 0.0270626, 0.0269997", \
            "0.028211, 0.0281343, 0.0280311, 0.0279421, 0.0278643, 0.0277628");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0362063, 0.0362507, 0.0363404, 0.0364599, 0.036498, 0.036367", \
            "0.0360154, 0.0360601, 0.036148, 0.0362554, 0.036299, 0.03618", \
            "0.035806, 0.0358362, 0.0359252, 0.0360301, 0.036083, 0.036", \
            "0.0357554, 0.0357908, 0.0358752, 0.0359798, 0.036042, 0.036024", \
            "0.0366018, 0.036619, 0.0366876, 0.0367824, 0.036855, 0.036878");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0405575, 0.0405662, 0.0406169, 0.0407188, 0.0408738, 0.0409587", \
            "0.0403597, 0.0403711, 0.0404182, 0.0405176, 0.040674, 0.0407716", \
            "0.0401446, 0.0401542, 0.0401955, 0.0402971, 0.0404848, 0.040623", \
            "0.0403468, 0.040357, 0.0404002, 0.040484, 0.0406738, 0.0409137", \
            "0.0415414, 0.0415538, 0.0415943, 0.0416549, 0.0418053, 0.0421563");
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
            "0.130931, 0.143268, 0.175219, 0.263497, 0.524883, 1.44545", \
            "0.141781, 0.154116, 0.186099, 0.274519, 0.535922, 1.45647", \
            "0.177716, 0.190068, 0.222078, 0.310649, 0.572157, 1.49266", \
            "0.25426, 0.267779, 0.301626, 0.391875, 0.653806, 1.57425", \
            "0.34585, 0.363381, 0.403729, 0.499681, 0.763066, 1.68375");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.039648, 0.051765, 0.086463, 0.202423, 0.570601, 1.88465", \
            "0.039685, 0.051814, 0.086454, 0.202417, 0.570603, 1.88465", \
            "0.040536, 0.052551, 0.086732, 0.20248, 0.570626, 1.88466", \
            "0.045555, 0.057074, 0.090279, 0.204321, 0.570858, 1.88466", \
            "0.062313, 0.074099, 0.10482, 0.211907, 0.572544, 1.88509");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.234815, 0.251427, 0.289561, 0.369225, 0.545296, 1.0786", \
            "0.247605, 0.264217, 0.302405, 0.3822, 0.558415, 1.09172", \
            "0.297543, 0.314134, 0.352311, 0.432253, 0.608537, 1.14183", \
            "0.454316, 0.471146, 0.509535, 0.589806, 0.766283, 1.29959", \
            "0.775202, 0.7957, 0.841115, 0.931373, 1.11664, 1.6527");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060264, 0.070801, 0.095059, 0.158217, 0.342936, 1.03023", \
            "0.060299, 0.070815, 0.09506, 0.158177, 0.34292, 1.03023", \
            "0.060787, 0.071265, 0.095428, 0.158349, 0.342984, 1.03024", \
            "0.062039, 0.072452, 0.096202, 0.158812, 0.343055, 1.03025", \
            "0.082305, 0.092658, 0.115876, 0.176219, 0.354361, 1.03246");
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
            "0.228862, 0.241354, 0.273749, 0.363058, 0.62524, 1.54566", \
            "0.241507, 0.253998, 0.28642, 0.375807, 0.638085, 1.55855", \
            "0.29158, 0.304074, 0.336482, 0.425851, 0.688134, 1.60875", \
            "0.436608, 0.449186, 0.48168, 0.57111, 0.833459, 1.75435", \
            "0.706304, 0.71917, 0.752114, 0.841986, 1.1045, 2.02557");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.040116, 0.052109, 0.086602, 0.202401, 0.570577, 1.88465", \
            "0.040124, 0.052171, 0.086618, 0.202398, 0.570573, 1.88465", \
            "0.04103, 0.052653, 0.086992, 0.202474, 0.57058, 1.88466", \
            "0.041401, 0.053134, 0.087227, 0.202562, 0.570614, 1.88466", \
            "0.043358, 0.054869, 0.088535, 0.203215, 0.57075, 1.88467");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.305404, 0.321834, 0.35983, 0.43961, 0.615743, 1.14837", \
            "0.317997, 0.334428, 0.372452, 0.452313, 0.628558, 1.16121", \
            "0.36802, 0.384431, 0.422452, 0.502392, 0.678728, 1.21148", \
            "0.511996, 0.528303, 0.566198, 0.646021, 0.822355, 1.35537", \
            "0.777687, 0.793861, 0.831396, 0.910877, 1.08702, 1.6203");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.058519, 0.069193, 0.093704, 0.157151, 0.342446, 1.03019", \
            "0.058547, 0.069221, 0.093723, 0.157159, 0.342437, 1.03019", \
            "0.059085, 0.069678, 0.094076, 0.157341, 0.342514, 1.0302", \
            "0.058573, 0.06919, 0.093916, 0.157262, 0.342485, 1.03019", \
            "0.057493, 0.068224, 0.093224, 0.156972, 0.342386, 1.03016");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.013993533;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.00596981;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0180948;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0213473;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.0152223;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.00854299;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.014784;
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
      capacitance : 0.0067152;
      rise_capacitance : 0.0067193;
      fall_capacitance : 0.0067111;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.0033702, -0.00356229, -0.00377492, -0.00364805, -0.00255923");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.014147, 0.0139077, 0.0137906, 0.0139918, 0.0150021");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.144055");
        }
        fall_constraint (scalar) {
          values ("0.172619");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0020016;
      rise_capacitance : 0.0020017;
      fall_capacitance : 0.0020016;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0161397, 0.0160423, 0.0159047, 0.0158683, 0.0165115");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0224394, 0.0222859, 0.0221198, 0.0221396, 0.0228527");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00006961, -0.000237346, -0.000393501, -0.000233527, 0.000792151");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00611193, 0.00590125, 0.00583432, 0.00603623, 0.00696112");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.200428, 0.160451, 0.269806", \
            "0.245783, 0.206051, 0.313356", \
            "0.387897, 0.347681, 0.453423");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.192935, 0.22545, 0.448806", \
            "0.255487, 0.288003, 0.511671", \
            "0.694639, 0.722311, 0.943334");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.106542, -0.07084, -0.094513", \
            "-0.152122, -0.115367, -0.13642", \
            "-0.296696, -0.252158, -0.253225");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.160796, -0.205848, -0.425336", \
            "-0.223437, -0.268561, -0.488211", \
            "-0.64317, -0.690352, -0.916041");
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
            "0.00582927, 0.0059196, 0.0060609, 0.0061197, 0.00614, 0.006116", \
            "0.00549437, 0.0055748, 0.005705, 0.0057903, 0.005784, 0.00576", \
            "0.00499086, 0.005058, 0.0051551, 0.00528, 0.00534, 0.005341", \
            "0.00514113, 0.0051747, 0.0052405, 0.0053601, 0.005464, 0.005504", \
            "0.00717448, 0.0071689, 0.0071846, 0.0072539, 0.00735, 0.007404");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0240727, 0.0242393, 0.0245013, 0.0246907, 0.0247807, 0.0248005", \
            "0.0235971, 0.0237491, 0.0240113, 0.024218, 0.0242785, 0.0242976", \
            "0.0231524, 0.0232779, 0.0234923, 0.0237528, 0.0239013, 0.0239487", \
            "0.0233945, 0.0234531, 0.0236215, 0.0238964, 0.0241393, 0.0242543", \
            "0.0253853, 0.0253882, 0.0254588, 0.0256702, 0.0259489, 0.0261453");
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
            "0.084853, 0.095261, 0.122992, 0.203978, 0.449493, 1.31607", \
            "0.094897, 0.105258, 0.132942, 0.214055, 0.45973, 1.32631", \
            "0.13082, 0.141296, 0.168964, 0.25021, 0.496183, 1.36286", \
            "0.187542, 0.199213, 0.228487, 0.310929, 0.557958, 1.4247", \
            "0.231737, 0.247666, 0.283245, 0.368558, 0.615179, 1.48342");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.032114, 0.042931, 0.07637, 0.187951, 0.54003, 1.78587", \
            "0.032129, 0.042934, 0.076382, 0.187961, 0.540031, 1.78587", \
            "0.034288, 0.044628, 0.07704, 0.188095, 0.540059, 1.78588", \
            "0.041353, 0.051103, 0.081502, 0.190341, 0.541044, 1.78588", \
            "0.060286, 0.069636, 0.095898, 0.194904, 0.542182, 1.78745");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.091672, 0.099702, 0.119611, 0.171774, 0.320937, 0.844555", \
            "0.104109, 0.112111, 0.132014, 0.184236, 0.333523, 0.857138", \
            "0.153673, 0.161658, 0.181522, 0.233897, 0.383345, 0.907022", \
            "0.274902, 0.284817, 0.307767, 0.363274, 0.513997, 1.03762", \
            "0.484757, 0.498682, 0.529968, 0.595302, 0.749718, 1.27473");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.024193, 0.030672, 0.049664, 0.110759, 0.307185, 1.01119", \
            "0.024316, 0.030796, 0.049741, 0.11078, 0.307177, 1.01118", \
            "0.025754, 0.032135, 0.050602, 0.111036, 0.307184, 1.0112", \
            "0.035579, 0.041025, 0.058536, 0.115868, 0.308454, 1.01121", \
            "0.054677, 0.062137, 0.080105, 0.131737, 0.313928, 1.01316");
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
