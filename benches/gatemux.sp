Gate multiplexer: M1 gate against the trim tap

* Multiplexer loaded by M1, the two fingers of the leakage device on one drain, and the cold-range fingers
XMUX gate tap sel vdd_dut 0 tsense_gate_mux
XM1A sense gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ M1 finger, gate load of the multiplexer
XM1B sense gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ second M1 finger

* The 24 cold-range fingers share the gate in either range; their drains sit near vss in the normal range
XM2_0 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_1 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_2 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_3 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_4 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_5 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_6 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_7 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_8 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_9 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_10 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_11 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_12 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_13 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_14 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_15 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_16 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_17 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_18 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_19 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_20 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_21 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_22 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_23 0 gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58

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
