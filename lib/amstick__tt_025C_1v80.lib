/*
 * amstick__tt_025C_1v80: Liberty of the amstick cells, written by amstick.formats.liberty from ngspice runs
 * made by amstick.characterize. Models: combined sky130 model library (libs.tech/combined/sky130.lib.spice), section tt,
 * 1.8 V, 25 C. Netlists: am_inv_1 am_inv_1_pex.spice (C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick).
 * Delays 50 % input to 50 % output; transitions 20-80 % of the supply
 * (input ramps applied linearly, 0-100 % time = transition / 0.6).
 * internal_power: energy drawn from VPWR and VPB during the edge minus 0.5 x C_load x V^2,
 * on both output edges. Pin capacitance: delay matching against an ideal capacitor driven
 * through 50 kohm, output loaded with 0.005 pF.
 * Leakage: DC operating point, sum of V x I over every supply, body and input source.
 */
library ("amstick__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.0005, 0.005, 0.02");
  }
  power_lut_template ("energy_3x3") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.0005, 0.005, 0.02");
  }
  cell ("am_inv_1") {
    /* netlist am_inv_1_pex.spice (C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick); combined sky130 model library (libs.tech/combined/sky130.lib.spice) section tt */
    area : 4.7952;
    /* cell_leakage_power: mean over the input states below, each state equally likely */
    cell_leakage_power : 0.00145643;
    leakage_power () {
      /* source sum 0.000205 nW, device sum 0.000205 nW; source currents (into +): VGND 1.131e-13 A, VNB 7.919e-16 A, VPB 1.388e-17 A, VPWR -1.139e-13 A, A 0 A */
      value : 0.000205;
      when : "!A";
    }
    leakage_power () {
      /* source sum 0.00270785 nW, device sum 0.00270785 nW; source currents (into +): VGND 1.504e-12 A, VNB 4.496e-23 A, VPB -1.5e-12 A, VPWR -4.57e-15 A, A 0 A */
      value : 0.00270785;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00217073;
      rise_capacitance : 0.00231325;
      fall_capacitance : 0.00202821;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.02;
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.029119, 0.063900, 0.175397", \
            "0.061521, 0.099867, 0.211433", \
            "0.150168, 0.242039, 0.397953");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.017331, 0.032395, 0.080819", \
            "0.030649, 0.058743, 0.111185", \
            "0.033640, 0.102495, 0.220541");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.020542, 0.067750, 0.225082", \
            "0.033690, 0.070339, 0.225082", \
            "0.087793, 0.145901, 0.261177");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.009047, 0.027218, 0.090571", \
            "0.023094, 0.040867, 0.092396", \
            "0.066760, 0.107165, 0.177708");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00754455, 0.0152212, 0.0397779", \
            "0.0073446, 0.0148056, 0.039426", \
            "0.00781535, 0.0149564, 0.0392108");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "-0.00155614, -0.00853378, -0.0327128", \
            "-0.0019675, -0.00892229, -0.0328921", \
            "-0.00165356, -0.00904184, -0.0332037");
        }
      }
    }
  }
  cell ("am_tap_1") {
    area : 1.5984;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
  }
  cell ("am_fill_1") {
    area : 1.5984;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
  }
}
