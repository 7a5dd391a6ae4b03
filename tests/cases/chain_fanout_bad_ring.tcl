# ------------------------------------------------------------------
# chain_fanout_bad_ring.tcl  fan-out description that must be refused
# ------------------------------------------------------------------
name   bad_ring
kind   ring
cells  {clkinv_8 clkinv_8 clkinv_8}
wire   0.002
fanout {2 0.001}

end
