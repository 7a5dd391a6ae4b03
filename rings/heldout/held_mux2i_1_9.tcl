# ------------------------------------------------------------------
# held_mux2i_1_9.tcl  nine mux2i_1 stages on 5 fF wires
# ------------------------------------------------------------------
name   held_mux2i_1_9
kind   ring
cells  {mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1}
wire   0.005

end
