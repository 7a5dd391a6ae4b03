# ------------------------------------------------------------------
# o211ai_clkinv.tcl  o211ai_1 stages loaded by clkinv_8 stages
# ------------------------------------------------------------------
name   inverse_o211ai_clkinv
kind   ring
cells  {o211ai_1 clkinv_8 o211ai_1 clkinv_8 o211ai_1}
wire   0.002

end
