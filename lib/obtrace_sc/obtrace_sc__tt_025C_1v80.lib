/* Obtrace standard cells, corner tt_025C_1v80: written by char/charlib.py, do not edit.
   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt, 25 C, 1.8 V.
   Delays 50 % to 50 %; transitions 20-80 % with slew_derate_from_library 1 (tables hold measured 20-80 % times); linear input ramps.
   Input capacitance from the input charge at slew 0.15 ns, load 0.005 pF.  Leakage: operating point per input state.
   ob_inv_1: netlist Magic RC-extracted netlist of build/cells/ob_inv_1.gds; area from build/cells/ob_inv_1.lef.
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
  cell (ob_inv_1) {
    area : 3.1968;
    cell_leakage_power : 0.001389;
    leakage_power () {
      when : "!A";
      value : 0.000129;
    }
    leakage_power () {
      when : "A";
      value : 0.002649;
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
      capacitance : 0.0025168;
      rise_capacitance : 0.0025175;
      fall_capacitance : 0.0025162;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ("0.025426, 0.033952, 0.058847, 0.137274, 0.378317", \
            "0.03833, 0.046659, 0.071668, 0.150603, 0.391999", \
            "0.075694, 0.090283, 0.121939, 0.200765, 0.442556", \
            "0.146048, 0.17464, 0.237072, 0.358523, 0.605121", \
            "0.28013, 0.329461, 0.442181, 0.668187, 1.05471");
        }
        rise_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ("0.020601, 0.031767, 0.066361, 0.178293, 0.524219", \
            "0.021915, 0.031869, 0.066392, 0.178299, 0.524231", \
            "0.043916, 0.053236, 0.077073, 0.178503, 0.524231", \
            "0.089001, 0.106791, 0.145347, 0.227806, 0.527357", \
            "0.172729, 0.20616, 0.279925, 0.419926, 0.678456");
        }
        cell_fall (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ("0.017961, 0.023222, 0.038575, 0.08708, 0.236326", \
            "0.027725, 0.03384, 0.049411, 0.098207, 0.247604", \
            "0.043363, 0.055808, 0.083503, 0.139737, 0.289215", \
            "0.051982, 0.075982, 0.12931, 0.235574, 0.423363", \
            "0.016905, 0.059433, 0.155336, 0.348593, 0.687328");
        }
        fall_transition (obtrace_del_5x5) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.0016, 0.005, 0.016, 0.05");
          values ("0.01188, 0.018346, 0.038371, 0.103233, 0.303737", \
            "0.015625, 0.020567, 0.038571, 0.103252, 0.303746", \
            "0.034889, 0.042926, 0.060377, 0.110273, 0.303828", \
            "0.074042, 0.088835, 0.121167, 0.18711, 0.336581", \
            "0.153359, 0.180096, 0.238936, 0.35469, 0.562788");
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
