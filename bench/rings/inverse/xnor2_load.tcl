# ------------------------------------------------------------------
# xnor2_load.tcl  five-stage xnor2_1 ring on 10 fF wires
# ------------------------------------------------------------------
name   inverse_xnor2_load
kind   ring
cells  {xnor2_1 xnor2_1 xnor2_1 xnor2_1 xnor2_1}
wire   0.01

end
