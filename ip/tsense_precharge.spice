* Precharge switch
.subckt tsense_precharge sense pre_n vdd

* Its p+ drain junction leaks into sense against M1's n+ drain and the width switch's n+ drain, which
* leak out, less the range cell's junction keeper, whose p+ drain also leaks in. In this kit the p+
* junction leaks mostly per um of perimeter and the n+ one per um2 of area, so the two are matched in
* current, not in geometry.
* hvt, L = 2 um: at -40 C, where the cold range's ground phase carries only tens of fA, this bin leaks
* two to three times less than L = 1 um with its gate at vdd
XMP sense pre_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ W = 1.2 um centres the junction currents on sense at 125 C over the corners; hvt and L = 2 um for a low off-current at -40 C

.ends
