library (two_cells) {
  cell (INV_TEST) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.5; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (NAND2_TEST) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.5; }
    pin (B) { direction : input; capacitance : 0.5; }
    pin (Y) { direction : output; function : "!(A * B)"; }
  }
}
