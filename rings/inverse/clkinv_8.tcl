# ------------------------------------------------------------------
# clkinv_8.tcl  five-stage clkinv_8 ring of the inverse's base set
# ------------------------------------------------------------------
name   inverse_clkinv_8
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8}
wire   0.002

end
