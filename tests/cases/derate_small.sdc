# ------------------------------------------------------------------
# derate_small.sdc  boundary of derate_small.v
# ------------------------------------------------------------------
set_input_transition 0.05  [all_inputs]
set_load             0.005 [all_outputs]
