# ------------------------------------------------------------------
# ring_xnor2_1.tcl  ring of eleven xnor2_1 stages
# ------------------------------------------------------------------
name   ring_xnor2_1
kind   ring
cells  {xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1}
wire   0.002

end
