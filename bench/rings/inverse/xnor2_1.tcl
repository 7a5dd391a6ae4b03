# ------------------------------------------------------------------
# xnor2_1.tcl  five-stage xnor2_1 ring, B tied low
# ------------------------------------------------------------------
name   inverse_xnor2_1
kind   ring
cells  {xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1}
wire   0.002

end
