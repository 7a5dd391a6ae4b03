// ------------------------------------------------------------------
// derate_small_renamed.v  derate_small.v with one instance renamed
// ------------------------------------------------------------------
module derate_small (a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(b), .C(c), .Y(n2));
  sky130_fd_sc_hd__clkinv_8 u3 (.A(n2), .Y(y));
  sky130_fd_sc_hd__nand3_1 u5 (.A(n2), .B(n1), .C(c), .Y(z));
endmodule
