# ------------------------------------------------------------------
# adder_parity.sdc  boundary of the adder and parity tree
# ------------------------------------------------------------------
# No clock: every path runs from an input port to an output port and
# is timed unconstrained.
set_input_transition 0.05  [all_inputs]
set_load             0.005 [all_outputs]
