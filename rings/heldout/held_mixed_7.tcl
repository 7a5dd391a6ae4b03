# ------------------------------------------------------------------
# held_mixed_7.tcl  seven mixed stages, wires of 0.5 fF to 20 fF
# ------------------------------------------------------------------
name   held_mixed_7
kind   ring
cells  {o211ai_1 clkinv_8 xnor2_1 nand3_1 mux2i_1 a21oi_2 nand3_1}
wire   {0.008 0.0005 0.012 0.002 0.02 0.001 0.004}

end
