library (bad) {
  delay_model : table_lookup;
}
stray : 1;
