Sense node: current that does not follow the gate, in both ranges

* Normal range, channel on
* wide is held at vss, where the cold fingers at Vgs = 0 hold it in a normal-range phase.
XLEAK_ON sense_on gate_on 0 0 mirror_on mirror_on 0 tsense_leak
XRANGE_ON sense_on 0 0 mirror_on mirror_on mirror_on mirror_on 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE_ON sense_on vdd_dut mirror_on mirror_on vdd_dut tsense_precharge
XMIRROR_ON mirror_on sense_on rst_normal vdd_dut tsense_mirror

* Normal range, channel off
* Each cell has its own meter on sense and on its twins, so every device is metered on its own.
XLEAK_OFF leak_off gate_off 0 0 leak_twin_off leak_twin_off 0 tsense_leak
XRANGE_OFF range_off 0 0 range_twin_n_off range_twin_n_off range_twin_p_off range_twin_p_off 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE_OFF pre_off vdd_dut pre_twin_off pre_twin_off vdd_dut tsense_precharge
XMIRROR_OFF mirror_off mirror_out_off rst_normal vdd_dut tsense_mirror

* Normal range, junctions alone
* Every switch on sense has its gate 0.5 V past its rail, which cuts its channel and leaves its
* junction. The difference from the channel-off group is each switch's channel current.
XLEAK_JUNCTION leak_junction gate_off 0 0 leak_twin_junction leak_twin_junction 0 tsense_leak
XRANGE_JUNCTION range_junction 0 0 range_twin_n_junction range_twin_n_junction range_twin_p_junction range_twin_p_junction gate_below gate_above vdd_dut vdd_dut 0 tsense_range
XPRE_JUNCTION pre_junction gate_above pre_twin_junction pre_twin_junction vdd_dut tsense_precharge
XMIRROR_JUNCTION mirror_junction mirror_out_junction rst_normal vdd_dut tsense_mirror

* Mirror held in reset
* Its output then carries only its drain junction and its channel at Vgs = 0.
XMIRROR_HELD mirror_held mirror_out_held 0 vdd_dut tsense_mirror

* Cold range: sense and the bottom plate move together, so both are forced to one level
* and their currents are added. The cold fingers reach sense through the width switch.
* With the channel off, wide is forced as well and its junctions are added. Left to the width
* switch, whose devices are both below threshold in mid-swing at -40 C on ss, wide floated on
* currents near gmin and the sweep failed.
XLEAK_COLD_OFF sense_cold_off gate_off plate_cold_off wide_cold_off mirror_cold_off mirror_cold_off 0 tsense_leak
XRANGE_COLD_OFF sense_cold_off wide_cold_off plate_cold_off mirror_cold_off mirror_cold_off mirror_cold_off mirror_cold_off vdd_dut 0 vdd_dut vdd_dut 0 tsense_range
XPRE_COLD_OFF sense_cold_off vdd_dut mirror_cold_off mirror_cold_off vdd_dut tsense_precharge
XMIRROR_COLD_OFF mirror_cold_off sense_cold_off rst_cold vdd_dut tsense_mirror
XLEAK_COLD_ON sense_cold_on gate_on plate_cold_on wide_cold_on mirror_cold_on mirror_cold_on 0 tsense_leak
XRANGE_COLD_ON sense_cold_on wide_cold_on plate_cold_on mirror_cold_on mirror_cold_on mirror_cold_on mirror_cold_on vdd_dut 0 vdd_dut vdd_dut 0 tsense_range
XPRE_COLD_ON sense_cold_on vdd_dut mirror_cold_on mirror_cold_on vdd_dut tsense_precharge
XMIRROR_COLD_ON mirror_cold_on sense_cold_on rst_cold vdd_dut tsense_mirror

* Gates and supply
VGATE_OFF gate_off 0 -0.5
VGATE_ON gate_on 0 0
VGATE_BELOW gate_below 0 -0.5
VGATE_ABOVE gate_above vdd_dut 0.5
VDD vdd_dut 0 {vdd}

