# ------------------------------------------------------------------
# study_inverting_9.tcl  nine stages of the one-input-stack cells
# ------------------------------------------------------------------
name   study_inverting_9
kind   ring
cells  {clkinv_8 nand3_1 clkinv_8 nand3_1 clkinv_8 nand3_1 clkinv_8 nand3_1 nand3_1}
wire   {0.001 0.003 0.001 0.005 0.001 0.002 0.0005 0.004 0.002}

end
