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
    cell_leakage_power : 0.030630767;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0230985;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0417969;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0363374;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0232339;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.023102;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0362159;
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
      capacitance : 0.0018462;
      rise_capacitance : 0.0018469;
      fall_capacitance : 0.0018456;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000122424, -0.000318203, -0.000335859, 0.000558162, 0.00404421");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00667239, 0.00647463, 0.00656627, 0.00738872, 0.0105296");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.024257, -0.034281, -0.330002", \
            "0.059346, -0.001674, -0.302099", \
            "0.108024, 0.048418, -0.258316");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.11982, 0.075547, -0.110722", \
            "0.178206, 0.132911, -0.071823", \
            "0.55757, 0.504723, 0.263627");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.012572, 0.070424, 0.357871", \
            "-0.022972, 0.03635, 0.328208", \
            "-0.051934, 0.007287, 0.300596");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.070456, -0.017507, 0.225768", \
            "-0.130721, -0.077218, 0.16588", \
            "-0.493187, -0.438224, -0.195056");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019569;
      rise_capacitance : 0.0019562;
      fall_capacitance : 0.0019575;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0130052, 0.0128054, 0.0126133, 0.0132137, 0.0164961");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0185641, 0.0182948, 0.0181813, 0.0189173, 0.0221224");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0127443, 0.0125595, 0.0123705, 0.0129411, 0.0161759");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0184109, 0.0181369, 0.0180321, 0.0187899, 0.0220369");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.132945");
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
            "0.02181355, 0.0218219, 0.0217736, 0.02149, 0.021245, 0.021075", \
            "0.02172235, 0.02173, 0.0216834, 0.0214541, 0.021158, 0.020978", \
            "0.02165535, 0.021701, 0.0216821, 0.0215422, 0.02128, 0.02107", \
            "0.02238785, 0.0223527, 0.0223427, 0.0222684, 0.022046, 0.021785", \
            "0.02519095, 0.0251028, 0.0249844, 0.0248482, 0.024636, 0.024283");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0322612, 0.0321972, 0.0321, 0.0319316, 0.0317881, 0.0317006", \
            "0.0320955, 0.0320327, 0.031939, 0.0317881, 0.0316377, 0.0315528", \
            "0.0320155, 0.0319385, 0.0318468, 0.0317103, 0.0315722, 0.0314801", \
            "0.0327723, 0.0326787, 0.0325424, 0.0323875, 0.0322261, 0.0320892", \
            "0.0360705, 0.0358135, 0.035484, 0.0351858, 0.0348913, 0.034572");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.03497745, 0.0349993, 0.0350245, 0.0349691, 0.034963, 0.034822", \
            "0.03479435, 0.0348163, 0.0348386, 0.0348072, 0.034774, 0.034647", \
            "0.03462735, 0.034677, 0.0346948, 0.034658, 0.034604, 0.03451", \
            "0.03545835, 0.0354853, 0.0355126, 0.0354843, 0.035419, 0.035363", \
            "0.03886455, 0.0389075, 0.0389306, 0.038924, 0.03885, 0.038791");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0373405, 0.0373418, 0.0374153, 0.0375356, 0.0376799, 0.037733", \
            "0.0371014, 0.0370981, 0.0371687, 0.0373053, 0.0374523, 0.0375161", \
            "0.0367746, 0.0367557, 0.0368195, 0.0369463, 0.0371069, 0.0372153", \
            "0.0372399, 0.0372429, 0.0372912, 0.0374127, 0.0376007, 0.0378238", \
            "0.0405304, 0.0405806, 0.0406031, 0.0406968, 0.0408946, 0.041282");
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
            "0.091978, 0.102061, 0.128593, 0.204949, 0.434953, 1.24847", \
            "0.101227, 0.111309, 0.137865, 0.214368, 0.44436, 1.25784", \
            "0.128653, 0.138865, 0.165689, 0.242485, 0.47255, 1.28591", \
            "0.167747, 0.179407, 0.208262, 0.286711, 0.517208, 1.3303", \
            "0.167138, 0.182726, 0.218575, 0.30255, 0.533495, 1.34646");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031381, 0.04186, 0.073185, 0.177267, 0.506927, 1.6796", \
            "0.031471, 0.04192, 0.07321, 0.17726, 0.506923, 1.6796", \
            "0.033315, 0.043033, 0.073835, 0.177382, 0.50692, 1.67961", \
            "0.039552, 0.049606, 0.078346, 0.179321, 0.507324, 1.6796", \
            "0.05558, 0.066424, 0.094288, 0.186754, 0.508243, 1.68004");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.151178, 0.163147, 0.190989, 0.250045, 0.377933, 0.759382", \
            "0.163339, 0.17531, 0.203166, 0.26238, 0.39032, 0.771771", \
            "0.21088, 0.222786, 0.250645, 0.309916, 0.437883, 0.81931", \
            "0.345381, 0.358296, 0.388046, 0.449371, 0.578257, 0.959743", \
            "0.593967, 0.610479, 0.647917, 0.72115, 0.860918, 1.24691");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.044588, 0.053246, 0.07293, 0.120002, 0.252132, 0.744487", \
            "0.04462, 0.053275, 0.07295, 0.119956, 0.252121, 0.744484", \
            "0.045111, 0.053582, 0.073245, 0.120235, 0.252214, 0.744505", \
            "0.050959, 0.059655, 0.078488, 0.123773, 0.253543, 0.744692", \
            "0.072195, 0.082039, 0.10277, 0.146461, 0.269361, 0.749398");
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
            "0.154177, 0.164344, 0.191168, 0.268286, 0.499156, 1.31278", \
            "0.163848, 0.174015, 0.200839, 0.27801, 0.508872, 1.32255", \
            "0.188798, 0.198966, 0.225789, 0.302899, 0.533665, 1.34743", \
            "0.210056, 0.22021, 0.246992, 0.324164, 0.554909, 1.3688", \
            "0.18605, 0.196218, 0.223055, 0.300289, 0.530995, 1.3449");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031618, 0.042024, 0.073224, 0.177206, 0.506909, 1.6796", \
            "0.031701, 0.042089, 0.073253, 0.177207, 0.506907, 1.6796", \
            "0.033013, 0.042652, 0.07364, 0.177307, 0.506919, 1.67961", \
            "0.032809, 0.042924, 0.073574, 0.177249, 0.506927, 1.67961", \
            "0.032958, 0.042895, 0.073627, 0.177341, 0.506953, 1.67963");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.176395, 0.188155, 0.215789, 0.274774, 0.402544, 0.783445", \
            "0.185773, 0.197519, 0.225139, 0.284185, 0.411965, 0.792886", \
            "0.21037, 0.222042, 0.249611, 0.308657, 0.436476, 0.817451", \
            "0.232471, 0.244156, 0.271662, 0.330733, 0.458634, 0.839799", \
            "0.212547, 0.22423, 0.251641, 0.310668, 0.438638, 0.820052");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04231, 0.050923, 0.070682, 0.118331, 0.251413, 0.744412", \
            "0.042331, 0.05093, 0.070697, 0.118321, 0.251396, 0.744409", \
            "0.042602, 0.051312, 0.071005, 0.118653, 0.251515, 0.74442", \
            "0.042655, 0.050999, 0.071072, 0.118495, 0.251536, 0.744428", \
            "0.042636, 0.051275, 0.070859, 0.118702, 0.251561, 0.744402");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.030586367;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.023057;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0417555;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0362959;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0231888;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0230569;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0361641;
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
      capacitance : 0.001881;
      rise_capacitance : 0.0018816;
      fall_capacitance : 0.0018805;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000163573, -0.000359628, -0.00037717, 0.000516158, 0.00400049");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00672979, 0.00653266, 0.00662467, 0.00744542, 0.0105877");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.061476, 0.048796, 0.21006", \
            "0.097232, 0.082662, 0.216968", \
            "0.141257, 0.11664, 0.222525");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.110816, 0.091224, 0.218987", \
            "0.168417, 0.146193, 0.249522", \
            "0.556284, 0.530642, 0.55586");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.039841, -0.026389, -0.108425", \
            "-0.075762, -0.059775, -0.137317", \
            "-0.095471, -0.076465, -0.15109");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.081634, -0.055206, -0.078001", \
            "-0.141548, -0.114943, -0.138005", \
            "-0.517512, -0.494249, -0.514847");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019994;
      rise_capacitance : 0.0019998;
      fall_capacitance : 0.001999;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0111439, 0.010982, 0.0108017, 0.0113427, 0.0145175");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0211646, 0.0208918, 0.0207483, 0.0214431, 0.0245853");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0109861, 0.0108315, 0.0106527, 0.0111663, 0.0142911");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0209209, 0.0206395, 0.0205045, 0.0212128, 0.0243861");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.154031");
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
            "0.02161445, 0.0216289, 0.0215827, 0.0213093, 0.021088, 0.020934", \
            "0.02151825, 0.0215316, 0.0214912, 0.021275, 0.021006, 0.020842", \
            "0.02146335, 0.0215166, 0.0215064, 0.0213744, 0.021131, 0.020936", \
            "0.02218535, 0.0221579, 0.0221504, 0.0220871, 0.021882, 0.021641", \
            "0.02499965, 0.0249082, 0.0247997, 0.0246686, 0.024466, 0.024139");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0318441, 0.0317855, 0.0316941, 0.0315239, 0.0313694, 0.0312778", \
            "0.0316755, 0.0316162, 0.03153, 0.0313779, 0.0312195, 0.0311278", \
            "0.0315784, 0.0315181, 0.0314332, 0.0313059, 0.0311589, 0.0310589", \
            "0.032378, 0.03228, 0.0321429, 0.0319982, 0.0318337, 0.0316844", \
            "0.0356946, 0.0354309, 0.0351075, 0.034815, 0.0345199, 0.0341892");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.04211955, 0.0421524, 0.0422144, 0.042268, 0.0423, 0.042143", \
            "0.04183895, 0.0418727, 0.0419353, 0.041995, 0.042004, 0.041863", \
            "0.04163005, 0.0416806, 0.0417275, 0.041784, 0.041792, 0.041694", \
            "0.04233745, 0.0423845, 0.0424226, 0.042471, 0.042486, 0.042447", \
            "0.04563905, 0.0456259, 0.0456535, 0.045698, 0.045713, 0.045696");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0479463, 0.0479128, 0.0479066, 0.047931, 0.0480421, 0.0481091", \
            "0.0476697, 0.047639, 0.0476315, 0.047657, 0.0477503, 0.0478345", \
            "0.0475045, 0.0474838, 0.0474616, 0.0474876, 0.0476048, 0.0477443", \
            "0.0485253, 0.0484727, 0.0484635, 0.0484579, 0.0485549, 0.0488129", \
            "0.0521941, 0.052136, 0.052139, 0.0520307, 0.0520636, 0.052438");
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
            "0.08981, 0.099804, 0.12613, 0.201976, 0.431034, 1.24096", \
            "0.099092, 0.109086, 0.135435, 0.211436, 0.44047, 1.25036", \
            "0.126463, 0.136594, 0.163207, 0.239476, 0.468598, 1.27837", \
            "0.164853, 0.176474, 0.205123, 0.282995, 0.512478, 1.322", \
            "0.162978, 0.178529, 0.214065, 0.297296, 0.527187, 1.33653");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.030881, 0.041316, 0.072091, 0.175378, 0.502174, 1.66421", \
            "0.03091, 0.041389, 0.072101, 0.175362, 0.502175, 1.66421", \
            "0.03257, 0.042619, 0.072663, 0.175497, 0.502198, 1.66422", \
            "0.039694, 0.048976, 0.077204, 0.177405, 0.502559, 1.66421", \
            "0.055309, 0.066048, 0.092951, 0.18469, 0.50345, 1.6646");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.148468, 0.160537, 0.188474, 0.246691, 0.374437, 0.75771", \
            "0.160609, 0.172676, 0.200628, 0.259004, 0.386809, 0.770083", \
            "0.208183, 0.220255, 0.248114, 0.306577, 0.434432, 0.81768", \
            "0.342067, 0.355158, 0.384939, 0.445579, 0.574411, 0.957713", \
            "0.588931, 0.605732, 0.643279, 0.715715, 0.855324, 1.24296");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.044144, 0.052897, 0.072097, 0.11893, 0.253685, 0.754091", \
            "0.044173, 0.052916, 0.072108, 0.118883, 0.253684, 0.754096", \
            "0.044492, 0.053252, 0.072335, 0.119203, 0.253763, 0.754098", \
            "0.050957, 0.059234, 0.077758, 0.122733, 0.255141, 0.754285", \
            "0.072026, 0.081878, 0.10173, 0.145256, 0.270797, 0.758836");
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
            "0.16335, 0.173508, 0.200318, 0.277264, 0.507165, 1.3171", \
            "0.175005, 0.185161, 0.211972, 0.288982, 0.51895, 1.32893", \
            "0.221762, 0.231911, 0.25867, 0.335645, 0.565603, 1.37572", \
            "0.339621, 0.349868, 0.376762, 0.453837, 0.683843, 1.49414", \
            "0.553405, 0.564126, 0.591564, 0.66903, 0.899134, 1.70948");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.031394, 0.041706, 0.072267, 0.175379, 0.50216, 1.66421", \
            "0.031496, 0.041788, 0.072286, 0.175379, 0.502169, 1.66421", \
            "0.032678, 0.042668, 0.072676, 0.175507, 0.502172, 1.66422", \
            "0.033453, 0.04321, 0.072958, 0.175601, 0.502223, 1.66422", \
            "0.036046, 0.04554, 0.074542, 0.176352, 0.502348, 1.66423");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.204279, 0.216062, 0.243588, 0.30164, 0.429252, 0.811985", \
            "0.215908, 0.22769, 0.255218, 0.313333, 0.441022, 0.823777", \
            "0.262449, 0.274191, 0.301691, 0.359858, 0.487589, 0.870411", \
            "0.37982, 0.391412, 0.418653, 0.476433, 0.604039, 0.987022", \
            "0.593209, 0.60457, 0.63119, 0.688499, 0.815773, 1.1989");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.042445, 0.051095, 0.070329, 0.117619, 0.25313, 0.754041", \
            "0.042487, 0.051114, 0.070369, 0.117622, 0.25313, 0.754041", \
            "0.042812, 0.05145, 0.07086, 0.117967, 0.253214, 0.754058", \
            "0.042462, 0.050955, 0.070147, 0.117593, 0.253111, 0.754027", \
            "0.041986, 0.050369, 0.069312, 0.117006, 0.252897, 0.754001");
        }
      }
    }
  }
  cell (ob_dlclkp_1) {
    area : 20.7792;
    clock_gating_integrated_cell : latch_posedge;
    cell_leakage_power : 0.034574117;
    leakage_power () {
      when : "!CLK&!GATE&!GCLK";
      value : 0.0157297;
    }
    leakage_power () {
      when : "!CLK&GATE&!GCLK";
      value : 0.0435485;
    }
    leakage_power () {
      when : "CLK&GATE&GCLK";
      value : 0.0509987;
    }
    leakage_power () {
      when : "CLK&!GATE&GCLK";
      value : 0.0378914;
    }
    leakage_power () {
      when : "CLK&!GATE&!GCLK";
      value : 0.0230849;
    }
    leakage_power () {
      when : "CLK&GATE&!GCLK";
      value : 0.0361915;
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
      capacitance : 0.0068237;
      rise_capacitance : 0.0068293;
      fall_capacitance : 0.0068181;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_clock_pin : true;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.00429011, -0.00453012, -0.0046566, -0.00387451, -0.00018833");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0166057, 0.0163278, 0.016361, 0.0172132, 0.0205807");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.11143");
        }
        fall_constraint (scalar) {
          values ("0.119405");
        }
      }
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0020403;
      rise_capacitance : 0.0020403;
      fall_capacitance : 0.0020403;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock_gate_enable_pin : true;
      internal_power () {
        when : "!CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0187405, 0.0186287, 0.018527, 0.0189947, 0.0217582");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0260013, 0.0257926, 0.0256693, 0.0262388, 0.0288633");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "-0.000311685, -0.000513742, -0.000538107, 0.000351634, 0.00384338");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00687777, 0.00667572, 0.00676559, 0.0075778, 0.0106992");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.137756, 0.120388, 0.321997", \
            "0.171495, 0.153813, 0.353824", \
            "0.190334, 0.171521, 0.373425");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.130585, 0.163015, 0.422442", \
            "0.190062, 0.222492, 0.483081", \
            "0.539476, 0.560678, 0.836084");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.070921, -0.048554, -0.152592", \
            "-0.10505, -0.081599, -0.180461", \
            "-0.126389, -0.093372, -0.189833");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.105992, -0.14696, -0.403592", \
            "-0.165308, -0.206193, -0.464177", \
            "-0.490773, -0.528788, -0.817061");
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
            "0.0062573, 0.0063535, 0.0064836, 0.0064996, 0.006398, 0.006476", \
            "0.00582437, 0.0058949, 0.0060042, 0.0060685, 0.006047, 0.006025", \
            "0.00549344, 0.005546, 0.0055942, 0.0057089, 0.005758, 0.005749", \
            "0.00684444, 0.0068227, 0.0068666, 0.006951, 0.007015, 0.007021", \
            "0.01380205, 0.0137492, 0.0136933, 0.013684, 0.013693, 0.01364");
        }
        fall_power (obtrace_pwr_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.0279308, 0.0281178, 0.0284151, 0.0286244, 0.0287046, 0.0287719", \
            "0.0273361, 0.0274988, 0.0277796, 0.0280147, 0.0280984, 0.0281163", \
            "0.0270776, 0.0272105, 0.0274687, 0.0277963, 0.027986, 0.0280555", \
            "0.0286792, 0.0287283, 0.0288668, 0.0291664, 0.0294465, 0.0295863", \
            "0.0353363, 0.0352731, 0.035245, 0.0354027, 0.0356905, 0.0359108");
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
            "0.059233, 0.067882, 0.091467, 0.162486, 0.379843, 1.14757", \
            "0.06824, 0.076802, 0.10031, 0.171472, 0.38902, 1.15674", \
            "0.092116, 0.100888, 0.124735, 0.196285, 0.413995, 1.18177", \
            "0.111142, 0.121449, 0.146735, 0.218527, 0.437051, 1.20478", \
            "0.08243, 0.096494, 0.128491, 0.20363, 0.421399, 1.18976");
        }
        rise_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.025056, 0.034625, 0.064578, 0.164544, 0.477703, 1.58419", \
            "0.025029, 0.034651, 0.064608, 0.164543, 0.477703, 1.58419", \
            "0.028598, 0.036984, 0.066173, 0.164931, 0.477747, 1.5842", \
            "0.036077, 0.044272, 0.070263, 0.166291, 0.478705, 1.58419", \
            "0.051937, 0.06121, 0.085494, 0.171638, 0.479257, 1.58539");
        }
        cell_fall (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.066064, 0.072022, 0.086641, 0.124445, 0.23116, 0.605381", \
            "0.077612, 0.083524, 0.098122, 0.13595, 0.24281, 0.616963", \
            "0.122214, 0.128361, 0.143244, 0.18136, 0.288306, 0.662503", \
            "0.214321, 0.222584, 0.241113, 0.283021, 0.391538, 0.765745", \
            "0.384996, 0.395813, 0.420636, 0.472086, 0.584631, 0.95901");
        }
        fall_transition (obtrace_del_5x6) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17");
          values ( \
            "0.018303, 0.022997, 0.03683, 0.081032, 0.223256, 0.735035", \
            "0.018455, 0.023063, 0.036951, 0.081059, 0.223253, 0.735034", \
            "0.020659, 0.025661, 0.038754, 0.081825, 0.223307, 0.735065", \
            "0.030597, 0.0361, 0.048842, 0.088084, 0.225707, 0.735145", \
            "0.045321, 0.052106, 0.067411, 0.104789, 0.231428, 0.737196");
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
