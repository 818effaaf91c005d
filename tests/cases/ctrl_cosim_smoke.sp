Sensor controller in d_cosim at 100 kHz

.param vdd = 1.8

* Free-running clock
* d_osc needs an analog control input; tying it to ground keeps the clock
* entirely in the event domain, so the analog solver sees no clock edges.
aclock 0 clk clock_100k
.model clock_100k d_osc cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5
+ init_phase=0 rise_delay=1n fall_delay=1n

* Reset, start, range mode and comparator stimulus
* The range mode is auto, and the probe ends after 55 cycles, below the
* probe limit of 100 cycles at 100 kHz, so a normal-range bias phase follows.
* Comparator edges sit at multiples of 10 us, midway between rising clock
* edges (5 us + k x 10 us), so each expected count is free of rounding.
* The bias and ground edges give counts of 12000 (3000 x 2^2) and 70015
* (2187 x 2^5), where one cycle less in the bias phase or one more in the
* ground phase changes the mantissa, so a wrong latency cannot hide in the
* truncation.
vreset reset_src 0 pwl(0 0 20u 0 20.01u {vdd})
vstart start_src 0 pwl(0 0 50u 0 50.01u {vdd} 100u {vdd} 100.01u 0)
vmode0 mode0_src 0 0
vmode1 mode1_src 0 0
vcmp cmp_src 0 pwl(0 0 700u 0 700.01u {vdd} 730u {vdd} 730.01u 0
+ 120.74m 0 120.74001m {vdd} 120.77m {vdd} 120.77001m 0
+ 820.93m 0 820.93001m {vdd} 820.96m {vdd} 820.96001m 0)
rreset reset_src reset_in 1k   $ bench driver impedance
rstart start_src start_in 1k   $ bench driver impedance
rmode0 mode0_src mode0_in 1k   $ bench driver impedance
rmode1 mode1_src mode1_in 1k   $ bench driver impedance
rcmp cmp_src cmp_in 1k         $ comparator output impedance
creset reset_in 0 20f          $ controller input and wire load
cstart start_in 0 20f          $ controller input and wire load
cmode0 mode0_in 0 20f          $ controller input and wire load
cmode1 mode1_in 0 20f          $ controller input and wire load
ccmp cmp_in 0 20f              $ controller input and wire load
ainputs [mode1_in mode0_in cmp_in start_in reset_in] [mode1_d mode0_d cmp_d start_d reset_d]
+ input_bridge
.model input_bridge adc_bridge in_low=0.7 in_high=1.1 rise_delay=1n fall_delay=1n

* Controller
* The image path is relative to the project root. A missing image stalls
* ngspice instead of failing, so build it first with make -C rtl cosim.
actrl [mode1_d mode0_d cmp_d start_d reset_d clk]
+ [range_cold_d range_d under_range_d fault_d done_d busy_d sel_bias_d pre_n_d en_d
+  tbe4 tbe3 tbe2 tbe1 tbe0 tbm11 tbm10 tbm9 tbm8 tbm7 tbm6 tbm5 tbm4 tbm3 tbm2 tbm1 tbm0
+  tge4 tge3 tge2 tge1 tge0 tgm11 tgm10 tgm9 tgm8 tgm7 tgm6 tgm5 tgm4 tgm3 tgm2 tgm1 tgm0] tsense_ctrl
.model tsense_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/tsense_ctrl_cosim.vvp"]

* Switch controls with real edges
aswitch [en_d pre_n_d sel_bias_d range_cold_d] [en pre_n sel_bias range_cold] control_bridge
.model control_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
cen en 0 50f                   $ core input buffer and wire load
cpre pre_n 0 50f               $ core input buffer and wire load
csel sel_bias 0 50f            $ core input buffer and wire load
ccold range_cold 0 50f         $ core input buffer and wire load

