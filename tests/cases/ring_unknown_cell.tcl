# ------------------------------------------------------------------
# ring_unknown_cell.tcl  ring with a cell the list does not hold
# ------------------------------------------------------------------
name   ring_unknown_cell
kind   ring
cells  {clkinv_8 nokit clkinv_8}
wire   0.002

end
