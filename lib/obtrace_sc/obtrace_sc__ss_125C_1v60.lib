/* Obtrace standard cells, corner ss_125C_1v60: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss, 125 C, 1.6 V.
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
library (obtrace_sc__ss_125C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.6;
  operating_conditions (ss_125C_1v60) {
    process : 1;
    temperature : 125;
    voltage : 1.6;
  }
  default_operating_conditions : ss_125C_1v60;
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
    cell_leakage_power : 0.02303365;
    leakage_power () {
      when : "!A";
      value : 0.0195185;
    }
    leakage_power () {
      when : "A";
      value : 0.0265488;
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
      capacitance : 0.0025375;
      rise_capacitance : 0.0025363;
      fall_capacitance : 0.0025388;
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
            "0.0061568, 0.0062378, 0.0063167, 0.0063614, 0.006378, 0.006384", \
            "0.00589937, 0.0059987, 0.0061542, 0.0062865, 0.006349, 0.006373", \
            "0.00576584, 0.00579802, 0.0059049, 0.0060992, 0.006257, 0.006335", \
            "0.00590932, 0.00589203, 0.0058868, 0.0059472, 0.006115, 0.006277", \
            "0.00674491, 0.0066393, 0.0064563, 0.0062359, 0.006123, 0.0062");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "-0.000364927, -0.000293292, -0.000225627, -0.000189096, -0.000175405, -0.000170873", \
            "-0.000683289, -0.000556149, -0.000379927, -0.000251744, -0.000197018, -0.000175764", \
            "-0.00095234, -0.000876622, -0.000688067, -0.000431187, -0.000269242, -0.000198732", \
            "-0.000892971, -0.000894357, -0.000851773, -0.000679004, -0.000429759, -0.00026181", \
            "-0.000069232, -0.000174979, -0.000352869, -0.000520059, -0.000505276, -0.000338152");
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
            "0.034063, 0.044853, 0.076783, 0.178236, 0.490699, 1.593", \
            "0.046933, 0.057778, 0.090149, 0.192145, 0.504898, 1.60731", \
            "0.091094, 0.106774, 0.141733, 0.243969, 0.557278, 1.66003", \
            "0.171306, 0.204413, 0.275711, 0.411576, 0.724985, 1.82817", \
            "0.301801, 0.364213, 0.502672, 0.768447, 1.20554, 2.30945");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.028796, 0.043189, 0.08776, 0.23198, 0.677706, 2.25087", \
            "0.028864, 0.043233, 0.087787, 0.23199, 0.677717, 2.25087", \
            "0.050531, 0.059689, 0.093302, 0.232071, 0.67773, 2.25088", \
            "0.106063, 0.124689, 0.16555, 0.265797, 0.677745, 2.25087", \
            "0.211883, 0.249933, 0.329659, 0.478694, 0.788307, 2.25088");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.027411, 0.035309, 0.05869, 0.133018, 0.361989, 1.16976", \
            "0.038655, 0.04678, 0.070637, 0.145396, 0.374563, 1.18241", \
            "0.069596, 0.083712, 0.115448, 0.19131, 0.420885, 1.22894", \
            "0.114201, 0.142386, 0.204994, 0.329233, 0.569329, 1.37741", \
            "0.158535, 0.211246, 0.328726, 0.560513, 0.959467, 1.8032");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.019688, 0.029662, 0.060596, 0.160788, 0.470529, 1.56377", \
            "0.020495, 0.029735, 0.060636, 0.160805, 0.470534, 1.56377", \
            "0.041295, 0.050346, 0.072208, 0.161337, 0.470569, 1.56378", \
            "0.088099, 0.104458, 0.14137, 0.219916, 0.477172, 1.56378", \
            "0.183029, 0.214185, 0.281219, 0.41348, 0.660814, 1.57693");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 19.1808;
    cell_leakage_power : 0.126268;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.127708;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.123825;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.123154;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.118002;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.127407;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.137512;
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
      capacitance : 0.0020693;
      rise_capacitance : 0.0020705;
      fall_capacitance : 0.0020681;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000094032, -0.000108987, -0.000319818, -0.000302771, 0.000223181");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00574547, 0.00557913, 0.00546666, 0.00553666, 0.00603947");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.077201, 0.009416, -0.398841", \
            "0.129835, 0.062722, -0.347049", \
            "0.480099, 0.414472, -0.018832");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.229087, 0.176074, 0.089969", \
            "0.291439, 0.238567, 0.137699", \
            "0.743949, 0.688829, 0.50265");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.008396, 0.053315, 0.463284", \
            "-0.066103, -0.0022, 0.406257", \
            "-0.402473, -0.337317, 0.08373");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.158449, -0.109435, 0.151385", \
            "-0.222884, -0.173994, 0.08714", \
            "-0.666994, -0.6145, -0.343692");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0018895;
      rise_capacitance : 0.0018889;
      fall_capacitance : 0.0018901;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00991241, 0.00981812, 0.00960502, 0.00947073, 0.00976876");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0125302, 0.0124233, 0.0122537, 0.0121548, 0.0124363");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00976572, 0.00967609, 0.00947226, 0.00933577, 0.00962308");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0123052, 0.0121913, 0.0120169, 0.0119216, 0.0122132");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.292396");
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
            "0.0152976, 0.0153231, 0.0153622, 0.0153819, 0.015326, 0.015286", \
            "0.0151648, 0.0151948, 0.0152365, 0.015237, 0.015185, 0.015145", \
            "0.0150286, 0.0150552, 0.0151011, 0.0151159, 0.015079, 0.015039", \
            "0.0149449, 0.0149741, 0.0150145, 0.015048, 0.015043, 0.015014", \
            "0.0152336, 0.01524, 0.0152605, 0.0152918, 0.015309, 0.015296");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0230256, 0.0230509, 0.023115, 0.0231982, 0.023239, 0.0232532", \
            "0.02294, 0.0229633, 0.0230291, 0.0231169, 0.02316, 0.0231738", \
            "0.0228333, 0.0228551, 0.0229145, 0.0230139, 0.0230697, 0.0230863", \
            "0.0227678, 0.0227799, 0.0228231, 0.0229239, 0.0230164, 0.0230563", \
            "0.0231182, 0.0231044, 0.0231021, 0.0231593, 0.0232622, 0.0233318");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.025122, 0.0251479, 0.0252051, 0.0252969, 0.025349, 0.025266", \
            "0.025026, 0.0250593, 0.0251222, 0.025193, 0.025247, 0.02517", \
            "0.0248203, 0.0248501, 0.0249137, 0.0249852, 0.025044, 0.024988", \
            "0.0247546, 0.0247896, 0.0248513, 0.0249243, 0.024982, 0.024969", \
            "0.0251553, 0.0251863, 0.0252492, 0.0253267, 0.025382, 0.025407");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.026551, 0.0265888, 0.0266932, 0.0269256, 0.0271018, 0.0271719", \
            "0.0264642, 0.0265035, 0.0266163, 0.0268211, 0.0270119, 0.0270829", \
            "0.0262184, 0.0262526, 0.0263669, 0.0265715, 0.0267764, 0.0268615", \
            "0.0259941, 0.0260292, 0.0261382, 0.0263396, 0.0265685, 0.026702", \
            "0.0262035, 0.0262382, 0.0263404, 0.0265323, 0.0267735, 0.0269879");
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
            "0.22424, 0.241612, 0.285196, 0.399256, 0.721079, 1.84473", \
            "0.236282, 0.2537, 0.297339, 0.411515, 0.733369, 1.85701", \
            "0.280551, 0.29795, 0.34161, 0.455892, 0.777826, 1.90147", \
            "0.402505, 0.420441, 0.464769, 0.5796, 0.901802, 2.02552", \
            "0.629991, 0.651711, 0.702977, 0.825633, 1.15098, 2.27494");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059258, 0.07425, 0.117777, 0.256022, 0.698349, 2.29395", \
            "0.059295, 0.074268, 0.117753, 0.255999, 0.698343, 2.29395", \
            "0.059585, 0.074779, 0.118085, 0.256071, 0.698347, 2.29396", \
            "0.062107, 0.077021, 0.119555, 0.256526, 0.698391, 2.29396", \
            "0.078313, 0.093182, 0.135166, 0.267202, 0.701416, 2.29405");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.294395, 0.314883, 0.363771, 0.472901, 0.726288, 1.5407", \
            "0.307811, 0.328361, 0.377339, 0.486618, 0.740011, 1.55442", \
            "0.3584, 0.378951, 0.42792, 0.537344, 0.790803, 1.60522", \
            "0.509961, 0.530507, 0.579502, 0.68915, 0.942896, 1.75744", \
            "0.814702, 0.83794, 0.892476, 1.01029, 1.2708, 2.08652");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.073125, 0.087266, 0.123245, 0.218933, 0.507136, 1.5909", \
            "0.073165, 0.087272, 0.123234, 0.218928, 0.507129, 1.5909", \
            "0.073553, 0.087558, 0.123567, 0.219091, 0.507132, 1.59091", \
            "0.074227, 0.088132, 0.124043, 0.21932, 0.507155, 1.5909", \
            "0.087572, 0.102474, 0.138744, 0.232829, 0.514639, 1.59152");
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
            "0.353205, 0.370636, 0.414418, 0.529019, 0.851549, 1.97492", \
            "0.365634, 0.383112, 0.426935, 0.541615, 0.864163, 1.98757", \
            "0.412126, 0.429624, 0.473455, 0.588134, 0.910694, 2.03424", \
            "0.525217, 0.542731, 0.58657, 0.701259, 1.02383, 2.14766", \
            "0.701941, 0.719452, 0.763328, 0.87807, 1.20064, 2.32474");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059442, 0.074363, 0.117783, 0.255922, 0.698291, 2.29395", \
            "0.059461, 0.07439, 0.117784, 0.255908, 0.698292, 2.29395", \
            "0.05999, 0.074913, 0.118121, 0.255982, 0.698316, 2.29395", \
            "0.060216, 0.074863, 0.118086, 0.255951, 0.698317, 2.29395", \
            "0.06032, 0.074883, 0.117959, 0.256017, 0.698337, 2.29396");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.390538, 0.41112, 0.460351, 0.57009, 0.823632, 1.63742", \
            "0.403032, 0.42366, 0.47294, 0.582768, 0.836336, 1.65014", \
            "0.448756, 0.46939, 0.518648, 0.628528, 0.882183, 1.69605", \
            "0.561573, 0.58217, 0.6314, 0.741255, 0.99504, 1.80914", \
            "0.740872, 0.76151, 0.810753, 0.920673, 1.17466, 1.98921");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.072462, 0.086608, 0.122527, 0.218197, 0.506836, 1.59089", \
            "0.072502, 0.086631, 0.122506, 0.218189, 0.506831, 1.59089", \
            "0.072854, 0.086907, 0.122862, 0.218365, 0.506846, 1.59089", \
            "0.072821, 0.086864, 0.122869, 0.218352, 0.506838, 1.59089", \
            "0.073019, 0.087142, 0.122973, 0.218587, 0.506964, 1.59093");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.126270333;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.127714;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.12383;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.123151;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.118005;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.127404;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.137518;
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
      capacitance : 0.0020709;
      rise_capacitance : 0.002072;
      fall_capacitance : 0.0020697;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000089007, -0.000114357, -0.000324411, -0.00030737, 0.000218596");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00574427, 0.00557813, 0.00546649, 0.00553574, 0.00603997");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.170669, 0.123625, 0.10001", \
            "0.225164, 0.17812, 0.139925", \
            "0.574747, 0.523399, 0.408119");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.183357, 0.116811, -0.064189", \
            "0.24409, 0.178687, -0.022004", \
            "0.695795, 0.634273, 0.363546");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.118588, -0.075142, 0.05665", \
            "-0.175063, -0.131394, 0.002289", \
            "-0.50712, -0.458607, -0.305613");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.111347, -0.056048, 0.191858", \
            "-0.175711, -0.120464, 0.128633", \
            "-0.625033, -0.566475, -0.294795");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019315;
      rise_capacitance : 0.00193;
      fall_capacitance : 0.0019331;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00797046, 0.00789721, 0.00771502, 0.00757009, 0.00783808");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0144161, 0.0143219, 0.0141563, 0.0140516, 0.0143215");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00771106, 0.00764161, 0.00746781, 0.00732155, 0.00757914");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0142993, 0.0142007, 0.0140308, 0.0139274, 0.0142031");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.285959");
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
            "0.0152851, 0.0153153, 0.0153589, 0.0153831, 0.015329, 0.015289", \
            "0.0151517, 0.0151847, 0.0152309, 0.0152368, 0.015187, 0.015147", \
            "0.015019, 0.0150482, 0.0150977, 0.0151154, 0.01508, 0.01504", \
            "0.0149412, 0.0149741, 0.0150186, 0.0150558, 0.015053, 0.015023", \
            "0.0152437, 0.0152518, 0.0152747, 0.0153079, 0.015326, 0.015314");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0229875, 0.0230145, 0.0230808, 0.0231656, 0.0232084, 0.0232238", \
            "0.0229001, 0.0229259, 0.0229943, 0.0230842, 0.0231289, 0.0231439", \
            "0.0227952, 0.0228193, 0.0228808, 0.0229815, 0.0230389, 0.0230567", \
            "0.022736, 0.0227509, 0.0227969, 0.0228995, 0.0229933, 0.0230348", \
            "0.0230972, 0.0230854, 0.0230853, 0.0231435, 0.0232472, 0.023318");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0290822, 0.0291212, 0.0292094, 0.0293286, 0.029396, 0.029298", \
            "0.0289891, 0.0290276, 0.0291132, 0.0292336, 0.029302, 0.02921", \
            "0.0288079, 0.0288479, 0.0289312, 0.0290529, 0.029126, 0.029055", \
            "0.028651, 0.0286879, 0.0287698, 0.0288904, 0.028973, 0.028953", \
            "0.0288458, 0.0288794, 0.0289512, 0.0290637, 0.029155, 0.029188");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0321027, 0.0321404, 0.0322448, 0.032404, 0.0325973, 0.0326841", \
            "0.0320069, 0.0320475, 0.0321437, 0.0323098, 0.0324972, 0.0325892", \
            "0.0318355, 0.0318745, 0.0319691, 0.0321386, 0.0323407, 0.0324472", \
            "0.0317857, 0.0318248, 0.031922, 0.0320868, 0.032303, 0.0324545", \
            "0.0322392, 0.0322779, 0.0323675, 0.0325247, 0.0327364, 0.0329586");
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
            "0.224433, 0.241823, 0.285553, 0.398936, 0.721002, 1.84419", \
            "0.23648, 0.253915, 0.297702, 0.411196, 0.733293, 1.85648", \
            "0.280693, 0.298111, 0.341915, 0.455522, 0.777696, 1.90088", \
            "0.402536, 0.420473, 0.464918, 0.579068, 0.901518, 2.02478", \
            "0.630002, 0.651704, 0.703033, 0.82482, 1.15044, 2.27394");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.059543, 0.074617, 0.11806, 0.255514, 0.698023, 2.29162", \
            "0.059599, 0.074627, 0.118059, 0.255486, 0.698015, 2.29162", \
            "0.059826, 0.075137, 0.118386, 0.255563, 0.698015, 2.29163", \
            "0.062363, 0.077327, 0.119811, 0.256025, 0.698067, 2.29163", \
            "0.078549, 0.09349, 0.135279, 0.266553, 0.701129, 2.29172");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.294578, 0.315154, 0.364362, 0.47239, 0.725638, 1.53974", \
            "0.307971, 0.328614, 0.377902, 0.486076, 0.73933, 1.55343", \
            "0.358524, 0.379172, 0.428439, 0.536761, 0.790082, 1.60419", \
            "0.509868, 0.530507, 0.579801, 0.688349, 0.94196, 1.75621", \
            "0.814419, 0.83777, 0.892593, 1.00918, 1.26959, 2.085");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.073449, 0.087753, 0.123115, 0.217441, 0.506389, 1.58861", \
            "0.073485, 0.087753, 0.123116, 0.217416, 0.506376, 1.58861", \
            "0.073894, 0.088017, 0.123478, 0.217585, 0.506395, 1.58862", \
            "0.074537, 0.088576, 0.123947, 0.21782, 0.506426, 1.58862", \
            "0.087856, 0.102946, 0.138521, 0.231253, 0.513902, 1.58922");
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
            "0.357092, 0.374627, 0.418795, 0.533082, 0.855973, 1.97879", \
            "0.370142, 0.387737, 0.43195, 0.54635, 0.869256, 1.99211", \
            "0.420403, 0.437985, 0.482224, 0.596645, 0.91956, 2.04256", \
            "0.579131, 0.596749, 0.640989, 0.755417, 1.07839, 2.20173", \
            "0.894806, 0.912669, 0.957341, 1.0722, 1.39542, 2.51911");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.060028, 0.074958, 0.1182, 0.255419, 0.697963, 2.29162", \
            "0.060083, 0.074974, 0.11819, 0.255401, 0.697959, 2.29162", \
            "0.060356, 0.075473, 0.118519, 0.255496, 0.697979, 2.29163", \
            "0.060888, 0.075593, 0.118396, 0.25553, 0.697971, 2.29163", \
            "0.062291, 0.077189, 0.119828, 0.256216, 0.698155, 2.29163");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.435577, 0.456151, 0.505422, 0.613679, 0.867039, 1.68057", \
            "0.448575, 0.469205, 0.518523, 0.626891, 0.880274, 1.69382", \
            "0.498865, 0.519513, 0.568817, 0.67724, 0.930691, 1.7443", \
            "0.65773, 0.678383, 0.727698, 0.836127, 1.08965, 1.90349", \
            "0.967404, 0.987988, 1.03723, 1.14558, 1.39909, 2.21328");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.072739, 0.087051, 0.122467, 0.216831, 0.506132, 1.5886", \
            "0.072754, 0.087056, 0.122469, 0.216837, 0.506132, 1.5886", \
            "0.073143, 0.08733, 0.122816, 0.217014, 0.506148, 1.58861", \
            "0.073114, 0.087394, 0.122705, 0.216965, 0.506145, 1.58861", \
            "0.072984, 0.087291, 0.122609, 0.216844, 0.506122, 1.58859");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.137081;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.135252;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.121543;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.128716;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.140004;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.151651;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.14532;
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
      capacitance : 0.0065497;
      rise_capacitance : 0.0065488;
      fall_capacitance : 0.0065506;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00262263, -0.00275674, -0.00294516, -0.00297249, -0.00255272");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0113129, 0.0111652, 0.0110227, 0.0110442, 0.0114234");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.225238");
        }
        fall_constraint (scalar) {
          values ("0.215897");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0024388;
      rise_capacitance : 0.0024389;
      fall_capacitance : 0.0024388;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0130995, 0.0129609, 0.0127945, 0.0127297, 0.0132402");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.019545, 0.019389, 0.0192151, 0.0191747, 0.0196932");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000043643, -0.00016436, -0.000375943, -0.000294074, 0.000516992");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00627399, 0.00603802, 0.00591566, 0.00605434, 0.00682657");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.305133, 0.247232, 0.196352", \
            "0.35623, 0.298329, 0.247216", \
            "0.588701, 0.530587, 0.471588");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.231707, 0.261182, 0.504853", \
            "0.295069, 0.324544, 0.568215", \
            "0.730597, 0.755471, 0.998922");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.147528, -0.095291, -0.011633", \
            "-0.198625, -0.145902, -0.062811", \
            "-0.430314, -0.371434, -0.264088");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.193319, -0.233456, -0.457593", \
            "-0.256604, -0.296727, -0.520962", \
            "-0.677691, -0.71579, -0.947211");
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
            "0.00487172, 0.00494195, 0.0050721, 0.0051439, 0.005204, 0.005201", \
            "0.00464028, 0.00470816, 0.0048348, 0.0049378, 0.004958, 0.004952", \
            "0.00429352, 0.00434185, 0.0044423, 0.0045579, 0.004609, 0.004615", \
            "0.00411298, 0.00414502, 0.0042163, 0.0043297, 0.004428, 0.004469", \
            "0.00485993, 0.00486514, 0.0048917, 0.0049713, 0.005077, 0.005149");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0193365, 0.0194637, 0.0196703, 0.0198402, 0.0199016, 0.019922", \
            "0.019068, 0.0191929, 0.0194058, 0.0195763, 0.0196321, 0.0196505", \
            "0.0187082, 0.0188061, 0.0189851, 0.0191868, 0.019287, 0.0193177", \
            "0.0185745, 0.018639, 0.0187814, 0.019008, 0.0191913, 0.0192751", \
            "0.0192816, 0.0193008, 0.0193776, 0.0195623, 0.0197855, 0.0199378");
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
            "0.143238, 0.158017, 0.196291, 0.303306, 0.622169, 1.7459", \
            "0.154092, 0.168854, 0.207135, 0.314315, 0.633298, 1.75701", \
            "0.196486, 0.211106, 0.249142, 0.356408, 0.675644, 1.79943", \
            "0.30603, 0.32178, 0.361561, 0.47064, 0.790273, 1.91426", \
            "0.469817, 0.490371, 0.536939, 0.650105, 0.971679, 2.09709");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.048572, 0.062552, 0.105028, 0.246377, 0.697765, 2.30053", \
            "0.048632, 0.062577, 0.105051, 0.246365, 0.697767, 2.30053", \
            "0.049135, 0.063103, 0.105339, 0.246458, 0.697766, 2.30053", \
            "0.056068, 0.069026, 0.109839, 0.248675, 0.697896, 2.30053", \
            "0.078759, 0.091002, 0.126335, 0.255744, 0.701777, 2.30155");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.134843, 0.146621, 0.176281, 0.255505, 0.485535, 1.29388", \
            "0.147809, 0.159576, 0.189284, 0.26865, 0.498748, 1.30708", \
            "0.197636, 0.209326, 0.238948, 0.318471, 0.548751, 1.35715", \
            "0.339528, 0.352476, 0.384301, 0.466081, 0.696837, 1.5054", \
            "0.579872, 0.597773, 0.638379, 0.729813, 0.964807, 1.77448");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.036638, 0.046527, 0.075885, 0.171235, 0.477666, 1.57207", \
            "0.036703, 0.04661, 0.075896, 0.171236, 0.477667, 1.57207", \
            "0.037716, 0.047525, 0.076366, 0.171292, 0.47767, 1.57208", \
            "0.045215, 0.054537, 0.08231, 0.174181, 0.477899, 1.57208", \
            "0.068874, 0.078711, 0.105135, 0.18981, 0.484039, 1.57333");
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
