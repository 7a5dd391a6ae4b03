@ALTERS@
op
let leak = -i(vdd)
echo "leak_@ID@ = $&leak"
destroy all
