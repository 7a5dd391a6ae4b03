# ------------------------------------------------------------------
# held_chain_7.tcl  open chain of all six cells on mixed wires
# ------------------------------------------------------------------
name   held_chain_7
kind   chain
cells  {a21oi_2 mux2i_1 clkinv_8 xnor2_1 o211ai_1 nand3_1 clkinv_8}
wire   {0.001 0.006 0.0005 0.02 0.003 0.01 0.002}

end
