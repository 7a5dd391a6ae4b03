# ------------------------------------------------------------------
# fanout_mixed.tcl  mixed chain, four inputs a net
# ------------------------------------------------------------------
name   fanout_mixed
kind   chain
cells  {a21oi_2 clkinv_8 xnor2_1 clkinv_8 o211ai_1 clkinv_8}
wire   0.002
fanout {4 0.002}
driver {clkinv_8 0.002}
sink   {nand3_1 0.002}

end
