Replica mirror: gain over the sense swing at 125 C

* Mirror under test, released
XMIRROR mirror sense vdd_dut vdd_dut tsense_mirror

* Input drawn by the twins' current at 125 C
* 40 pA is twice M1's drain junction and the width switch's n+ diffusion at 125 C.
IIN mirror 0 40p

* Sense swept across a discharge
VSENSE sense 0 1.0
VDD vdd_dut 0 {vdd}

.control
* Set the current tolerance
option abstol=1e-16

* Sweep the output and weigh it evenly over the swing
* M1's current hardly moves with its drain, so a discharge spends equal time at each level.
op
set sweep = "$curplot"
setplot const
let top = {$sweep}.vdd_dut - 0.02
set top_volts = "$&top"
dc VSENSE 0.4 $top_volts 0.02
let points = floor((top - 0.4) / 0.02 + 1.5)
if length(i(vsense)) ne points
  echo "error: mirror sweep short"
  quit 1
end
let gain = i(vsense) / 40p
let gain_mean = mean(gain)
let gain_low = gain[0]
echo "gain = $&gain_mean"
echo "gain_at_bottom = $&gain_low"
.endc
.end
