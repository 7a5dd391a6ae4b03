# ------------------------------------------------------------------
# inverse_three_a21oi_2.tcl  three-stage a21oi_2 ring for inverse tests
# ------------------------------------------------------------------
name   inverse_three_a21oi_2
kind   ring
cells  {a21oi_2 a21oi_2 a21oi_2}
wire   0.002

end
