# ------------------------------------------------------------------
# held_xnor2_1_5.tcl  five xnor2_1 stages on 20 fF wires
# ------------------------------------------------------------------
name   held_xnor2_1_5
kind   ring
cells  {xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1}
wire   0.02

end
