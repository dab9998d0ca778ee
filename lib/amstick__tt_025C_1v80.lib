/*
 * amstick__tt_025C_1v80: Liberty of the amstick cells, written by amstick.formats.liberty from ngspice runs
 * made by amstick.characterize. Models: combined sky130 model library (libs.tech/combined/sky130.lib.spice), section tt,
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
    /* netlist am_einvp_1_pex.spice (C-only Magic extraction of the layout built from labs/am_einvp_1/am_einvp_1.stick); combined sky130 model library (libs.tech/combined/sky130.lib.spice) section tt */
    area : 11.1888;
    /* cell_leakage_power: mean over the input states below, each state equally likely */
    cell_leakage_power : 0.00289169;
    leakage_power () {
      /* value: the larger of the measurements below (the output at high impedance, held by an ideal source) */
      /* Z held at 0: source sum 0.000331041 nW, device sum 0.000331035 nW; source currents (into +): VGND 1.131e-13 A, VNB 7.919e-16 A, VPB -6.677e-14 A, VPWR -1.171e-13 A, A 0 A, TE 0 A, Z 7.003e-14 A */
      /* Z held at 1: source sum 0.000224577 nW, device sum 0.00022457 nW; source currents (into +): VGND 1.218e-13 A, VNB 3.048e-15 A, VPB 4.857e-17 A, VPWR -1.139e-13 A, A 0 A, TE 0 A, Z -1.091e-14 A */
      amstick_leakage_held_0 : 0.000331041;
      amstick_leakage_held_1 : 0.000224577;
      value : 0.000331041;
      when : "!A&!TE";
    }
    leakage_power () {
      /* source sum 0.0029135 nW, device sum 0.0029135 nW; source currents (into +): VGND 1.617e-12 A, VNB 1.178e-15 A, VPB -1.5e-12 A, VPWR -1.189e-13 A, A 0 A, TE 0 A */
      value : 0.0029135;
      when : "!A&TE";
    }
    leakage_power () {
      /* value: the larger of the measurements below (the output at high impedance, held by an ideal source) */
      /* Z held at 0: source sum 0.00290619 nW, device sum 0.00290619 nW; source currents (into +): VGND 1.131e-13 A, VNB 7.919e-16 A, VPB -1.5e-12 A, VPWR -1.144e-13 A, A 0 A, TE 0 A, Z 1.501e-12 A */
      /* Z held at 1: source sum 0.000364429 nW, device sum 0.000364428 nW; source currents (into +): VGND 1.993e-13 A, VNB 3.204e-15 A, VPB 2.082e-17 A, VPWR -1.139e-13 A, A 0 A, TE 0 A, Z -8.858e-14 A */
      amstick_leakage_held_0 : 0.00290619;
      amstick_leakage_held_1 : 0.000364429;
      value : 0.00290619;
      when : "A&!TE";
    }
    leakage_power () {
      /* source sum 0.00541603 nW, device sum 0.00541603 nW; source currents (into +): VGND 3.009e-12 A, VNB 2.593e-22 A, VPB -3e-12 A, VPWR -9.139e-15 A, A 0 A, TE 0 A */
      value : 0.00541603;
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
      capacitance : 0.00205852;
      rise_capacitance : 0.00218657;
      fall_capacitance : 0.00193048;
      max_transition : 0.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE") {
      direction : "input";
      capacitance : 0.00314585;
      rise_capacitance : 0.00320898;
      fall_capacitance : 0.00308272;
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
            "0.053586, 0.125866, 0.355081", \
            "0.084755, 0.154995, 0.385877", \
            "0.192407, 0.311512, 0.552965");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.025179, 0.050271, 0.130949", \
            "0.043552, 0.077755, 0.159115", \
            "0.056719, 0.137137, 0.283495");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.051949, 0.145771, 0.457368", \
            "0.056555, 0.145684, 0.457368", \
            "0.117678, 0.205624, 0.464670");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.017200, 0.049515, 0.156832", \
            "0.029903, 0.056355, 0.156827", \
            "0.080176, 0.129544, 0.226516");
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
            "0.079777, 0.148053, 0.374979", \
            "0.102157, 0.170451, 0.397375", \
            "0.132462, 0.201068, 0.428277");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.027204, 0.051342, 0.131615", \
            "0.046524, 0.075851, 0.156709", \
            "0.067853, 0.135545, 0.262295");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.052261, 0.145775, 0.457369", \
            "0.052476, 0.145784, 0.457368", \
            "0.053709, 0.146154, 0.457626");
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.017386, 0.049503, 0.156831", \
            "0.026563, 0.054044, 0.156859", \
            "0.071363, 0.110381, 0.202920");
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
            "0.017548, 0.017548, 0.017548", \
            "0.014837, 0.014837, 0.014837", \
            "0.039525, 0.039525, 0.039525");
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.067789, 0.067789, 0.067789", \
            "0.103564, 0.103564, 0.103564", \
            "0.218395, 0.218395, 0.218395");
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
            "0.00811102, 0.0158469, 0.0403981", \
            "0.00772623, 0.0152933, 0.0400473", \
            "0.0080325, 0.0152401, 0.0396039");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "-0.000597774, -0.00761358, -0.0318007", \
            "-0.00108272, -0.0079374, -0.0318943", \
            "-0.00105079, -0.00830456, -0.0322793");
        }
      }
      internal_power () {
        related_pin : "TE";
        when : "!A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00887061, 0.0161605, 0.0404614", \
            "0.00838269, 0.0156727, 0.0399733", \
            "0.00859678, 0.0158865, 0.0401876");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00843845, 0.00871596, 0.00889345", \
            "0.00803901, 0.00831751, 0.00850882", \
            "0.00827595, 0.00854055, 0.00876796");
        }
      }
      internal_power () {
        related_pin : "TE";
        when : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00809776, 0.00805338, 0.00801954", \
            "0.00770131, 0.00767647, 0.00765576", \
            "0.00800382, 0.00798518, 0.00797164");
        }
        fall_power ("energy_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.0005, 0.005, 0.02");
          values ( \
            "0.00453118, -0.00275821, -0.027058", \
            "0.00404383, -0.00324612, -0.0275461", \
            "0.0042582, -0.00303197, -0.027332");
        }
      }
    }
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
