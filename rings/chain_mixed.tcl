# ------------------------------------------------------------------
# chain_mixed.tcl  open chain of all six cells
# ------------------------------------------------------------------
name   chain_mixed
kind   chain
cells  {clkinv_8 nand3_1 a21oi_2 o211ai_1 mux2i_1 xnor2_1}
wire   {0.002 0.004 0.002 0.003 0.002 0.010}

end
