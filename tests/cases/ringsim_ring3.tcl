# ------------------------------------------------------------------
# ringsim_ring3.tcl  ring of three clkinv_8 stages
# ------------------------------------------------------------------
name   ringsim_ring3
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   0.002

end
