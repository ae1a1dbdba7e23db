library (bad) {
  delay_model : table_lookup;
  cell (INV) {
    area : 0.05;
