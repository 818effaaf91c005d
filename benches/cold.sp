Cold discharge of the core over 10 s

.include core_rig.inc

.control
* Bias phase, the faster of the two discharges, for 10 s after release
alterparam sel_level = 1
reset
save v(cmp_out) v(xcore.sense) v(xcore.vthr)
tran 2u 10.00008 0 1m
wrdata cold_waves.txt v(cmp_out) v(xcore.sense) v(xcore.vthr)
let sense_end = v(xcore.sense)[length(v(xcore.sense)) - 1]
let vthr_end = v(xcore.vthr)[length(v(xcore.vthr)) - 1]
echo "sense_end_v = $&sense_end"
echo "vthr_end_v = $&vthr_end"
.endc
.end
