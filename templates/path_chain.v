// Obtra timed path: eight twin cells in a chain, side inputs tied so each stage passes the edge.
// {prefix} is the library's cell prefix (sky130_fd_sc_hd__ or sky130_fd_sc_hdll__).
module path8 (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;
  {prefix}inv_1 u1 (.A(a), .Y(n1));
  {prefix}nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  {prefix}nor3_2 u3 (.A(n2), .B(1'b0), .C(1'b0), .Y(n3));
  {prefix}a21oi_2 u4 (.A1(n3), .A2(1'b1), .B1(1'b0), .Y(n4));
  {prefix}xor2_1 u5 (.A(n4), .B(1'b0), .X(n5));
  {prefix}mux2i_1 u6 (.A0(n5), .A1(1'b0), .S(1'b0), .Y(n6));
  {prefix}inv_8 u7 (.A(n6), .Y(n7));
  {prefix}inv_1 u8 (.A(n7), .Y(y));
endmodule
