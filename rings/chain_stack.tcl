# ------------------------------------------------------------------
# chain_stack.tcl  open chain of stacked-input cells
# ------------------------------------------------------------------
name   chain_stack
kind   chain
cells  {nand3_1 o211ai_1 nand3_1 o211ai_1 a21oi_2}
wire   0.003

end