* Mirror resets
* Below 25 C the mirror's input carries less than gmin across its junctions, so no DC solve
* settles it, and every sweep point fell back to a transient operating point. The cold loop holds
* every mirror in reset. At 25 C, where both solve, the cold groups run once with their mirrors
* released, and the difference is printed.
VRST_NORMAL rst_normal 0 {vdd}
VRST_COLD rst_cold 0 {vdd}

* Forcing sources
* Every group with a channel on gets its own source and its own sweep. Swept together, the
* width switch of the cold group at Vgs = 0 (both devices near threshold in mid-swing at -30 C)
* stalled the Newton steps of the whole matrix, and the other groups' currents came out as noise.
* The meters join their nodes directly. A 1 kOhm meter left the sweeps of the extracted cells
* without convergence at -40 C on ss, where the currents sit near abstol.
VFORCE_ON force_on 0 0.4
VFORCE_OFF force_off 0 0.4
VFORCE_JUNCTION force_junction 0 0.4
VFORCE_HELD force_held 0 0.4
VFORCE_COLD_OFF force_cold_off 0 0.4
VFORCE_COLD_ON force_cold_on 0 0.4

* Meters on sense
VMETER_ON force_on sense_on 0
VLEAK_OFF force_off leak_off 0
VRANGE_OFF force_off range_off 0
VPRE_OFF force_off pre_off 0
VMIRROR_OFF force_off mirror_out_off 0
VLEAK_JUNCTION force_junction leak_junction 0
VRANGE_JUNCTION force_junction range_junction 0
VPRE_JUNCTION force_junction pre_junction 0
VMIRROR_JUNCTION force_junction mirror_out_junction 0
VMIRROR_HELD force_held mirror_out_held 0
VMETER_COLD_OFF force_cold_off sense_cold_off 0
VPLATE_COLD_OFF force_cold_off plate_cold_off 0
VWIDE_COLD_OFF force_cold_off wide_cold_off 0
VMETER_COLD_ON force_cold_on sense_cold_on 0
VPLATE_COLD_ON force_cold_on plate_cold_on 0

* Meters on the twins
VTWIN_LEAK_OFF mirror_off leak_twin_off 0
VTWIN_RANGE_N_OFF mirror_off range_twin_n_off 0
VTWIN_RANGE_P_OFF mirror_off range_twin_p_off 0
VTWIN_PRE_OFF mirror_off pre_twin_off 0
VTWIN_LEAK_JUNCTION mirror_junction leak_twin_junction 0
VTWIN_RANGE_N_JUNCTION mirror_junction range_twin_n_junction 0
VTWIN_RANGE_P_JUNCTION mirror_junction range_twin_p_junction 0
VTWIN_PRE_JUNCTION mirror_junction pre_twin_junction 0

* Short run
* With short_sweep = 1 the deck runs the normal range once, at the temperature of its row (125 C),
* for the rows judged over mismatch samples.
.param short_sweep = 0
.csparam short_run = {short_sweep}

* Iteration limit of a DC sweep point
* Raised from 50 because, at -40 and -30 C, points of the cold sweeps otherwise fell back to
* gmin stepping, whose "true gmin stepping completed" at 1.38 V returned an off-current of 15 pA.
.options itl2=500

.control
* Weight each level by the time that the discharge spends there (1 / I_channel)
* The net current crosses zero inside the range, so the worst point can lie between the ends.
* A sweep that stopped early or a channel current that jumps between neighbouring levels
* (a false operating point) stops the deck before the figures are printed.
let normal_temps = vector(11) * 10 + 25
let net_pcts = vector(11) * 0
let worst = 0
let worst_temp = 0
let broken = 0
let index = 0
if short_run > 0
  let index = 10
