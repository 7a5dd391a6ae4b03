# ------------------------------------------------------------------
# study_fanout_mux.tcl  mixed chain, three inputs a net
# ------------------------------------------------------------------
name   study_fanout_mux
kind   chain
cells  {mux2i_1 xnor2_1 nand3_1 a21oi_2 clkinv_8}
wire   0.001
fanout {3 0.005}
driver {a21oi_2 0.003}
sink   {xnor2_1 0.002}

end
