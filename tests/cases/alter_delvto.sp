* hedrift wrapper check @CELL@ at @CORNER@ (@PURPOSE@)
* ------------------------------------------------------------------
* alter_delvto.sp  kit cell bench for delvto alters
* ------------------------------------------------------------------
* The cell is the fresh kit subcircuit. Aged devices are made by
* altering each kit instance's own delvto in the control block.

* models
@MODELS@
.temp @TEMP@
.param vdd=@VDD@

* cell
@NETLIST@

* bench
Vdd   vpwr 0 {vdd}
Vin   in   0 pwl(0 0 1n {vdd})
Cload out  0 1f
Xdut  @NODES@ @CELL@
.options method=gear reltol=1e-4

.control
@CONTROL@
quit
.endc
.end
