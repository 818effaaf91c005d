Comparator delay against the bias-phase discharge

.include core_rig.inc

* A second comparator, alone, for its static trip point
XTRIP trip_p trip_m trip_en trip_out vdd_dut 0 tsense_comparator
VTRIP_P trip_p_src 0 0.4
RTRIP_P trip_p_src trip_p 10k
VTRIP_M trip_m_src 0 0.4
RTRIP_M trip_m_src trip_m 100k
RTRIP_EN vdd_dut trip_en 1k
XTRIP_LOAD_P trip_load trip_out vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTRIP_LOAD_N trip_load trip_out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold the trip comparator's hysteresis switch off, as it is before the edge
* Left free, the comparator is bistable inside its hysteresis, and the sweep lands on either state
* wherever Newton falls back to gmin stepping. The held node also holds trip_out low, so the sweep
* reads the second stage (level).
VTRIP_HOLD xtrip.level_n 0 {vsup}

.control
* Bias phase of the core, with the threshold it sees
alterparam sel_level = 1
reset
stop when v(cmp_out) > 0.8
tran 2u 12 0 1u
meas tran t_release when v(pre_n) = 0.8 rise = 1
meas tran t_edge when v(cmp_out) = 0.8 rise = 1
meas tran vthr_at_edge find v(xcore.vthr) when v(cmp_out) = 0.8 rise = 1
let t_bias = t_edge - t_release
set vthr_level = "$&vthr_at_edge"
set bias_time = "$&t_bias"
set edge_time = "$&t_edge"
let difference = v(xcore.sense) - v(xcore.vthr)
setplot const
delete all
save v(xtrip.level)

* Static trip point of the comparator at the same threshold
alter VTRIP_M dc = $vthr_level
let low = $vthr_level - 0.03
let high = $vthr_level + 0.03
dc VTRIP_P $&low $&high 50u
meas dc trip_level when v(xtrip.level) = 0.8 fall = 1
let trip_offset = trip_level - $vthr_level
set offset = "$&trip_offset"

* Time from the input crossing the trip point to the output edge
setplot tran1
meas tran t_cross when difference = $offset fall = 1
let t_delay = $edge_time - t_cross
let ratio = $bias_time / t_delay
echo "t_bias_s = $bias_time"
echo "trip_offset_v = $offset"
echo "t_delay_s = $&t_delay"
echo "bias_to_delay_ratio = $&ratio"
.endc
.end
