library (bad) {
  voltage_map (VDD 0.7);
}
