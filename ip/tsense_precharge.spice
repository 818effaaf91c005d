* Precharge switch
.subckt tsense_precharge sense pre_n vdd

* The switch is thick oxide because a thin-oxide PMOS with its gate at vdd passes gate-induced drain
* leakage into sense while sense is low. At -40 C on ff this was most of the cold range's net current
* (0.42% of M1 with an hvt 1.2/2 um device). The p+ drain junction that balanced the n+ drains on
* sense at 125 C now sits on the range cell's junction keeper, because this device's junction leaks
* about a tenth as much.
XMP sense pre_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1.2 L=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ thick oxide, 1.2/1 um: off-current at 125 C about 0.2% of M1, where L = 0.5 um leaks 0.7 to 1.7%, and precharge still settles well inside the recharge interval

.ends
