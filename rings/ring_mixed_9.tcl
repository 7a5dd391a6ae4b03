# ------------------------------------------------------------------
# ring_mixed_9.tcl  nine-stage ring of mixed cells and wires
# ------------------------------------------------------------------
name   ring_mixed_9
kind   ring
cells  {mux2i_1 clkinv_8 a21oi_2 xnor2_1 nand3_1 clkinv_8 o211ai_1 mux2i_1 nand3_1}
wire   {0.001 0.02 0.0005 0.003 0.008 0.0005 0.015 0.002 0.004}

end
