# ------------------------------------------------------------------
# study_clkinv_8_5.tcl  five clkinv_8 stages on 0.5 fF wires
# ------------------------------------------------------------------
name   study_clkinv_8_5
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8 clkinv_8 clkinv_8}
wire   0.0005

end
