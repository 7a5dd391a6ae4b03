* hedrift ring @NAME@ of @STAGES@ stages at @CORNER@, @START@ start, @STEP@ step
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
tran @TMAX@ @TSTOP@ 0 @TMAX@
let half = v(vpwr)[0] / 2
meas tran first when v(n1)=$&half rise=@FIRST@
meas tran last when v(n1)=$&half rise=@LAST@
let period = (last - first) / @COUNT@
echo "period = $&period"
quit
.endc
.end
