# ------------------------------------------------------------------
# chain_fanout_bad_wire.tcl  fan-out description that must be refused
# ------------------------------------------------------------------
name   bad_wire
kind   chain
cells  {clkinv_8 clkinv_8}
wire   0.002
driver {clkinv_8 -0.001}

end
