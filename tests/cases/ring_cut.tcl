# ------------------------------------------------------------------
# ring_cut.tcl  ring_three cut inside its last value, without end
# ------------------------------------------------------------------
name   ring_cut
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   0.00