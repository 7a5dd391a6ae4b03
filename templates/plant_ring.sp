* hedrift planted ring @NAME@ of @STAGES@ stages at @CORNER@, @PURPOSE@
* ------------------------------------------------------------------
* plant_ring.sp  kit cell ring aged by delvto alters
* ------------------------------------------------------------------
* The cells are the kit subcircuits unchanged. Each kit device's own
* delvto is moved in the control block, and only a move read back
* exactly is counted.
* inputs @HASHES@
* ngspice @VERSION@

* models
@MODELS@
.temp @TEMP@

* supply
@SUPPLY@

* cells
@NETLISTS@

* ring
@INSTANCES@

* wires
@WIRES@

* start state
.ic @STATE@
.options method=gear reltol=1e-4

.control
let altered_p = 0
let altered_n = 0
@ALTERS@
echo "altered_p = $&altered_p"
echo "altered_n = $&altered_n"
tran @TMAX@ @TSTOP@ 0 @TMAX@
let half = v(vpwr)[0] / 2
meas tran first when v(n1)=$&half rise=@FIRST@
meas tran last when v(n1)=$&half rise=@LAST@
let period = (last - first) / @COUNT@
echo "period = $&period"
quit
.endc
.end
