# ------------------------------------------------------------------
# ring_mux2i_1.tcl  ring of eleven mux2i_1 stages
# ------------------------------------------------------------------
name   ring_mux2i_1
kind   ring
cells  {mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1}
wire   0.002

end
