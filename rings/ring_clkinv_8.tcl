# ------------------------------------------------------------------
# ring_clkinv_8.tcl  ring of eleven clkinv_8 stages
# ------------------------------------------------------------------
name   ring_clkinv_8
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8}
wire   0.002

end
