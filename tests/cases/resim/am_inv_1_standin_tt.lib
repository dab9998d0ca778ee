/* Stand-in Liberty for the re-simulation bench's own tests: am_inv_1 only, tt, 1.8 V, 25 C.
   Written as text for the bench's own tests. Numbers: timing, internal energy and leakage from amstick.verify.resim's measure_*
   functions on tests/cases/resim/am_inv_1_standin.spice (combined sky130 models, section tt);
   pin capacitances from a charge-integration bench (input current over a 0.1 ns ramp, 5 fF load).
   standin_numbers.py in this folder prints them again. Not a characterization of the real cell. */
library (amstick_standin__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  lu_table_template (del_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (pow_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }
  cell (am_inv_1) {
    area : 1.5984;
    cell_leakage_power : 0.00145636;
    leakage_power () {
      when : "A";
      value : 0.00270778;
    }
    leakage_power () {
      value : 0.00020493;
      when : "!A";
    }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00200662;
      rise_capacitance : 0.00211341;
      fall_capacitance : 0.00189984;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_3x3) {
          values ("0.0325567, 0.0632654, 0.174692", \
                  "0.0665273, 0.0993285, 0.210815", \
                  "0.143445, 0.212433, 0.350956");
        }
        rise_transition (del_3x3) {
          values ("0.0254732, 0.0674368, 0.224769", \
                  "0.0373826, 0.0701089, 0.224769", \
                  "0.0843522, 0.127832, 0.244732");
        }
        cell_fall (del_3x3) {
          values ("0.0187905, 0.032083, 0.0804934", \
                  "0.0344615, 0.0583909, 0.110874", \
                  "0.044525, 0.0962997, 0.200797");
        }
        fall_transition (del_3x3) {
          values ("0.0107437, 0.0270892, 0.0904442", \
                  "0.0256073, 0.0408349, 0.092304", \
                  "0.0626924, 0.0931123, 0.15649");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (pow_3x3) {
          values ("0.00835572, 0.0151318, 0.0396726", \
                  "0.00812252, 0.0147426, 0.0393434", \
                  "0.00840293, 0.014808, 0.0391256");
        }
        fall_power (pow_3x3) {
          values ("-0.00238167, -0.00863566, -0.0328203", \
                  "-0.00279948, -0.00900612, -0.0329913", \
                  "-0.00267966, -0.0091659, -0.033264");
        }
      }
    }
  }
}
