# ------------------------------------------------------------------
# ring_a21oi_2.tcl  ring of eleven a21oi_2 stages
# ------------------------------------------------------------------
name   ring_a21oi_2
kind   ring
cells  {a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2 a21oi_2}
wire   0.002

end
