# ------------------------------------------------------------------
# chain_fanout_two.tcl  two-stage chain, three inputs a net
# ------------------------------------------------------------------
name   chain_fanout_two
kind   chain
cells  {clkinv_8 nand3_1}
wire   {0.002 0.004}
fanout {3 0.001}
driver {clkinv_8 0.002}
sink   {xnor2_1 0.003}

end
