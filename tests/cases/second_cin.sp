* hedrift second check @CELL@ @RELATED@ capacitance by ac admittance at @CORNER@
* ------------------------------------------------------------------
* second_cin.sp  input capacitance swept over the input bias
* ------------------------------------------------------------------
* inputs @HASHES@

* One ac point per dc bias of the input, with 1 V of ac amplitude.
* imag(i(vin)) is echoed with the sign ngspice gives it, so a
* capacitive input reads negative.

* models
@MODELS@
.temp @TEMP@
.param vdd=@VDD@

* cell
@NETLIST@

* bench
Vdd   vpwr 0 {vdd}
Vin   in   0 dc 0 ac 1
Cload out  0 @LOAD@
Xdut  @NODES@ @CELL@
.options reltol=1e-6

.control
let index = 0
while index le @STEPS@
  let bias = @VDD@ * index / @STEPS@
  alter vin dc = $&bias
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let cin = imag(i(vin)) / (2 * pi * @FREQUENCY@)
  echo "c_$&index = $&cin"
  destroy all
  let index = index + 1
end
quit
.endc
.end
