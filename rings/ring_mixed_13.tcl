# ------------------------------------------------------------------
# ring_mixed_13.tcl  thirteen-stage ring of mixed cells and wires
# ------------------------------------------------------------------
name   ring_mixed_13
kind   ring
cells  {a21oi_2 xnor2_1 o211ai_1 clkinv_8 mux2i_1 nand3_1 a21oi_2 o211ai_1 xnor2_1 mux2i_1 nand3_1 clkinv_8 clkinv_8}
wire   {0.0005 0.002 0.02 0.001 0.004 0.0005 0.01 0.003 0.0005 0.006 0.015 0.001 0.002}

end
