* hedrift second ring @NAME@ of @STAGES@ stages at @CORNER@, sense supply @VDD@ V (@PURPOSE@)
* ------------------------------------------------------------------
* sense_alter_ring.sp  kit cell ring aged by delvto alters
* ------------------------------------------------------------------
* The cells are the fresh kit subcircuit. Aged devices are made in the
* control block by altering each kit instance's own delvto.
* inputs @HASHES@
* ngspice @VERSION@

* models
@MODELS@
.temp @TEMP@
.param vdd=@VDD@

* cell
@NETLIST@

* ring
Vdd vpwr 0 {vdd}
@INSTANCES@

* wires
@WIRES@

* start state
.ic @STATE@
.options method=gear reltol=1e-4

.control
@ALTERS@
tran @STEP@ @STOP@ 0 @STEP@
let half = @VDD@ / 2
meas tran first when v(@PROBE@)=$&half rise=@FIRST@
meas tran last when v(@PROBE@)=$&half rise=@LAST@
let period = (last - first) / @COUNT@
echo "period = $&period"
quit
.endc
.end
