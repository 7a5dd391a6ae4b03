* hedrift second check @CELL@ leakage by transient average at @CORNER@ (@STATE@)
* ------------------------------------------------------------------
* second_leakage.sp  supply current of static inputs over time
* ------------------------------------------------------------------
* inputs @HASHES@

* models
@MODELS@
.temp @TEMP@
.param vdd=@VDD@

* cell
@NETLIST@

* bench
Vdd   vpwr 0 {vdd}
@SOURCES@
Xdut  @NODES@ @CELL@
.options method=gear reltol=1e-6 gmin=1e-15

.control
tran @STEP@ @STOP@ 0 @STEP@
meas tran supply avg i(vdd) from=@SETTLE@ to=@STOP@
let leak = -supply
echo "leak_@ID@ = $&leak"
quit
.endc
.end
