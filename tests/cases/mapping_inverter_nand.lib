/* Test input written for the mapping tests, with made-up values. ABC's read_lib refuses a library
   with fewer than three cell classes, so a NOR3 is included beside the inverter and the NAND2.
   Like the characterised library, it has no buffer cell. */
library (mapping_inverter_nand) {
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
  cell (NAND2xp5_ASAP7_75t_F) {
    area : 0.087;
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
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 20;
      function : "!(A * B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("10.05, 17.25, 46.05", \
                  "13.80, 21.00, 49.80", \
                  "28.80, 36.00, 64.80");
        }
        cell_fall (delay_3x3) {
          values ("8.60, 14.60, 38.60", \
                  "11.60, 17.60, 41.60", \
                  "23.60, 29.60, 53.60");
        }
        rise_transition (delay_3x3) {
          values ("6.70, 16.30, 54.70", \
                  "8.20, 17.80, 56.20", \
                  "14.20, 23.80, 62.20");
        }
        fall_transition (delay_3x3) {
          values ("5.80, 14.20, 47.80", \
                  "7.30, 15.70, 49.30", \
                  "13.30, 21.70, 55.30");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("10.05, 17.25, 46.05", \
                  "13.80, 21.00, 49.80", \
                  "28.80, 36.00, 64.80");
        }
        cell_fall (delay_3x3) {
          values ("8.60, 14.60, 38.60", \
                  "11.60, 17.60, 41.60", \
                  "23.60, 29.60, 53.60");
        }
        rise_transition (delay_3x3) {
          values ("6.70, 16.30, 54.70", \
                  "8.20, 17.80, 56.20", \
                  "14.20, 23.80, 62.20");
        }
        fall_transition (delay_3x3) {
          values ("5.80, 14.20, 47.80", \
                  "7.30, 15.70, 49.30", \
                  "13.30, 21.70, 55.30");
        }
      }
    }
  }
  cell (NOR3xp33_ASAP7_75t_F) {
    area : 0.102;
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
      capacitance : 0.4;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 20;
      function : "!(A + B + C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("14.45, 25.25, 68.45", \
                  "18.20, 29.00, 72.20", \
                  "33.20, 44.00, 87.20");
        }
        cell_fall (delay_3x3) {
          values ("12.40, 21.40, 57.40", \
                  "15.40, 24.40, 60.40", \
                  "27.40, 36.40, 72.40");
        }
        rise_transition (delay_3x3) {
          values ("8.30, 22.70, 80.30", \
                  "9.80, 24.20, 81.80", \
                  "15.80, 30.20, 87.80");
        }
        fall_transition (delay_3x3) {
          values ("7.20, 19.80, 70.20", \
                  "8.70, 21.30, 71.70", \
                  "14.70, 27.30, 77.70");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("14.45, 25.25, 68.45", \
                  "18.20, 29.00, 72.20", \
                  "33.20, 44.00, 87.20");
        }
        cell_fall (delay_3x3) {
          values ("12.40, 21.40, 57.40", \
                  "15.40, 24.40, 60.40", \
                  "27.40, 36.40, 72.40");
        }
        rise_transition (delay_3x3) {
          values ("8.30, 22.70, 80.30", \
                  "9.80, 24.20, 81.80", \
                  "15.80, 30.20, 87.80");
        }
        fall_transition (delay_3x3) {
          values ("7.20, 19.80, 70.20", \
                  "8.70, 21.30, 71.70", \
                  "14.70, 27.30, 77.70");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("14.45, 25.25, 68.45", \
                  "18.20, 29.00, 72.20", \
                  "33.20, 44.00, 87.20");
        }
        cell_fall (delay_3x3) {
          values ("12.40, 21.40, 57.40", \
                  "15.40, 24.40, 60.40", \
                  "27.40, 36.40, 72.40");
        }
        rise_transition (delay_3x3) {
          values ("8.30, 22.70, 80.30", \
                  "9.80, 24.20, 81.80", \
                  "15.80, 30.20, 87.80");
        }
        fall_transition (delay_3x3) {
          values ("7.20, 19.80, 70.20", \
                  "8.70, 21.30, 71.70", \
                  "14.70, 27.30, 77.70");
        }
      }
    }
  }
}