end
while index < 11
  reset
  let run_temp = normal_temps[index]
  if short_run eq 0
    option temp = $&run_temp
  end

  * Set the current tolerance after each reset
  * At 1e-18 A, and at 1e-17 A on ff and fs, the sweeps at 25 C failed to converge on the
  * mirror's input, which then carries femtoamps near vdd, and fell back to a transient operating
  * point. 1e-16 A stays below 1e-4 of M1's current at Vgs = 0 at 25 C on every corner.
  option abstol=1e-16
  echo "normal range at $&run_temp C"
  op
  set sweep = "$curplot"
  setplot const
  let top = {$sweep}.vdd_dut - 0.02
  set top_volts = "$&top"

  * Sweep again 10 mV higher if a point falls on a false solution
  * Now and then one point of a sweep converges to a solution with microamps on sense (seen on
  * the extracted cells at -20 C on ff and at 20 C on sf); the shifted sweep misses it.
  let attempt = 0
  let broken = 1
  while attempt < 2
    if broken ne 0
      let start = 0.4 + 0.01 * attempt
      let points = floor((top - start) / 0.02 + 1e-3) + 1
      set start_volts = "$&start"
      * Sweep the channel, then the groups without one
      dc VFORCE_ON $start_volts $top_volts 0.02
      set sweep = "$curplot"
      setplot const
      let on_current = {$sweep}.vmeter_on#branch
      dc VFORCE_OFF $start_volts $top_volts 0.02
      set sweep = "$curplot"
      setplot const
      let leak_off = {$sweep}.vleak_off#branch
      let range_off = {$sweep}.vrange_off#branch
      let pre_off = {$sweep}.vpre_off#branch
      let mirror_off = {$sweep}.vmirror_off#branch
      let off_current = leak_off + range_off + pre_off + mirror_off
      dc VFORCE_JUNCTION $start_volts $top_volts 0.02
      set sweep = "$curplot"
      setplot const
      let leak_junction = {$sweep}.vleak_junction#branch
      let range_junction = {$sweep}.vrange_junction#branch
      let pre_junction = {$sweep}.vpre_junction#branch
      let mirror_junction = {$sweep}.vmirror_junction#branch
      let twin_leak = {$sweep}.vtwin_leak_junction#branch
      let twin_range_n = {$sweep}.vtwin_range_n_junction#branch
      let twin_range_p = {$sweep}.vtwin_range_p_junction#branch
      let twin_pre = {$sweep}.vtwin_pre_junction#branch
      dc VFORCE_HELD $start_volts $top_volts 0.02
      set sweep = "$curplot"
      setplot const
      let mirror_held = {$sweep}.vmirror_held#branch

      * Check the sweeps
      let channel = on_current - off_current
      let broken = 0
      if length(on_current) ne points
        let broken = 1
      end
      if length(off_current) ne points
        let broken = 1
      end
      if length(mirror_junction) ne points
        let broken = 1
      end
      if length(mirror_held) ne points
        let broken = 1
      end
      if broken eq 0
        let step = 1
        while step < points - 1
          let jump = channel[step] / sqrt(abs(channel[step - 1] * channel[step + 1]))
          if channel[step] le 0
            let broken = 1
          end
          if abs(jump - 1) gt 0.02
            let broken = 1
          end
          let step = step + 1
        end
      end
      if broken ne 0
        echo "note: normal-range sweep at $&run_temp C broken, swept again 10 mV higher"
      end
    end
    let attempt = attempt + 1
  end
  if broken ne 0
    echo "error: normal-range sweep at $&run_temp C broken or short"
    quit 1
  end

  * Split the mirror's return among the twins
  * The gain is the mirror's whole current into sense over the twins' current, so its own drains
  * and its reset switch count in it. Each twin's share of the return then meets its own junction.
  let twin_total = twin_leak + twin_range_n + twin_range_p + twin_pre
  let gain = -mirror_junction / twin_total
  let leak_residual = leak_junction - gain * twin_leak
  let range_residual = range_junction - gain * (twin_range_n + twin_range_p)
  let pre_residual = pre_junction - gain * twin_pre

  * Estimate the input's channel from the output unit running and held
  * The held output still passes its channel at Vgs = 0, so the estimate errs low.
  let input_channel = 2 * (mirror_held - mirror_junction)
  let node_current = twin_leak + twin_range_n

  * Weigh the currents
  let weight = 1 / channel
  let weight_sum = mean(weight)
  let net_pct = 100 * mean(off_current * weight * weight) / weight_sum
  let leak_pct = 100 * mean(leak_junction * weight * weight) / weight_sum
  let range_pct = 100 * mean(range_off * weight * weight) / weight_sum
  let pre_pct = 100 * mean(pre_off * weight * weight) / weight_sum
  let mirror_pct = 100 * mean(mirror_off * weight * weight) / weight_sum
  let pre_channel_pct = 100 * mean((pre_off - pre_junction) * weight * weight) / weight_sum
  let range_channel_pct = 100 * mean((range_off - range_junction) * weight * weight) / weight_sum
  let leak_residual_pct = 100 * mean(leak_residual * weight * weight) / weight_sum
  let range_residual_pct = 100 * mean(range_residual * weight * weight) / weight_sum
  let pre_residual_pct = 100 * mean(pre_residual * weight * weight) / weight_sum
  let gain_mean = mean(gain)
  let input_share_pct = 100 * mean(input_channel / node_current)
  let net_pcts[index] = net_pct
  echo "net_pct_at_$&run_temp = $&net_pct"
  echo "m1_drain_pct_at_$&run_temp = $&leak_pct"
  echo "width_switch_pct_at_$&run_temp = $&range_pct"
  echo "precharge_pct_at_$&run_temp = $&pre_pct"
  echo "mirror_pct_at_$&run_temp = $&mirror_pct"
  echo "mirror_gain_at_$&run_temp = $&gain_mean"
  echo "mirror_channel_pct_at_$&run_temp = $&input_share_pct"
  if abs(net_pct) gt abs(worst)
    let worst = net_pct
    let worst_temp = run_temp
  end
  if run_temp eq 85
    let mirror_channel_85 = input_share_pct
  end

  * Sweep the cold groups with their mirrors released, at 25 C only
  if run_temp eq 25
    dc VFORCE_COLD_ON 0.4 $top_volts 0.02
    set sweep = "$curplot"
    setplot const
    let cold_channel = {$sweep}.vmeter_cold_on#branch + {$sweep}.vplate_cold_on#branch
    dc VFORCE_COLD_OFF 0.4 $top_volts 0.02
    set sweep = "$curplot"
    setplot const
    let cold_off = {$sweep}.vmeter_cold_off#branch + {$sweep}.vplate_cold_off#branch + {$sweep}.vwide_cold_off#branch
    if length(cold_off) ne floor((top - 0.4) / 0.02 + 1.5)
      echo "error: cold-range sweep with the mirror released at 25 C short"
      quit 1
    end
    let cold_channel = cold_channel - cold_off
    let cold_weight = 1 / cold_channel
    let cold_released_25 = 100 * mean(cold_off * cold_weight * cold_weight) / mean(cold_weight)
  end
  let index = index + 1
