Leakage device: sense-node current that does not follow the gate

* Leakage device with its precharge switch, channel off
XLEAK_OFF sense_off gate_off 0 tsense_leak
XPRE_OFF sense_off pre_off vdd_dut tsense_precharge
VGATE_OFF gate_off 0 -0.5
RPRE_OFF pre_off vdd_dut 1k

* Same pair at Vgs = 0
XLEAK_ON sense_on gate_on 0 tsense_leak
XPRE_ON sense_on pre_on vdd_dut tsense_precharge
VGATE_ON gate_on 0 0
RPRE_ON pre_on vdd_dut 1k

* Supply and sense forcing
VDD vdd_dut 0 {vdd}
VSENSE force 0 0.4
VMETER_OFF force meter_off 0
RSENSE_OFF meter_off sense_off 1k
VMETER_ON force meter_on 0
RSENSE_ON meter_on sense_on 1k

.control
* Sweep 25 to 125 C in 10 C steps
* The match of the two junctions crosses zero inside the range, so the
* worst point can lie between the ends.
let temps = vector(11) * 10 + 25
let net_pcts = vector(11) * 0
let worst = 0
let worst_temp = 0
let index = 0
while index < 11
  reset
  let run_temp = temps[index]
  option temp = $&run_temp

  * Sweep sense over the discharge, from the threshold to the supply
  op
  let top = v(vdd_dut) - 0.02
  dc VSENSE 0.4 $&top 0.02
  let net = i(VMETER_OFF)
  let channel = i(VMETER_ON) - i(VMETER_OFF)

  * Weight each level by the time that the discharge spends there (1 / I_channel)
  let weight = 1 / channel
  let net_pct = 100 * mean(net * weight * weight) / mean(weight)
  let net_pcts[index] = net_pct
  echo "net_pct_at_$&run_temp = $&net_pct"
  if abs(net_pct) gt abs(worst)
    let worst = net_pct
    let worst_temp = run_temp
  end
  let index = index + 1
end

let net_pct_25 = net_pcts[0]
let net_pct_125 = net_pcts[10]
echo "net_pct_25 = $&net_pct_25"
echo "net_pct_125 = $&net_pct_125"
echo "net_pct_worst = $&worst"
echo "worst_temp_c = $&worst_temp"
.endc
.end
