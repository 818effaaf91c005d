Normal-range bias phase of the core over the supply range, at the trimmed code

.include core_rig.inc

.control
* Trim code that the one-point trim picks on ss
alterparam trim_code = 14
alterparam sel_level = 1

* Run the bias phase at each end and the middle of the supply range
foreach supply 1.62 1.8 1.98
  alterparam vsup = $supply
  reset
  save v(cmp_out) v(pre_n)

  * Stop at the comparator edge, or past the controller's 10 s with no edge
  stop when v(cmp_out) > 0.8
  tran 1m 10.2
  meas tran t_release when v(pre_n) = 0.8 rise = 1
  let t_end = time[length(time) - 1]
  if t_end < 10.1
    meas tran t_edge when v(cmp_out) = 0.8 rise = 1
    let phase = t_edge - t_release
  else
    * No edge: report the time run past the release, which is beyond 10 s
    let phase = t_end - t_release
  end
  let millivolts = $supply * 100
  set label = "$&millivolts"
  echo "bias_end_s_$label = $&phase"
  delete all
  destroy all
end
.endc
.end
