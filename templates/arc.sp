* hedrift arc @CELL@ @RELATED@ to @PIN@ (@STATE@) at @CORNER@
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
Vin  in   0 pwl(0 0 1n {vdd})
Cload out 0 1f
Xdut @NODES@ @CELL@
.options method=gear reltol=@RELTOL@

.control
@POINTS@
quit
.endc
.end
