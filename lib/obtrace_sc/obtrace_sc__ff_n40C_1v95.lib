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
    cell_leakage_power : 0.030596;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0230673;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0417586;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0363026;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.023199;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0230707;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0361778;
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
      capacitance : 0.001865;
      rise_capacitance : 0.0018661;
      fall_capacitance : 0.001864;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000374014, -0.000573575, -0.000590828, 0.000298506, 0.00377772");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00698973, 0.00679336, 0.00688896, 0.00771731, 0.010867");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.072353, 0.05824, 0.220919", \
            "0.108606, 0.09354, 0.231858", \
            "0.168753, 0.143656, 0.246828");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.124217, 0.103529, 0.231493", \
            "0.182004, 0.160062, 0.264045", \
            "0.586691, 0.56122, 0.592808");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.047762, -0.034857, -0.124936", \
            "-0.084573, -0.069682, -0.15464", \
            "-0.117583, -0.098519, -0.178361");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.092643, -0.068553, -0.098852", \
            "-0.152445, -0.12817, -0.159035", \
            "-0.542488, -0.520178, -0.547907");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0020374;
      rise_capacitance : 0.0020377;
      fall_capacitance : 0.002037;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0120756, 0.011863, 0.0115719, 0.0120838, 0.0153877");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0200757, 0.0197991, 0.0196318, 0.0202975, 0.0234506");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0119247, 0.0117288, 0.0114385, 0.0119227, 0.0151766");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0198154, 0.019531, 0.019372, 0.0200535, 0.0232451");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.165053");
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
            "0.02369805, 0.0237859, 0.0240125, 0.0243443, 0.024639, 0.024753", \
            "0.02360315, 0.0236909, 0.0239065, 0.0242498, 0.024503, 0.024621", \
            "0.02359285, 0.0236741, 0.0238227, 0.0241216, 0.024412, 0.024576", \
            "0.02415975, 0.0241776, 0.0242621, 0.0244718, 0.024779, 0.025033", \
            "0.02692995, 0.0268877, 0.0268416, 0.0269017, 0.027122, 0.027426");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0358068, 0.0358043, 0.0359516, 0.0362973, 0.0365978, 0.0367338", \
            "0.0356501, 0.0356474, 0.0357931, 0.0361433, 0.0364288, 0.036566", \
            "0.0355493, 0.0355317, 0.0356492, 0.035969, 0.0362788, 0.0364389", \
            "0.0361543, 0.0360687, 0.0360686, 0.0362836, 0.0366294, 0.0368716", \
            "0.0394066, 0.0391488, 0.0388697, 0.0388128, 0.0390425, 0.0393215");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04300255, 0.0430718, 0.043257, 0.043587, 0.043896, 0.044039", \
            "0.04272705, 0.0427961, 0.0429797, 0.043317, 0.043607, 0.04375", \
            "0.04250855, 0.0425741, 0.0427475, 0.043076, 0.043363, 0.043507", \
            "0.04320745, 0.0432727, 0.0434054, 0.043707, 0.044015, 0.044189", \
            "0.04635095, 0.0463596, 0.0464773, 0.046733, 0.047057, 0.047278");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0506868, 0.0506886, 0.0508401, 0.0511697, 0.0514911, 0.0516334", \
            "0.0503953, 0.0503978, 0.0505489, 0.0508916, 0.0511732, 0.0513185", \
            "0.0501938, 0.0502037, 0.0503624, 0.0507078, 0.0509925, 0.0511377", \
            "0.0511849, 0.05117, 0.051317, 0.0516525, 0.0519438, 0.0520965", \
            "0.05476, 0.0547192, 0.0548434, 0.0551643, 0.0554801, 0.0556586");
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
            "0.097555, 0.108619, 0.137524, 0.21725, 0.448159, 1.25853", \
            "0.106837, 0.117899, 0.146793, 0.226567, 0.457454, 1.26784", \
            "0.134948, 0.146055, 0.174884, 0.254523, 0.485513, 1.29604", \
            "0.17756, 0.190139, 0.220899, 0.301714, 0.533033, 1.34378", \
            "0.18331, 0.200098, 0.238254, 0.324468, 0.556098, 1.36719");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031555, 0.042634, 0.074309, 0.176109, 0.501063, 1.66295", \
            "0.03164, 0.042711, 0.074354, 0.176106, 0.501062, 1.66295", \
            "0.033009, 0.043522, 0.074985, 0.176309, 0.501087, 1.66296", \
            "0.039556, 0.050297, 0.079838, 0.178313, 0.501473, 1.66295", \
            "0.055664, 0.067565, 0.096004, 0.186066, 0.502595, 1.66339");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.161379, 0.174539, 0.204786, 0.26664, 0.397654, 0.780595", \
            "0.1736, 0.186758, 0.217007, 0.278983, 0.410039, 0.792982", \
            "0.221098, 0.234169, 0.264296, 0.326305, 0.457467, 0.840437", \
            "0.358432, 0.372303, 0.403851, 0.467552, 0.599723, 0.983009", \
            "0.614487, 0.632104, 0.67141, 0.746882, 0.890331, 1.2789");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04359, 0.052881, 0.072986, 0.120464, 0.253784, 0.743331", \
            "0.043614, 0.052889, 0.073024, 0.120495, 0.253778, 0.74333", \
            "0.044098, 0.053215, 0.07343, 0.120896, 0.253916, 0.743357", \
            "0.049653, 0.058705, 0.078308, 0.124107, 0.255114, 0.743541", \
            "0.070227, 0.080692, 0.101741, 0.146527, 0.271135, 0.748401");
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
            "0.170199, 0.181309, 0.210229, 0.289998, 0.520952, 1.33142", \
            "0.181831, 0.192941, 0.221862, 0.301697, 0.532696, 1.34316", \
            "0.228549, 0.239668, 0.268564, 0.348341, 0.579322, 1.38979", \
            "0.345105, 0.356297, 0.385256, 0.465051, 0.696113, 1.50666", \
            "0.558563, 0.570106, 0.599456, 0.679491, 0.910666, 1.72135");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.032135, 0.043153, 0.074675, 0.176224, 0.501074, 1.66294", \
            "0.032156, 0.043204, 0.07469, 0.17622, 0.501066, 1.66295", \
            "0.033564, 0.043982, 0.074986, 0.176338, 0.501099, 1.66295", \
            "0.033957, 0.044397, 0.07533, 0.176471, 0.501119, 1.66296", \
            "0.036195, 0.046302, 0.076788, 0.17711, 0.501202, 1.66296");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.212775, 0.225689, 0.255481, 0.316938, 0.447768, 0.830659", \
            "0.224348, 0.237257, 0.26705, 0.328586, 0.459447, 0.84234", \
            "0.27079, 0.283643, 0.313389, 0.374953, 0.505835, 0.888718", \
            "0.386261, 0.399076, 0.428595, 0.48996, 0.620764, 1.00364", \
            "0.599552, 0.612076, 0.641156, 0.702188, 0.832895, 1.21577");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.042494, 0.051789, 0.07206, 0.119946, 0.253573, 0.743296", \
            "0.042508, 0.051805, 0.072086, 0.119952, 0.253572, 0.743293", \
            "0.042926, 0.052144, 0.072476, 0.120243, 0.253691, 0.743316", \
            "0.04272, 0.051731, 0.071927, 0.120063, 0.253569, 0.743307", \
            "0.042547, 0.051283, 0.071489, 0.119749, 0.253436, 0.743274");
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
