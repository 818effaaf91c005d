* Leakage device
.subckt tsense_leak sense gate vss

* M1, two fingers on one drain
* 2 x 2.5/1 um: 29 pA at Vgs = 0 on ss at 85 C keeps the conversion near 57 ms, and 0.52 nA on ff at 125 C keeps t_bias near 0.3 ms
* L = 1 um: the log-ratio at 125 C moves by only +-0.6% from ss to ff, against +-2% at the 0.42 um width or 0.15 um length
* shared drain: halves the n+ junction on sense (0.725 um2), the leakage that does not follow Vgs
XM1A sense gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ 2.5/1 um finger: sets t_gnd near 57 ms on ss at 85 C and t_bias near 0.3 ms on ff at 125 C
XM1B sense gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=1 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ second finger on the shared drain, halving the n+ junction on sense

* Sense capacitor
* 22 x 22 um, 0.98 pF: sets the discharge times with M1 above; MIM for its low leakage and voltage coefficient
XCS sense vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 $ 0.98 pF, sets the discharge times with M1

.ends
