/* amplegate_slow_1p08V_125C: tie and filler cells for the datasheet tests, under the header that amplegate.liberty writes */
library (amplegate_slow_1p08V_125C) {
  comment : "slow_1p08V_125C, process ss, 1.08 V, 125 C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.17, 0.35, 0.73, 1.5");
    index_2 ("0.001, 0.0028, 0.00783, 0.0219, 0.0613, 0.172, 0.48");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.17, 0.35, 0.73, 1.5");
    index_2 ("0.001, 0.0028, 0.00783, 0.0219, 0.0613, 0.172, 0.48");
  }
  cell (TIEHL) {
    area : 7.2576;
    cell_footprint : "tiehl";
    cell_leakage_power : 402.5;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (FILL) {
    area : 2.4192;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
