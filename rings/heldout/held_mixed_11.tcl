# ------------------------------------------------------------------
# held_mixed_11.tcl  eleven mixed stages, wires of 0.5 fF to 20 fF
# ------------------------------------------------------------------
name   held_mixed_11
kind   ring
cells  {nand3_1 mux2i_1 clkinv_8 clkinv_8 xnor2_1 a21oi_2 o211ai_1 nand3_1 clkinv_8 mux2i_1 xnor2_1}
wire   {0.003 0.0005 0.015 0.001 0.006 0.02 0.0005 0.009 0.002 0.012 0.001}

end
