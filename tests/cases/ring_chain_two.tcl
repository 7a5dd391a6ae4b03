# ------------------------------------------------------------------
# ring_chain_two.tcl  chain of a clkinv_8 and an xnor2_1
# ------------------------------------------------------------------
name   chain_two
kind   chain
cells  {clkinv_8 xnor2_1}
wire   {0.002 0.004}

end
