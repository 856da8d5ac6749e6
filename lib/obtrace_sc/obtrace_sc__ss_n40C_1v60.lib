/* Obtrace standard cells, corner ss_n40C_1v60: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section ss, -40 C, 1.6 V.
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
  nom_voltage : 1.6;
  operating_conditions (ss_n40C_1v60) {
    process : 1;
    temperature : -40;
    voltage : 1.6;
  }
  default_operating_conditions : ss_n40C_1v60;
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
    cell_leakage_power : 0.000197826;
    leakage_power () {
      when : "!A";
      value : 0.000000074;
    }
    leakage_power () {
      when : "A";
      value : 0.000395577;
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
      capacitance : 0.0023254;
      rise_capacitance : 0.002325;
      fall_capacitance : 0.0023257;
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
            "0.00558087, 0.00565548, 0.005733, 0.0057793, 0.005796", \
            "0.00537651, 0.00545194, 0.0055805, 0.0057038, 0.005767", \
            "0.00523452, 0.0052787, 0.0053661, 0.0055269, 0.005672", \
            "0.0051779, 0.00520798, 0.0052558, 0.0053559, 0.005519", \
            "0.00513197, 0.00515241, 0.0051903, 0.005253, 0.005358");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "-0.000317581, -0.000279158, -0.000248473, -0.000233287, -0.000227231", \
            "-0.000497668, -0.000411977, -0.000316137, -0.000257973, -0.000235249", \
            "-0.000719288, -0.000645058, -0.000497009, -0.000343405, -0.000266525", \
            "-0.000889017, -0.000835822, -0.00072111, -0.000527301, -0.000357602", \
            "-0.000981123, -0.000946731, -0.000873368, -0.000734726, -0.000528638");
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
            "0.04412, 0.059475, 0.105134, 0.250373, 0.697747", \
            "0.060323, 0.075652, 0.121748, 0.267698, 0.715492", \
            "0.125738, 0.140643, 0.186248, 0.33242, 0.780977", \
            "0.302284, 0.332047, 0.395437, 0.542315, 0.990793", \
            "0.705924, 0.768366, 0.897373, 1.13476, 1.59363");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.036367, 0.056022, 0.116872, 0.313799, 0.9225", \
            "0.036436, 0.056068, 0.116887, 0.313806, 0.922504", \
            "0.04261, 0.058659, 0.116928, 0.313872, 0.922527", \
            "0.088215, 0.104701, 0.144596, 0.315181, 0.922521", \
            "0.194586, 0.223303, 0.286565, 0.418322, 0.929117");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.02226, 0.028705, 0.04795, 0.109437, 0.299051", \
            "0.035687, 0.042277, 0.06175, 0.123402, 0.313082", \
            "0.072209, 0.084576, 0.111963, 0.174892, 0.364651", \
            "0.140494, 0.166043, 0.221068, 0.328186, 0.529591", \
            "0.249493, 0.303018, 0.413482, 0.618488, 0.962574");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.015065, 0.02308, 0.047896, 0.128229, 0.376544", \
            "0.016207, 0.023348, 0.047944, 0.128236, 0.376551", \
            "0.034203, 0.041914, 0.059516, 0.129389, 0.376615", \
            "0.07509, 0.088995, 0.120018, 0.184708, 0.384723", \
            "0.17266, 0.19606, 0.247993, 0.355229, 0.556767");
        }
      }
    }
  }
  cell (ob_dlxtp_1) {
    area : 20.7792;
    cell_leakage_power : 0.002807217;
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 0.00170744;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 0.00415806;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 0.00378565;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 0.00225886;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 0.00170466;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 0.00322863;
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
      capacitance : 0.0017075;
      rise_capacitance : 0.0017075;
      fall_capacitance : 0.0017076;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!GATE";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.000456471, 0.00040467, 0.000298868, 0.000198887, 0.000138102");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00523342, 0.0051083, 0.00502028, 0.00497243, 0.00493938");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.026684, -0.054058, -0.811526", \
            "0.091259, 0.007172, -0.750977", \
            "0.571719, 0.486816, -0.304199");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.501387, 0.41815, -0.041371", \
            "0.58063, 0.497436, 0.028503", \
            "1.37079, 1.28883, 0.759644");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.05113, 0.131329, 0.895686", \
            "-0.012302, 0.066986, 0.827515", \
            "-0.478507, -0.394531, 0.377259");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.400116, -0.324138, 0.250791", \
            "-0.480832, -0.404968, 0.169891", \
            "-1.27825, -1.20239, -0.625061");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0017486;
      rise_capacitance : 0.0017446;
      fall_capacitance : 0.0017525;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00799363, 0.00796071, 0.00783577, 0.00765382, 0.00751404");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0144411, 0.0143552, 0.0142213, 0.0140935, 0.0139807");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00797443, 0.00794417, 0.0078291, 0.00765141, 0.00751026");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0143528, 0.0142624, 0.0141258, 0.0139932, 0.0138782");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.524969");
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
            "0.0156206, 0.0156664, 0.0157645, 0.0159236, 0.016056", \
            "0.0155835, 0.0156294, 0.015727, 0.0158872, 0.016022", \
            "0.0155371, 0.0155828, 0.0156763, 0.0158274, 0.015966", \
            "0.0154411, 0.0154819, 0.0155609, 0.015685, 0.01583", \
            "0.0153025, 0.015335, 0.0153956, 0.0154927, 0.015623");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0233716, 0.0235459, 0.023787, 0.024017, 0.024172", \
            "0.0233656, 0.0235107, 0.0237256, 0.0239505, 0.0241062", \
            "0.0233952, 0.0234854, 0.0236457, 0.023863, 0.0240222", \
            "0.0233716, 0.0234297, 0.0235565, 0.0237553, 0.0239214", \
            "0.0232751, 0.0233214, 0.0234206, 0.0235885, 0.0237735");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.023166, 0.0232059, 0.0232813, 0.0233646, 0.02317", \
            "0.0231297, 0.0231696, 0.0232448, 0.0233288, 0.023136", \
            "0.0229993, 0.0230402, 0.0231175, 0.0232034, 0.023023", \
            "0.0228677, 0.0229074, 0.0229814, 0.023068, 0.022934", \
            "0.0227925, 0.0228342, 0.0229118, 0.0230033, 0.022941");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0256806, 0.0258918, 0.0261569, 0.026383, 0.0265732", \
            "0.0257274, 0.0258988, 0.0261302, 0.0263478, 0.0265417", \
            "0.0257216, 0.0258159, 0.0259805, 0.0261874, 0.0263825", \
            "0.0255365, 0.0255982, 0.0257283, 0.0259286, 0.0261167", \
            "0.0253319, 0.0253953, 0.0255213, 0.0257162, 0.0258831");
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
            "0.243098, 0.263177, 0.316915, 0.470761, 0.929209", \
            "0.257433, 0.277512, 0.331246, 0.485099, 0.943561", \
            "0.308285, 0.328362, 0.382051, 0.535796, 0.9943", \
            "0.454163, 0.474266, 0.527889, 0.6814, 1.13997", \
            "0.784776, 0.807109, 0.864193, 1.02015, 1.47925");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.058932, 0.078675, 0.137068, 0.331242, 0.944989", \
            "0.058998, 0.078718, 0.137084, 0.331254, 0.944993", \
            "0.059405, 0.078977, 0.13731, 0.331331, 0.945012", \
            "0.059899, 0.079521, 0.13751, 0.331393, 0.945019", \
            "0.06904, 0.088483, 0.145029, 0.335127, 0.945789");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.581319, 0.608235, 0.668932, 0.790704, 1.03721", \
            "0.597783, 0.624701, 0.685403, 0.807192, 1.05371", \
            "0.661664, 0.688583, 0.749282, 0.871091, 1.11763", \
            "0.86949, 0.896367, 0.956959, 1.07874, 1.32538", \
            "1.45976, 1.48661, 1.54709, 1.66895, 1.9159");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.093177, 0.108961, 0.145401, 0.22798, 0.453325", \
            "0.093202, 0.10898, 0.14542, 0.227997, 0.453335", \
            "0.093315, 0.109129, 0.145601, 0.228178, 0.453392", \
            "0.09339, 0.109215, 0.145663, 0.228257, 0.453453", \
            "0.093807, 0.109568, 0.146186, 0.228703, 0.453575");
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
            "0.415445, 0.435452, 0.488959, 0.642055, 1.09725", \
            "0.429571, 0.449577, 0.503082, 0.656179, 1.11139", \
            "0.4818, 0.501806, 0.555303, 0.70839, 1.16373", \
            "0.627859, 0.647871, 0.701351, 0.854452, 1.31024", \
            "0.911431, 0.931437, 0.984903, 1.13801, 1.59446");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.058925, 0.078677, 0.137132, 0.33132, 0.945069", \
            "0.058982, 0.078726, 0.137155, 0.331328, 0.945072", \
            "0.059378, 0.079044, 0.137333, 0.33139, 0.945091", \
            "0.05958, 0.079139, 0.137272, 0.331361, 0.94508", \
            "0.059568, 0.079127, 0.137272, 0.331328, 0.945058");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.63079, 0.657626, 0.718118, 0.839748, 1.08615", \
            "0.644927, 0.671766, 0.732264, 0.853903, 1.10033", \
            "0.696281, 0.723124, 0.783615, 0.905288, 1.15179", \
            "0.841189, 0.867978, 0.92846, 1.05014, 1.29667", \
            "1.125, 1.1518, 1.21231, 1.33401, 1.58056");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.092587, 0.108454, 0.145112, 0.227874, 0.453304", \
            "0.092613, 0.108468, 0.14513, 0.227902, 0.453312", \
            "0.092817, 0.108664, 0.145289, 0.228017, 0.453375", \
            "0.092773, 0.108684, 0.145315, 0.228092, 0.45339", \
            "0.092855, 0.108786, 0.145454, 0.228205, 0.453427");
        }
      }
    }
  }
  cell (ob_dlxtn_1) {
    area : 19.1808;
    cell_leakage_power : 0.00280687;
    leakage_power () {
      when : "!D&!GATE_N&!Q";
      value : 0.00170203;
    }
    leakage_power () {
      when : "D&!GATE_N&Q";
      value : 0.00415836;
    }
    leakage_power () {
      when : "D&GATE_N&Q";
      value : 0.00378855;
    }
    leakage_power () {
      when : "!D&GATE_N&Q";
      value : 0.00225895;
    }
    leakage_power () {
      when : "!D&GATE_N&!Q";
      value : 0.00170185;
    }
    leakage_power () {
      when : "D&GATE_N&!Q";
      value : 0.00323148;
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
      capacitance : 0.0016974;
      rise_capacitance : 0.0016971;
      fall_capacitance : 0.0016977;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "GATE_N";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00044347, 0.00039924, 0.000296737, 0.000190612, 0.000126027");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0056268, 0.00550071, 0.00540036, 0.00534692, 0.00531403");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.171143, 0.112931, -0.06975", \
            "0.234744, 0.176543, -0.014801", \
            "0.697353, 0.63623, 0.396911");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.436976, 0.367065, -0.018863", \
            "0.516102, 0.445709, 0.057709", \
            "1.30729, 1.23828, 0.833984");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.123858, -0.07215, 0.158802", \
            "-0.189053, -0.137176, 0.095367", \
            "-0.640616, -0.583495, -0.334105");
        }
        fall_constraint (obtrace_con_3x3) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.340546, -0.266184, 0.105958", \
            "-0.421114, -0.346832, 0.024872", \
            "-1.2188, -1.14673, -0.759644");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0017974;
      rise_capacitance : 0.0017974;
      fall_capacitance : 0.0017973;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!D&!Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00730449, 0.00727214, 0.00714775, 0.00696359, 0.0068222");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0148172, 0.0147301, 0.0145978, 0.0144726, 0.0143597");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.00716339, 0.00713337, 0.00701829, 0.00683677, 0.00669147");
        }
        fall_power (obtrace_pwr_5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.0148504, 0.0147602, 0.0146262, 0.014498, 0.0143837");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.550847");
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
            "0.016001, 0.0160567, 0.0161683, 0.0163371, 0.016468", \
            "0.0159671, 0.0160225, 0.0161343, 0.0163043, 0.016437", \
            "0.0159106, 0.0159675, 0.0160771, 0.0162377, 0.016376", \
            "0.015813, 0.0158631, 0.0159529, 0.0160841, 0.016231", \
            "0.0156672, 0.0157051, 0.0157752, 0.0158801, 0.016014");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0230779, 0.0232065, 0.0234117, 0.0236528, 0.0238135", \
            "0.0230367, 0.0231499, 0.0233428, 0.0235836, 0.0237452", \
            "0.0229909, 0.0230787, 0.0232464, 0.023485, 0.0236514", \
            "0.0229259, 0.022997, 0.0231451, 0.0233667, 0.0235436", \
            "0.0228154, 0.0228731, 0.02299, 0.0231791, 0.0233828");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0299186, 0.0299701, 0.0300734, 0.0302429, 0.030394", \
            "0.0298322, 0.0298833, 0.0299865, 0.0301563, 0.030308", \
            "0.0296954, 0.0297457, 0.0298487, 0.0300189, 0.030171", \
            "0.0295509, 0.0296025, 0.0297054, 0.0298745, 0.030026", \
            "0.0293708, 0.0294192, 0.0295161, 0.0296758, 0.029834");
        }
        fall_power (obtrace_pwr_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.0330104, 0.0331982, 0.033444, 0.0336638, 0.0338167", \
            "0.0329806, 0.0331361, 0.0333539, 0.0335719, 0.0337223", \
            "0.0329473, 0.033047, 0.0332167, 0.0334303, 0.0335818", \
            "0.0328509, 0.0329245, 0.0330766, 0.0332877, 0.0334398", \
            "0.0328004, 0.0328736, 0.0330212, 0.0332313, 0.0333866");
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
            "0.224694, 0.245769, 0.303043, 0.468971, 0.955234", \
            "0.238863, 0.259941, 0.317217, 0.483155, 0.969427", \
            "0.289689, 0.310763, 0.36798, 0.533795, 1.02012", \
            "0.434213, 0.455373, 0.512522, 0.678084, 1.16451", \
            "0.754152, 0.777499, 0.837809, 1.00512, 1.49195");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.059374, 0.080893, 0.146326, 0.351973, 0.9972", \
            "0.059432, 0.080926, 0.146345, 0.351979, 0.997202", \
            "0.059588, 0.081257, 0.14653, 0.352031, 0.997216", \
            "0.060847, 0.081968, 0.146813, 0.352136, 0.997233", \
            "0.069691, 0.090582, 0.153659, 0.355135, 0.99794");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.540644, 0.565882, 0.62278, 0.736891, 0.970714", \
            "0.556944, 0.582187, 0.639089, 0.753213, 0.987036", \
            "0.620612, 0.645809, 0.702717, 0.816875, 1.05073", \
            "0.828441, 0.853653, 0.910428, 1.02455, 1.25852", \
            "1.4193, 1.44446, 1.50111, 1.61541, 1.84971");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.087389, 0.102104, 0.137406, 0.213851, 0.438084", \
            "0.08741, 0.102124, 0.137427, 0.213866, 0.438088", \
            "0.087569, 0.102268, 0.137639, 0.214011, 0.438138", \
            "0.087596, 0.102366, 0.137689, 0.21413, 0.438209", \
            "0.08814, 0.102895, 0.138269, 0.214648, 0.438325");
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
            "0.450035, 0.4712, 0.528573, 0.694617, 1.18108", \
            "0.466331, 0.487499, 0.544874, 0.710923, 1.19738", \
            "0.529726, 0.550895, 0.608259, 0.774284, 1.26074", \
            "0.737608, 0.75878, 0.816149, 0.982152, 1.46862", \
            "1.31658, 1.33778, 1.39513, 1.56109, 2.04762");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.059962, 0.081443, 0.146731, 0.352095, 0.997194", \
            "0.06004, 0.081487, 0.146744, 0.352103, 0.997195", \
            "0.060168, 0.081821, 0.146927, 0.352146, 0.997212", \
            "0.060607, 0.081751, 0.146892, 0.352138, 0.997216", \
            "0.060729, 0.082132, 0.147049, 0.352227, 0.997223");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.67034, 0.695454, 0.752074, 0.865895, 1.09963", \
            "0.686482, 0.711596, 0.768206, 0.882023, 1.11576", \
            "0.749771, 0.774834, 0.831471, 0.945298, 1.17905", \
            "0.957573, 0.982718, 1.03932, 1.15316, 1.3869", \
            "1.53373, 1.5588, 1.61542, 1.72925, 1.96302");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ( \
            "0.086822, 0.101641, 0.137166, 0.213843, 0.438086", \
            "0.086845, 0.101667, 0.137192, 0.213865, 0.438098", \
            "0.087005, 0.101804, 0.137401, 0.214023, 0.438172", \
            "0.087054, 0.101888, 0.137314, 0.214016, 0.438185", \
            "0.086937, 0.101796, 0.137409, 0.214043, 0.43819");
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
