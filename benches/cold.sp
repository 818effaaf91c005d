Cold discharge of the core over 10 s, normal range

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
* Left free, the comparator is bistable inside its hysteresis, and the sweep landed on either state
* wherever Newton fell back to gmin stepping. The held node also holds trip_out low, so the sweep reads
* the second stage (level).
VTRIP_HOLD xtrip.level_n 0 {vsup}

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
set vthr_level = "$&vthr_end"
setplot const

* Enable the core for the sweep, with sense still precharged
* Disabled at -40 C, the core's bias and divider nodes carry currents far below gmin, and every DC point
* fell back to a transient operating point of several seconds. The trip comparator shares only the ideal
* supply with the core, so its trip point does not depend on the core's state.
let supply_level = @vdd[dc]
alter @ven[pwl] = [ 0 $&supply_level 1 $&supply_level ]

* Hold the replica mirror in reset for the sweep
* Released at -40 C, its input carries less than gmin across its junctions, and every DC point fell
* back to a transient operating point again.
alter VRST dc = 0

* Save only the second stage for the sweep
* The discharge's save list otherwise stays in force, and the measure finds no vector.
delete all
save v(xtrip.level)

* Static trip point of the comparator at the same threshold, in the same run
* An edge counts as early only with sense 2 mV above this point.
alter VTRIP_M dc = $vthr_level
let low = $vthr_level - 0.03
let high = $vthr_level + 0.03
dc VTRIP_P $&low $&high 50u
meas dc trip_level when v(xtrip.level) = 0.8 fall = 1
let trip_offset = trip_level - $vthr_level
echo "trip_offset_v = $&trip_offset"
.endc
.end
