# ------------------------------------------------------------------
# ring_even.tcl  ring of four stages, which cannot oscillate
# ------------------------------------------------------------------
name   ring_even
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8 clkinv_8}
wire   0.002

end
