# ------------------------------------------------------------------
# ring_wire_count.tcl  two wire values for three nets
# ------------------------------------------------------------------
name   ring_wire_count
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   {0.002 0.003}

end
