alter @vin[pwl] = [ 0 @V0@ @T0@ @V0@ @T1@ @V1@ ]
alter cload = @LOAD@
tran @TMAX@ @TSTOP@ 0 @TMAX@
meas tran d trig v(in) val=@VIN@ @INEDGE@=1 targ v(out) val=@VOUT@ @OUTEDGE@=1
meas tran s trig v(out) val=@VSLEW0@ @OUTEDGE@=1 targ v(out) val=@VSLEW1@ @OUTEDGE@=1
meas tran q integ i(vdd) from=@T0@ to=@TLAST@
meas tran qi integ i(vin) from=@T0@ to=@TLAST@
meas tran ia find i(vdd) at=@T0@
meas tran ib find i(vdd) at=@TLAST@
echo "d_@ID@ = $&d"
echo "s_@ID@ = $&s"
echo "q_@ID@ = $&q"
echo "qi_@ID@ = $&qi"
echo "ia_@ID@ = $&ia"
echo "ib_@ID@ = $&ib"
echo "w_@ID@ = @WINDOW@"
destroy all
