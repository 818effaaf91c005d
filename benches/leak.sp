Sense node: current that does not follow the gate, in both ranges

* Normal range: the whole sense node with the channel off, and at Vgs = 0
* wide is held at vss, where the cold fingers at Vgs = 0 hold it in a normal-range phase.
XLEAK_OFF sense_off gate_off 0 0 0 tsense_leak
XRANGE_OFF sense_off 0 0 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE_OFF sense_off vdd_dut vdd_dut tsense_precharge
XLEAK_ON sense_on gate_on 0 0 0 tsense_leak
XRANGE_ON sense_on 0 0 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE_ON sense_on vdd_dut vdd_dut tsense_precharge

* Each junction on sense alone
XLEAK_JUNCTION sense_leak gate_off 0 0 0 tsense_leak
XRANGE_JUNCTION sense_range 0 0 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE_JUNCTION sense_pre vdd_dut vdd_dut tsense_precharge

* Cold range: sense and the bottom plate move together, so both are forced to one level
* and their currents are added. The cold fingers reach sense through the width switch.
* With the channel off, wide is forced as well and its junctions are added. Left to the width
* switch, whose devices are both below threshold in mid-swing at -40 C on ss, wide floated on
* currents near gmin and the sweep failed.
XLEAK_COLD_OFF sense_cold_off gate_off plate_cold_off wide_cold_off 0 tsense_leak
XRANGE_COLD_OFF sense_cold_off wide_cold_off plate_cold_off vdd_dut 0 vdd_dut vdd_dut 0 tsense_range
XPRE_COLD_OFF sense_cold_off vdd_dut vdd_dut tsense_precharge
XLEAK_COLD_ON sense_cold_on gate_on plate_cold_on wide_cold_on 0 tsense_leak
XRANGE_COLD_ON sense_cold_on wide_cold_on plate_cold_on vdd_dut 0 vdd_dut vdd_dut 0 tsense_range
XPRE_COLD_ON sense_cold_on vdd_dut vdd_dut tsense_precharge

* Gates and supply
VGATE_OFF gate_off 0 -0.5
VGATE_ON gate_on 0 0
VDD vdd_dut 0 {vdd}

* Forcing sources
* Every group with a channel on gets its own source and its own sweep. Swept together, the
* width switch of the cold group at Vgs = 0 (both devices near threshold in mid-swing at -30 C)
* stalled the Newton steps of the whole matrix, and the other groups' currents came out as noise.
* The meters join their nodes directly. A 1 kOhm meter left the sweeps of the extracted cells
* without convergence at -40 C on ss, where the currents sit near abstol.
VFORCE_NORMAL force_normal 0 0.4
VFORCE_ON force_on 0 0.4
VFORCE_COLD_OFF force_cold_off 0 0.4
VFORCE_COLD_ON force_cold_on 0 0.4

* Meters
VMETER_OFF force_normal sense_off 0
VMETER_LEAK force_normal sense_leak 0
VMETER_RANGE force_normal sense_range 0
VMETER_PRE force_normal sense_pre 0
VMETER_ON force_on sense_on 0
VMETER_COLD_OFF force_cold_off sense_cold_off 0
VPLATE_COLD_OFF force_cold_off plate_cold_off 0
VWIDE_COLD_OFF force_cold_off wide_cold_off 0
VMETER_COLD_ON force_cold_on sense_cold_on 0
VPLATE_COLD_ON force_cold_on plate_cold_on 0

* Iteration limit of a DC sweep point
* Raised from 50 because, at -40 and -30 C, points of the cold sweeps otherwise fell back to
* gmin stepping, whose "true gmin stepping completed" at 1.38 V returned an off-current of 15 pA.
.options itl2=500

