* Precharge switch
.subckt tsense_precharge sense pre_n mirror twin vdd

* Switch
* Thick oxide, because a thin-oxide PMOS with its gate at vdd passes gate-induced drain leakage into
* sense while sense is low (0.42% of M1 at -40 C on ff with an hvt 1.2/2 um device). Its channel at
* Vgs = 0 reaches sense with nothing to cancel it, so the length keeps it below 0.05% of M1 at 125 C.
XMP sense pre_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2/10 um: channel 0.09 pA at fs and 125 C (0.04% of M1), where 1.2/1 um passed 1.9 pA; settles sense within 6.9 us on ss at -40 C

* Twin of the switch's drain
* The same device with both diffusions on the mirror input and its gate off, so it carries twice the
* p+ junction on sense and no channel current.
* The twin's two diffusions leave the cell on two pins (mirror, twin), joined in the core. On one
* net, Magic's extraction gives the source the whole net's area, 1.5 times the twin drawn.
XMPT mirror vdd twin vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same geometry as XMP, drawn beside it in the same orientation

.ends
