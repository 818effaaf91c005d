Replica mirror: wait after reset until the sense node's current is settled

* Normal range, mirror released at 1 us
XLEAK_NORMAL normal gate_off 0 0 mirror_normal mirror_normal 0 tsense_leak
XRANGE_NORMAL normal 0 0 mirror_normal mirror_normal mirror_normal mirror_normal 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE_NORMAL normal vdd_dut mirror_normal mirror_normal vdd_dut tsense_precharge
XMIRROR_NORMAL mirror_normal normal rst_n vdd_dut tsense_mirror

* Normal range, mirror released long before
XLEAK_SETTLED settled gate_off 0 0 mirror_settled mirror_settled 0 tsense_leak
XRANGE_SETTLED settled 0 0 mirror_settled mirror_settled mirror_settled mirror_settled 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE_SETTLED settled vdd_dut mirror_settled mirror_settled vdd_dut tsense_precharge
XMIRROR_SETTLED mirror_settled settled rst_settled vdd_dut tsense_mirror

* Cold range, mirror released at 1 us
* Sense, the bottom plate and wide are joined, as in a cold-range phase.
XLEAK_COLD cold gate_off cold cold mirror_cold mirror_cold 0 tsense_leak
XRANGE_COLD cold cold cold mirror_cold mirror_cold mirror_cold mirror_cold vdd_dut 0 vdd_dut vdd_dut 0 tsense_range
XPRE_COLD cold vdd_dut mirror_cold mirror_cold vdd_dut tsense_precharge
XMIRROR_COLD mirror_cold cold rst_n vdd_dut tsense_mirror

* M1's channel at Vgs = 0, the scale of the error in the normal range
* The twin sits on vdd here, where it draws only from the supply.
XLEAK_ON channel_on 0 0 0 vdd_dut vdd_dut 0 tsense_leak
XLEAK_OFF channel_off gate_off 0 0 vdd_dut vdd_dut 0 tsense_leak

* The cold range's channel, with every finger on sense
XLEAK_COLD_ON cold_on 0 cold_on cold_on vdd_dut vdd_dut 0 tsense_leak
XLEAK_COLD_OFF cold_off gate_off cold_off cold_off vdd_dut vdd_dut 0 tsense_leak

* Sense held mid-swing, each node on its own meter
VFORCE force 0 1.0
VNORMAL force normal 0
VSETTLED force settled 0
VCOLD force cold 0
VON force channel_on 0
VOFF force channel_off 0
VCOLD_ON force cold_on 0
VCOLD_OFF force cold_off 0

* Gate, supply and reset
VGATE_OFF gate_off 0 -0.5
VDD vdd_dut 0 {vdd}
VRST rst_src 0 PWL(0 0 1u 0 1.01u {vdd})
RRST rst_src rst_n 5k

* Settled group's reset
* At -40 C a released mirror carries less than gmin across its junctions and no operating point
* settles it, so the settled group, unused there, is held in reset.
VRST_SETTLED rst_settled 0 {vdd}

.control
* Simulate each temperature long enough for the mirror to settle
* The wait is the last time that the sense current of a group leaves its settled value by more
* than 0.3% of M1's channel current. A group that is still outside at the end stops the deck.
let longest = 0
foreach celsius -40 27 85 125
  reset
  option temp = $celsius
  option abstol=1e-16

  * Integrate with Gear above 0 C
  * The trapezoidal rule left the release's 1 nA kick ringing in the meters at the picoamp level
  * once the steps had grown to milliseconds. At -40 C, where the currents are femtoamps, Gear
  * stopped on a timestep too small within the first microsecond, and the trapezoidal rule runs.
  if $celsius gt 0
    option method=gear
  end
  let stop_time = 2
  if $celsius ge 125
    let stop_time = 0.2
  end
  if $celsius lt 0
    alter VRST_SETTLED dc = 0
  end
  set stop_volts = "$&stop_time"
  echo "power-up at $celsius C"
  tran 10u $stop_volts 0 5m
  if length(time) lt 20
    echo "error: power-up run at $celsius C stopped early"
    quit 1
  end
  let channel = i(von)[0] - i(voff)[0]
  if $celsius lt 0
    let channel = i(vcold_on)[0] - i(vcold_off)[0]
  end
  let band = 0.003 * abs(channel)
  if $celsius lt 0
    * Average each pair of neighbouring points
    * The trapezoidal rule leaves a current of alternating sign in the meter, which the pairs cancel.
    let current = i(vcold)
    let points = length(time)
    let smooth = current
    let step = 0
    while step < points - 1
      let smooth[step] = (current[step] + current[step + 1]) / 2
      let step = step + 1
    end

    * Take the settled value from the last pair of whole steps
    * The run's last step is cut short to end on the stop time, and its pair leaves a residue of
    * the ringing that is larger than the band.
    let settled = smooth[points - 3]
    let smooth[points - 2] = settled
    let smooth[points - 1] = settled
    let error = abs(smooth - settled)
  else
    let error = abs(i(vnormal) - i(vsettled))
  end
  let final_error = error[length(time) - 1]
  if final_error gt band
    echo "error: sense current at $celsius C off by $&final_error A at $stop_volts s, band $&band A"
    quit 1
  end
  let wait = 0
  let step = 0
  while step < length(time)
    if error[step] gt band
      let wait = time[step]
    end
    let step = step + 1
  end
  echo "mirror_wait_s_at_$celsius = $&wait"
  if wait gt longest
    let longest = wait
  end
end
echo "mirror_wait_s = $&longest"
.endc
.end
