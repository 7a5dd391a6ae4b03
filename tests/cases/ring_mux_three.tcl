# ------------------------------------------------------------------
# ring_mux_three.tcl  ring of three mux2i_1 stages
# ------------------------------------------------------------------
name   ring_mux_three
kind   ring
cells  {mux2i_1 mux2i_1 mux2i_1}
wire   0.002

end
