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
* Sweep sense over the discharge, from the threshold to the supply
op
let top = v(vdd_dut) - 0.02
dc VSENSE 0.4 $&top 0.02
let net = i(VMETER_OFF)
let channel = i(VMETER_ON) - i(VMETER_OFF)

* Weight each level by the time that the discharge spends there (1 / I_channel)
let weight = 1 / channel
let net_pct = 100 * mean(net * weight * weight) / mean(weight)
let end_pct = 100 * net[0] / channel[0]
let net_end = 1e12 * net[0]
let channel_end = 1e12 * channel[0]
echo "net_end_pa = $&net_end"
echo "channel_end_pa = $&channel_end"
echo "net_end_pct = $&end_pct"
echo "net_pct = $&net_pct"
.endc
.end
