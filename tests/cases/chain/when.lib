/* made-up cells for the chain bench's test of conditional arcs; the tables are not the kit's */
library (ledger_when_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  default_operating_conditions : PVT_0P7V_25C;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 40");
    index_2 ("0.25, 2");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "6, 20", \
            "9, 24" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "5, 18", \
            "8, 22" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "10, 10", \
            "10, 10" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "10, 10", \
            "10, 10" \
          );
        }
      }
    }
  }
  cell (CONDx1_ASAP7_75t_R) {
    area : 0.13122;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "20, 34", \
            "27, 48" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "30, 44", \
            "37, 58" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "6, 7", \
            "8, 9.5" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "6.5, 7.5", \
            "8.5, 10" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "~B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "12, 26", \
            "19, 40" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "14, 28", \
            "21, 42" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "16, 17", \
            "18, 19.5" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "16.5, 17.5", \
            "18.5, 20" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "40, 54", \
            "47, 68" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "50, 64", \
            "57, 78" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "6, 7", \
            "8, 9.5" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "6.5, 7.5", \
            "8.5, 10" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "~A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "42, 56", \
            "49, 70" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "44, 58", \
            "51, 72" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "16, 17", \
            "18, 19.5" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("5, 40");
          index_2 ("0.25, 2");
          values ( \
            "16.5, 17.5", \
            "18.5, 20" \
          );
        }
      }
    }
  }
}
