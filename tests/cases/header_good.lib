/* Made-up test header for obringdelay.conditions: not from any shipped kit. */
library (casehdr_good) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 0.55);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_temperature : -40;
  nom_voltage : 0.55;
  output_threshold_pct_fall : 40;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : 0.09;
  lu_table_template (hold_tpl_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.02");
  }
  lu_table_template (dly_tpl_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.09");
    index_2 ("0.002, 0.004");
  }
  power_lut_template (pwr_tpl_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03, 0.09");
  }
  cell (FAKECELL) {
    this group is never parsed %% (((
