Gate multiplexer: M1 gate against the trim tap

* Multiplexer loaded by M1, the two fingers of the leakage device on one drain
XMUX gate tap sel vdd_dut 0 tsense_gate_mux
XM1A sense gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ M1 finger, gate load of the multiplexer
XM1B sense gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ second M1 finger

* Supply, select and sense
VDD vdd_dut 0 {vdd}
VSEL sel_drive 0 {vdd}
RSEL sel_drive sel 1k
VSENSE sense_drive 0 1.0
RSENSE sense_drive sense 1k

* Trim tap: 100 mV behind the divider's output resistance of about 120 kOhm
VTAP tap_open 0 0.1
RTAP tap_open tap 120k

.control
* Measure the gate in the bias phase, then in the ground phase
op
let bias_error = 1e6 * (v(gate) - v(tap_open))
echo "gate_error_uv = $&bias_error"
alter VSEL dc = 0
op
let ground_level = 1e6 * v(gate)
echo "gate_ground_uv = $&ground_level"
.endc
.end
