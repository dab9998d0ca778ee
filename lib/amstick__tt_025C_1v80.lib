/*
 * amstick__tt_025C_1v80: Liberty of the amstick cells, written by amstick.liberty from ngspice runs
 * made by amstick.charz. Models: combined sky130 model library (libs.tech/combined/sky130.lib.spice), section tt,
 * 1.8 V, 25 C. Netlists: am_inv_1 tests/cases/charz/am_inv_1_standin.spice.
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
    /* netlist tests/cases/charz/am_inv_1_standin.spice; combined sky130 model library (libs.tech/combined/sky130.lib.spice) section tt */
    area : 4.7952;
    /* cell_leakage_power: mean over the input states below, each state equally likely */
    cell_leakage_power : 0.00145638;
    leakage_power () {
      /* source sum 0.000204964 nW, device sum 0.000204958 nW; source currents (into +): VGND 1.131e-13 A, VNB 7.374e-16 A, VPB -2.082e-17 A, VPWR -1.138e-13 A, A 0 A */
      value : 0.000204964;
      when : "!A";
    }
    leakage_power () {
      /* source sum 0.00270779 nW, device sum 0.00270779 nW; source currents (into +): VGND 1.504e-12 A, VNB 4.15e-23 A, VPB -1.5e-12 A, VPWR -4.571e-15 A, A 0 A */
      value : 0.00270779;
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
      capacitance : 0.00199525;
      rise_capacitance : 0.00213606;
      fall_capacitance : 0.00185445;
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
            "0.028123, 0.063002, 0.174545", \
            "0.059970, 0.098957, 0.210552", \
            "0.146224, 0.240081, 0.396988");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.016909, 0.032019, 0.080453", \
            "0.029471, 0.058169, 0.110814", \
            "0.030668, 0.101009, 0.219808");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.019152, 0.066366, 0.223697", \
            "0.032561, 0.069096, 0.223696", \
            "0.085159, 0.144620, 0.260094");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.008573, 0.026658, 0.090013", \
            "0.022333, 0.040439, 0.091873", \
            "0.064953, 0.106260, 0.177205");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00687488, 0.0145751, 0.0391424", \
            "0.00668872, 0.0141546, 0.0387834", \
            "0.00717459, 0.0143087, 0.0385631");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "-0.00135539, -0.00830563, -0.0324793", \
            "-0.00175999, -0.00870273, -0.032662", \
            "-0.00142326, -0.00882023, -0.0329794");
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
