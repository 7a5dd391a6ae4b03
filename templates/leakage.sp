* hedrift leakage @CELL@ at @CORNER@
* inputs @HASHES@
* ngspice @VERSION@

* models
@MODELS@
.temp @TEMP@
.param vdd=@VDD@

* cell
@NETLIST@

* bench
Vdd  vpwr 0 {vdd}
@SOURCES@
Xdut @NODES@ @CELL@
.options reltol=1e-6 gmin=1e-15

.control
@STATES@
quit
.endc
.end
