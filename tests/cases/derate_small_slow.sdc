# ------------------------------------------------------------------
# derate_small_slow.sdc  derate_small.v driven by 1.5 ns edges
# ------------------------------------------------------------------
set_input_transition 1.5   [all_inputs]
set_load             0.005 [all_outputs]
