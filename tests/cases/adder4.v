// Obtra test case: a 4-bit ripple-carry adder for Yosys to map with each written library.
module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);
  assign {cout, sum} = a + b + cin;
endmodule
