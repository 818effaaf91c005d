* Leakage device
.subckt tsense_leak sense gate plate wide mirror twin vss

* M1, two fingers on one drain
* L = 0.5 um: 1.4 times the channel current of L = 1 um at Vgs = 0 and 125 C for the same drain,
* so each junction on sense carries 1.4 times less of it; shorter lengths fall in unlike model bins
* shared drain: halves the n+ junction on sense (0.725 um2), the leakage that does not follow Vgs
XM1A sense gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ 2.5/0.5 um finger: with Cs, sets t_gnd near 30 ms on ss at 85 C and t_bias near 0.24 ms on ff at 125 C
XM1B sense gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ second finger on the shared drain, halving the n+ junction on sense

* Twin of M1's drain
* M1's drain is the inner diffusion shared by its two fingers, and a finger with no channel path
* has two outer diffusions, each with a field edge that the inner one lacks. At W = 1.43 um the
* twin's two outer diffusions carry exactly twice M1's drain junction in the kit, whose area and
* edge terms share one temperature law, so the mirror's 2:1 ratio returns M1's drain current.
* The twin's two diffusions leave the cell on two pins (mirror, twin), joined in the core. On one
* net, Magic's extraction gives the source the whole net's area, 1.5 times the twin drawn.
XM1T mirror vss twin vss sky130_fd_pr__nfet_01v8_lvt W=1.43 L=0.5 ad=0.4147 as=0.4147 pd=3.44 ps=3.44 $ gate and body at vss, diffusions on the mirror and twin pins: junction only, drawn over M1's drain in the same orientation

* Cold-range width
* The same finger as M1, so the slope factor and the log-ratio are those of M1. Their drains sit on
* their own node, joined to sense only in the cold range, so their junctions stay off sense at 125 C.
XM2_0 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_1 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_2 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_3 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_4 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_5 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_6 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_7 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_8 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_9 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_10 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_11 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_12 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_13 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_14 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_15 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_16 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_17 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_18 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_19 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_20 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_21 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_22 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58
XM2_23 wide gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58

* Sense capacitor
* 20 x 20 um, 0.82 pF: the normal range's bias phase at -40 C then ends within 7 s on ss at 1.98 V
* over mismatch, inside the controller's 10 s. MIM for its low leakage.
* The bottom plate is switched: held at vss in the normal range, and riding with sense in the cold range.
XCS sense plate sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ 0.82 pF, sets the discharge times with M1

.ends
