# ------------------------------------------------------------------
# ring_wire_7.tcl  seven-stage ring with 20 fF on every net
# ------------------------------------------------------------------
name   ring_wire_7
kind   ring
cells  {nand3_1 clkinv_8 nand3_1 clkinv_8 nand3_1 clkinv_8 mux2i_1}
wire   0.02

end
