* Range switches
.subckt tsense_range sense wide plate cold cold_n plate_pre_n vdd vss

* Width switch
* Joins the cold-range fingers to sense through a transmission gate, so that their drains follow sense
* over the whole swing. An NMOS alone holds wide about a volt below vdd while sense is high, at a level
* that moves with the phase's current, and DIBL then sets the two ranges' log-ratios 1% apart.
* Both devices are thick oxide. A thin-oxide PMOS with its gate at vdd passes gate-induced drain
* leakage into sense in the normal range, 0.18% of M1 at 25 C on ff.
XMWN sense cold wide vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ thick oxide, 0.42/4 um: off-current at Vgs = 0 below 0.03% of M1 at 25 C, where the thin-oxide 0.42 um bins leak 1 to 3%
XMWP sense cold_n wide vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the upper part of the swing; thick oxide, 0.42/0.5 um: no measurable leakage into sense at 25 C, and a lower drop than the hvt 0.42/1 um device it replaces

* Junction keeper
* Keeps on sense the hvt p+ drain junction that balances the n+ drains on sense at 125 C, which the
* width switch and the precharge switch both carried before they became thick oxide. Its gate sits on
* sense, so it passes no gate-induced leakage into sense, and its channel is off at Vgs = 0 in both
* ranges. The source goes to vss: on wide it left wide floating at -40 C (plate bench), and on the
* plate its Vds sat at exactly zero in the cold range, where the leak bench's operating points failed
* at -40 C on ff.
XMWJ sense sense vss vdd sky130_fd_pr__pfet_01v8_hvt W=2.1 L=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ W = 2.1 um carries the p+ perimeter of the former hvt width and precharge switches, and centres the net current on sense from 25 to 125 C over the corners

* Plate hold
* Holds the bottom plate of Cs at vss in the normal range.
XMH plate cold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only junction currents; thick oxide, 0.42/4 um for the lowest off-current while the plate rides in the cold range

* Plate precharge
* Pulls the plate to vdd with sense in the cold range while pre_n is low, so Cs holds no charge at
* either release and the plate follows sense down. Its gate comes from a gate in the core, because a
* stack of two switches here leaves a node between them that no device holds.
XMPP plate plate_pre_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ off with its gate at vdd while the plate rides: 5/1 um leaks 30 times less at -40 C than the 0.42 um bins

.ends
