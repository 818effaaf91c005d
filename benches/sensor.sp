Whole sensor with its controller at 100 kHz

.include $ROOT/ip/tsense_core.spice

* Core
XCORE vdd_dut 0 vref_dut en pre_n sel_bias trim0 trim1 trim2 trim3 trim4 cmp_out tsense_core

* Supply and reference
VDD vdd_dut 0 {vdd}
VREF vref_src 0 {vref}
RREF vref_src vref_dut 100

* Trim code 15, the middle of the range
VT_HIGH trim_high 0 {vdd}
RT0 trim_high trim0 1k
RT1 trim_high trim1 1k
RT2 trim_high trim2 1k
RT3 trim_high trim3 1k
RT4 0 trim4 1k

* Controller clock, all in the event domain
* d_osc with its control input on ground keeps the clock edges away from the analog solver
aclock 0 clk clock_100k
.model clock_100k d_osc cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5
+ init_phase=0 rise_delay=1n fall_delay=1n

* Reset and start from the system, through a driver
VRESET reset_src 0 PWL(0 0 200u 0 200.01u {vdd})
VSTART start_src 0 PWL(0 0 300u 0 300.01u {vdd} 350u {vdd} 350.01u 0)
RRESET reset_src reset_in 1k
RSTART start_src start_in 1k
CRESET reset_in 0 20f
CSTART start_in 0 20f

* Comparator output into the synchroniser, with its route
CCMP_ROUTE cmp_out 0 20f
ainputs [cmp_out start_in reset_in] [cmp_d start_d reset_d] input_bridge
.model input_bridge adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=1n fall_delay=1n

* Controller
actrl [cmp_d start_d reset_d clk]
+ [under_range_d fault_d done_d busy_d sel_bias_d pre_n_d en_d
+  tbe4 tbe3 tbe2 tbe1 tbe0 tbm11 tbm10 tbm9 tbm8 tbm7 tbm6 tbm5 tbm4 tbm3 tbm2 tbm1 tbm0
+  tge4 tge3 tge2 tge1 tge0 tgm11 tgm10 tgm9 tgm8 tgm7 tgm6 tgm5 tgm4 tgm3 tgm2 tgm1 tgm0] tsense_ctrl
* Verilator, not Icarus: ngspice takes back a rejected time point, which a two-state
* Verilator model without timing ignores, while the Icarus shim reports it as an error.
.model tsense_ctrl d_cosim simulation="$ROOT/build/rtl/tsense_ctrl_cosim.so"

* Controller outputs with real edges, through the driver resistance
* The outputs change 100 ns after the clock edge, the controller's clock-to-output delay
aendelay en_d en_q output_delay
apredelay pre_n_d pre_n_q output_delay
aseldelay sel_bias_d sel_bias_q output_delay
.model output_delay d_buffer rise_delay=100n fall_delay=100n
aswitch [en_q pre_n_q sel_bias_q] [en_drive pre_n_drive sel_bias_drive] control_bridge
.model control_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
REN_DRIVE en_drive en 1k
RPRE_DRIVE pre_n_drive pre_n 1k
RSEL_DRIVE sel_bias_drive sel_bias 1k

* Flags for readback
aflags [under_range_d fault_d done_d] [under_range fault done] readback_bridge

* Latch the counts 1 us after done and bridge only the latched bits
* A running count bridged to analog forces a time point at every increment and slows the run a hundredfold.
alatch done_d latch_clock latch_delay
amark latch_clock mark_d latch_delay
.model latch_delay d_buffer rise_delay=1u fall_delay=1u
amark_out [mark_d] [latched] readback_bridge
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
areadbias [bm0_q bm1_q bm2_q bm3_q bm4_q bm5_q bm6_q bm7_q bm8_q bm9_q bm10_q bm11_q be0_q be1_q be2_q be3_q be4_q]
+ [bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 be0 be1 be2 be3 be4] readback_bridge
areadground [gm0_q gm1_q gm2_q gm3_q gm4_q gm5_q gm6_q gm7_q gm8_q gm9_q gm10_q gm11_q ge0_q ge1_q ge2_q ge3_q ge4_q]
+ [gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11 ge0 ge1 ge2 ge3 ge4] readback_bridge
.model readback_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

.control
set noinit
save en pre_n cmp_out done fault under_range latched i(VDD) i(VREF)
save be4 be3 be2 be1 be0 bm11 bm10 bm9 bm8 bm7 bm6 bm5 bm4 bm3 bm2 bm1 bm0
save ge4 ge3 ge2 ge1 ge0 gm11 gm10 gm9 gm8 gm7 gm6 gm5 gm4 gm3 gm2 gm1 gm0

* Cap the step at one clock period; a longer step across a control edge fails to converge.
* reltol 1e-3 halves the run time, which the 17 s of simulated time at -40 C on ss needs.
* The discharge times that set the rows of L are taken from the core benches at reltol 1e-4.
option reltol=1e-3
* Convert until the counts are latched, past two 10 s phases at most
stop when v(latched) > 0.8
tran 10u 21 0 10u
rusage time

* Step edges; a missing one keeps the marker -1
let t_start = -1
let t_bias_release = -1
let t_bias_edge = -1
let t_ground_release = -1
let t_ground_edge = -1
let t_done = -1
meas tran t_start when v(en) = 0.8 rise = 1
meas tran t_bias_release when v(pre_n) = 0.8 rise = 1
meas tran t_bias_edge when v(cmp_out) = 0.8 rise = 1
meas tran t_ground_release when v(pre_n) = 0.8 rise = 2
meas tran t_ground_edge when v(cmp_out) = 0.8 rise = 2
meas tran t_done when v(done) = 0.8 rise = 1
echo "t_start_s = $&t_start"
echo "t_bias_release_s = $&t_bias_release"
echo "t_bias_edge_s = $&t_bias_edge"
echo "t_ground_release_s = $&t_ground_release"
echo "t_ground_edge_s = $&t_ground_edge"
echo "t_done_s = $&t_done"

* Supply current from enable to done, VDD and VREF together
let t_end = t_done
if t_end < 0
  let t_end = time[length(time) - 1]
end
meas tran supply_avg avg i(VDD) from = $&t_start to = $&t_end
meas tran reference_avg avg i(VREF) from = $&t_start to = $&t_end
let analog_current = -1e6 * (supply_avg + reference_avg)
echo "analog_ua = $&analog_current"

* Final flags and counts
let last = length(time) - 1
let done_flag = v(done)[last] gt 0.8
let fault_flag = v(fault)[last] gt 0.8
let under_flag = v(under_range)[last] gt 0.8
echo "done_flag = $&done_flag"
echo "fault_flag = $&fault_flag"
echo "under_range_flag = $&under_flag"
let bias_mantissa = 0
let ground_mantissa = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let bias_mantissa = bias_mantissa + weight * (v(bm$bit)[last] gt 0.8)
  let ground_mantissa = ground_mantissa + weight * (v(gm$bit)[last] gt 0.8)
  let weight = weight * 2
end
let bias_exponent = 0
let ground_exponent = 0
let weight = 1
foreach bit 0 1 2 3 4
  let bias_exponent = bias_exponent + weight * (v(be$bit)[last] gt 0.8)
  let ground_exponent = ground_exponent + weight * (v(ge$bit)[last] gt 0.8)
  let weight = weight * 2
end
echo "bias_mantissa = $&bias_mantissa"
echo "bias_exponent = $&bias_exponent"
echo "ground_mantissa = $&ground_mantissa"
echo "ground_exponent = $&ground_exponent"
.endc
.end
