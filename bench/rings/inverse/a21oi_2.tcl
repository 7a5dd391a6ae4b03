# ------------------------------------------------------------------
# a21oi_2.tcl  five-stage a21oi_2 ring, tied A2 and B1 in the stacks
# ------------------------------------------------------------------
name   inverse_a21oi_2
kind   ring
cells  {a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2}
wire   0.002

end
