/* A made-up library header in ns and pF, with cells for the shipped-pin reader. */
library (hdr) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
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
  operating_conditions (fast) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : typ;
  cell (NAND2) {
    area : 0.05;
    pin (A) {
      direction : input;
      capacitance : 0.0003;
      rise_capacitance : 0.0003;
      fall_capacitance : 0.00025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00035;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
  cell (NOCAP) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0003;
    }
  }
  cell (BADCAP) {
    pin (A) {
      direction : input;
      capacitance : 0.0003;
      rise_capacitance : big;
    }
  }
}
