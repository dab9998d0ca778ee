/*
 * amstick__ss_025C_1v80: Liberty of the amstick cells, written by amstick.formats.liberty from ngspice runs
 * made by amstick.characterize. Models: combined sky130 model library (libs.tech/combined/sky130.lib.spice), section ss,
 * 1.8 V, 25 C. Netlists: am_inv_1 am_inv_1_pex.spice (C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick).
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
    /* netlist am_inv_1_pex.spice (C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick); combined sky130 model library (libs.tech/combined/sky130.lib.spice) section ss */
    area : 4.7952;
    /* cell_leakage_power: mean over the input states below, each state equally likely */
    cell_leakage_power : 0.000999335;
    leakage_power () {
      /* source sum 6.80877e-05 nW, device sum 6.8083e-05 nW; source currents (into +): VGND 3.704e-14 A, VNB 7.796e-16 A, VPB 0 A, VPWR -3.783e-14 A, A 0 A */
      value : 6.80877e-05;
      when : "!A";
    }
    leakage_power () {
      /* source sum 0.00193058 nW, device sum 0.00193058 nW; source currents (into +): VGND 1.073e-12 A, VNB 3.759e-23 A, VPB -1.072e-12 A, VPWR -2.645e-16 A, A 0 A */
      value : 0.00193058;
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
      capacitance : 0.00210827;
      rise_capacitance : 0.00224683;
      fall_capacitance : 0.00196971;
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
            "0.034899, 0.076854, 0.211476", \
            "0.072885, 0.115526, 0.250610", \
            "0.192747, 0.289819, 0.452501");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.019655, 0.037256, 0.094007", \
            "0.037719, 0.067154, 0.126040", \
            "0.055788, 0.130580, 0.256161");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.025081, 0.081047, 0.267571", \
            "0.033853, 0.081433, 0.267570", \
            "0.092482, 0.148416, 0.286423");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.010251, 0.032168, 0.106297", \
            "0.024281, 0.042960, 0.106782", \
            "0.071629, 0.112686, 0.186275");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00766296, 0.015311, 0.0398239", \
            "0.00738394, 0.0148904, 0.0395166", \
            "0.00743173, 0.0147355, 0.0391543");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "-0.00135805, -0.0083849, -0.0325915", \
            "-0.00179979, -0.00873091, -0.0327372", \
            "-0.00186573, -0.00907404, -0.0331034");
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
