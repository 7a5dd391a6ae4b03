# ------------------------------------------------------------------
# study_fanout_inverters.tcl  inverter-led chain, two inputs a net
# ------------------------------------------------------------------
name   study_fanout_inverters
kind   chain
cells  {clkinv_8 clkinv_8 o211ai_1 clkinv_8 mux2i_1}
wire   0.004
fanout {2 0.001}
driver {nand3_1 0.002}
sink   {clkinv_8 0.001}

end
