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
    cell_leakage_power : 0.0306445;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0231192;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0418118;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0363454;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0232522;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0231157;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0362227;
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
      capacitance : 0.001861;
      rise_capacitance : 0.0018622;
      fall_capacitance : 0.0018598;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000320758, 0.000134966, 0.000068001, 0.000868675, 0.00423453");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00802811, 0.00779073, 0.00784054, 0.00859385, 0.0115492");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.030925, -0.028445, -0.335728", \
            "0.066607, 0.005983, -0.305494", \
            "0.127156, 0.067795, -0.24538");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.135915, 0.090556, -0.100201", \
            "0.194312, 0.14814, -0.059682", \
            "0.588748, 0.537009, 0.286584");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.01127, 0.068744, 0.364623", \
            "-0.025937, 0.033055, 0.331048", \
            "-0.065106, -0.006195, 0.289699");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.084753, -0.031158, 0.218557", \
            "-0.144267, -0.090425, 0.159642", \
            "-0.512978, -0.457288, -0.206495");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019669;
      rise_capacitance : 0.0019681;
      fall_capacitance : 0.0019656;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0108748, 0.0106776, 0.0104055, 0.0109378, 0.0142844");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0204089, 0.020146, 0.0199924, 0.0206737, 0.0238906");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0106023, 0.0104189, 0.0101548, 0.0106654, 0.013971");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0202565, 0.0199877, 0.0198332, 0.020529, 0.0237842");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.14252");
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
            "0.02377925, 0.0238752, 0.0241159, 0.0244621, 0.024767, 0.02489", \
            "0.02368235, 0.0237778, 0.0240085, 0.0243637, 0.024633, 0.02476", \
            "0.02368625, 0.0237642, 0.0239343, 0.0242456, 0.024548, 0.024721", \
            "0.02420365, 0.0242335, 0.0243211, 0.0245396, 0.024852, 0.025112", \
            "0.02701485, 0.0269651, 0.0269204, 0.0269834, 0.027207, 0.027515");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.035072, 0.035046, 0.0351657, 0.0355056, 0.0358082, 0.0359496", \
            "0.0348983, 0.0348722, 0.0349899, 0.0353319, 0.0356223, 0.0357644", \
            "0.0347879, 0.0347626, 0.034841, 0.0351535, 0.0354667, 0.0356303", \
            "0.0354093, 0.0352941, 0.0352688, 0.0354641, 0.0358026, 0.0360449", \
            "0.0387289, 0.0384388, 0.0381183, 0.038028, 0.0382382, 0.038512");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.03428305, 0.0343626, 0.0345501, 0.03482, 0.035143, 0.035318", \
            "0.03408895, 0.0341684, 0.0343504, 0.0346472, 0.034945, 0.03512", \
            "0.03392795, 0.0340293, 0.0342022, 0.0344898, 0.034768, 0.034942", \
            "0.03457005, 0.0346653, 0.0348423, 0.0351339, 0.035404, 0.035576", \
            "0.03808355, 0.0381495, 0.0383363, 0.0386338, 0.038903, 0.039075");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0364293, 0.0364489, 0.0366371, 0.0369886, 0.0372803, 0.0373965", \
            "0.0362092, 0.0362254, 0.0364079, 0.0367793, 0.0370566, 0.0371703", \
            "0.0358658, 0.0358675, 0.0360459, 0.0364041, 0.036672, 0.0367892", \
            "0.0363131, 0.0363145, 0.0364814, 0.0368282, 0.0371063, 0.0372357", \
            "0.0396986, 0.0396905, 0.0398231, 0.0401425, 0.0404424, 0.0405929");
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
            "0.096358, 0.107416, 0.136401, 0.216222, 0.447036, 1.25708", \
            "0.105716, 0.116772, 0.14574, 0.225609, 0.45639, 1.26645", \
            "0.133999, 0.145106, 0.173988, 0.2537, 0.484577, 1.29477", \
            "0.17573, 0.188314, 0.219054, 0.299851, 0.53103, 1.34143", \
            "0.18003, 0.196784, 0.234856, 0.320732, 0.552104, 1.36285");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031154, 0.042379, 0.074262, 0.176035, 0.500614, 1.66124", \
            "0.031204, 0.042454, 0.074287, 0.176054, 0.500616, 1.66124", \
            "0.032451, 0.043389, 0.074925, 0.176221, 0.500646, 1.66124", \
            "0.039721, 0.050175, 0.079576, 0.178139, 0.501007, 1.66124", \
            "0.055432, 0.067679, 0.095823, 0.185653, 0.50204, 1.66169");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.16521, 0.178239, 0.208107, 0.268785, 0.397935, 0.780314", \
            "0.177345, 0.190371, 0.220239, 0.281006, 0.410228, 0.79261", \
            "0.224756, 0.237757, 0.267523, 0.328322, 0.457636, 0.840044", \
            "0.36179, 0.375603, 0.406837, 0.469226, 0.599514, 0.98222", \
            "0.617413, 0.635182, 0.67435, 0.748413, 0.889751, 1.2775");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.045297, 0.054105, 0.073432, 0.119136, 0.25241, 0.744683", \
            "0.045334, 0.054129, 0.07347, 0.119138, 0.252409, 0.744689", \
            "0.04561, 0.054549, 0.073863, 0.119579, 0.252543, 0.744714", \
            "0.051691, 0.059986, 0.078823, 0.122738, 0.253727, 0.744887", \
            "0.074175, 0.0839, 0.103389, 0.145283, 0.26947, 0.749568");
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
            "0.153334, 0.164357, 0.193195, 0.272814, 0.503714, 1.31392", \
            "0.162891, 0.173912, 0.202749, 0.282417, 0.513301, 1.32351", \
            "0.18898, 0.200004, 0.228819, 0.308444, 0.539241, 1.34944", \
            "0.213098, 0.224113, 0.252926, 0.332556, 0.563336, 1.37352", \
            "0.193013, 0.20405, 0.232901, 0.312552, 0.543323, 1.35354");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031332, 0.042553, 0.074417, 0.176121, 0.500618, 1.66124", \
            "0.031431, 0.042635, 0.074441, 0.176124, 0.500616, 1.66124", \
            "0.0328, 0.043278, 0.074679, 0.176231, 0.500643, 1.66124", \
            "0.032233, 0.043291, 0.074773, 0.176222, 0.500668, 1.66124", \
            "0.032795, 0.043311, 0.074763, 0.176258, 0.500651, 1.66127");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.181579, 0.194408, 0.223914, 0.284134, 0.413093, 0.795374", \
            "0.190968, 0.203784, 0.233276, 0.293563, 0.422498, 0.804781", \
            "0.216664, 0.229486, 0.258903, 0.319199, 0.448135, 0.830412", \
            "0.241602, 0.254347, 0.283732, 0.344049, 0.473046, 0.855361", \
            "0.225633, 0.238315, 0.267624, 0.327911, 0.456984, 0.839332");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.043322, 0.052283, 0.071983, 0.118326, 0.252107, 0.744638", \
            "0.043311, 0.052294, 0.072006, 0.118321, 0.252103, 0.744641", \
            "0.043696, 0.052672, 0.072273, 0.118672, 0.252213, 0.744668", \
            "0.043628, 0.052527, 0.072317, 0.11868, 0.252209, 0.744671", \
            "0.043729, 0.052602, 0.07247, 0.118602, 0.252257, 0.744669");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.0306191;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0230914;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0417841;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0363246;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0232211;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0230949;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0361985;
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
      capacitance : 0.0018553;
      rise_capacitance : 0.0018564;
      fall_capacitance : 0.0018543;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000321344, 0.000136223, 0.000071719, 0.000873173, 0.00424127");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00796252, 0.00772363, 0.0077746, 0.00853106, 0.0114953");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.071523, 0.057148, 0.215307", \
            "0.107813, 0.092613, 0.228344", \
            "0.165646, 0.141448, 0.24649");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.127548, 0.10791, 0.241038", \
            "0.185417, 0.1644, 0.272495", \
            "0.589597, 0.565904, 0.604135");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.047693, -0.034448, -0.12247", \
            "-0.08451, -0.069562, -0.153122", \
            "-0.115132, -0.098205, -0.178666");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.096938, -0.074213, -0.10815", \
            "-0.156711, -0.133795, -0.168278", \
            "-0.54693, -0.527877, -0.561483");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019856;
      rise_capacitance : 0.0019871;
      fall_capacitance : 0.001984;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0103052, 0.0100988, 0.0098153, 0.0103436, 0.0136735");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0198041, 0.0195331, 0.019382, 0.0200663, 0.023256");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0101415, 0.00995148, 0.00967331, 0.0101773, 0.013459");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0195478, 0.0192745, 0.0191252, 0.0198241, 0.0230528");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.160673");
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
            "0.02296305, 0.0230578, 0.0232976, 0.02364, 0.02395, 0.024074", \
            "0.02286535, 0.0229595, 0.0231879, 0.0235493, 0.023818, 0.023946", \
            "0.02288825, 0.0229643, 0.0231343, 0.0234465, 0.023749, 0.023923", \
            "0.02336725, 0.0233998, 0.023486, 0.0237045, 0.024017, 0.024277", \
            "0.02624865, 0.0261963, 0.0261494, 0.0262112, 0.026434, 0.026742");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0347772, 0.0347556, 0.0348828, 0.0352139, 0.0355272, 0.0356664", \
            "0.0346066, 0.0345847, 0.0347111, 0.0350555, 0.0353441, 0.0354843", \
            "0.0344915, 0.034465, 0.0345551, 0.0348755, 0.0351929, 0.0353574", \
            "0.0351264, 0.0350145, 0.0349994, 0.0352001, 0.0355437, 0.0357877", \
            "0.0384495, 0.0381604, 0.0378442, 0.0377576, 0.0379704, 0.038245");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04137375, 0.0414515, 0.0416516, 0.04201, 0.042318, 0.042455", \
            "0.04111015, 0.0411878, 0.0413865, 0.041744, 0.042034, 0.042171", \
            "0.04096765, 0.0410453, 0.0412334, 0.041578, 0.04187, 0.04201", \
            "0.04163635, 0.0417141, 0.0418662, 0.042182, 0.042498, 0.042672", \
            "0.04489565, 0.0449104, 0.0450247, 0.045289, 0.045621, 0.045842");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0482347, 0.0482278, 0.0483788, 0.0487154, 0.0490283, 0.0491685", \
            "0.0479548, 0.0479501, 0.0480951, 0.0484347, 0.0487209, 0.048863", \
            "0.0477887, 0.0477966, 0.0479457, 0.0482852, 0.048568, 0.0487085", \
            "0.0486939, 0.0486763, 0.0488237, 0.0491625, 0.0494562, 0.0496082", \
            "0.0522483, 0.0521997, 0.0523339, 0.0526351, 0.0529554, 0.0531336");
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
            "0.09673, 0.107815, 0.136829, 0.216381, 0.44711, 1.25715", \
            "0.106026, 0.117109, 0.146109, 0.22571, 0.456401, 1.26645", \
            "0.134153, 0.145285, 0.174195, 0.253647, 0.484429, 1.29461", \
            "0.175913, 0.18852, 0.219287, 0.299833, 0.530918, 1.34131", \
            "0.18038, 0.197169, 0.235276, 0.320952, 0.55223, 1.36296");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.03123, 0.042485, 0.074085, 0.175646, 0.500487, 1.66115", \
            "0.031311, 0.042558, 0.07411, 0.175644, 0.50049, 1.66115", \
            "0.032556, 0.043436, 0.074726, 0.175819, 0.50052, 1.66116", \
            "0.039733, 0.050234, 0.079382, 0.177758, 0.500877, 1.66116", \
            "0.055566, 0.067764, 0.095681, 0.185288, 0.501911, 1.6616");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.162699, 0.175898, 0.206138, 0.26699, 0.396559, 0.779108", \
            "0.174863, 0.188056, 0.218299, 0.279268, 0.408874, 0.791423", \
            "0.22238, 0.235501, 0.265622, 0.326645, 0.456349, 0.838928", \
            "0.360463, 0.374441, 0.40601, 0.468686, 0.599381, 0.982263", \
            "0.617133, 0.63503, 0.674649, 0.749197, 0.891023, 1.27901");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.045437, 0.054476, 0.073778, 0.119493, 0.252797, 0.744738", \
            "0.045466, 0.054505, 0.073787, 0.119502, 0.252808, 0.744736", \
            "0.04591, 0.054874, 0.074163, 0.119932, 0.252946, 0.744763", \
            "0.051822, 0.060476, 0.079214, 0.12318, 0.254144, 0.744942", \
            "0.073779, 0.083969, 0.10391, 0.145973, 0.269957, 0.749653");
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
            "0.165582, 0.176692, 0.20571, 0.285294, 0.516017, 1.32609", \
            "0.177255, 0.188364, 0.217384, 0.29704, 0.527797, 1.33787", \
            "0.224008, 0.235111, 0.264079, 0.343668, 0.574411, 1.38448", \
            "0.339983, 0.351149, 0.380157, 0.459772, 0.690619, 1.5008", \
            "0.552118, 0.563658, 0.593061, 0.672946, 0.903917, 1.71424");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031746, 0.042903, 0.074397, 0.175751, 0.500497, 1.66115", \
            "0.031835, 0.042956, 0.074431, 0.175761, 0.500491, 1.66115", \
            "0.032646, 0.043744, 0.074775, 0.175842, 0.500523, 1.66116", \
            "0.033555, 0.044397, 0.075022, 0.176094, 0.50054, 1.66116", \
            "0.035997, 0.046381, 0.076429, 0.176736, 0.500645, 1.66117");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.207047, 0.219908, 0.249543, 0.309842, 0.439128, 0.821598", \
            "0.21866, 0.231519, 0.261151, 0.321526, 0.450841, 0.833313", \
            "0.265072, 0.27792, 0.307502, 0.367917, 0.497244, 0.879704", \
            "0.379997, 0.392651, 0.422002, 0.482113, 0.611305, 0.993753", \
            "0.590931, 0.603265, 0.631931, 0.691639, 0.820725, 1.20321");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.043694, 0.052764, 0.07235, 0.118709, 0.252494, 0.744687", \
            "0.043722, 0.052798, 0.072362, 0.11869, 0.252488, 0.74469", \
            "0.044093, 0.053066, 0.072631, 0.119082, 0.252618, 0.744714", \
            "0.04373, 0.052511, 0.072321, 0.118593, 0.252407, 0.744684", \
            "0.04309, 0.051797, 0.071239, 0.118223, 0.252283, 0.744695");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 19.1808;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.034555283;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.0157125;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0435313;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0509781;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.0378745;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.0230664;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.0361689;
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
      capacitance : 0.0066243;
      rise_capacitance : 0.0066308;
      fall_capacitance : 0.0066177;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00439009, -0.00463761, -0.00473258, -0.00390242, -0.000163231");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0158554, 0.015615, 0.0156911, 0.0165911, 0.0200762");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.118097");
        }
        fall_constraint (scalar) {
          values ("0.1279");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0020507;
      rise_capacitance : 0.0020507;
      fall_capacitance : 0.0020507;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0194766, 0.019367, 0.0192849, 0.0197549, 0.0224606");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0301087, 0.0299061, 0.0297873, 0.0303457, 0.0329646");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000515593, -0.000714383, -0.000725803, 0.000176503, 0.00367031");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00698272, 0.00678783, 0.0068854, 0.00771497, 0.0108767");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.143819, 0.12231, 0.318363", \
            "0.178552, 0.156625, 0.350718", \
            "0.207457, 0.183821, 0.379645");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.139844, 0.171509, 0.437367", \
            "0.199573, 0.231238, 0.497096", \
            "0.559164, 0.580147, 0.854751");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.079874, -0.054419, -0.159119", \
            "-0.114607, -0.088065, -0.185882", \
            "-0.146012, -0.110716, -0.205991");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.110716, -0.154659, -0.422205", \
            "-0.17034, -0.21413, -0.481768", \
            "-0.505082, -0.547103, -0.83857");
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
            "0.00761615, 0.0076714, 0.0077439, 0.0077534, 0.007672, 0.007763", \
            "0.00717899, 0.0072283, 0.0073027, 0.0073403, 0.007321, 0.007318", \
            "0.00690405, 0.0068843, 0.0069553, 0.0070334, 0.00706, 0.007046", \
            "0.00815455, 0.008177, 0.008203, 0.0082634, 0.008302, 0.008294", \
            "0.01508045, 0.0150319, 0.0149748, 0.0149521, 0.014936, 0.014861");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0284666, 0.0286241, 0.0288893, 0.0291232, 0.0292357, 0.0293209", \
            "0.0279156, 0.0280553, 0.0283176, 0.0285703, 0.0286805, 0.0287136", \
            "0.0276739, 0.0278344, 0.0280398, 0.0283533, 0.0285601, 0.0286455", \
            "0.0292693, 0.0292669, 0.0294438, 0.0297243, 0.03002, 0.0301797", \
            "0.0359204, 0.0358518, 0.035844, 0.0360032, 0.0362948, 0.036532");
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
            "0.066677, 0.075038, 0.098279, 0.168831, 0.385111, 1.14898", \
            "0.075509, 0.083852, 0.107094, 0.177728, 0.394139, 1.15797", \
            "0.101035, 0.109603, 0.133306, 0.204199, 0.420695, 1.18456", \
            "0.123917, 0.133868, 0.158977, 0.230426, 0.447687, 1.21146", \
            "0.100988, 0.114559, 0.14606, 0.220859, 0.437273, 1.20163");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.028372, 0.037762, 0.067158, 0.16577, 0.475945, 1.57205", \
            "0.028462, 0.037838, 0.067183, 0.165767, 0.475944, 1.57205", \
            "0.031657, 0.039807, 0.068555, 0.16612, 0.475954, 1.57206", \
            "0.039466, 0.046911, 0.072784, 0.16768, 0.476906, 1.57206", \
            "0.055818, 0.064744, 0.088659, 0.173294, 0.477453, 1.57324");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.073325, 0.079247, 0.09411, 0.132504, 0.239565, 0.614321", \
            "0.084757, 0.090656, 0.10552, 0.143933, 0.251133, 0.625823", \
            "0.129689, 0.135675, 0.150807, 0.189448, 0.296762, 0.671495", \
            "0.225774, 0.233885, 0.252536, 0.295264, 0.404339, 0.779044", \
            "0.400864, 0.411622, 0.436836, 0.489698, 0.603844, 0.978843");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.020235, 0.025071, 0.039058, 0.083089, 0.225189, 0.739052", \
            "0.020345, 0.025218, 0.039107, 0.083105, 0.225194, 0.739049", \
            "0.022376, 0.027105, 0.040473, 0.083728, 0.225234, 0.739076", \
            "0.032612, 0.03755, 0.050738, 0.090574, 0.227682, 0.739132", \
            "0.047258, 0.054371, 0.070289, 0.108522, 0.234517, 0.741045");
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
