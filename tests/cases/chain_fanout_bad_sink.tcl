# ------------------------------------------------------------------
# chain_fanout_bad_sink.tcl  fan-out description that must be refused
# ------------------------------------------------------------------
name   bad_sink
kind   chain
cells  {clkinv_8 clkinv_8}
wire   0.002
sink   {nokit 0.001}

end
