/*
 * amstick__ss_025C_1v80: Liberty of the amstick cells, written by amstick.formats.liberty from ngspice runs
 * made by amstick.characterize. Models: combined sky130 model library (libs.tech/combined/sky130.lib.spice), section ss,
 * 1.8 V, 25 C. Netlists: am_einvp_1 am_einvp_1_pex.spice (C-only Magic extraction of the layout built from labs/am_einvp_1/am_einvp_1.stick); am_inv_1 am_inv_1_pex.spice (C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick).
 * Delays 50 % input to 50 % output; transitions 20-80 % of the supply
 * (input ramps applied linearly, 0-100 % time = transition / 0.6).
 * internal_power: energy drawn from VPWR and VPB during the edge minus 0.5 x C_load x V^2,
 * on both output edges. Pin capacitance: delay matching against an ideal capacitor driven
 * through 50 kohm, output loaded with 0.005 pF.
 * Leakage: DC operating point, sum of V x I over every supply, body and input source.
 * Three-state: enable delay and transition with the output preset to the other rail by an ideal
 * switch that opens 0.1 ns before the edge, load capacitor only; disable delay from the
 * enable pin's 50 % until the output current falls to 10 % of its value, the output
 * held 10 % of the supply from its driven level by an ideal source (no load: repeated
 * along index_2). A state with an output at high impedance: output held at 0 and at 1 by an ideal
 * source (counted in the sum); value = the larger, both in amstick_leakage_held_0 and amstick_leakage_held_1.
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
  define ("amstick_leakage_held_0", "leakage_power", "float");
  define ("amstick_leakage_held_1", "leakage_power", "float");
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
  cell ("am_einvp_1") {
    /* netlist am_einvp_1_pex.spice (C-only Magic extraction of the layout built from labs/am_einvp_1/am_einvp_1.stick); combined sky130 model library (libs.tech/combined/sky130.lib.spice) section ss */
    area : 11.1888;
    /* cell_leakage_power: mean over the input states below, each state equally likely */
    cell_leakage_power : 0.00199452;
    leakage_power () {
      /* value: the larger of the measurements below (the output at high impedance, held by an ideal source) */
      /* Z held at 0: source sum 0.000118401 nW, device sum 0.000118397 nW; source currents (into +): VGND 3.704e-14 A, VNB 7.796e-16 A, VPB -2.775e-14 A, VPWR -3.803e-14 A, A 0 A, TE 0 A, Z 2.795e-14 A */
      /* Z held at 1: source sum 7.67667e-05 nW, device sum 7.6762e-05 nW; source currents (into +): VGND 3.969e-14 A, VNB 3.002e-15 A, VPB 4.857e-17 A, VPWR -3.783e-14 A, A 0 A, TE 0 A, Z -4.869e-15 A */
      amstick_leakage_held_0 : 0.000118401;
      amstick_leakage_held_1 : 7.67667e-05;
      value : 0.000118401;
      when : "!A&!TE";
    }
    leakage_power () {
      /* source sum 0.00199933 nW, device sum 0.00199933 nW; source currents (into +): VGND 1.11e-12 A, VNB 1.166e-15 A, VPB -1.072e-12 A, VPWR -3.848e-14 A, A 0 A, TE 0 A */
      value : 0.00199933;
      when : "!A&TE";
    }
    leakage_power () {
      /* value: the larger of the measurements below (the output at high impedance, held by an ideal source) */
      /* Z held at 0: source sum 0.00199883 nW, device sum 0.00199882 nW; source currents (into +): VGND 3.704e-14 A, VNB 7.796e-16 A, VPB -1.073e-12 A, VPWR -3.785e-14 A, A 0 A, TE 0 A, Z 1.073e-12 A */
      /* Z held at 1: source sum 0.000120085 nW, device sum 0.000120082 nW; source currents (into +): VGND 6.353e-14 A, VNB 3.189e-15 A, VPB 1.388e-17 A, VPWR -3.783e-14 A, A 0 A, TE 0 A, Z -2.89e-14 A */
      amstick_leakage_held_0 : 0.00199883;
      amstick_leakage_held_1 : 0.000120085;
      value : 0.00199883;
      when : "A&!TE";
    }
    leakage_power () {
      /* source sum 0.00386151 nW, device sum 0.00386151 nW; source currents (into +): VGND 2.145e-12 A, VNB 2.178e-22 A, VPB -2.145e-12 A, VPWR -5.274e-16 A, A 0 A, TE 0 A */
      value : 0.00386151;
      when : "A&TE";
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
      capacitance : 0.00200642;
      rise_capacitance : 0.00213521;
      fall_capacitance : 0.00187762;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE") {
      direction : "input";
      capacitance : 0.0030154;
      rise_capacitance : 0.00302682;
      fall_capacitance : 0.00300397;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "(!A)";
      three_state : "(!TE)";
      max_capacitance : 0.02;
      power_down_function : "(!VPWR + VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        /* measured with TE=1 */
        cell_rise ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.068245, 0.157502, 0.442234", \
            "0.100560, 0.188854, 0.476069", \
            "0.241868, 0.369075, 0.656741");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.029547, 0.059406, 0.155969", \
            "0.052324, 0.088577, 0.185739", \
            "0.082582, 0.169735, 0.326902");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.064342, 0.178229, 0.556627", \
            "0.065185, 0.178215, 0.556627", \
            "0.126794, 0.217842, 0.556829");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.021366, 0.059855, 0.187749", \
            "0.032708, 0.063864, 0.187749", \
            "0.087085, 0.138345, 0.243980");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : "positive_unate";
        timing_type : "three_state_enable";
        /* cell_rise, rise_transition: Z->1 with A=0; cell_fall, fall_transition: Z->0 with A=1 */
        cell_rise ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.098641, 0.183543, 0.465959", \
            "0.125345, 0.210248, 0.492663", \
            "0.174339, 0.259499, 0.542188");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.032321, 0.061237, 0.157417", \
            "0.055641, 0.088010, 0.184297", \
            "0.097373, 0.167071, 0.302716");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.064574, 0.178232, 0.556627", \
            "0.064648, 0.178233, 0.556627", \
            "0.065509, 0.178602, 0.556848");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.021486, 0.059842, 0.187749", \
            "0.028882, 0.062612, 0.187749", \
            "0.073483, 0.116218, 0.224057");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : "negative_unate";
        timing_type : "three_state_disable";
        /* cell_fall: 1->Z with A=0; cell_rise: 0->Z with A=1 */
        cell_rise ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.018261, 0.018261, 0.018261", \
            "0.014722, 0.014722, 0.014722", \
            "0.029451, 0.029451, 0.029451");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.079344, 0.079344, 0.079344", \
            "0.117944, 0.117944, 0.117944", \
            "0.264031, 0.264031, 0.264031");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00832326, 0.0159978, 0.0405003", \
            "0.0078756, 0.0154828, 0.0402154", \
            "0.00782923, 0.0151693, 0.0396786");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "-0.00040155, -0.00747082, -0.0316834", \
            "-0.000866902, -0.00772932, -0.0317371", \
            "-0.00113971, -0.00824608, -0.0321273");
        }
      }
      internal_power () {
        related_pin : "TE";
        when : "!A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00903963, 0.0163296, 0.0406304", \
            "0.00853745, 0.0158274, 0.0401282", \
            "0.0083925, 0.0156821, 0.0399834");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.0085325, 0.00879411, 0.00896613", \
            "0.00809199, 0.00835466, 0.00853429", \
            "0.00794543, 0.00819699, 0.00840972");
        }
      }
      internal_power () {
        related_pin : "TE";
        when : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00819843, 0.00815216, 0.00811684", \
            "0.00775777, 0.00773248, 0.00771016", \
            "0.00767765, 0.00765954, 0.00764563");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.0047732, -0.00251642, -0.0268163", \
            "0.00427146, -0.00301849, -0.0273184", \
            "0.00412608, -0.00316405, -0.0274639");
        }
      }
    }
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
