# ------------------------------------------------------------------
# ring_after_end.tcl  ring with a value after the closing line
# ------------------------------------------------------------------
name   ring_after_end
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}

end
wire   0.002