* Flags and counts for readback
* Count bits are latched 1 us after done rises and only then bridged, because
* a bridge on a running count makes an analog timepoint at every increment.
* The delay keeps the latch clear of the last increment, which shares done's edge.
aflags [range_d under_range_d fault_d done_d busy_d] [range under_range fault done busy] readback_bridge
alatch done_d latch_clock latch_delay
.model latch_delay d_buffer rise_delay=1u fall_delay=1u
abm0 tbm0 latch_clock NULL NULL bm0_q NULL count_latch
abm1 tbm1 latch_clock NULL NULL bm1_q NULL count_latch
abm2 tbm2 latch_clock NULL NULL bm2_q NULL count_latch
abm3 tbm3 latch_clock NULL NULL bm3_q NULL count_latch
abm4 tbm4 latch_clock NULL NULL bm4_q NULL count_latch
abm5 tbm5 latch_clock NULL NULL bm5_q NULL count_latch
abm6 tbm6 latch_clock NULL NULL bm6_q NULL count_latch
abm7 tbm7 latch_clock NULL NULL bm7_q NULL count_latch
abm8 tbm8 latch_clock NULL NULL bm8_q NULL count_latch
abm9 tbm9 latch_clock NULL NULL bm9_q NULL count_latch
abm10 tbm10 latch_clock NULL NULL bm10_q NULL count_latch
abm11 tbm11 latch_clock NULL NULL bm11_q NULL count_latch
abe0 tbe0 latch_clock NULL NULL be0_q NULL count_latch
abe1 tbe1 latch_clock NULL NULL be1_q NULL count_latch
abe2 tbe2 latch_clock NULL NULL be2_q NULL count_latch
abe3 tbe3 latch_clock NULL NULL be3_q NULL count_latch
abe4 tbe4 latch_clock NULL NULL be4_q NULL count_latch
agm0 tgm0 latch_clock NULL NULL gm0_q NULL count_latch
agm1 tgm1 latch_clock NULL NULL gm1_q NULL count_latch
agm2 tgm2 latch_clock NULL NULL gm2_q NULL count_latch
agm3 tgm3 latch_clock NULL NULL gm3_q NULL count_latch
agm4 tgm4 latch_clock NULL NULL gm4_q NULL count_latch
agm5 tgm5 latch_clock NULL NULL gm5_q NULL count_latch
agm6 tgm6 latch_clock NULL NULL gm6_q NULL count_latch
agm7 tgm7 latch_clock NULL NULL gm7_q NULL count_latch
agm8 tgm8 latch_clock NULL NULL gm8_q NULL count_latch
agm9 tgm9 latch_clock NULL NULL gm9_q NULL count_latch
agm10 tgm10 latch_clock NULL NULL gm10_q NULL count_latch
agm11 tgm11 latch_clock NULL NULL gm11_q NULL count_latch
age0 tge0 latch_clock NULL NULL ge0_q NULL count_latch
age1 tge1 latch_clock NULL NULL ge1_q NULL count_latch
age2 tge2 latch_clock NULL NULL ge2_q NULL count_latch
age3 tge3 latch_clock NULL NULL ge3_q NULL count_latch
age4 tge4 latch_clock NULL NULL ge4_q NULL count_latch
.model count_latch d_dff clk_delay=1n
areadback [bm0_q bm1_q bm2_q bm3_q bm4_q bm5_q bm6_q bm7_q bm8_q bm9_q bm10_q bm11_q be0_q be1_q be2_q be3_q be4_q]
+ [bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 be0 be1 be2 be3 be4] readback_bridge
areadground [gm0_q gm1_q gm2_q gm3_q gm4_q gm5_q gm6_q gm7_q gm8_q gm9_q gm10_q gm11_q ge0_q ge1_q ge2_q ge3_q ge4_q]
+ [gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11 ge0 ge1 ge2 ge3 ge4] readback_bridge
.model readback_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

.options num_threads=1

.control
set noinit
save en pre_n sel_bias range_cold cmp_in done fault under_range range busy
save be4 be3 be2 be1 be0 bm11 bm10 bm9 bm8 bm7 bm6 bm5 bm4 bm3 bm2 bm1 bm0
save ge4 ge3 ge2 ge1 ge0 gm11 gm10 gm9 gm8 gm7 gm6 gm5 gm4 gm3 gm2 gm1 gm0
echo "running 1 s of controller time"
* Cap the step at 100 us. At the default of 1 ms, d_osc dropped about a
* third of its cycles in the long phases and the counts read short.
tran 1m 1 0 100u
rusage time

* Measure step edges
* Each measure starts at -1, because a failed measure leaves its vector as it was.
let half = 0.9
let t_enable = -1
let t_probe_release = -1
let t_probe_end = -1
let t_bias_release = -1
let t_recharge = -1
let t_ground_release = -1
let t_done = -1
let t_probe_edge = -1
let t_bias_edge = -1
let t_ground_edge = -1
let t_cold_rise = -1
let t_cold_fall = -1
let pre_n_rise = -1
let pre_n_fall = -1
meas tran t_enable when v(en)=0.9 rise=1
meas tran t_probe_release when v(pre_n)=0.9 rise=1
meas tran t_probe_end when v(pre_n)=0.9 fall=1
meas tran t_bias_release when v(pre_n)=0.9 rise=2
meas tran t_recharge when v(pre_n)=0.9 fall=2
meas tran t_ground_release when v(pre_n)=0.9 rise=3
meas tran t_done when v(done)=0.9 rise=1
meas tran t_probe_edge when v(cmp_in)=0.9 rise=1
meas tran t_bias_edge when v(cmp_in)=0.9 rise=2
meas tran t_ground_edge when v(cmp_in)=0.9 rise=3
meas tran t_cold_rise when v(range_cold)=0.9 rise=1
meas tran t_cold_fall when v(range_cold)=0.9 fall=1
meas tran pre_n_rise trig v(pre_n) val=0.18 rise=1 targ v(pre_n) val=1.62 rise=1
meas tran pre_n_fall trig v(pre_n) val=1.62 fall=1 targ v(pre_n) val=0.18 fall=1

