library (bad) {
  delay_model : table_lookup;
  /* a comment that never ends
  cell (INV) {
  }
}
