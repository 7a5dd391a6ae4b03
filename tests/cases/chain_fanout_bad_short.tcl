# ------------------------------------------------------------------
# chain_fanout_bad_short.tcl  fan-out description that must be refused
# ------------------------------------------------------------------
name   bad_short
kind   chain
cells  {clkinv_8 clkinv_8}
wire   0.002
fanout {2}

end
