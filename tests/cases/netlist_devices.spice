* ------------------------------------------------------------------
* netlist_devices.spice  made-up cells with device lines to refuse
* ------------------------------------------------------------------

.subckt hedrift_case_mos A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
M1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt hedrift_case_special A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u
.ends

.subckt hedrift_case_continued A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt hedrift_case_resistor A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XR0 A Y sky130_fd_pr__res_generic_po
.ends
