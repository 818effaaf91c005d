* Bias phase: gate on the trim tap until the comparator fires
alterparam sel_level = 1
reset
if $?run_temp
  option temp = $run_temp
end
save v(cmp_out) v(pre_n)

* Find the edge coarsely, then again with 2000 steps across the phase
stop when v(cmp_out) > 0.8
tran 1m 12
meas tran t_coarse when v(cmp_out) = 0.8 rise = 1
let fine_step = t_coarse / 2000
set fine_step = "$&fine_step"
delete all
destroy all
stop when v(cmp_out) > 0.8
tran $fine_step 12
meas tran t_release when v(pre_n) = 0.8 rise = 1
meas tran t_edge when v(cmp_out) = 0.8 rise = 1
let t_phase = t_edge - t_release
set t_bias = "$&t_phase"
delete all
destroy all

* Ground phase: gate pulled to vss
alterparam sel_level = 0
reset
if $?run_temp
  option temp = $run_temp
end
save v(cmp_out) v(pre_n)
stop when v(cmp_out) > 0.8
tran 1m 12
meas tran t_coarse when v(cmp_out) = 0.8 rise = 1
let fine_step = t_coarse / 2000
set fine_step = "$&fine_step"
delete all
destroy all
stop when v(cmp_out) > 0.8
if $?plate_watch
  save v(cmp_out) v(pre_n) v(xcore.plate)
end
tran $fine_step 12
meas tran t_release when v(pre_n) = 0.8 rise = 1
meas tran t_edge when v(cmp_out) = 0.8 rise = 1
let t_phase = t_edge - t_release
set t_gnd = "$&t_phase"
if $?plate_watch
  meas tran plate_lowest min v(xcore.plate) from = $&t_release
  set plate_low = "$&plate_lowest"
end
delete all
destroy all
