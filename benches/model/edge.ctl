* One ramp at one temperature: celsius, phase, ramp_start, ramp_end, ramp_time, tran_step
alterparam ramp_start = $ramp_start
alterparam ramp_end = $ramp_end
alterparam ramp_time = $ramp_time
reset
option temp = $celsius
save v(sense) v(vthr) v(cmp_out)
stop when v(cmp_out) > 0.8
tran $tran_step $ramp_time
meas tran t_edge when v(cmp_out) = 0.8 rise = 1
meas tran sense_at_edge find v(sense) when v(cmp_out) = 0.8 rise = 1

* Take the threshold before the ramp reaches it, because the edge kicks vthr
meas tran threshold find v(vthr) at = 0
let threshold_uv = 1e6 * threshold
let edge_uv = 1e6 * (sense_at_edge - threshold)
echo "comparator $celsius $phase $&threshold_uv $&edge_uv"
destroy all
