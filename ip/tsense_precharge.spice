* Precharge switch
.subckt tsense_precharge sense pre_n vdd

* Its p+ drain junction leaks into sense and cancels M1's n+ drain junction, which leaks out.
* In this kit the p+ junction leaks about 7 pA/um of perimeter at 125 C and almost nothing per area, while
* M1's n+ drain leaks about 17 pA/um2 of area, so the two are matched in current (W = 1.7 um), not in geometry.
* hvt, L = 1 um: channel off-current below 0.02 pA at 125 C; still precharges 1 pF in well under 1 us
XMP sense pre_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ W = 1.7 um matches its p+ drain leakage to M1 n+ drain leakage; hvt and L = 1 um for a low off-current

.ends
