# ------------------------------------------------------------------
# ring_mixed.tcl  ring of all six cells and a second clkinv_8
# ------------------------------------------------------------------
name   ring_mixed
kind   ring
cells  {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1 clkinv_8}
wire   {0.002 0.004 0.002 0.003 0.002 0.005 0.002}

end
