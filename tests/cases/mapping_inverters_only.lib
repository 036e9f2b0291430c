/* Test input written for the mapping tests, with made-up values. Two inverters and no other gate. */
library (mapping_inverters_only) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.5;
  default_input_pin_cap : 0.5;
  default_output_pin_cap : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.5, 2, 8");
  }
  cell (INVx2_ASAP7_75t_F) {
    area : 0.044;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 20;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("6.75, 11.25, 29.25", \
                  "10.50, 15.00, 33.00", \
                  "25.50, 30.00, 48.00");
        }
        cell_fall (delay_3x3) {
          values ("5.75, 9.50, 24.50", \
                  "8.75, 12.50, 27.50", \
                  "20.75, 24.50, 39.50");
        }
        rise_transition (delay_3x3) {
          values ("5.50, 11.50, 35.50", \
                  "7.00, 13.00, 37.00", \
                  "13.00, 19.00, 43.00");
        }
        fall_transition (delay_3x3) {
          values ("4.75, 10.00, 31.00", \
                  "6.25, 11.50, 32.50", \
                  "12.25, 17.50, 38.50");
        }
      }
    }
  }
  cell (INVx8_ASAP7_75t_F) {
    area : 0.131;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.2;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 20;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("3.45, 5.25, 12.45", \
                  "7.20, 9.00, 16.20", \
                  "22.20, 24.00, 31.20");
        }
        cell_fall (delay_3x3) {
          values ("2.90, 4.40, 10.40", \
                  "5.90, 7.40, 13.40", \
                  "17.90, 19.40, 25.40");
        }
        rise_transition (delay_3x3) {
          values ("4.30, 6.70, 16.30", \
                  "5.80, 8.20, 17.80", \
                  "11.80, 14.20, 23.80");
        }
        fall_transition (delay_3x3) {
          values ("3.70, 5.80, 14.20", \
                  "5.20, 7.30, 15.70", \
                  "11.20, 13.30, 21.70");
        }
      }
    }
  }
}
