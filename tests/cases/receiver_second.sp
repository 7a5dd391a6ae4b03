* hedrift second check @CELL@ @RELATED@ receiver charge through a series resistor at @CORNER@
* ------------------------------------------------------------------
* receiver_second.sp  half-edge input charge through a series resistor
* ------------------------------------------------------------------
* inputs @HASHES@

* The input charge is read from the drop across Rin, not from the
* current of the source, so that the figure does not share the
* product's i(vin) measurement.

* models
@MODELS@
.temp @TEMP@
.param vdd=@VDD@

* cell
@NETLIST@

* bench
Vdd   vpwr 0 {vdd}
Vsrc  src  0 pwl(@PWL@)
Rin   src  in @RESISTANCE@
Cload out  0 @LOAD@
Xdut  @NODES@ @CELL@
.options method=gear reltol=1e-6

.control
tran @STEP@ @STOP@ 0 @STEP@
let iin = (v(src) - v(in)) / @RESISTANCE@
meas tran th when v(in)=@VIN@ @INEDGE@=1
meas tran qh integ iin from=0 to=$&th
echo "qh_@ID@ = $&qh"
quit
.endc
.end
