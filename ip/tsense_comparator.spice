* Threshold comparator
.subckt tsense_comparator inp inm en out vdd vss

* enable inverter
XMENP en_n en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives gates only
XMENN en_n en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives gates only

* beta multiplier, about 140 nA a branch at tt
XMPA nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L keeps the 1:1 mirror accurate over supply
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, the unit that every PMOS current source copies
XMNA nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 4 holds weak inversion up to 200 nA
XMNB1 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight copies of XMNA set ratio 8, about 70 mV across R
XMNB2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy 2 of 8
XMNB3 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy 3 of 8
XMNB4 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy 4 of 8
XMNB5 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy 5 of 8
XMNB6 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy 6 of 8
XMNB7 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy 7 of 8
XMNB8 pbias nbias degen vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy 8 of 8
XR1 degen degen_1 vss sky130_fd_pr__res_high_po W=0.35 L=100 $ five 100 um segments, about 500 kOhm in all
XR2 degen_1 degen_2 vss sky130_fd_pr__res_high_po W=0.35 L=100 $ segment 2 of 5
XR3 degen_2 degen_3 vss sky130_fd_pr__res_high_po W=0.35 L=100 $ segment 3 of 5
XR4 degen_3 degen_4 vss sky130_fd_pr__res_high_po W=0.35 L=100 $ segment 4 of 5
XR5 degen_4 vss vss sky130_fd_pr__res_high_po W=0.35 L=100 $ segment 5 of 5

* power-down clamps
XMPOFF pbias en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds a gate node
XMNOFF nbias en_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds a gate node

* start-up
* kick is preset high while disabled and follows vdd through XCK during a
* supply ramp. XMSENSE pulls it low once the loop carries current, so the
* start-up path draws only leakage in operation.
XMPRE kick en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, presets kick while disabled
XCK vdd kick sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 $ 34 fF, three times the rest of the load on kick
XMSENSE kick nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMNA, sinks a full branch current
XMKICK pbias kick kick_foot vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 8 limits the kick to under 10 uA
XMKEN kick_foot en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, opens the kick path while disabled
XMLEAK kick vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off leakage at least 100x that of XMSENSE at Vgs 0, so a dead loop restarts

* input stage
XMTAIL1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units of XMPB, about 550 nA at tt
XMTAIL2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 4
XMTAIL3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of 4
XMTAIL4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 4 of 4
XMTAILD1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy unit, two each side of the tail keep the source row uniform
XMTAILD2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy unit 2 of 4
XMTAILD3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy unit 3 of 4
XMTAILD4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy unit 4 of 4
XMINP load_inp inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at 1.62 V and -40 C, 16 um2 for 4 mV pair offset
XMINM load_inm inm tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMINP
XMDP load_inp load_inp vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um2 for matching at a modest load on load_inp
XMDM load_inm load_inm vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMDP
XMCP load_inp load_inm vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.8 of XMDP raises the stage gain about fivefold and stays short of latching
XMCM load_inm load_inp vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matches XMCP

* second stage, level rises when inp falls below inm
XMOP mirror load_inp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the W/L of XMDP, short L for a fast level node
XMOM level load_inm vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMOP
XMMD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on mirror
XMMO level mirror vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMMD
XMLOFF level en_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds level low while disabled

* hysteresis
* About 25 nA enters load_inp once the output is high, so the falling trip
* stays at the natural threshold and the rising trip sits about 5 mV above it.
XMH1 hyst_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six units of XMPB in series give about a sixth of a branch
XMH2 hyst_2 pbias hyst_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 6
XMH3 hyst_3 pbias hyst_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 3 of 6
XMH4 hyst_4 pbias hyst_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 4 of 6
XMH5 hyst_5 pbias hyst_4 vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 5 of 6
XMH6 hyst_src pbias hyst_5 vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 6 of 6
XMHSW load_inp level_n hyst_src vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 keeps its off leakage far below 1 nA at 125 C, ff

* output buffer, out = level and en
XMB1P level_n level vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on level
XMB1N level_n level vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on level
XMNRP1 nor_mid level_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 3 ns rise into 25 fF
XMNRP2 out en_n nor_mid vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, 3 ns rise into 25 fF
XMNRN1 out level_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS width for a balanced edge
XMNRN2 out en_n vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMNRN1, holds out low while disabled
.ends
