/* Obtrace standard cells, corner ff_n40C_1v95: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ff, -40 C, 1.95 V.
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
library (obtrace_sc__ff_n40C_1v95) {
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
  nom_voltage : 1.95;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : ff_n40C_1v95;
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.004562532;
    leakage_power () {
      when : "!A";
      value : 0.000001143;
    }
    leakage_power () {
      when : "A";
      value : 0.00912392;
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
      capacitance : 0.0026027;
      rise_capacitance : 0.0026068;
      fall_capacitance : 0.0025986;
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
            "0.00853075, 0.0087237, 0.0089678, 0.0091359, 0.009205, 0.009231", \
            "0.00820985, 0.0083175, 0.0085574, 0.0088851, 0.009099, 0.009194", \
            "0.00833675, 0.0083336, 0.0083315, 0.0085161, 0.008831, 0.009076", \
            "0.00958845, 0.0093793, 0.0090733, 0.0087797, 0.008712, 0.008926", \
            "0.01460615, 0.0139121, 0.012738, 0.0113145, 0.010044, 0.009268");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "-0.00110376, -0.000960162, -0.000808066, -0.000719896, -0.000685618, -0.000674238", \
            "-0.00157658, -0.00141623, -0.00112682, -0.000864696, -0.000739124, -0.000690274", \
            "-0.0017423, -0.00167368, -0.00151521, -0.00118958, -0.000890531, -0.000739998", \
            "-0.00062653, -0.000860494, -0.00115346, -0.00126717, -0.00107604, -0.000833612", \
            "0.00448717, 0.00373098, 0.00231336, 0.000675852, -0.000321857, -0.000642792");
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
            "0.022199, 0.029774, 0.051955, 0.121552, 0.335086, 1.08794", \
            "0.034097, 0.041308, 0.063317, 0.13329, 0.34722, 1.10027", \
            "0.062884, 0.076489, 0.107232, 0.178327, 0.392295, 1.1457", \
            "0.119755, 0.143122, 0.198059, 0.31279, 0.538559, 1.29111", \
            "0.245338, 0.279943, 0.36539, 0.557726, 0.920198, 1.71072");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.017916, 0.02786, 0.058605, 0.158014, 0.465195, 1.54934", \
            "0.020887, 0.029113, 0.058646, 0.15803, 0.465205, 1.54935", \
            "0.041985, 0.051261, 0.074449, 0.159973, 0.46525, 1.54936", \
            "0.080905, 0.098419, 0.138171, 0.221674, 0.47612, 1.54936", \
            "0.16552, 0.189651, 0.25357, 0.39574, 0.658607, 1.57195");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.013291, 0.01702, 0.027942, 0.062396, 0.168334, 0.541971", \
            "0.019706, 0.025133, 0.037323, 0.071853, 0.177868, 0.551539", \
            "0.023392, 0.033783, 0.0575, 0.106507, 0.213387, 0.586858", \
            "0.006381, 0.024647, 0.067023, 0.156262, 0.320343, 0.700646", \
            "-0.079238, -0.049181, 0.02096, 0.171054, 0.453679, 1.01611");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.008514, 0.013193, 0.027646, 0.074457, 0.219179, 0.729983", \
            "0.014565, 0.018296, 0.029681, 0.074491, 0.219188, 0.729988", \
            "0.03172, 0.038898, 0.055078, 0.090949, 0.219974, 0.730018", \
            "0.066316, 0.078853, 0.107871, 0.168955, 0.285241, 0.732671", \
            "0.147385, 0.165916, 0.211509, 0.313677, 0.506471, 0.91114");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 19.1808;
    cell_leakage_power : 0.03155935;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0230707;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0436864;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.038227;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0232026;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0230708;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0380986;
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
      capacitance : 0.0021262;
      rise_capacitance : 0.0021274;
      fall_capacitance : 0.002125;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000445351, -0.000756029, -0.000823297, 0.000243749, 0.00482916");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00780858, 0.00760607, 0.00777575, 0.00900834, 0.0135798");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.024472, -0.034097, -0.329829", \
            "0.05955, -0.001419, -0.301492", \
            "0.112428, 0.052915, -0.253672");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.091052, 0.050012, -0.116077", \
            "0.146003, 0.103347, -0.0857", \
            "0.457991, 0.406838, 0.167375");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.012317, 0.070341, 0.357254", \
            "-0.023208, 0.036049, 0.327368", \
            "-0.055907, 0.003151, 0.29513");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.049979, 0.001941, 0.243818", \
            "-0.106654, -0.053739, 0.187801", \
            "-0.396145, -0.341437, -0.099986");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019521;
      rise_capacitance : 0.001951;
      fall_capacitance : 0.0019532;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0140859, 0.0138817, 0.0136877, 0.0142912, 0.0175759");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0182544, 0.017985, 0.0178712, 0.0186025, 0.0218005");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0138231, 0.0136338, 0.0134432, 0.0140167, 0.017253");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0180976, 0.0178234, 0.0177192, 0.0184751, 0.0217178");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.11952");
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
            "0.02139145, 0.0213997, 0.0213423, 0.0210612, 0.020804, 0.020634", \
            "0.02120865, 0.0212164, 0.0211665, 0.0209223, 0.020638, 0.02046", \
            "0.02105395, 0.0211054, 0.021085, 0.0209379, 0.020675, 0.020468", \
            "0.02180675, 0.0217705, 0.0217599, 0.0216845, 0.021462, 0.021206", \
            "0.02508925, 0.0250181, 0.0249044, 0.0247626, 0.024542, 0.024186");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.032977, 0.0329789, 0.0330077, 0.0330152, 0.0329932, 0.0329677", \
            "0.0328029, 0.0328044, 0.0328348, 0.0328518, 0.0328224, 0.0327988", \
            "0.0327172, 0.0327175, 0.032726, 0.0327533, 0.0327589, 0.0327414", \
            "0.0337496, 0.0337071, 0.0336687, 0.0336301, 0.0336271, 0.0335987", \
            "0.038035, 0.0378145, 0.0375454, 0.0373728, 0.0372521, 0.0371069");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.03600865, 0.0360308, 0.0360567, 0.0360178, 0.036017, 0.035856", \
            "0.03582025, 0.0358434, 0.0358684, 0.0358413, 0.035823, 0.035678", \
            "0.03564075, 0.0356924, 0.0357101, 0.0356807, 0.03564, 0.035533", \
            "0.03649025, 0.0365111, 0.0365445, 0.0365259, 0.036474, 0.036419", \
            "0.03990065, 0.0399512, 0.0399758, 0.039974, 0.039914, 0.039866");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0379553, 0.0379956, 0.0381346, 0.0383392, 0.0385352, 0.0386139", \
            "0.0377092, 0.037746, 0.0378834, 0.0381034, 0.0382928, 0.0383806", \
            "0.0373748, 0.0374031, 0.0375498, 0.0377776, 0.0379619, 0.0380917", \
            "0.0379038, 0.0379181, 0.0380436, 0.0382631, 0.0384759, 0.0386975", \
            "0.0412287, 0.0411904, 0.0413127, 0.0415318, 0.0417539, 0.0421009");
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
            "0.090625, 0.10019, 0.1253, 0.197323, 0.41393, 1.18002", \
            "0.09975, 0.109316, 0.134447, 0.206589, 0.423225, 1.1893", \
            "0.127318, 0.137026, 0.162428, 0.234862, 0.451563, 1.21753", \
            "0.166589, 0.177798, 0.205315, 0.279439, 0.496607, 1.26232", \
            "0.169229, 0.184329, 0.218851, 0.298792, 0.51649, 1.28207");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.029732, 0.03955, 0.068868, 0.16646, 0.475711, 1.57644", \
            "0.029734, 0.039644, 0.068872, 0.166451, 0.475708, 1.57644", \
            "0.031621, 0.040946, 0.069333, 0.166576, 0.475706, 1.57645", \
            "0.038362, 0.047435, 0.074353, 0.168687, 0.476148, 1.57645", \
            "0.05381, 0.064251, 0.090492, 0.17651, 0.477144, 1.5769");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.122439, 0.133201, 0.158254, 0.21225, 0.333869, 0.714323", \
            "0.134126, 0.144882, 0.169932, 0.223997, 0.345726, 0.726181", \
            "0.179149, 0.189862, 0.214811, 0.269001, 0.390804, 0.771259", \
            "0.29117, 0.303322, 0.330871, 0.388171, 0.511868, 0.89249", \
            "0.491982, 0.507749, 0.543361, 0.612537, 0.746172, 1.13014");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.037991, 0.045802, 0.063963, 0.109864, 0.245209, 0.753181", \
            "0.038013, 0.04584, 0.06399, 0.109855, 0.245195, 0.753174", \
            "0.038413, 0.046381, 0.06444, 0.110155, 0.245224, 0.753201", \
            "0.046907, 0.054415, 0.07203, 0.11549, 0.247617, 0.753429", \
            "0.067012, 0.07633, 0.095754, 0.137383, 0.26152, 0.757086");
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
            "0.154182, 0.163845, 0.189279, 0.262105, 0.479583, 1.24573", \
            "0.163844, 0.173508, 0.198939, 0.271775, 0.48929, 1.25548", \
            "0.188428, 0.19811, 0.22355, 0.296325, 0.513736, 1.28003", \
            "0.209056, 0.218698, 0.24413, 0.316929, 0.534338, 1.30079", \
            "0.1845, 0.194176, 0.219664, 0.292525, 0.509887, 1.27639");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030044, 0.039812, 0.068956, 0.166412, 0.475696, 1.57644", \
            "0.030169, 0.039867, 0.068993, 0.166412, 0.475696, 1.57644", \
            "0.031598, 0.040433, 0.069178, 0.166468, 0.475718, 1.57644", \
            "0.03161, 0.040463, 0.069412, 0.166507, 0.475723, 1.57645", \
            "0.031701, 0.040182, 0.069332, 0.16647, 0.475739, 1.57647");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.163082, 0.173544, 0.198224, 0.252004, 0.373586, 0.753654", \
            "0.172456, 0.182902, 0.207567, 0.261377, 0.383002, 0.763088", \
            "0.196838, 0.207254, 0.231874, 0.285712, 0.407366, 0.787501", \
            "0.218725, 0.229106, 0.25362, 0.307499, 0.429207, 0.80951", \
            "0.198802, 0.209187, 0.233769, 0.28763, 0.409453, 0.789938");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.036317, 0.04401, 0.062208, 0.108648, 0.244742, 0.753146", \
            "0.036363, 0.044045, 0.062254, 0.108655, 0.244729, 0.753144", \
            "0.037063, 0.044431, 0.062596, 0.108849, 0.244824, 0.753156", \
            "0.036646, 0.044564, 0.062802, 0.109057, 0.244887, 0.753171", \
            "0.03716, 0.044679, 0.062901, 0.109258, 0.244952, 0.753155");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.0315756;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0230916;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0436969;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0382376;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0232165;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0230916;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0381194;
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
      capacitance : 0.0021276;
      rise_capacitance : 0.0021283;
      fall_capacitance : 0.0021269;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000444253, -0.000754954, -0.000821209, 0.00024598, 0.00483036");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00780616, 0.00760565, 0.0077762, 0.00901007, 0.013583");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.062455, 0.050177, 0.212466", \
            "0.098388, 0.084081, 0.219767", \
            "0.14826, 0.123888, 0.231615");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.082402, 0.065065, 0.20024", \
            "0.136644, 0.115882, 0.22286", \
            "0.457676, 0.432134, 0.462139");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.041163, -0.027765, -0.109856", \
            "-0.077249, -0.06143, -0.139154", \
            "-0.10259, -0.084499, -0.160738");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.056843, -0.029897, -0.051785", \
            "-0.113611, -0.086177, -0.106617", \
            "-0.421866, -0.398252, -0.421125");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019985;
      rise_capacitance : 0.0019989;
      fall_capacitance : 0.0019981;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0111532, 0.0109914, 0.0108119, 0.0113527, 0.0145259");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0211763, 0.0209034, 0.0207595, 0.021454, 0.0245955");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0109915, 0.010837, 0.0106582, 0.0111716, 0.0142958");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.020932, 0.0206506, 0.0205155, 0.0212236, 0.0243966");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.135976");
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
            "0.02137835, 0.021391, 0.0213384, 0.0210673, 0.020796, 0.020626", \
            "0.02119695, 0.0212094, 0.0211644, 0.0209248, 0.020636, 0.020458", \
            "0.02106025, 0.0211139, 0.0210969, 0.0209522, 0.02069, 0.020481", \
            "0.02181915, 0.0217873, 0.0217827, 0.0217126, 0.021492, 0.021235", \
            "0.02509305, 0.0250204, 0.0249093, 0.0247696, 0.02455, 0.024192");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0329475, 0.0329514, 0.0329818, 0.0329926, 0.0329706, 0.0329476", \
            "0.0327722, 0.0327746, 0.0328077, 0.0328264, 0.0327991, 0.0327767", \
            "0.0327008, 0.0327061, 0.032718, 0.0327472, 0.0327519, 0.0327359", \
            "0.0337454, 0.0337166, 0.0336621, 0.033631, 0.0336286, 0.0336004", \
            "0.0380585, 0.0378397, 0.0375704, 0.0373963, 0.0372723, 0.0371258");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04215335, 0.0421856, 0.0422478, 0.042316, 0.042336, 0.042168", \
            "0.04187275, 0.041906, 0.0419682, 0.042031, 0.042039, 0.041888", \
            "0.04166345, 0.0417185, 0.0417651, 0.041821, 0.041831, 0.041727", \
            "0.04237165, 0.0424221, 0.0424629, 0.042507, 0.042524, 0.042483", \
            "0.04567515, 0.0456634, 0.045687, 0.045731, 0.045747, 0.04573");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.048066, 0.0480836, 0.048172, 0.048306, 0.0484616, 0.0485507", \
            "0.0477872, 0.0478083, 0.0478944, 0.0480316, 0.0481657, 0.048269", \
            "0.0476927, 0.0477129, 0.0477985, 0.0479305, 0.0480876, 0.0482286", \
            "0.0487656, 0.0487891, 0.0488449, 0.0489521, 0.049097, 0.0493278", \
            "0.0522478, 0.0523237, 0.052338, 0.0524201, 0.0525329, 0.0528532");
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
            "0.090421, 0.099989, 0.125127, 0.197024, 0.413515, 1.17903", \
            "0.09957, 0.109138, 0.134299, 0.206317, 0.422836, 1.18833", \
            "0.127208, 0.13691, 0.162331, 0.234643, 0.451228, 1.21661", \
            "0.166572, 0.177764, 0.20525, 0.27922, 0.496275, 1.2614", \
            "0.169349, 0.184428, 0.218763, 0.298433, 0.516023, 1.281");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.029914, 0.039804, 0.068802, 0.166291, 0.475098, 1.57417", \
            "0.029918, 0.039891, 0.068813, 0.166283, 0.475093, 1.57417", \
            "0.031762, 0.041174, 0.069261, 0.166416, 0.475099, 1.57418", \
            "0.038523, 0.047628, 0.074171, 0.168501, 0.475537, 1.57417", \
            "0.053989, 0.064364, 0.090109, 0.176248, 0.476567, 1.57462");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.122415, 0.133231, 0.158396, 0.211833, 0.33332, 0.713341", \
            "0.134096, 0.144906, 0.170067, 0.223574, 0.345171, 0.725192", \
            "0.179135, 0.189901, 0.214932, 0.268593, 0.390258, 0.770278", \
            "0.291143, 0.303353, 0.330954, 0.387669, 0.511248, 0.891434", \
            "0.492105, 0.507945, 0.543531, 0.611936, 0.74544, 1.12896");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.038131, 0.046018, 0.063763, 0.109063, 0.24452, 0.750927", \
            "0.038155, 0.046054, 0.063792, 0.10906, 0.244522, 0.750931", \
            "0.038557, 0.04659, 0.064267, 0.109354, 0.244573, 0.750948", \
            "0.047047, 0.054568, 0.07174, 0.114618, 0.246975, 0.751174", \
            "0.067115, 0.076374, 0.095086, 0.136399, 0.260801, 0.754847");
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
            "0.16237, 0.172099, 0.19772, 0.270732, 0.488095, 1.25365", \
            "0.174023, 0.183754, 0.209373, 0.282407, 0.499877, 1.26548", \
            "0.220771, 0.230485, 0.25609, 0.329055, 0.546532, 1.31227", \
            "0.338652, 0.348465, 0.374206, 0.447298, 0.664803, 1.43072", \
            "0.552452, 0.562766, 0.589049, 0.662537, 0.880163, 1.64614");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030427, 0.040193, 0.068965, 0.166295, 0.475084, 1.57417", \
            "0.03055, 0.040234, 0.06901, 0.16629, 0.475089, 1.57417", \
            "0.031973, 0.040913, 0.069435, 0.166403, 0.475124, 1.57417", \
            "0.032713, 0.041434, 0.06978, 0.166577, 0.475131, 1.57418", \
            "0.035173, 0.043864, 0.071132, 0.167246, 0.475299, 1.57418");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.189225, 0.19975, 0.224466, 0.277607, 0.398969, 0.778617", \
            "0.200854, 0.211381, 0.236085, 0.289264, 0.410735, 0.790402", \
            "0.247451, 0.257967, 0.282631, 0.335865, 0.457371, 0.837086", \
            "0.364888, 0.375293, 0.399796, 0.452819, 0.574235, 0.954078", \
            "0.57547, 0.585663, 0.609747, 0.662499, 0.783742, 1.16371");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.036894, 0.044634, 0.062406, 0.108119, 0.24415, 0.7509", \
            "0.036901, 0.044665, 0.062426, 0.108122, 0.244148, 0.750904", \
            "0.037594, 0.045016, 0.062863, 0.108365, 0.24425, 0.7509", \
            "0.037588, 0.044861, 0.062553, 0.108336, 0.244144, 0.750916", \
            "0.036794, 0.04452, 0.062208, 0.107844, 0.244045, 0.750888");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.035547633;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.0157437;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0454866;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0529246;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.0379072;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.023102;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.0381217;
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
      capacitance : 0.0067637;
      rise_capacitance : 0.0067688;
      fall_capacitance : 0.0067587;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.0045382, -0.00478684, -0.00490545, -0.00410305, -0.000358484");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0167014, 0.0164335, 0.0164765, 0.0173491, 0.0207815");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.11123");
        }
        fall_constraint (scalar) {
          values ("0.103126");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0025085;
      rise_capacitance : 0.0025086;
      fall_capacitance : 0.0025084;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0188042, 0.0185975, 0.0184299, 0.0190739, 0.0230788");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.02777, 0.0274751, 0.0273862, 0.0283603, 0.0325808");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000529514, -0.00085023, -0.000901196, 0.00037231, 0.00562063");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00841495, 0.0081662, 0.00835155, 0.00969934, 0.0147717");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.13236, 0.114728, 0.317079", \
            "0.161218, 0.14336, 0.344086", \
            "0.156659, 0.137701, 0.341573");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.110685, 0.143636, 0.392476", \
            "0.166499, 0.199451, 0.449774", \
            "0.468604, 0.492243, 0.760747");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.063578, -0.042913, -0.145472", \
            "-0.092698, -0.070773, -0.169752", \
            "-0.091663, -0.060199, -0.162325");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.089412, -0.129224, -0.373373", \
            "-0.144864, -0.184395, -0.430697", \
            "-0.422972, -0.461651, -0.740968");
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
            "0.0059872, 0.0060841, 0.0062157, 0.0062351, 0.006141, 0.006219", \
            "0.0055471, 0.0056184, 0.0057293, 0.0057963, 0.005777, 0.005761", \
            "0.00522774, 0.0052816, 0.0053302, 0.0054463, 0.005498, 0.005491", \
            "0.00659871, 0.0065771, 0.0066211, 0.0067065, 0.006771, 0.00678", \
            "0.01361295, 0.0135587, 0.0135033, 0.0134945, 0.013504, 0.013453");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0279832, 0.0281711, 0.0284708, 0.0286839, 0.0287669, 0.0288432", \
            "0.0273968, 0.0275608, 0.0278433, 0.028082, 0.0281681, 0.0281876", \
            "0.0271509, 0.0272843, 0.0275424, 0.0278743, 0.0280663, 0.028138", \
            "0.0287745, 0.0288254, 0.0289635, 0.0292641, 0.0295461, 0.0296884", \
            "0.0355028, 0.0354386, 0.0354107, 0.0355689, 0.0358574, 0.0360795");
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
            "0.059113, 0.067764, 0.091351, 0.162379, 0.37975, 1.14748", \
            "0.06812, 0.076684, 0.100195, 0.171364, 0.388922, 1.15665", \
            "0.091955, 0.100727, 0.124585, 0.196138, 0.413855, 1.18164", \
            "0.110901, 0.121212, 0.1465, 0.21829, 0.436829, 1.20456", \
            "0.082056, 0.096144, 0.128145, 0.20328, 0.421053, 1.18943");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.024982, 0.034554, 0.064507, 0.164482, 0.477646, 1.58413", \
            "0.024972, 0.03457, 0.064537, 0.164483, 0.477647, 1.58413", \
            "0.028576, 0.036891, 0.066094, 0.164879, 0.477689, 1.58414", \
            "0.03606, 0.044189, 0.070202, 0.166235, 0.478658, 1.58413", \
            "0.051836, 0.061205, 0.085439, 0.171556, 0.479211, 1.58534");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.065952, 0.071912, 0.086531, 0.124328, 0.23104, 0.605265", \
            "0.077497, 0.083413, 0.09801, 0.135831, 0.242686, 0.616844", \
            "0.122088, 0.128238, 0.143121, 0.181227, 0.288171, 0.662371", \
            "0.214103, 0.222362, 0.240904, 0.282796, 0.391307, 0.76552", \
            "0.384651, 0.395494, 0.420307, 0.471733, 0.584254, 0.958635");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.018266, 0.022959, 0.036787, 0.080981, 0.22322, 0.735007", \
            "0.018416, 0.023028, 0.036903, 0.081006, 0.223218, 0.735008", \
            "0.020619, 0.025565, 0.038701, 0.081774, 0.223266, 0.735038", \
            "0.030571, 0.036095, 0.048801, 0.088041, 0.22567, 0.73512", \
            "0.04519, 0.052032, 0.067366, 0.104707, 0.231359, 0.737176");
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
