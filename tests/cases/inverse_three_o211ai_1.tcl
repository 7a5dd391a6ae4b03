# ------------------------------------------------------------------
# inverse_three_o211ai_1.tcl  three-stage o211ai_1 ring for inverse tests
# ------------------------------------------------------------------
name   inverse_three_o211ai_1
kind   ring
cells  {o211ai_1 o211ai_1 o211ai_1}
wire   0.002

end
