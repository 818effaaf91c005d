set noinit
save en pre_n cmp_out done fault under_range range latched i(VDD) i(VREF)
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
* Three releases in auto mode when the probe finds the die warm, two otherwise. Each phase's edge
* is the first after its release: when the range changes from cold to normal inside Recharge,
* sense follows the plate's fall through Cs faster than the precharge switch restores it, and the
* comparator fires once while pre_n is low.
let t_start = -1
let t_done = -1
meas tran t_start when v(en) = 0.8 rise = 1
meas tran t_done when v(done) = 0.8 rise = 1
echo "t_start_s = $&t_start"
echo "t_done_s = $&t_done"
foreach step 1 2 3
  let t_release = -1
  let t_edge = -1
  meas tran t_release when v(pre_n) = 0.8 rise = $step
  if t_release > 0
    meas tran t_edge when v(cmp_out) = 0.8 rise = 1 td = $&t_release
  end
  echo "t_release_{$step}_s = $&t_release"
  echo "t_edge_{$step}_s = $&t_edge"
end
echo "range_mode = $&range_mode_value"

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
let range_flag = v(range)[last] gt 0.8
echo "range_flag = $&range_flag"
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
