* One sequence at one temperature: celsius
option temp = $celsius
save v(xcore.sense) v(xcore.gate) v(pre_n) i(VDD) i(VREF)
tran 100n 208.1u

* Supply current with the comparator and divider settled, before the first release
meas tran supply_avg avg i(VDD) from = 40u to = 66u
meas tran reference_avg avg i(VREF) from = 40u to = 66u
let supply_ua = -1e6 * (supply_avg + reference_avg)

* Sense kick: extrapolate the discharge back to each release
meas tran top_bias find v(xcore.sense) at = 66.0u
meas tran bias_a find v(xcore.sense) at = 66.6u
meas tran bias_b find v(xcore.sense) at = 67.1u
let kick_bias_uv = 1e6 * (2 * bias_a - bias_b - top_bias)
meas tran top_ground find v(xcore.sense) at = 108.0u
meas tran ground_a find v(xcore.sense) at = 108.6u
meas tran ground_b find v(xcore.sense) at = 109.1u
let kick_ground_uv = 1e6 * (2 * ground_a - ground_b - top_ground)

* Gate at each release, and its settling integral over the next 100 us
meas tran gate_bias_release find v(xcore.gate) at = 66.1u
meas tran gate_bias_end find v(xcore.gate) at = 99.9u
meas tran gate_bias_area integ v(xcore.gate) from = 66.1u to = 99.9u
let bias_settle_uvs = 1e12 * (gate_bias_area - gate_bias_end * 33.8e-6)
meas tran gate_ground_release find v(xcore.gate) at = 108.1u
meas tran gate_ground_end find v(xcore.gate) at = 208.1u
meas tran gate_ground_area integ v(xcore.gate) from = 108.1u to = 208.1u
let ground_settle_uvs = 1e12 * (gate_ground_area - gate_ground_end * 100e-6)
echo "release $celsius $&supply_ua $&kick_bias_uv $&kick_ground_uv $&bias_settle_uvs $&ground_settle_uvs"
destroy all
