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
    area : 20.7792;
    cell_leakage_power : 0.030577533;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.02305;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0417448;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0362853;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0231816;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0230465;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.036157;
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
      capacitance : 0.0018618;
      rise_capacitance : 0.0018623;
      fall_capacitance : 0.0018613;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000069592, -0.000265291, -0.000287006, 0.00060487, 0.00409707");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00666412, 0.00645519, 0.00654055, 0.00734808, 0.0104616");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.016724, -0.040443, -0.35507", \
            "0.052535, -0.007939, -0.327056", \
            "0.102589, 0.043216, -0.278724");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.120931, 0.075652, -0.114695", \
            "0.178984, 0.132745, -0.076626", \
            "0.560564, 0.508325, 0.251025");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.022028, 0.079797, 0.382568", \
            "-0.01282, 0.045706, 0.351667", \
            "-0.041686, 0.017341, 0.323036");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.071955, -0.018653, 0.237719", \
            "-0.13124, -0.077467, 0.179129", \
            "-0.485133, -0.429438, -0.172131");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019757;
      rise_capacitance : 0.0019782;
      fall_capacitance : 0.0019733;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.010737, 0.0105532, 0.0102762, 0.0107642, 0.0139938");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0209909, 0.0207255, 0.0205589, 0.0212169, 0.0243523");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0104799, 0.0103062, 0.0100336, 0.0105021, 0.0136932");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0208376, 0.0205622, 0.0203968, 0.0210679, 0.024238");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.134493");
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
            "0.02290465, 0.0230084, 0.0232632, 0.0236092, 0.023925, 0.024042", \
            "0.02281565, 0.0229184, 0.0231626, 0.023524, 0.023798, 0.023919", \
            "0.02279265, 0.0229065, 0.0230829, 0.0234028, 0.023709, 0.02388", \
            "0.02335485, 0.0233627, 0.0234621, 0.0236911, 0.024011, 0.024273", \
            "0.02619445, 0.0261313, 0.0261015, 0.02617, 0.026404, 0.026719");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0320496, 0.0320484, 0.0322055, 0.0325576, 0.0328427, 0.0329715", \
            "0.0318777, 0.0318764, 0.0320302, 0.0323856, 0.03266, 0.0327894", \
            "0.031782, 0.0317641, 0.0318882, 0.0322176, 0.0325247, 0.0326794", \
            "0.032471, 0.0323813, 0.0323611, 0.0325903, 0.0329288, 0.0331599", \
            "0.0357221, 0.0354473, 0.0351652, 0.0351091, 0.0353369, 0.0356034");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.03365905, 0.0337446, 0.0339395, 0.034213, 0.034553, 0.034729", \
            "0.03348105, 0.0335663, 0.0337578, 0.0340507, 0.034363, 0.034539", \
            "0.03329495, 0.0334049, 0.0335868, 0.0338813, 0.034161, 0.034337", \
            "0.03388105, 0.0339857, 0.0341716, 0.0344702, 0.034742, 0.034916", \
            "0.03725265, 0.0373167, 0.0375175, 0.0378205, 0.038091, 0.038264");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0343876, 0.0344189, 0.0346199, 0.034957, 0.0352536, 0.0353662", \
            "0.0342105, 0.0342373, 0.0344345, 0.0347986, 0.0350669, 0.0351777", \
            "0.0339506, 0.0339648, 0.0341547, 0.0345098, 0.0347687, 0.034883", \
            "0.034403, 0.0344184, 0.0345974, 0.0349469, 0.0352174, 0.0353436", \
            "0.0377, 0.0377057, 0.0378478, 0.0381667, 0.0384552, 0.0386011");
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
            "0.090366, 0.101379, 0.130311, 0.210319, 0.441936, 1.25512", \
            "0.099626, 0.110636, 0.139547, 0.219553, 0.451197, 1.26439", \
            "0.12666, 0.137726, 0.1666, 0.246469, 0.478223, 1.29157", \
            "0.164276, 0.176788, 0.20742, 0.28827, 0.520362, 1.33393", \
            "0.161696, 0.17833, 0.216022, 0.301488, 0.533616, 1.34756");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030206, 0.041527, 0.073702, 0.176598, 0.503867, 1.67325", \
            "0.030241, 0.041599, 0.073736, 0.176595, 0.503864, 1.67325", \
            "0.032026, 0.042575, 0.07441, 0.176836, 0.503903, 1.67326", \
            "0.03896, 0.049217, 0.078668, 0.178605, 0.504275, 1.67325", \
            "0.054173, 0.066224, 0.094442, 0.185457, 0.505211, 1.67371");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.154086, 0.166709, 0.195554, 0.254104, 0.380415, 0.76016", \
            "0.166182, 0.178803, 0.207645, 0.266289, 0.39268, 0.772428", \
            "0.21346, 0.226011, 0.254749, 0.31346, 0.439958, 0.819736", \
            "0.34621, 0.359641, 0.390037, 0.450672, 0.57831, 0.958383", \
            "0.592637, 0.609807, 0.6478, 0.719687, 0.858048, 1.24277");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.042339, 0.050985, 0.069862, 0.114845, 0.24728, 0.7384", \
            "0.04238, 0.051004, 0.069908, 0.11483, 0.247279, 0.738404", \
            "0.042823, 0.051225, 0.070411, 0.115204, 0.247379, 0.738413", \
            "0.04872, 0.057495, 0.075459, 0.118827, 0.248803, 0.738599", \
            "0.070078, 0.079638, 0.099047, 0.140564, 0.263978, 0.742999");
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
            "0.151342, 0.162326, 0.191108, 0.270884, 0.502651, 1.31602", \
            "0.160916, 0.171899, 0.200681, 0.280494, 0.512252, 1.32562", \
            "0.187989, 0.198977, 0.227738, 0.307498, 0.53917, 1.35253", \
            "0.214146, 0.225128, 0.253889, 0.333662, 0.565321, 1.37867", \
            "0.196265, 0.207246, 0.235972, 0.315762, 0.547418, 1.36079");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030398, 0.041743, 0.073883, 0.176685, 0.503875, 1.67325", \
            "0.030545, 0.041797, 0.073913, 0.176689, 0.503874, 1.67325", \
            "0.031894, 0.042342, 0.074211, 0.1768, 0.503908, 1.67325", \
            "0.031497, 0.042343, 0.07426, 0.176745, 0.503894, 1.67326", \
            "0.031775, 0.042725, 0.074143, 0.176752, 0.503908, 1.67329");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.177221, 0.189699, 0.218279, 0.27652, 0.402743, 0.78243", \
            "0.186764, 0.199233, 0.227806, 0.286109, 0.412312, 0.791999", \
            "0.213784, 0.226208, 0.254717, 0.313074, 0.439298, 0.818979", \
            "0.241092, 0.253493, 0.281983, 0.340349, 0.466625, 0.846343", \
            "0.228129, 0.240518, 0.268972, 0.327362, 0.453737, 0.833492");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04102, 0.049757, 0.068913, 0.114314, 0.247092, 0.738379", \
            "0.041045, 0.049802, 0.06895, 0.114332, 0.247095, 0.73838", \
            "0.041574, 0.049876, 0.069362, 0.11464, 0.247193, 0.73838", \
            "0.041495, 0.05002, 0.069461, 0.114709, 0.247241, 0.738421", \
            "0.041706, 0.050164, 0.069621, 0.114846, 0.247332, 0.738406");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.0305799;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.023057;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0417449;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0362854;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0231817;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0230534;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.036157;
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
      capacitance : 0.001849;
      rise_capacitance : 0.0018494;
      fall_capacitance : 0.0018485;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000081407, -0.00027844, -0.000299236, 0.000590886, 0.00408276");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00664092, 0.00643246, 0.00651978, 0.00733142, 0.0104537");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.066435, 0.0523, 0.210953", \
            "0.10169, 0.08631, 0.220607", \
            "0.149788, 0.124872, 0.228901");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.117757, 0.097801, 0.224276", \
            "0.175331, 0.153695, 0.254587", \
            "0.568887, 0.543544, 0.576408");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.042991, -0.030185, -0.118854", \
            "-0.078421, -0.063518, -0.14743", \
            "-0.09931, -0.080787, -0.161131");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.087205, -0.063314, -0.093603", \
            "-0.146844, -0.122773, -0.153445", \
            "-0.526125, -0.504372, -0.533086");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019958;
      rise_capacitance : 0.0019964;
      fall_capacitance : 0.0019951;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0117305, 0.0115176, 0.0112253, 0.0117505, 0.015084");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0193279, 0.0190499, 0.0188833, 0.019547, 0.0227158");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0115747, 0.0113776, 0.011087, 0.0115852, 0.0148682");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.01907, 0.0187885, 0.0186251, 0.0193066, 0.0225152");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.159013");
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
            "0.02279665, 0.0228983, 0.0231506, 0.0234961, 0.023819, 0.023937", \
            "0.02270675, 0.0228075, 0.0230487, 0.0234145, 0.023686, 0.023808", \
            "0.02269115, 0.0228035, 0.0229773, 0.0232978, 0.023605, 0.023777", \
            "0.02325355, 0.0232586, 0.0233593, 0.0235865, 0.023906, 0.024169", \
            "0.02611095, 0.0260476, 0.0260129, 0.0260791, 0.026312, 0.026626");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0323749, 0.0323747, 0.0325343, 0.0328837, 0.0331699, 0.0332982", \
            "0.0322075, 0.0322078, 0.0323631, 0.0327185, 0.0329911, 0.0331194", \
            "0.0321131, 0.0320968, 0.0322228, 0.0325537, 0.032859, 0.0330128", \
            "0.0327922, 0.0326981, 0.0326856, 0.0329144, 0.0332547, 0.033486", \
            "0.0360446, 0.0357698, 0.0354807, 0.0354264, 0.0356565, 0.0359249");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04110145, 0.041185, 0.0413952, 0.041761, 0.042065, 0.0422", \
            "0.04083195, 0.0409155, 0.0411254, 0.041485, 0.04178, 0.041915", \
            "0.04064645, 0.0407513, 0.0409474, 0.041301, 0.041594, 0.041732", \
            "0.04130525, 0.0413964, 0.04156, 0.041879, 0.0422, 0.042374", \
            "0.04454445, 0.0445943, 0.0447032, 0.044978, 0.045316, 0.04554");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0469338, 0.0469371, 0.0470994, 0.0474412, 0.0477395, 0.0478764", \
            "0.0466467, 0.0466517, 0.0468092, 0.0471489, 0.0474284, 0.0475666", \
            "0.0464371, 0.0464624, 0.0466194, 0.0469599, 0.0472363, 0.0473728", \
            "0.0473827, 0.0473693, 0.0475288, 0.0478697, 0.048155, 0.0483013", \
            "0.0509263, 0.0508889, 0.0510499, 0.05135, 0.0516624, 0.0518331");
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
            "0.091409, 0.102489, 0.131534, 0.211536, 0.443217, 1.2564", \
            "0.100606, 0.111681, 0.140709, 0.220756, 0.452417, 1.26562", \
            "0.127589, 0.13872, 0.167703, 0.247614, 0.479385, 1.29274", \
            "0.165643, 0.178236, 0.208961, 0.289874, 0.521968, 1.33554", \
            "0.163951, 0.180609, 0.218435, 0.30403, 0.536213, 1.35015");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030322, 0.041721, 0.073819, 0.176609, 0.503848, 1.67323", \
            "0.030468, 0.041782, 0.073851, 0.176609, 0.503849, 1.67323", \
            "0.032304, 0.042903, 0.074472, 0.176835, 0.503886, 1.67323", \
            "0.038918, 0.049432, 0.078968, 0.178609, 0.504259, 1.67323", \
            "0.054311, 0.066271, 0.094521, 0.185564, 0.505212, 1.67369");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.153021, 0.165838, 0.195164, 0.25443, 0.38148, 0.761636", \
            "0.165161, 0.177972, 0.207289, 0.266658, 0.393774, 0.773933", \
            "0.212575, 0.225304, 0.254507, 0.313932, 0.441155, 0.821342", \
            "0.346726, 0.360329, 0.391162, 0.452535, 0.580886, 0.961376", \
            "0.594998, 0.612299, 0.650784, 0.723578, 0.862741, 1.24799");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.042642, 0.051564, 0.070814, 0.115943, 0.248222, 0.738719", \
            "0.042673, 0.051589, 0.070841, 0.11593, 0.248213, 0.738715", \
            "0.043014, 0.051829, 0.071322, 0.116251, 0.248292, 0.73874", \
            "0.049097, 0.05802, 0.076505, 0.119879, 0.249723, 0.738912", \
            "0.070156, 0.080173, 0.099979, 0.14185, 0.265055, 0.743423");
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
            "0.161664, 0.172784, 0.201847, 0.281905, 0.513575, 1.32681", \
            "0.173303, 0.184423, 0.213486, 0.293598, 0.525333, 1.33857", \
            "0.21996, 0.231095, 0.260082, 0.340133, 0.571878, 1.38512", \
            "0.334962, 0.346158, 0.375245, 0.455319, 0.687156, 1.5005", \
            "0.54527, 0.556808, 0.586247, 0.666605, 0.898587, 1.71208");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030891, 0.042197, 0.074164, 0.176728, 0.503855, 1.67323", \
            "0.030981, 0.042281, 0.074202, 0.176722, 0.503847, 1.67323", \
            "0.032416, 0.043096, 0.074343, 0.176806, 0.50388, 1.67323", \
            "0.032851, 0.043414, 0.074835, 0.177026, 0.503888, 1.67324", \
            "0.035213, 0.045571, 0.076306, 0.17763, 0.503999, 1.67325");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.204435, 0.217007, 0.245888, 0.304794, 0.431684, 0.811804", \
            "0.216009, 0.22858, 0.257457, 0.316423, 0.443381, 0.8235", \
            "0.262291, 0.274811, 0.303651, 0.362659, 0.489619, 0.869726", \
            "0.376283, 0.388744, 0.417374, 0.476116, 0.602991, 0.983091", \
            "0.585796, 0.597878, 0.626007, 0.684426, 0.8112, 1.19135");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.041615, 0.050527, 0.06996, 0.115459, 0.248037, 0.738692", \
            "0.041644, 0.050541, 0.069997, 0.115468, 0.248026, 0.738689", \
            "0.042009, 0.050805, 0.070429, 0.115763, 0.248137, 0.738701", \
            "0.041794, 0.050582, 0.069913, 0.115386, 0.247982, 0.738696", \
            "0.041069, 0.050003, 0.069424, 0.115145, 0.247918, 0.738708");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.034570967;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.0157297;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0435451;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0509946;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.037891;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.0230808;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.0361846;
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
      capacitance : 0.0067873;
      rise_capacitance : 0.0067915;
      fall_capacitance : 0.0067831;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00439223, -0.00461119, -0.00477077, -0.00408629, -0.000576585");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0189555, 0.018666, 0.0186565, 0.0194514, 0.0226772");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.109296");
        }
        fall_constraint (scalar) {
          values ("0.124866");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0020069;
      rise_capacitance : 0.002007;
      fall_capacitance : 0.0020069;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0189412, 0.0188318, 0.0187345, 0.0191997, 0.0219468");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0266008, 0.0263912, 0.0262659, 0.0268275, 0.0294432");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000293206, -0.000493442, -0.000518602, 0.000368831, 0.00385671");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00692244, 0.00671645, 0.00680345, 0.0076122, 0.0107255");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.139849, 0.121872, 0.323203", \
            "0.173928, 0.155605, 0.355563", \
            "0.195254, 0.175787, 0.377924");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.132974, 0.165193, 0.421755", \
            "0.19241, 0.224629, 0.482441", \
            "0.544581, 0.565594, 0.837992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.071057, -0.046613, -0.137564", \
            "-0.105596, -0.08002, -0.165714", \
            "-0.129564, -0.094606, -0.178675");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.107703, -0.148308, -0.400545", \
            "-0.167033, -0.207538, -0.46119", \
            "-0.495256, -0.532509, -0.816639");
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
            "0.00564066, 0.0057363, 0.0058717, 0.0059029, 0.00581, 0.005894", \
            "0.00522451, 0.0052984, 0.0054123, 0.0054854, 0.005472, 0.005458", \
            "0.00488872, 0.0049497, 0.0049932, 0.0051091, 0.005162, 0.00516", \
            "0.00615812, 0.0061315, 0.0061728, 0.0062551, 0.006316, 0.006325", \
            "0.01294845, 0.0128854, 0.0128233, 0.0128078, 0.012811, 0.012752");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030111, 0.0303067, 0.0306269, 0.0308654, 0.0309607, 0.0310419", \
            "0.0295066, 0.0296778, 0.0299793, 0.030241, 0.0303427, 0.0303688", \
            "0.0292218, 0.029353, 0.0296226, 0.0299608, 0.0301735, 0.0302541", \
            "0.0307789, 0.0308277, 0.0309662, 0.0312731, 0.0315652, 0.031719", \
            "0.0373188, 0.037237, 0.0371982, 0.037354, 0.0376465, 0.0378775");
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
            "0.058558, 0.067339, 0.091054, 0.162116, 0.379431, 1.14695", \
            "0.067542, 0.076248, 0.09988, 0.17107, 0.388577, 1.15609", \
            "0.091581, 0.100528, 0.124547, 0.196101, 0.413747, 1.18131", \
            "0.11057, 0.121237, 0.146857, 0.218709, 0.437198, 1.2047", \
            "0.081574, 0.096212, 0.128918, 0.204363, 0.422022, 1.19017");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.023451, 0.033027, 0.062906, 0.162631, 0.47532, 1.58021", \
            "0.023554, 0.033079, 0.0629, 0.162638, 0.47532, 1.58021", \
            "0.027247, 0.035639, 0.064412, 0.16306, 0.475354, 1.58022", \
            "0.034957, 0.043, 0.068793, 0.164433, 0.476356, 1.58022", \
            "0.049979, 0.059933, 0.084326, 0.169968, 0.476916, 1.58145");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.065469, 0.071608, 0.086441, 0.124395, 0.231164, 0.605369", \
            "0.077008, 0.083108, 0.097918, 0.135894, 0.242789, 0.616933", \
            "0.121669, 0.128008, 0.143103, 0.181364, 0.28835, 0.662541", \
            "0.213732, 0.222321, 0.241297, 0.283511, 0.392113, 0.766314", \
            "0.38431, 0.395583, 0.421042, 0.47312, 0.585907, 0.960291");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.017453, 0.02222, 0.036057, 0.080132, 0.222012, 0.732811", \
            "0.017551, 0.022316, 0.036163, 0.080135, 0.221999, 0.732817", \
            "0.01987, 0.024826, 0.037907, 0.080924, 0.222072, 0.732842", \
            "0.029609, 0.035307, 0.048182, 0.087317, 0.224485, 0.732925", \
            "0.04389, 0.051101, 0.066735, 0.104265, 0.230361, 0.734997");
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
