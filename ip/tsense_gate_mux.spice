* Gate multiplexer
.subckt tsense_gate_mux gate vbias sel_bias vdd vss

* Select inverter
* minimum logic devices: these nodes only switch at phase boundaries
XSELN_P sel_n sel_bias vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XSELN_N sel_n sel_bias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: switches only at phase boundaries

* Break-before-make: the transmission gate turns on only once the pull-down is off, and back
* NOR of sel_n and pd gives the gate-enable; series PMOS doubled to keep the edges symmetric
XNOR1_PA n1 sel_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the inverter PMOS, for symmetric edges
XNOR1_PB tg_raw pd n1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, as XNOR1_PA
XNOR1_NA tg_raw sel_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNOR1_NB tg_raw pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XTGN_P tg_n tg_raw vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XTGN_N tg_n tg_raw vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of the two delay stages
XTG_P tg tg_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XTG_N tg tg_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the pass gate and the NOR

* NOR of sel_bias and tg gives the pull-down enable
XNOR2_PA n2 sel_bias vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the inverter PMOS, for symmetric edges
XNOR2_PB pd_raw tg n2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, as XNOR2_PA
XNOR2_NA pd_raw sel_bias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNOR2_NB pd_raw tg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPDN_P pd_n pd_raw vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XPDN_N pd_n pd_raw vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of the two delay stages
XPD_P pd pd_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XPD_N pd pd_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the pull-down and the NOR

* Transmission gate from the trim tap
* the NMOS passes the 0.1 V tap with 1.5 V of drive; the small PMOS only balances the charge injection
XPASS_N gate tg vbias vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: about 5 kOhm at 1.5 V of drive against the 120 kOhm tap
XPASS_P gate tg_n vbias vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, balances charge injection only

* Pull-down to vss for the ground phase
* L = 4 um: off-current into the tap stays in the low pA at 125 C on ff, far below the 0.25 nA budget on the gate node
XPULL gate pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 4 um keeps its off-current into the tap in the low pA at 125 C on ff

* Hold capacitor on the M1 gate
* 10 x 10 um, about 0.2 pF: five times M1's gate capacitance, so a precharge edge coupled through Cgd moves the gate by well under 1 mV
XCH gate vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 $ 0.2 pF, five times the M1 gate, holds the gate against Cgd coupling

.ends
