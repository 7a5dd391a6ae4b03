# ------------------------------------------------------------------
# inverse_three_clkinv_8.tcl  three-stage clkinv_8 ring for inverse tests
# ------------------------------------------------------------------
name   inverse_three_clkinv_8
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   0.002

end
