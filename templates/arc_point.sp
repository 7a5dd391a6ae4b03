alter @vin[pwl] = [ @PWL@ ]
alter cload = @LOAD@
tran @TMAX@ @TSTOP@ 0 @TMAX@
meas tran d trig v(in) val=@VIN@ @INEDGE@=1 targ v(out) val=@VOUT@ @OUTEDGE@=1
meas tran s trig v(out) val=@VSLEW0@ @OUTEDGE@=1 targ v(out) val=@VSLEW1@ @OUTEDGE@=1
meas tran q integ i(vdd) from=@T0@ to=@TLAST@
meas tran qi integ i(vin) from=@T0@ to=@TLAST@
meas tran th when v(in)=@VIN@ @INEDGE@=1
meas tran qh integ i(vin) from=@T0@ to=$&th
meas tran ia find i(vdd) at=@T0@
meas tran ib find i(vdd) at=@TLAST@
echo "d_@ID@ = $&d"
echo "s_@ID@ = $&s"
echo "q_@ID@ = $&q"
echo "qi_@ID@ = $&qi"
echo "qh_@ID@ = $&qh"
echo "ia_@ID@ = $&ia"
echo "ib_@ID@ = $&ib"
echo "w_@ID@ = @WINDOW@"
destroy all
