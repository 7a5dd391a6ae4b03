# ------------------------------------------------------------------
# chain_fanout_bad_copies.tcl  fan-out description that must be refused
# ------------------------------------------------------------------
name   bad_copies
kind   chain
cells  {clkinv_8 clkinv_8}
wire   0.002
fanout {0 0.001}

end