end

* Shares at 125 C, the last temperature
* The width switch's two diffusions share one meter on sense, so what its twins leave of them
* is counted in full against both kinds.
let m1_drain_125 = leak_pct
let uncancelled_n = abs(leak_residual_pct) + abs(range_residual_pct)
let uncancelled_p = abs(pre_residual_pct) + abs(range_residual_pct)
let mirror_channel_125 = input_share_pct
let precharge_channel_125 = pre_channel_pct
let width_channel_125 = range_channel_pct
let net_pct_125 = net_pcts[10]
echo "net_pct_125 = $&net_pct_125"
echo "junction_share_pct_125 = $&m1_drain_125"
echo "uncancelled_n_pct_125 = $&uncancelled_n"
echo "uncancelled_p_pct_125 = $&uncancelled_p"
echo "precharge_channel_pct_125 = $&precharge_channel_125"
echo "width_channel_pct_125 = $&width_channel_125"
echo "mirror_channel_pct_125 = $&mirror_channel_125"

* Run the rest unless the run is short
if short_run eq 0
let net_pct_25 = net_pcts[0]

* Cold range from -40 to 25 C
let cold_worst = 0
let cold_worst_temp = 0
foreach celsius -40 -30 -20 -10 0 10 20 25
  reset
  let run_temp = $celsius
  option temp = $celsius
  option abstol=1e-17
  alter VRST_NORMAL dc = 0
  alter VRST_COLD dc = 0
  echo "cold range at $celsius C"
  op
  set sweep = "$curplot"
  setplot const
  let top = {$sweep}.vdd_dut - 0.02
  set top_volts = "$&top"

  * Sweep again 10 mV higher if a point falls on a false solution
  * Now and then one point of a sweep converges to a solution with microamps on sense (seen on
  * the extracted cells at -20 C on ff and at 20 C on sf); the shifted sweep misses it.
  let attempt = 0
  let broken = 1
  while attempt < 2
    if broken ne 0
      let start = 0.4 + 0.01 * attempt
      let points = floor((top - start) / 0.02 + 1e-3) + 1
      set start_volts = "$&start"
      * Sweep the channel, then the same cells with it off
      dc VFORCE_COLD_ON $start_volts $top_volts 0.02
      set sweep = "$curplot"
      setplot const
      let on_current = {$sweep}.vmeter_cold_on#branch + {$sweep}.vplate_cold_on#branch
      dc VFORCE_COLD_OFF $start_volts $top_volts 0.02
      set sweep = "$curplot"
      setplot const
      let sense_current = {$sweep}.vmeter_cold_off#branch
      let plate_current = {$sweep}.vplate_cold_off#branch
      let wide_current = {$sweep}.vwide_cold_off#branch
      let off_current = sense_current + plate_current + wide_current

      * Check the sweeps
      let channel = on_current - off_current
      let broken = 0
      if length(on_current) ne points
        let broken = 1
      end
      if length(off_current) ne points
        let broken = 1
      end
      if broken eq 0
        let step = 1
        while step < points - 1
          let jump = channel[step] / sqrt(abs(channel[step - 1] * channel[step + 1]))
          if channel[step] le 0
            let broken = 1
          end
          if abs(jump - 1) gt 0.02
            let broken = 1
          end
          let step = step + 1
        end
      end
      if broken ne 0
        echo "note: cold-range sweep at $celsius C broken, swept again 10 mV higher"
      end
    end
    let attempt = attempt + 1
  end
  if broken ne 0
    let cold_points = length(channel)
    echo "error: cold-range sweep at $celsius C broken or short, $&cold_points points"
    print channel
    quit 1
  end

  * Weigh the currents
  let weight = 1 / channel
  let weight_sum = mean(weight)
  let cold_pct = 100 * mean(off_current * weight * weight) / weight_sum
  let plate_pct = 100 * mean(plate_current * weight * weight) / weight_sum
  let wide_pct = 100 * mean(wide_current * weight * weight) / weight_sum
  echo "cold_net_pct_at_$&run_temp = $&cold_pct"
  echo "cold_plate_pct_at_$&run_temp = $&plate_pct"
  echo "cold_wide_pct_at_$&run_temp = $&wide_pct"
  if run_temp eq 25
    let cold_held_25 = cold_pct
  end
  if abs(cold_pct) gt abs(cold_worst)
    let cold_worst = cold_pct
    let cold_worst_temp = run_temp
  end
end

* Print the figures
echo "net_pct_25 = $&net_pct_25"
echo "net_pct_worst = $&worst"
echo "worst_temp_c = $&worst_temp"
echo "mirror_channel_pct_85 = $&mirror_channel_85"
echo "cold_net_pct_worst = $&cold_worst"
echo "cold_worst_temp_c = $&cold_worst_temp"
let cold_mirror_shift = cold_released_25 - cold_held_25
echo "cold_mirror_shift_pct_25 = $&cold_mirror_shift"
end
.endc
.end
