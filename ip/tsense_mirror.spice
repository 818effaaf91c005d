* Replica mirror
.subckt tsense_mirror mirror sense rst_n vdd

* Input pair
* Every junction on sense has a twin of its own kind on mirror, with both diffusions there, so the
* twins carry twice the junction current of sense. Two input units against one output unit return
* half of it to sense: n+ twins add to that current, p+ twins take from it.
* The input pair's two p+ drains, mirrored at one half, cancel the output unit's drain on sense.
* Thick oxide throughout, because a thin-oxide p+ drain leaks more than the current it would mirror.
XMIA mirror mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 um2 a unit: 2.5% sigma for the 2:1 mirror at 125 C, and 1 fF of drain overlap to kick the gate at each recharge
XMIB mirror mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second input unit

* Output unit
XMO sense mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit between the two input units, common centroid

* Dummies
XMDA vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ end of the row, so every unit sees a neighbour on both sides
XMDB vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ other end of the row

* Reset switch
* Holds the mirror off at vdd until the macro leaves reset. Released from the off side, the mirror
* settles as its twins pull mirror down, and its error never exceeds the junction share it cancels.
XMR mirror rst_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/4 um: channel off-current below 0.1 pA at 125 C with Vsd near 0.4 V, and pulls 0.3 pF to vdd within microseconds

.ends
