library (bad) {
  delay_model : table_lookup;
  cell (INV) {
    area : 0.05;
    ?? this is not Liberty ??
  }
}
