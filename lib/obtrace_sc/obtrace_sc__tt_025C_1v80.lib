/* Obtrace standard cells, corner tt_025C_1v80: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt, 25 C, 1.8 V.
   Delays 50 % to 50 %; transitions 20-80 % with slew_derate_from_library 1 (tables hold measured 20-80 % times); linear input ramps.
   Input capacitance from the input charge at slew 0.15 ns, load 0.005 pF.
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
library (obtrace_sc) {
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
  lu_table_template (obtrace_del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
  }
  lu_table_template (obtrace_con_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.15, 1.5");
    index_2 ("0.01, 0.15, 1.5");
  }
  power_lut_template (obtrace_pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
  }
  power_lut_template (obtrace_pwr_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
  }
  cell (ob_inv_1) {
    area : 3.1968;
    cell_leakage_power : 0.001389333;
    leakage_power () {
      when : "!A";
      value : 0.000129366;
    }
    leakage_power () {
      when : "A";
      value : 0.0026493;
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
      capacitance : 0.0025125;
      rise_capacitance : 0.0025132;
      fall_capacitance : 0.0025118;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "A";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.00731082, 0.0074593, 0.0076224, 0.007722, 0.00776", \
            "0.00699426, 0.0071082, 0.0073276, 0.0075664, 0.007698", \
            "0.00694014, 0.0069682, 0.0070279, 0.0072598, 0.007517", \
            "0.00731751, 0.0072582, 0.0071837, 0.0071609, 0.007306", \
            "0.0090321, 0.0088006, 0.0084174, 0.0079377, 0.007563");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "-0.000794516, -0.000675744, -0.000561537, -0.00049994, -0.000476666", \
            "-0.0012163, -0.00105123, -0.000800448, -0.000600513, -0.000511906", \
            "-0.00145711, -0.00140769, -0.00118995, -0.000864433, -0.0006262", \
            "-0.00119493, -0.00124027, -0.00126321, -0.00113697, -0.000848718", \
            "0.000484176, 0.000231516, -0.000187126, -0.000625484, -0.000804625");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.025382, 0.033907, 0.058801, 0.137224, 0.378259", \
            "0.038292, 0.046618, 0.071625, 0.150555, 0.391941", \
            "0.075622, 0.090226, 0.121896, 0.200719, 0.4425", \
            "0.14592, 0.174537, 0.236995, 0.358469, 0.605066", \
            "0.279926, 0.32929, 0.442051, 0.668093, 1.05464");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.020564, 0.031731, 0.066332, 0.178283, 0.524269", \
            "0.021887, 0.031838, 0.066362, 0.178288, 0.524281", \
            "0.043885, 0.053209, 0.077049, 0.178494, 0.524281", \
            "0.088941, 0.106742, 0.145317, 0.227812, 0.527412", \
            "0.1726, 0.206058, 0.27986, 0.419899, 0.678516");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.017926, 0.023187, 0.038536, 0.087029, 0.236238", \
            "0.027685, 0.033807, 0.049373, 0.098156, 0.247517", \
            "0.043299, 0.055751, 0.083456, 0.13969, 0.28913", \
            "0.05187, 0.075885, 0.129234, 0.235504, 0.423282", \
            "0.016719, 0.059275, 0.155211, 0.348484, 0.687203");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.011859, 0.018321, 0.038341, 0.103185, 0.303639", \
            "0.015614, 0.020552, 0.038543, 0.103205, 0.303647", \
            "0.034869, 0.042901, 0.060345, 0.110236, 0.30373", \
            "0.073984, 0.088793, 0.121129, 0.187077, 0.336504", \
            "0.153257, 0.18001, 0.238871, 0.354632, 0.562713");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 20.7792;
    cell_leakage_power : 0.012718635;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00854671;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0180939;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0162317;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0101094;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0085412;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0147889;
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
      capacitance : 0.0018153;
      rise_capacitance : 0.0018148;
      fall_capacitance : 0.0018159;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000373779, 0.000214248, 0.000056744, 0.000196975, 0.00117914");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0065726, 0.00636575, 0.00629265, 0.00648916, 0.00740304");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.036737, -0.026584, -0.418129", \
            "0.08164, 0.017242, -0.378356", \
            "0.279247, 0.213623, -0.195252");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.215075, 0.164444, -0.00712", \
            "0.276828, 0.225525, 0.040588", \
            "0.7676, 0.713867, 0.44818");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.013154, 0.075093, 0.45923", \
            "-0.033945, 0.028992, 0.413604", \
            "-0.212377, -0.148438, 0.243958");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.15141, -0.097048, 0.211647", \
            "-0.214303, -0.160522, 0.148742", \
            "-0.683844, -0.625977, -0.298217");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.001876;
      rise_capacitance : 0.0018727;
      fall_capacitance : 0.0018793;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0103546, 0.0102292, 0.00993977, 0.00986988, 0.0107145");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0188359, 0.0186468, 0.0184144, 0.0184196, 0.0192778");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0101359, 0.0100197, 0.00974579, 0.00967189, 0.0104972");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0186739, 0.0184736, 0.0182345, 0.0182441, 0.0191147");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.229069");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "D";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.020158, 0.0202286, 0.0203998, 0.0206771, 0.02089", \
            "0.0200663, 0.0201363, 0.0203048, 0.0205817, 0.020796", \
            "0.0200112, 0.020081, 0.0202231, 0.0204753, 0.020706", \
            "0.019978, 0.0200257, 0.0201164, 0.0203064, 0.020556", \
            "0.0206199, 0.0206225, 0.0206581, 0.0207745, 0.020988");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0306294, 0.0306443, 0.0307527, 0.0310413, 0.0313101", \
            "0.0305097, 0.0305237, 0.0306317, 0.0309179, 0.0311881", \
            "0.0303767, 0.0303897, 0.0304901, 0.0307665, 0.0310433", \
            "0.030427, 0.0304215, 0.0304675, 0.0306745, 0.0309648", \
            "0.0314222, 0.031348, 0.0312698, 0.0313129, 0.0315349");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0300733, 0.030133, 0.0302602, 0.0303112, 0.029873", \
            "0.0299489, 0.0300086, 0.0301358, 0.0301891, 0.029758", \
            "0.0296849, 0.0297502, 0.029866, 0.0299301, 0.029536", \
            "0.0296916, 0.0297418, 0.0298546, 0.0299492, 0.029666", \
            "0.0306634, 0.0307304, 0.0308361, 0.0309411, 0.030787");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0334514, 0.0334872, 0.0336246, 0.0339392, 0.0342393", \
            "0.0333275, 0.0333609, 0.0334996, 0.0338093, 0.0341152", \
            "0.0329429, 0.0329738, 0.0331118, 0.0334169, 0.0337204", \
            "0.0327618, 0.0327867, 0.0329188, 0.0332154, 0.033499", \
            "0.0335167, 0.0335518, 0.0336685, 0.0339416, 0.0341994");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.143747, 0.156562, 0.189024, 0.275665, 0.524028", \
            "0.154667, 0.167481, 0.199938, 0.286577, 0.534946", \
            "0.191566, 0.20435, 0.236727, 0.323253, 0.571671", \
            "0.273662, 0.287535, 0.321507, 0.409376, 0.658164", \
            "0.378276, 0.396382, 0.437243, 0.531533, 0.782313");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.038687, 0.050232, 0.083284, 0.191803, 0.537384", \
            "0.038799, 0.050335, 0.083346, 0.191824, 0.537385", \
            "0.039514, 0.050595, 0.083647, 0.19191, 0.537432", \
            "0.04439, 0.055514, 0.087482, 0.194025, 0.537652", \
            "0.060711, 0.072742, 0.102781, 0.20323, 0.540146");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.261925, 0.280107, 0.321644, 0.408219, 0.592018", \
            "0.274803, 0.292979, 0.33452, 0.421104, 0.604908", \
            "0.324686, 0.342884, 0.384368, 0.470991, 0.654835", \
            "0.482785, 0.500964, 0.542398, 0.629018, 0.813127", \
            "0.818265, 0.839948, 0.888002, 0.983934, 1.17637");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.061012, 0.072401, 0.098687, 0.164214, 0.3485", \
            "0.061046, 0.072434, 0.098719, 0.164235, 0.348508", \
            "0.061356, 0.072818, 0.098961, 0.164527, 0.348612", \
            "0.062233, 0.073555, 0.099885, 0.16504, 0.348779", \
            "0.080731, 0.092356, 0.118411, 0.181541, 0.359425");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.230568, 0.243289, 0.275481, 0.361063, 0.606703", \
            "0.241558, 0.254278, 0.286471, 0.372062, 0.61773", \
            "0.280707, 0.293421, 0.325605, 0.411221, 0.65703", \
            "0.348937, 0.361645, 0.393804, 0.479508, 0.725721", \
            "0.418769, 0.431486, 0.463648, 0.549474, 0.796182");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.038644, 0.05018, 0.08328, 0.191902, 0.537493", \
            "0.03875, 0.050282, 0.083336, 0.19191, 0.537496", \
            "0.039169, 0.050734, 0.083619, 0.192032, 0.537501", \
            "0.039142, 0.05077, 0.08378, 0.192046, 0.537507", \
            "0.039965, 0.050966, 0.083757, 0.191955, 0.537452");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.299026, 0.317122, 0.358506, 0.444867, 0.628519", \
            "0.30993, 0.328032, 0.369413, 0.45578, 0.639448", \
            "0.348125, 0.366197, 0.407578, 0.493971, 0.677682", \
            "0.416603, 0.434611, 0.475936, 0.562307, 0.745981", \
            "0.488343, 0.506425, 0.547663, 0.634001, 0.817745");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.059888, 0.071374, 0.097891, 0.163745, 0.348307", \
            "0.059935, 0.071405, 0.097929, 0.163782, 0.348318", \
            "0.060373, 0.071703, 0.098253, 0.164005, 0.348436", \
            "0.060352, 0.07179, 0.09813, 0.164048, 0.348407", \
            "0.059957, 0.0717, 0.098252, 0.16421, 0.348568");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.012717193;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00854131;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0180966;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0162308;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0101054;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00854105;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.014788;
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
      capacitance : 0.0018058;
      rise_capacitance : 0.0018056;
      fall_capacitance : 0.0018059;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00036949, 0.000221309, 0.000053452, 0.000172941, 0.00113397");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00708574, 0.00686259, 0.006769, 0.00694485, 0.00782083");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.099658, 0.067857, 0.13967", \
            "0.145366, 0.113831, 0.166473", \
            "0.328556, 0.287597, 0.281554");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.18678, 0.140834, 0.114226", \
            "0.24797, 0.20172, 0.155395", \
            "0.739907, 0.692627, 0.591736");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.067639, -0.037808, -0.023216", \
            "-0.114907, -0.084991, -0.066772", \
            "-0.271817, -0.23706, -0.207215");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.135028, -0.094043, 0.001249", \
            "-0.197872, -0.15686, -0.062744", \
            "-0.678441, -0.636963, -0.534058");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019238;
      rise_capacitance : 0.0019252;
      fall_capacitance : 0.0019225;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0094068, 0.00928583, 0.00899624, 0.00891861, 0.00974869");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0193859, 0.0191955, 0.0189679, 0.0189729, 0.0198314");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0091855, 0.00907186, 0.00879407, 0.00870883, 0.00951824");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.019228, 0.0190306, 0.0187996, 0.0188106, 0.0196806");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.239811");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.05;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pin : "D";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0207023, 0.0207886, 0.0209851, 0.0212775, 0.021486", \
            "0.0206123, 0.0206983, 0.0208943, 0.0211854, 0.021396", \
            "0.0205402, 0.0206329, 0.0208021, 0.0210685, 0.021298", \
            "0.0205083, 0.0205568, 0.0206788, 0.0208866, 0.021139", \
            "0.0211221, 0.0211367, 0.0211827, 0.021312, 0.021533");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0301922, 0.0302268, 0.0303786, 0.0307199, 0.0310105", \
            "0.0300567, 0.0300915, 0.0302444, 0.0305846, 0.0308763", \
            "0.0299054, 0.0299431, 0.0300828, 0.0304115, 0.030713", \
            "0.0299448, 0.0299493, 0.0300256, 0.0302815, 0.030612", \
            "0.0309177, 0.0308473, 0.0307882, 0.0308686, 0.031139");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0388407, 0.0389164, 0.0390932, 0.0393833, 0.039609", \
            "0.0386482, 0.0387238, 0.0389009, 0.0391904, 0.039416", \
            "0.0384116, 0.0384999, 0.0386688, 0.0389589, 0.039185", \
            "0.0383229, 0.0384, 0.0385614, 0.0388365, 0.039078", \
            "0.0391366, 0.0391836, 0.0393135, 0.0395567, 0.039819");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0436847, 0.0437331, 0.0439019, 0.0442312, 0.0445163", \
            "0.0434829, 0.0435325, 0.0437001, 0.0440288, 0.0443103", \
            "0.0432521, 0.0433043, 0.0434711, 0.0437986, 0.044081", \
            "0.0433657, 0.0434104, 0.0435735, 0.0438974, 0.0441829", \
            "0.0444749, 0.044514, 0.0446677, 0.044988, 0.0452854");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.13538, 0.148802, 0.183248, 0.276018, 0.540432", \
            "0.146212, 0.159635, 0.194074, 0.286839, 0.551258", \
            "0.182872, 0.196251, 0.230568, 0.323209, 0.587699", \
            "0.261182, 0.275664, 0.311596, 0.405372, 0.670151", \
            "0.356608, 0.375432, 0.417975, 0.516905, 0.782869");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.038952, 0.051727, 0.088958, 0.203954, 0.571192", \
            "0.039086, 0.051808, 0.088984, 0.203972, 0.571196", \
            "0.04014, 0.052491, 0.089235, 0.204115, 0.571207", \
            "0.044868, 0.057156, 0.093022, 0.205882, 0.571395", \
            "0.061284, 0.07415, 0.10757, 0.213246, 0.573209");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.246635, 0.264473, 0.304936, 0.386964, 0.564298", \
            "0.25935, 0.277189, 0.317659, 0.399705, 0.577025", \
            "0.309253, 0.327028, 0.367442, 0.449531, 0.626892", \
            "0.46731, 0.485191, 0.525597, 0.607833, 0.785538", \
            "0.79627, 0.817917, 0.86541, 0.95694, 1.1433");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.059282, 0.070184, 0.095129, 0.156165, 0.340681", \
            "0.059324, 0.070197, 0.095169, 0.156199, 0.340685", \
            "0.059764, 0.070494, 0.095474, 0.156539, 0.340765", \
            "0.061093, 0.071888, 0.096502, 0.157096, 0.340984", \
            "0.081365, 0.092097, 0.116105, 0.174157, 0.352014");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.240364, 0.253864, 0.288413, 0.381316, 0.645817", \
            "0.252923, 0.266424, 0.300973, 0.393872, 0.658371", \
            "0.302749, 0.316242, 0.350778, 0.443644, 0.708127", \
            "0.450092, 0.463678, 0.498249, 0.591102, 0.855675", \
            "0.727005, 0.740844, 0.775824, 0.869068, 1.13386");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.039614, 0.052325, 0.089403, 0.204132, 0.571204", \
            "0.039756, 0.052413, 0.089434, 0.20415, 0.571208", \
            "0.040822, 0.05309, 0.089634, 0.204261, 0.571221", \
            "0.040683, 0.053192, 0.090051, 0.204342, 0.571254", \
            "0.042957, 0.055151, 0.091194, 0.205088, 0.571397");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.318399, 0.335927, 0.375896, 0.457427, 0.63449", \
            "0.330842, 0.348376, 0.388343, 0.469871, 0.646932", \
            "0.380587, 0.398083, 0.438041, 0.519628, 0.696686", \
            "0.526642, 0.544132, 0.583998, 0.665513, 0.842563", \
            "0.799271, 0.816496, 0.855975, 0.93723, 1.11426");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.057403, 0.068525, 0.09398, 0.155607, 0.340468", \
            "0.057456, 0.068574, 0.094031, 0.155639, 0.340474", \
            "0.057779, 0.068735, 0.094299, 0.155926, 0.340543", \
            "0.057535, 0.068789, 0.094183, 0.155803, 0.340556", \
            "0.056503, 0.067916, 0.093587, 0.155516, 0.340482");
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
