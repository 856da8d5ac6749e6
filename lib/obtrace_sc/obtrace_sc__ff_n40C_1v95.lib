/* Obtrace standard cells, corner ff_n40C_1v95: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ff, -40 C, 1.95 V.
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
    cell_leakage_power : 0.004562557;
    leakage_power () {
      when : "!A";
      value : 0.000001153;
    }
    leakage_power () {
      when : "A";
      value : 0.00912396;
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
      capacitance : 0.0025525;
      rise_capacitance : 0.002557;
      fall_capacitance : 0.002548;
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
            "0.00831295, 0.0085141, 0.0087657, 0.0089362, 0.009005", \
            "0.00800455, 0.0081133, 0.0083563, 0.0086864, 0.0089", \
            "0.00814065, 0.008138, 0.0081327, 0.0083215, 0.008634", \
            "0.00940885, 0.0091913, 0.008878, 0.0085815, 0.008514", \
            "0.01445545, 0.0137442, 0.0125495, 0.0111152, 0.009843");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "-0.00120277, -0.00105065, -0.000891763, -0.000801318, -0.000766877", \
            "-0.00167252, -0.00150713, -0.00121164, -0.000945536, -0.000818869", \
            "-0.00182363, -0.00175892, -0.00160033, -0.00127211, -0.000970863", \
            "-0.000689695, -0.000932412, -0.00123354, -0.00134978, -0.00115796", \
            "0.0044463, 0.00367562, 0.00223942, 0.000591963, -0.000406445");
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
            "0.021616, 0.029243, 0.051501, 0.121253, 0.33523", \
            "0.033549, 0.040808, 0.062868, 0.132998, 0.347372", \
            "0.061865, 0.075678, 0.106718, 0.178047, 0.392459", \
            "0.1181, 0.141744, 0.197176, 0.31246, 0.538751", \
            "0.242897, 0.277934, 0.36401, 0.557171, 0.920547");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.017324, 0.027273, 0.058053, 0.157592, 0.465186", \
            "0.020502, 0.028617, 0.058087, 0.157605, 0.465196", \
            "0.041004, 0.050745, 0.074017, 0.159583, 0.46524", \
            "0.079812, 0.097459, 0.137546, 0.221393, 0.476083", \
            "0.164005, 0.188338, 0.252569, 0.395357, 0.658642");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.013001, 0.016787, 0.027813, 0.062538, 0.169283", \
            "0.019324, 0.024856, 0.037197, 0.072001, 0.178824", \
            "0.022737, 0.033314, 0.057307, 0.106678, 0.214342", \
            "0.005255, 0.02385, 0.066705, 0.156589, 0.321504", \
            "-0.080968, -0.050419, 0.020478, 0.171596, 0.455652");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.008262, 0.012988, 0.02757, 0.074765, 0.220659", \
            "0.014318, 0.018146, 0.029599, 0.074802, 0.220672", \
            "0.031409, 0.038479, 0.054976, 0.091149, 0.221425", \
            "0.065555, 0.078281, 0.107677, 0.169204, 0.286272", \
            "0.14629, 0.165046, 0.211103, 0.314001, 0.507815");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 20.7792;
    cell_leakage_power : 0.030587833;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.0230602;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.0417552;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.0362922;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.0231886;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.0230601;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.0361707;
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
      capacitance : 0.0018556;
      rise_capacitance : 0.0018561;
      fall_capacitance : 0.001855;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000162098, -0.00003066, -0.000065884, 0.000780077, 0.00418084");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00731151, 0.00711017, 0.00719167, 0.00800583, 0.0111124");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.022589, -0.03517, -0.353541", \
            "0.058394, -0.001984, -0.323974", \
            "0.124568, 0.063477, -0.261902");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.130188, 0.08417, -0.105958", \
            "0.188252, 0.141296, -0.069183", \
            "0.578473, 0.52417, 0.271301");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.017249, 0.074664, 0.3829", \
            "-0.020318, 0.038605, 0.349151", \
            "-0.065804, -0.00708, 0.302917");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.079553, -0.025788, 0.226324", \
            "-0.139354, -0.084991, 0.167877", \
            "-0.509576, -0.453858, -0.198243");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0019146;
      rise_capacitance : 0.0019132;
      fall_capacitance : 0.001916;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0120117, 0.0118263, 0.0115413, 0.0120155, 0.0152282");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0220706, 0.0217957, 0.0216108, 0.0222506, 0.0253604");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0116958, 0.0115265, 0.0112567, 0.011712, 0.0148822");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0219563, 0.021668, 0.0214843, 0.0221349, 0.0252835");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.145085");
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
            "0.02312865, 0.0232108, 0.0234258, 0.0237812, 0.024048", \
            "0.02302575, 0.0231089, 0.0233189, 0.0236697, 0.023942", \
            "0.02305865, 0.0231318, 0.0232777, 0.0235806, 0.023887", \
            "0.02353055, 0.0235497, 0.0236155, 0.0238164, 0.024129", \
            "0.02642895, 0.0263685, 0.0263151, 0.0263597, 0.026577");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0356251, 0.0355928, 0.035685, 0.0359825, 0.0362404", \
            "0.0354665, 0.0354338, 0.0355255, 0.0358187, 0.0360796", \
            "0.035361, 0.0353329, 0.0353952, 0.0356627, 0.035943", \
            "0.0360566, 0.0359372, 0.0359045, 0.0360573, 0.0363473", \
            "0.039419, 0.0391274, 0.0388003, 0.0386729, 0.0388234");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.03488705, 0.0349488, 0.0350906, 0.0350809, 0.034322", \
            "0.03470665, 0.0347676, 0.0349093, 0.0349066, 0.034164", \
            "0.03455615, 0.034617, 0.0347484, 0.0347652, 0.034106", \
            "0.03513835, 0.0351995, 0.0353196, 0.0353758, 0.034897", \
            "0.03844235, 0.0384965, 0.0385733, 0.0386307, 0.038338");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0389243, 0.0389208, 0.0390503, 0.0393876, 0.0396916", \
            "0.0387213, 0.0387139, 0.038846, 0.0391763, 0.0394899", \
            "0.0383301, 0.0383226, 0.0384281, 0.0387472, 0.0390549", \
            "0.0386743, 0.03867, 0.0387653, 0.0390645, 0.0393384", \
            "0.0419044, 0.0419092, 0.0419851, 0.0422804, 0.0424873");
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
            "0.098018, 0.108316, 0.135014, 0.209739, 0.428399", \
            "0.107379, 0.117677, 0.144356, 0.219063, 0.437736", \
            "0.135969, 0.146313, 0.172966, 0.247518, 0.466273", \
            "0.179791, 0.191531, 0.220187, 0.296136, 0.515285", \
            "0.187397, 0.203234, 0.23923, 0.321493, 0.541303");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.029916, 0.03982, 0.068907, 0.166132, 0.47443", \
            "0.030068, 0.039859, 0.068949, 0.166142, 0.474433", \
            "0.031269, 0.040964, 0.069349, 0.166272, 0.474482", \
            "0.037736, 0.047426, 0.074437, 0.168621, 0.474905", \
            "0.053919, 0.064855, 0.091568, 0.177668, 0.476367");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.166305, 0.179228, 0.209271, 0.272136, 0.405023", \
            "0.178526, 0.191445, 0.22148, 0.284347, 0.417239", \
            "0.22596, 0.238873, 0.268806, 0.331671, 0.464623", \
            "0.363258, 0.37691, 0.408282, 0.472688, 0.606542", \
            "0.620775, 0.638181, 0.677129, 0.753248, 0.898246");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.044583, 0.053714, 0.074268, 0.122947, 0.257398", \
            "0.044609, 0.053759, 0.074301, 0.122989, 0.257406", \
            "0.044957, 0.054033, 0.074725, 0.123246, 0.257572", \
            "0.050393, 0.059269, 0.079471, 0.126277, 0.258717", \
            "0.072037, 0.081917, 0.103111, 0.148901, 0.274631");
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
            "0.16163, 0.171849, 0.198282, 0.271791, 0.487237", \
            "0.171176, 0.181394, 0.207826, 0.281355, 0.496847", \
            "0.198802, 0.209026, 0.235447, 0.308953, 0.524655", \
            "0.226538, 0.236761, 0.263161, 0.336779, 0.55295", \
            "0.212418, 0.222635, 0.249011, 0.322774, 0.539531");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.030017, 0.0399, 0.068966, 0.166222, 0.474491", \
            "0.03019, 0.039961, 0.068997, 0.166238, 0.474492", \
            "0.031579, 0.040332, 0.069402, 0.166324, 0.474521", \
            "0.031531, 0.040514, 0.069349, 0.166291, 0.474482", \
            "0.031481, 0.040791, 0.069336, 0.166282, 0.474461");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.194142, 0.206867, 0.236571, 0.299086, 0.431784", \
            "0.203515, 0.216235, 0.245933, 0.308451, 0.44116", \
            "0.230649, 0.243308, 0.272939, 0.335462, 0.468202", \
            "0.259185, 0.271833, 0.301436, 0.363948, 0.496697", \
            "0.248943, 0.261567, 0.291054, 0.353475, 0.486157");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.043028, 0.052268, 0.073109, 0.122253, 0.257101", \
            "0.043064, 0.052288, 0.073156, 0.122295, 0.257108", \
            "0.043448, 0.0526, 0.073494, 0.122607, 0.257199", \
            "0.043432, 0.052583, 0.073516, 0.122545, 0.257329", \
            "0.04335, 0.052494, 0.073338, 0.122758, 0.257448");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.030590333;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.0230605;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.0417553;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.0362958;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.0231957;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.0230639;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.0361708;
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
      capacitance : 0.0018462;
      rise_capacitance : 0.0018474;
      fall_capacitance : 0.001845;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000163291, -0.000023021, -0.000084083, 0.000724226, 0.00409924");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00792271, 0.00768513, 0.00773909, 0.00850101, 0.0114802");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.066894, 0.050257, 0.197406", \
            "0.102881, 0.085449, 0.209778", \
            "0.156314, 0.129395, 0.223877");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.120136, 0.098336, 0.224807", \
            "0.178231, 0.154572, 0.254089", \
            "0.579824, 0.552734, 0.575074");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.043066, -0.027076, -0.100525", \
            "-0.079636, -0.061645, -0.131225", \
            "-0.10498, -0.084717, -0.1521");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.088861, -0.062706, -0.080954", \
            "-0.148572, -0.12207, -0.141296", \
            "-0.533218, -0.510254, -0.52893");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0019632;
      rise_capacitance : 0.0019654;
      fall_capacitance : 0.0019609;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0108342, 0.0106561, 0.0103679, 0.0108204, 0.0139719");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0227886, 0.0225095, 0.0223278, 0.0229615, 0.0260519");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0106777, 0.0105108, 0.0102289, 0.0106603, 0.0137676");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0225296, 0.0222472, 0.0220663, 0.0227129, 0.0258351");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.168522");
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
            "0.02389595, 0.0239993, 0.0242488, 0.0246213, 0.024881", \
            "0.02379155, 0.023896, 0.024139, 0.0245062, 0.024771", \
            "0.02375345, 0.0238584, 0.0240328, 0.0243513, 0.024656", \
            "0.02428355, 0.0242961, 0.0244049, 0.0246347, 0.024956", \
            "0.02711735, 0.0270695, 0.0270276, 0.0270986, 0.027333");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0352493, 0.0352509, 0.0354068, 0.0357691, 0.0360517", \
            "0.0350685, 0.0350696, 0.0352257, 0.0355848, 0.0358709", \
            "0.0349548, 0.0349392, 0.035065, 0.0353966, 0.0357131", \
            "0.0355924, 0.0354997, 0.0355086, 0.035725, 0.0360728", \
            "0.0388488, 0.038587, 0.0382957, 0.0382366, 0.038466");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.04535415, 0.0454362, 0.0456421, 0.046, 0.046293", \
            "0.04507555, 0.0451576, 0.0453618, 0.04572, 0.046013", \
            "0.04484635, 0.0449061, 0.0451237, 0.045477, 0.045773", \
            "0.04547875, 0.0455264, 0.0456865, 0.046018, 0.046339", \
            "0.04868135, 0.0487378, 0.0488411, 0.049112, 0.049451");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0519343, 0.0519492, 0.0521157, 0.0524685, 0.0527607", \
            "0.0516367, 0.0516524, 0.0518194, 0.052171, 0.0524596", \
            "0.0514616, 0.0514714, 0.051637, 0.0519815, 0.0522701", \
            "0.0523363, 0.0523575, 0.052508, 0.0528427, 0.0531406", \
            "0.0557378, 0.0557496, 0.055894, 0.0562289, 0.0565537");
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
            "0.093753, 0.104736, 0.133671, 0.213629, 0.445326", \
            "0.103042, 0.114021, 0.142933, 0.222871, 0.454579", \
            "0.130834, 0.141904, 0.170711, 0.250509, 0.482337", \
            "0.170745, 0.183181, 0.213858, 0.294656, 0.526796", \
            "0.171716, 0.188365, 0.226266, 0.31186, 0.544123");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.030683, 0.041991, 0.074032, 0.176467, 0.502612", \
            "0.030791, 0.042092, 0.074083, 0.176485, 0.502614", \
            "0.032575, 0.043348, 0.074646, 0.176654, 0.502659", \
            "0.039054, 0.049152, 0.079373, 0.178602, 0.503009", \
            "0.055056, 0.067105, 0.095223, 0.185617, 0.50403");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.157199, 0.170191, 0.199903, 0.259797, 0.388179", \
            "0.169293, 0.18228, 0.211987, 0.271887, 0.400272", \
            "0.216824, 0.229796, 0.259374, 0.319287, 0.447727", \
            "0.353136, 0.36697, 0.398249, 0.459962, 0.589502", \
            "0.605115, 0.622849, 0.662185, 0.735616, 0.876209");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.044156, 0.053078, 0.072294, 0.117281, 0.251479", \
            "0.044203, 0.05312, 0.072328, 0.117319, 0.251492", \
            "0.044534, 0.05348, 0.072703, 0.117737, 0.25163", \
            "0.050867, 0.059516, 0.078188, 0.121228, 0.252942", \
            "0.072793, 0.083, 0.102728, 0.143775, 0.268606");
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
            "0.173415, 0.184449, 0.213421, 0.293456, 0.525263", \
            "0.185006, 0.196041, 0.225003, 0.305034, 0.53684", \
            "0.231799, 0.242827, 0.271728, 0.35169, 0.58348", \
            "0.353026, 0.364135, 0.393126, 0.473115, 0.705009", \
            "0.573335, 0.584863, 0.614248, 0.694539, 0.926611");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.031407, 0.042631, 0.0745, 0.176648, 0.502625", \
            "0.031516, 0.042706, 0.074524, 0.176667, 0.502629", \
            "0.03266, 0.043627, 0.074903, 0.1767, 0.50266", \
            "0.033236, 0.043995, 0.07518, 0.176921, 0.502687", \
            "0.035999, 0.046453, 0.076597, 0.177675, 0.502845");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.215971, 0.22851, 0.257414, 0.316584, 0.444601", \
            "0.227491, 0.240025, 0.268926, 0.328101, 0.456119", \
            "0.274014, 0.286525, 0.315384, 0.374606, 0.502627", \
            "0.394924, 0.407314, 0.435852, 0.49482, 0.622722", \
            "0.613881, 0.625893, 0.653877, 0.712383, 0.840143");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.042174, 0.051061, 0.070587, 0.116327, 0.25109", \
            "0.042207, 0.051105, 0.070624, 0.11637, 0.251103", \
            "0.0427, 0.051315, 0.070971, 0.116586, 0.251199", \
            "0.042213, 0.050814, 0.07045, 0.116285, 0.251002", \
            "0.041537, 0.050341, 0.069607, 0.115855, 0.250887");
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
