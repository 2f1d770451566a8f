// 2-to-4 decoder: exactly one output high, the one numbered by a.
module decoder2to4 (
  input  wire [1:0] a,
  output wire [3:0] y
);
  assign y[0] = ~a[1] & ~a[0];
  assign y[1] = ~a[1] &  a[0];
  assign y[2] =  a[1] & ~a[0];
  assign y[3] =  a[1] &  a[0];
endmodule
