# ------------------------------------------------------------------
# mux2i_1.tcl  five-stage mux2i_1 ring, select tied low
# ------------------------------------------------------------------
name   inverse_mux2i_1
kind   ring
cells  {mux2i_1 mux2i_1 mux2i_1 mux2i_1 mux2i_1}
wire   0.002

end
