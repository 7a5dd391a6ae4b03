* hedrift second check @CELL@ @RELATED@ supply charge by integrator at @CORNER@
* ------------------------------------------------------------------
* second_energy.sp  supply current summed on a 1 F capacitor
* ------------------------------------------------------------------
* inputs @HASHES@

* Bq drives the current that Vdd delivers into qacc, so v(qacc) is
* the delivered charge in coulombs (positive when Vdd sources).

* models
@MODELS@
.temp @TEMP@
.param vdd=@VDD@

* cell
@NETLIST@

* bench
Vdd   vpwr 0 {vdd}
Vin   in   0 pwl(0 @V0@ @T0@ @V0@ @T1@ @V1@)
Cload out  0 @LOAD@
Xdut  @NODES@ @CELL@
Bq    0 qacc i=-i(vdd)
Cq    qacc 0 1
.options method=gear reltol=1e-4

.control
tran @STEP@ @STOP@ 0 @STEP@
meas tran before find v(qacc) at=@T0@
meas tran after  find v(qacc) at=@STOP@
meas tran first  find i(vdd) at=@T0@
meas tran last   find i(vdd) at=@STOP@
let charge = after - before
let leak = -(first + last) / 2
echo "charge_@ID@ = $&charge"
echo "leak_@ID@ = $&leak"
quit
.endc
.end
