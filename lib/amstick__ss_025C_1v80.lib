/*
 * amstick__ss_025C_1v80: Liberty of the amstick cells, written by amstick.liberty from ngspice runs
 * made by amstick.charz. Models: combined sky130 model library (libs.tech/combined/sky130.lib.spice), section ss,
 * 1.8 V, 25 C. Netlists: am_inv_1 tests/cases/charz/am_inv_1_standin.spice.
 * Delays 50 % input to 50 % output; transitions 20-80 % of the supply
 * (input ramps applied linearly, 0-100 % time = transition / 0.6).
 * internal_power: energy drawn from VPWR and VPB during the edge minus 0.5 x C_load x V^2,
 * on both output edges. Pin capacitance: delay matching against an ideal capacitor driven
 * through 50 kohm, output loaded with 0.005 pF.
 * Leakage: DC operating point, sum of V x I over every supply, body and input source.
 */
library ("amstick__ss_025C_1v80") {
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
  operating_conditions ("ss_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "ss_025C_1v80";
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
    /* netlist tests/cases/charz/am_inv_1_standin.spice; combined sky130 model library (libs.tech/combined/sky130.lib.spice) section ss */
    area : 4.7952;
    /* cell_leakage_power: mean over the input states below, each state equally likely */
    cell_leakage_power : 0.000999267;
    leakage_power () {
      /* source sum 6.80284e-05 nW, device sum 6.80222e-05 nW; source currents (into +): VGND 3.704e-14 A, VNB 7.252e-16 A, VPB -2.082e-17 A, VPWR -3.777e-14 A, A 0 A */
      value : 6.80284e-05;
      when : "!A";
    }
    leakage_power () {
      /* source sum 0.00193051 nW, device sum 0.00193051 nW; source currents (into +): VGND 1.073e-12 A, VNB 3.47e-23 A, VPB -1.072e-12 A, VPWR -2.637e-16 A, A 0 A */
      value : 0.00193051;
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
      capacitance : 0.00193262;
      rise_capacitance : 0.00206953;
      fall_capacitance : 0.00179572;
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
            "0.033644, 0.075731, 0.210403", \
            "0.071266, 0.114374, 0.249504", \
            "0.188293, 0.287712, 0.451367");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.019138, 0.036798, 0.093560", \
            "0.036446, 0.066534, 0.125588", \
            "0.052386, 0.128936, 0.255363");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.023377, 0.079338, 0.265863", \
            "0.032766, 0.079788, 0.265863", \
            "0.089923, 0.147070, 0.284961");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.009633, 0.031488, 0.105616", \
            "0.023462, 0.042484, 0.106124", \
            "0.069718, 0.111708, 0.185717");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00698186, 0.0146553, 0.0391775", \
            "0.00671302, 0.0142281, 0.0388636", \
            "0.00677036, 0.0140734, 0.0384949");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "-0.00116022, -0.0081613, -0.0323634", \
            "-0.0016009, -0.008516, -0.0325119", \
            "-0.00165187, -0.00886049, -0.0328841");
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
