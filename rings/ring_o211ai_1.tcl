# ------------------------------------------------------------------
# ring_o211ai_1.tcl  ring of eleven o211ai_1 stages
# ------------------------------------------------------------------
name   ring_o211ai_1
kind   ring
cells  {o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1 o211ai_1}
wire   0.002

end
