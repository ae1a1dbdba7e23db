library (nokit_R_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  cell (INVx1_ASAP7_75t_L) {
    pin (A) {
      direction : input;
      capacitance : 0.62;
      rise_capacitance : 0.62;
      fall_capacitance : 0.62;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
