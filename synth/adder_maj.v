module adder_maj (a, b, ci, s, co, x, y, z, m);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output co;
  input x;
  input y;
  input z;
  output m;

  wire [4:0] c;
  assign c[0] = ci;

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : bit
      assign s[i] = a[i] ^ b[i] ^ c[i];
      assign c[i + 1] = (a[i] & b[i]) | (a[i] & c[i]) | (b[i] & c[i]);
    end
  endgenerate
  assign co = c[4];

  assign m = (x & y) | (y & z) | (x & z);
endmodule
