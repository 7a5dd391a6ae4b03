# ------------------------------------------------------------------
# held_clkinv_8_7.tcl  seven clkinv_8 stages on 10 fF wires
# ------------------------------------------------------------------
name   held_clkinv_8_7
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8}
wire   0.01

end
