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
            "0.000320758, 0.000134966, 0.000068001, 0.000868673, 0.00423426");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00802811, 0.00779073, 0.00784054, 0.00859379, 0.0115492");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.031152, -0.028301, -0.335927", \
            "0.06681, 0.006256, -0.304839", \
            "0.127271, 0.067871, -0.24524");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.136145, 0.090609, -0.100087", \
            "0.194665, 0.148163, -0.059112", \
            "0.589281, 0.537354, 0.286681");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.011292, 0.069083, 0.365285", \
            "-0.025929, 0.033112, 0.332031", \
            "-0.064453, -0.005615, 0.290099");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.084393, -0.030939, 0.219475", \
            "-0.144163, -0.090027, 0.15982", \
            "-0.512954, -0.456787, -0.205933");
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
            "0.0108748, 0.0106776, 0.0104055, 0.0109379, 0.014282");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0204089, 0.020146, 0.0199924, 0.0206734, 0.0238881");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0106023, 0.0104189, 0.0101548, 0.0106654, 0.0139684");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0202565, 0.0199877, 0.0198332, 0.0205288, 0.0237828");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.142644");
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
            "0.02378505, 0.0238808, 0.0241162, 0.0244836, 0.024748, 0.024871", \
            "0.02368235, 0.0237778, 0.0240085, 0.02437, 0.024639, 0.024765", \
            "0.02368625, 0.0237642, 0.0239343, 0.0242456, 0.024548, 0.024721", \
            "0.02420365, 0.0242335, 0.0243211, 0.0245396, 0.024852, 0.025112", \
            "0.02701485, 0.0269651, 0.0269204, 0.0269834, 0.027207, 0.027515");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0350763, 0.0350502, 0.0351687, 0.035512, 0.0358018, 0.0359435", \
            "0.0348983, 0.0348722, 0.0349899, 0.0353319, 0.0356239, 0.0357662", \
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
            "0.03428205, 0.0343618, 0.034544, 0.0348344, 0.03512, 0.035295", \
            "0.03408895, 0.0341684, 0.0343504, 0.0346396, 0.034925, 0.0351", \
            "0.03392795, 0.0340293, 0.0342022, 0.0344898, 0.034768, 0.034942", \
            "0.03457005, 0.0346653, 0.0348423, 0.0351339, 0.035404, 0.035576", \
            "0.03808355, 0.0381495, 0.0383363, 0.0386338, 0.038903, 0.039075");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0364284, 0.0364467, 0.0366294, 0.0369969, 0.0372568, 0.0373732", \
            "0.0362092, 0.0362254, 0.0364079, 0.0367728, 0.0370354, 0.0371504", \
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
            "0.096371, 0.107429, 0.136419, 0.216314, 0.4471, 1.25715", \
            "0.105716, 0.116772, 0.14574, 0.225611, 0.456409, 1.26647", \
            "0.133999, 0.145106, 0.173988, 0.2537, 0.484577, 1.29477", \
            "0.17573, 0.188314, 0.219054, 0.299851, 0.53103, 1.34143", \
            "0.18003, 0.196784, 0.234856, 0.320732, 0.552104, 1.36285");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031112, 0.042353, 0.074251, 0.176031, 0.500607, 1.66123", \
            "0.031204, 0.042454, 0.074287, 0.176051, 0.500611, 1.66123", \
            "0.032451, 0.043389, 0.074925, 0.176221, 0.500646, 1.66124", \
            "0.039721, 0.050175, 0.079576, 0.178139, 0.501007, 1.66124", \
            "0.055432, 0.067679, 0.095823, 0.185653, 0.50204, 1.66169");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.165237, 0.178268, 0.208145, 0.268912, 0.398148, 0.780528", \
            "0.177345, 0.190371, 0.220239, 0.281011, 0.410262, 0.792646", \
            "0.224756, 0.237757, 0.267523, 0.328322, 0.457636, 0.840044", \
            "0.36179, 0.375603, 0.406837, 0.469226, 0.599514, 0.98222", \
            "0.617413, 0.635182, 0.67435, 0.748413, 0.889751, 1.2775");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.045285, 0.054101, 0.07342, 0.119094, 0.252373, 0.744679", \
            "0.045334, 0.054129, 0.07347, 0.119123, 0.252392, 0.744683", \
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
            "0.15334, 0.164363, 0.193205, 0.272881, 0.503732, 1.31394", \
            "0.162891, 0.173912, 0.202749, 0.282416, 0.513263, 1.32347", \
            "0.18898, 0.200004, 0.228819, 0.308444, 0.539241, 1.34944", \
            "0.213098, 0.224113, 0.252926, 0.332556, 0.563336, 1.37352", \
            "0.193013, 0.20405, 0.232901, 0.312552, 0.543323, 1.35354");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031294, 0.042522, 0.074405, 0.176112, 0.500613, 1.66123", \
            "0.031431, 0.042635, 0.074441, 0.176128, 0.500617, 1.66123", \
            "0.0328, 0.043278, 0.074679, 0.176231, 0.500643, 1.66124", \
            "0.032233, 0.043291, 0.074773, 0.176222, 0.500668, 1.66124", \
            "0.032795, 0.043311, 0.074763, 0.176258, 0.500651, 1.66127");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.181599, 0.194429, 0.223939, 0.28423, 0.413149, 0.795431", \
            "0.190968, 0.203784, 0.233276, 0.293561, 0.422491, 0.804775", \
            "0.216664, 0.229486, 0.258903, 0.319199, 0.448135, 0.830412", \
            "0.241602, 0.254347, 0.283732, 0.344049, 0.473046, 0.855361", \
            "0.225633, 0.238315, 0.267624, 0.327911, 0.456984, 0.839332");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.043306, 0.05227, 0.071966, 0.11829, 0.25207, 0.744635", \
            "0.043311, 0.052294, 0.072006, 0.118321, 0.252081, 0.74464", \
            "0.043696, 0.052672, 0.072273, 0.118672, 0.252213, 0.744668", \
            "0.043628, 0.052527, 0.072317, 0.11868, 0.252209, 0.744671", \
            "0.043729, 0.052602, 0.07247, 0.118602, 0.252257, 0.744669");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 20.7792;
    cell_leakage_power : 0.030652033;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0231262;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0418176;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0363546;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0232545;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0231261;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0362332;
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
      capacitance : 0.0018559;
      rise_capacitance : 0.0018571;
      fall_capacitance : 0.0018547;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000321504, 0.000136812, 0.000071045, 0.000869436, 0.00423291");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00802625, 0.00778639, 0.00783593, 0.00859049, 0.0115493");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.071362, 0.056696, 0.213065", \
            "0.107691, 0.092316, 0.226898", \
            "0.16577, 0.140381, 0.244385");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.127581, 0.10778, 0.239485", \
            "0.185446, 0.164184, 0.27121", \
            "0.589956, 0.565917, 0.60199");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.047162, -0.033515, -0.119119", \
            "-0.084045, -0.06897, -0.15036", \
            "-0.114436, -0.097168, -0.175171");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.09668, -0.073438, -0.105418", \
            "-0.156589, -0.133056, -0.165465", \
            "-0.546053, -0.526367, -0.55841");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019765;
      rise_capacitance : 0.0019788;
      fall_capacitance : 0.0019742;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0100995, 0.00989492, 0.00960838, 0.0101263, 0.0134297");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0203139, 0.0200324, 0.0198757, 0.0205554, 0.0237357");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00993714, 0.00974764, 0.00946652, 0.00996047, 0.0132168");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0200573, 0.019773, 0.0196179, 0.0203122, 0.0235294");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.161686");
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
            "0.02332695, 0.0234283, 0.0236701, 0.0240442, 0.024314, 0.024439", \
            "0.02322575, 0.0233266, 0.0235635, 0.0239321, 0.024206, 0.024335", \
            "0.02325205, 0.0233344, 0.0235113, 0.0238292, 0.024136, 0.024311", \
            "0.02371815, 0.0237547, 0.0238481, 0.0240714, 0.024388, 0.02465", \
            "0.02660665, 0.0265572, 0.026514, 0.0265782, 0.026803, 0.027112");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0349718, 0.0349549, 0.0350879, 0.0354388, 0.0357268, 0.0358664", \
            "0.0347943, 0.0347766, 0.0349097, 0.0352599, 0.0355501, 0.0356902", \
            "0.0346773, 0.0346548, 0.0347533, 0.0350786, 0.035396, 0.0355597", \
            "0.0353289, 0.0352212, 0.0352121, 0.0354157, 0.0357591, 0.036002", \
            "0.0386478, 0.0383626, 0.038052, 0.0379685, 0.0381818, 0.0384553");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04224215, 0.0423252, 0.0425315, 0.042891, 0.043184, 0.043324", \
            "0.04196505, 0.0420479, 0.0422533, 0.042613, 0.042906, 0.043046", \
            "0.04182395, 0.0419003, 0.0420954, 0.042445, 0.042741, 0.042883", \
            "0.04250215, 0.0425745, 0.0427312, 0.043053, 0.043373, 0.043549", \
            "0.04570615, 0.0457216, 0.0458441, 0.046111, 0.046447, 0.046671");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0488105, 0.048811, 0.0489643, 0.0493092, 0.0495983, 0.0497385", \
            "0.0485162, 0.048517, 0.0486697, 0.0490149, 0.0493006, 0.0494423", \
            "0.0483304, 0.0483433, 0.0484996, 0.0488438, 0.0491276, 0.0492687", \
            "0.0492366, 0.0492284, 0.0493849, 0.0497264, 0.0500223, 0.050175", \
            "0.0527781, 0.0527483, 0.0528795, 0.0531838, 0.0534998, 0.053677");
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
            "0.096487, 0.107613, 0.136744, 0.216227, 0.44715, 1.25776", \
            "0.105775, 0.1169, 0.146009, 0.225471, 0.456403, 1.26702", \
            "0.133919, 0.145097, 0.174105, 0.253415, 0.484426, 1.29518", \
            "0.175528, 0.188182, 0.219052, 0.299438, 0.530756, 1.34172", \
            "0.179736, 0.196587, 0.234772, 0.320249, 0.551768, 1.36307");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031112, 0.042492, 0.073832, 0.17559, 0.501114, 1.66336", \
            "0.031209, 0.042596, 0.07386, 0.175613, 0.501118, 1.66336", \
            "0.032423, 0.043502, 0.074487, 0.175784, 0.50115, 1.66337", \
            "0.039735, 0.050282, 0.079075, 0.177719, 0.501517, 1.66336", \
            "0.055374, 0.067796, 0.09533, 0.185217, 0.50256, 1.66381");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.162505, 0.17571, 0.205902, 0.266093, 0.395532, 0.777815", \
            "0.174625, 0.187824, 0.218007, 0.278209, 0.407651, 0.789935", \
            "0.222159, 0.235279, 0.265326, 0.32559, 0.4551, 0.83741", \
            "0.360183, 0.374165, 0.405641, 0.467534, 0.598055, 0.980664", \
            "0.616671, 0.634574, 0.674048, 0.747635, 0.889412, 1.2771");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.045294, 0.054333, 0.073134, 0.1184, 0.252314, 0.743646", \
            "0.04534, 0.054366, 0.073177, 0.118435, 0.25233, 0.743649", \
            "0.045791, 0.054699, 0.07358, 0.11885, 0.252475, 0.74367", \
            "0.05172, 0.060354, 0.078579, 0.12211, 0.253704, 0.743852", \
            "0.073756, 0.083835, 0.102944, 0.144877, 0.269686, 0.748577");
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
            "0.166553, 0.177705, 0.206837, 0.286353, 0.517346, 1.328", \
            "0.178168, 0.189321, 0.218443, 0.297956, 0.528946, 1.3396", \
            "0.224935, 0.236084, 0.265157, 0.34461, 0.575578, 1.38622", \
            "0.34184, 0.353055, 0.38218, 0.461638, 0.692726, 1.50348", \
            "0.555361, 0.566915, 0.596411, 0.67616, 0.907373, 1.71827");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.03163, 0.04295, 0.074162, 0.175709, 0.501121, 1.66336", \
            "0.031747, 0.043021, 0.074188, 0.175725, 0.501123, 1.66336", \
            "0.032686, 0.043661, 0.074551, 0.175845, 0.501142, 1.66337", \
            "0.03323, 0.044378, 0.074773, 0.176048, 0.501189, 1.66336", \
            "0.035873, 0.046353, 0.076289, 0.17667, 0.501302, 1.66338");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.207824, 0.220683, 0.250258, 0.309844, 0.438961, 0.821169", \
            "0.219372, 0.23223, 0.261798, 0.321388, 0.450506, 0.832712", \
            "0.265751, 0.27861, 0.308106, 0.36775, 0.49687, 0.879063", \
            "0.381715, 0.39438, 0.423671, 0.482995, 0.611982, 0.994164", \
            "0.593846, 0.606163, 0.63478, 0.693678, 0.822539, 1.20477");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04352, 0.052584, 0.071688, 0.117584, 0.251985, 0.743596", \
            "0.043574, 0.052621, 0.07173, 0.117626, 0.252002, 0.7436", \
            "0.043943, 0.052936, 0.071974, 0.118018, 0.252146, 0.743626", \
            "0.043512, 0.052267, 0.071701, 0.117516, 0.251909, 0.743602", \
            "0.042837, 0.051726, 0.070737, 0.117135, 0.251796, 0.743617");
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
