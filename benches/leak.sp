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
XLEAK_COLD_OFF sense_cold_off gate_off plate_cold_off wide_cold_off 0 tsense_leak
XRANGE_COLD_OFF sense_cold_off wide_cold_off plate_cold_off vdd_dut 0 vdd_dut vdd_dut 0 tsense_range
XPRE_COLD_OFF sense_cold_off vdd_dut vdd_dut tsense_precharge
XLEAK_COLD_ON sense_cold_on gate_on plate_cold_on wide_cold_on 0 tsense_leak
XRANGE_COLD_ON sense_cold_on wide_cold_on plate_cold_on vdd_dut 0 vdd_dut vdd_dut 0 tsense_range
XPRE_COLD_ON sense_cold_on vdd_dut vdd_dut tsense_precharge

* Gates
VGATE_OFF gate_off 0 -0.5
VGATE_ON gate_on 0 0

* Supply and sense forcing through meters
VDD vdd_dut 0 {vdd}
VSENSE force 0 0.4
VMETER_OFF force meter_off 0
RSENSE_OFF meter_off sense_off 1k
VMETER_ON force meter_on 0
RSENSE_ON meter_on sense_on 1k
VMETER_LEAK force meter_leak 0
RSENSE_LEAK meter_leak sense_leak 1k
VMETER_RANGE force meter_range 0
RSENSE_RANGE meter_range sense_range 1k
VMETER_PRE force meter_pre 0
RSENSE_PRE meter_pre sense_pre 1k
VMETER_COLD_OFF force meter_cold_off 0
RSENSE_COLD_OFF meter_cold_off sense_cold_off 1k
VPLATE_COLD_OFF force plate_meter_cold_off 0
RPLATE_COLD_OFF plate_meter_cold_off plate_cold_off 1k
VMETER_COLD_ON force meter_cold_on 0
RSENSE_COLD_ON meter_cold_on sense_cold_on 1k
VPLATE_COLD_ON force plate_meter_cold_on 0
RPLATE_COLD_ON plate_meter_cold_on plate_cold_on 1k

.control
* Weight each level by the time that the discharge spends there (1 / I_channel)
* The junction match crosses zero inside the range, so the worst point can lie between the ends.
let normal_temps = vector(11) * 10 + 25
let net_pcts = vector(11) * 0
let worst = 0
let worst_temp = 0
let index = 0
while index < 11
  reset
  let run_temp = normal_temps[index]
  option temp = $&run_temp
  op
  let top = v(vdd_dut) - 0.02
  dc VSENSE 0.4 $&top 0.02
  let channel = i(VMETER_ON) - i(VMETER_OFF)
  let weight = 1 / channel
  let net_pct = 100 * mean(i(VMETER_OFF) * weight * weight) / mean(weight)
  let leak_pct = 100 * mean(i(VMETER_LEAK) * weight * weight) / mean(weight)
  let range_pct = 100 * mean(i(VMETER_RANGE) * weight * weight) / mean(weight)
  let pre_pct = 100 * mean(i(VMETER_PRE) * weight * weight) / mean(weight)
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
echo "net_pct_25 = $&net_pct_25"
echo "net_pct_125 = $&net_pct_125"
echo "net_pct_worst = $&worst"
echo "worst_temp_c = $&worst_temp"
echo "junction_share_pct_125 = $&share"

* Cold range from -40 to 25 C
setplot const
let cold_worst = 0
let cold_worst_temp = 0
foreach celsius -40 -30 -20 -10 0 10 20 25
  reset
  let run_temp = $celsius
  option temp = $celsius
  op
  let top = v(vdd_dut) - 0.02
  dc VSENSE 0.4 $&top 0.02
  let off = i(VMETER_COLD_OFF) + i(VPLATE_COLD_OFF)
  let channel = i(VMETER_COLD_ON) + i(VPLATE_COLD_ON) - off
  let weight = 1 / channel
  let cold_pct = 100 * mean(off * weight * weight) / mean(weight)
  echo "cold_net_pct_at_$&run_temp = $&cold_pct"
  if abs(cold_pct) gt abs(cold_worst)
    let cold_worst = cold_pct
    let cold_worst_temp = run_temp
  end
end
echo "cold_net_pct_worst = $&cold_worst"
echo "cold_worst_temp_c = $&cold_worst_temp"
.endc
.end
