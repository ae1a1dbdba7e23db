library (bad) {
  delay_model : table_lookup;
  time_unit : "1ps;
}
