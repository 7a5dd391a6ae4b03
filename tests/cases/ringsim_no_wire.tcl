# ------------------------------------------------------------------
# ringsim_no_wire.tcl  ring description without its wire
# ------------------------------------------------------------------
name   ringsim_no_wire
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
