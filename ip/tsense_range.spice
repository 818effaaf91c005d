* Range switches
.subckt tsense_range sense wide plate mirror_n twin_n mirror_p twin_p cold cold_n plate_pre_n vdd vss

* Width switch
* Joins the cold-range fingers to sense through a transmission gate, so that their drains follow sense
* over the whole swing. An NMOS alone holds wide about a volt below vdd while sense is high, at a level
* that moves with the phase's current, and DIBL then sets the two ranges' log-ratios 1% apart.
* Both devices are thick oxide. A thin-oxide PMOS with its gate at vdd passes gate-induced drain
* leakage into sense in the normal range, 0.18% of M1 at 25 C on ff.
XMWN sense cold wide vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ thick oxide, 0.42/20 um: channel at Vgs = 0 below 0.05% of M1 at 125 C on every corner, where 0.42/4 um passed 0.58% on sf; its drop in the cold range stays below 1 mV
XMWP sense cold_n wide vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper part of the swing; thick oxide, 0.42/1 um: channel near Vgs = 0 at the top of a normal-range swing below 0.03% of M1 at 125 C on fs, where 0.42/0.5 um passed 2%

* Twins of the switch's sense diffusions
* The same devices with both diffusions on the mirror input and their gates off, so each carries
* twice the junction that its original puts on sense, of the same kind, and no channel current.
* Their ports stay apart to the cell's edge, so that each kind can be metered, and the core joins
* them all to the mirror input. Each twin's two diffusions leave on two pins, because on one net
* Magic's extraction gives the source the whole net's area, 1.5 times the twin drawn.
XMWNT mirror_n vss twin_n vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ n+ twin of XMWN, drawn beside it
XMWPT mirror_p vdd twin_p vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p+ twin of XMWP, drawn beside it

* Plate hold
* Holds the bottom plate of Cs at vss in the normal range.
XMH plate cold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only junction currents; thick oxide, 0.42/4 um for the lowest off-current while the plate rides in the cold range

* Plate precharge
* Pulls the plate to vdd with sense in the cold range while pre_n is low, so Cs holds no charge at
* either release and the plate follows sense down. Its gate comes from a gate in the core, because a
* stack of two switches here leaves a node between them that no device holds.
XMPP plate plate_pre_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ off with its gate at vdd while the plate rides: 5/1 um leaks 30 times less at -40 C than the 0.42 um bins

.ends
