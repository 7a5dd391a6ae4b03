* hedrift chain @NAME@ of @STAGES@ stages at @CORNER@, input slew @SLEW@ ns
* inputs @HASHES@
* ngspice @VERSION@

* models
@MODELS@
.temp @TEMP@

* supply
@SUPPLY@

* cells
@NETLISTS@

* chain
Vin @SOURCE@ 0 pwl(@PWL@)
@INSTANCES@

* wires
@WIRES@
.options method=gear reltol=1e-4

.control
tran @TMAX@ @TSTOP@ 0 @TMAX@
let half = v(vpwr)[0] / 2
meas tran rising trig v(in) val=$&half rise=1 targ v(@OUT@) val=$&half @RISE_OUT@=1
meas tran falling trig v(in) val=$&half fall=1 targ v(@OUT@) val=$&half @FALL_OUT@=1
echo "rise_delay = $&rising"
echo "fall_delay = $&falling"
@SLEWS@quit
.endc
.end
