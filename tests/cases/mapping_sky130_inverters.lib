/* Test input written for the mapping tests, with made-up values. The five sky130 high-density
   inverters and no other cell. */
library (mapping_sky130_inverters) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05");
  }
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.75;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.08;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.0400, 0.2850", \
                  "0.1600, 0.4050");
        }
        cell_fall (delay_2x2) {
          values ("0.0268, 0.1836", \
                  "0.1132, 0.2700");
        }
        rise_transition (delay_2x2) {
          values ("0.0475, 0.5130", \
                  "0.4795, 0.9450");
        }
        fall_transition (delay_2x2) {
          values ("0.0350, 0.3290", \
                  "0.3710, 0.6650");
        }
      }
    }
  }
  cell (sky130_fd_sc_hd__inv_2) {
    area : 5.0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0046;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.16;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.0375, 0.1600", \
                  "0.1575, 0.2800");
        }
        cell_fall (delay_2x2) {
          values ("0.0252, 0.1036", \
                  "0.1116, 0.1900");
        }
        rise_transition (delay_2x2) {
          values ("0.0428, 0.2755", \
                  "0.4748, 0.7075");
        }
        fall_transition (delay_2x2) {
          values ("0.0320, 0.1790", \
                  "0.3680, 0.5150");
        }
      }
    }
  }
  cell (sky130_fd_sc_hd__inv_4) {
    area : 7.5;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0092;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.32;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.0362, 0.0975", \
                  "0.1562, 0.2175");
        }
        cell_fall (delay_2x2) {
          values ("0.0244, 0.0636", \
                  "0.1108, 0.1500");
        }
        rise_transition (delay_2x2) {
          values ("0.0404, 0.1568", \
                  "0.4724, 0.5887");
        }
        fall_transition (delay_2x2) {
          values ("0.0305, 0.1040", \
                  "0.3665, 0.4400");
        }
      }
    }
  }
  cell (sky130_fd_sc_hd__inv_8) {
    area : 12.5;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0184;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.64;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.0356, 0.0663", \
                  "0.1556, 0.1862");
        }
        cell_fall (delay_2x2) {
          values ("0.0240, 0.0436", \
                  "0.1104, 0.1300");
        }
        rise_transition (delay_2x2) {
          values ("0.0392, 0.0974", \
                  "0.4712, 0.5294");
        }
        fall_transition (delay_2x2) {
          values ("0.0297, 0.0665", \
                  "0.3657, 0.4025");
        }
      }
    }
  }
  cell (sky130_fd_sc_hd__inv_16) {
    area : 22.5;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0368;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 1.28;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.0353, 0.0506", \
                  "0.1553, 0.1706");
        }
        cell_fall (delay_2x2) {
          values ("0.0238, 0.0336", \
                  "0.1102, 0.1200");
        }
        rise_transition (delay_2x2) {
          values ("0.0386, 0.0677", \
                  "0.4706, 0.4997");
        }
        fall_transition (delay_2x2) {
          values ("0.0294, 0.0478", \
                  "0.3654, 0.3837");
        }
      }
    }
  }
}
