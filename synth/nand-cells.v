// a template: `ledger-farad bench map` fills the cell names in braces for synth/map-nand.ys
module \$_NAND_ (A, B, Y);
  input A, B;
  output Y;
  {nand} _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

// an inverter is the NAND2 with both inputs on one net
module \$_NOT_ (A, Y);
  input A;
  output Y;
  {nand} _TECHMAP_REPLACE_ (.A(A), .B(A), .Y(Y));
endmodule

module \$_BUF_ (A, Y);
  input A;
  output Y;
  {buffer} _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
