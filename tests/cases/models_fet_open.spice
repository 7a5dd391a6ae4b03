* ------------------------------------------------------------------
* models_fet_open.spice  wrapper source, nfet subcircuit without .ends
* ------------------------------------------------------------------
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l={l} w={w}
.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ level = 54.0
+ delvto = {0.0}

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
.param l=1 w=1
msky130_fd_pr__pfet_01v8_hvt d g s b sky130_fd_pr__pfet_01v8_hvt__model l={l} w={w}
.model sky130_fd_pr__pfet_01v8_hvt__model.0 pmos
+ level = 54.0
+ delvto = {0.0}
.ends sky130_fd_pr__pfet_01v8_hvt
