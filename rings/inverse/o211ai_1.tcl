# ------------------------------------------------------------------
# o211ai_1.tcl  five-stage o211ai_1 ring of the inverse's base set
# ------------------------------------------------------------------
name   inverse_o211ai_1
kind   ring
cells  {o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1}
wire   0.002

end
