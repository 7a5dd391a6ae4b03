# ------------------------------------------------------------------
# ring_settle.tcl  three-stage ring for the linear settle libraries
# ------------------------------------------------------------------
name   ring_settle
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   0.002

end
