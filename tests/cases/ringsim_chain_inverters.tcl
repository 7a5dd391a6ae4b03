# ------------------------------------------------------------------
# ringsim_chain_inverters.tcl  two clkinv_8, the first heavily loaded
# ------------------------------------------------------------------
name   ringsim_chain_inverters
kind   chain
cells  {clkinv_8 clkinv_8}
wire   {0.05 0.002}

end
