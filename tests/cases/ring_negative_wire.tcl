# ------------------------------------------------------------------
# ring_negative_wire.tcl  a negative wire capacitance
# ------------------------------------------------------------------
name   ring_negative_wire
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   {0.002 -0.001 0.002}

end