.control
* Weight each level by the time that the discharge spends there (1 / I_channel)
* The junction match crosses zero inside the range, so the worst point can lie between the ends.
* A sweep that stopped early or a channel current that jumps between neighbouring levels
* (a false operating point) stops the deck before the figures are printed.
let normal_temps = vector(11) * 10 + 25
let net_pcts = vector(11) * 0
let worst = 0
let worst_temp = 0
let broken = 0
let index = 0
while index < 11
  reset
  let run_temp = normal_temps[index]
  option temp = $&run_temp
  echo "normal range at $&run_temp C"
  op
  set sweep = "$curplot"
  setplot const
  let top = {$sweep}.vdd_dut - 0.02
  let points = floor((top - 0.4) / 0.02 + 1.5)
  set top_volts = "$&top"

  * Sweep the channel, then the groups without one
  dc VFORCE_ON 0.4 $top_volts 0.02
  set sweep = "$curplot"
  setplot const
  let on_current = {$sweep}.vmeter_on#branch
  dc VFORCE_NORMAL 0.4 $top_volts 0.02
  set sweep = "$curplot"
  setplot const
  let off_current = {$sweep}.vmeter_off#branch
  let leak_current = {$sweep}.vmeter_leak#branch
  let range_current = {$sweep}.vmeter_range#branch
  let pre_current = {$sweep}.vmeter_pre#branch

  * Check the sweeps
  let channel = on_current - off_current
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
    echo "error: normal-range sweep at $&run_temp C broken or short"
    quit 1
  end

  * Weigh the currents
  let weight = 1 / channel
  let net_pct = 100 * mean(off_current * weight * weight) / mean(weight)
  let leak_pct = 100 * mean(leak_current * weight * weight) / mean(weight)
  let range_pct = 100 * mean(range_current * weight * weight) / mean(weight)
  let pre_pct = 100 * mean(pre_current * weight * weight) / mean(weight)
  let net_pcts[index] = net_pct
  echo "net_pct_at_$&run_temp = $&net_pct"
  echo "m1_drain_pct_at_$&run_temp = $&leak_pct"
  echo "width_switch_pct_at_$&run_temp = $&range_pct"
  echo "precharge_pct_at_$&run_temp = $&pre_pct"
  if abs(net_pct) gt abs(worst)
    let worst = net_pct
    let worst_temp = run_temp
  end
  let index = index + 1
end

* Largest junction share at 125 C, the last temperature
let share = abs(leak_pct)
if abs(range_pct) gt share
  let share = abs(range_pct)
end
if abs(pre_pct) gt share
  let share = abs(pre_pct)
end
let net_pct_25 = net_pcts[0]
let net_pct_125 = net_pcts[10]

* Cold range from -40 to 25 C
let cold_worst = 0
let cold_worst_temp = 0
foreach celsius -40 -30 -20 -10 0 10 20 25
  reset
  let run_temp = $celsius
  option temp = $celsius
  echo "cold range at $celsius C"
  op
  set sweep = "$curplot"
  setplot const
  let top = {$sweep}.vdd_dut - 0.02
  let points = floor((top - 0.4) / 0.02 + 1.5)
  set top_volts = "$&top"

  * Sweep the channel, then the same cells with it off
  dc VFORCE_COLD_ON 0.4 $top_volts 0.02
  set sweep = "$curplot"
  setplot const
  let on_current = {$sweep}.vmeter_cold_on#branch + {$sweep}.vplate_cold_on#branch
  dc VFORCE_COLD_OFF 0.4 $top_volts 0.02
  set sweep = "$curplot"
  setplot const
  let off_current = {$sweep}.vmeter_cold_off#branch + {$sweep}.vplate_cold_off#branch + {$sweep}.vwide_cold_off#branch

  * Check the sweeps
  let channel = on_current - off_current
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
    echo "error: cold-range sweep at $celsius C broken or short"
    quit 1
  end

  * Weigh the currents
  let weight = 1 / channel
  let cold_pct = 100 * mean(off_current * weight * weight) / mean(weight)
  echo "cold_net_pct_at_$&run_temp = $&cold_pct"
  if abs(cold_pct) gt abs(cold_worst)
    let cold_worst = cold_pct
    let cold_worst_temp = run_temp
  end
end

* Print the figures
echo "net_pct_25 = $&net_pct_25"
echo "net_pct_125 = $&net_pct_125"
echo "net_pct_worst = $&worst"
echo "worst_temp_c = $&worst_temp"
echo "junction_share_pct_125 = $&share"
echo "cold_net_pct_worst = $&cold_worst"
echo "cold_worst_temp_c = $&cold_worst_temp"
.endc
.end
