# ------------------------------------------------------------------
# ring_mixed_5.tcl  five-stage ring of mixed cells and wires
# ------------------------------------------------------------------
name   ring_mixed_5
kind   ring
cells  {xnor2_1 nand3_1 clkinv_8 o211ai_1 a21oi_2}
wire   {0.0005 0.02 0.001 0.01 0.005}

end