let measure_failures = (t_enable lt 0) + (t_probe_release lt 0) + (t_probe_end lt 0)
let measure_failures = measure_failures + (t_bias_release lt 0) + (t_recharge lt 0)
let measure_failures = measure_failures + (t_ground_release lt 0) + (t_done lt 0)
let measure_failures = measure_failures + (t_probe_edge lt 0) + (t_bias_edge lt 0)
let measure_failures = measure_failures + (t_ground_edge lt 0) + (t_cold_rise lt 0)
let measure_failures = measure_failures + (t_cold_fall lt 0) + (pre_n_rise lt 0) + (pre_n_fall lt 0)

* Decode the counts
let last = length(time) - 1
let bias_mantissa = 0
let ground_mantissa = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let bias_mantissa = bias_mantissa + weight * (v(bm$bit)[last] gt half)
  let ground_mantissa = ground_mantissa + weight * (v(gm$bit)[last] gt half)
  let weight = weight * 2
end
let bias_exponent = 0
let ground_exponent = 0
let weight = 1
foreach bit 0 1 2 3 4
  let bias_exponent = bias_exponent + weight * (v(be$bit)[last] gt half)
  let ground_exponent = ground_exponent + weight * (v(ge$bit)[last] gt half)
  let weight = weight * 2
end

* Encode the expected counts, latency of 2 cycles included
let period = 10u
let latency = 2
let probe_limit = 100
let probe_expected = ceil((t_probe_edge - t_probe_release) / period) + latency
let bias_cycles = ceil((t_bias_edge - t_bias_release) / period) + latency
let ground_cycles = ceil((t_ground_edge - t_ground_release) / period) + latency
let scale = 1
let bias_expected_exponent = 0
while bias_cycles / scale ge 4096
  let scale = scale * 2
  let bias_expected_exponent = bias_expected_exponent + 1
end
let bias_expected_mantissa = floor(bias_cycles / scale)
let scale = 1
let ground_expected_exponent = 0
while ground_cycles / scale ge 4096
  let scale = scale * 2
  let ground_expected_exponent = ground_expected_exponent + 1
end
let ground_expected_mantissa = floor(ground_cycles / scale)

* Report
let settle_cycles = floor((t_probe_release - t_enable) / period + 0.5)
let probe_cycles = floor((t_probe_end - t_probe_release) / period + 0.5)
let probe_recharge_cycles = floor((t_bias_release - t_probe_end) / period + 0.5)
let recharge_cycles = floor((t_ground_release - t_recharge) / period + 0.5)
let bias_errors = (bias_mantissa ne bias_expected_mantissa) + (bias_exponent ne bias_expected_exponent)
let ground_errors = (ground_mantissa ne ground_expected_mantissa) + (ground_exponent ne ground_expected_exponent)
let count_errors = bias_errors + ground_errors
let step_errors = (settle_cycles ne 10) + (recharge_cycles ne 4) + (probe_recharge_cycles ne 4)
let step_errors = step_errors + (probe_cycles ne probe_expected) + (probe_cycles ge probe_limit)

* The range pin must rise with en, stay high through the probe, and fall one
* cycle into the Recharge after it, clear of every pre_n edge
let cold_late = vecmax(v(range_cold) * (time gt t_bias_release))
let cold_probe = vecmin(v(range_cold) + 2 * (time lt t_probe_release) + 2 * (time gt t_probe_end))
let step_errors = step_errors + (abs(t_cold_rise - t_enable) gt period / 2)
let step_errors = step_errors + (t_cold_fall - t_probe_end lt period / 2)
let step_errors = step_errors + (t_bias_release - t_cold_fall lt period / 2)
let step_errors = step_errors + (cold_late gt half) + (cold_probe lt half)
let flag_errors = (v(done)[last] lt half) + (v(fault)[last] gt half) + (v(under_range)[last] gt half)
let flag_errors = flag_errors + (v(busy)[last] gt half) + (v(en)[last] gt half) + (v(pre_n)[last] gt half)
let flag_errors = flag_errors + (v(range)[last] gt half) + (v(range_cold)[last] gt half)
let pre_n_rise_ns = pre_n_rise * 1e9
let pre_n_fall_ns = pre_n_fall * 1e9
echo "settle_cycles = $&settle_cycles"
echo "probe_cycles = $&probe_cycles"
echo "probe_recharge_cycles = $&probe_recharge_cycles"
echo "recharge_cycles = $&recharge_cycles"
let bias_value = bias_mantissa * 2^bias_exponent
let bias_expected_value = bias_expected_mantissa * 2^bias_expected_exponent
let ground_value = ground_mantissa * 2^ground_exponent
let ground_expected_value = ground_expected_mantissa * 2^ground_expected_exponent
echo "bias_cycles = $&bias_cycles"
echo "bias_value = $&bias_value"
echo "bias_expected_value = $&bias_expected_value"
echo "ground_cycles = $&ground_cycles"
echo "ground_value = $&ground_value"
echo "ground_expected_value = $&ground_expected_value"
echo "pre_n_rise_ns = $&pre_n_rise_ns"
echo "pre_n_fall_ns = $&pre_n_fall_ns"
echo "count_errors = $&count_errors"
echo "step_errors = $&step_errors"
echo "flag_errors = $&flag_errors"
echo "measure_failures = $&measure_failures"
.endc

.end
