// Obtra test case: a small mux/xor design for Yosys to map with the default twin library
// (`obtra liberty --cells twins`). On the seven twins alone `abc -liberty` stops with "ABC failed
// with status B"; with buf_1 beside them it maps.
module mux_xor (input [3:0] a, input [3:0] b, input s, output [3:0] y, output p);
  assign y = s ? (a ^ b) : (a & ~b);
  assign p = ^a;
endmodule
