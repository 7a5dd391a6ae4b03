// ------------------------------------------------------------------
// derate_small_garbled.v  derate_small.v cut inside an instance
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
  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(b),
