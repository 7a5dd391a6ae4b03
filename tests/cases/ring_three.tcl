# ------------------------------------------------------------------
# ring_three.tcl  ring of three clkinv_8 stages
# ------------------------------------------------------------------
name   ring_three
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   0.002

end
