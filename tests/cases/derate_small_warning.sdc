# ------------------------------------------------------------------
# derate_small_warning.sdc  a load on a port derate_small.v lacks
# ------------------------------------------------------------------
set_input_transition 0.05  [all_inputs]
set_load             0.005 [all_outputs]
set_load             0.005 [get_ports w]
