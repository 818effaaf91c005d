Precharge switch: sense settling from ground to the supply

* Switch under test
XPRE sense pre_n vdd_dut vdd_dut vdd_dut tsense_precharge

* Next stage on sense: the sense capacitor and both fingers of M1, channel off
XLOAD_CS sense 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ the 0.82 pF sense capacitor Cs, plate held at vss
XLOAD_MA sense 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ M1 finger, half the shared drain
XLOAD_MB sense 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ second M1 finger

* Supply
VDD vdd_dut 0 {vdd}

* Drive pre_n low after 1 us with a 1 ns edge
* 5 kOhm stands for the output resistance of the core's minimum input buffer.
VPRE pre_drive 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
RPRE pre_drive pre_n 5k

* Start from an empty sense capacitor
.ic v(sense) = 0

.control
save v(pre_drive) v(sense) v(vdd_dut)
tran 1n 12u

* Time from the drive edge to within 1 mV of the supply
let half = v(vdd_dut)[0] / 2
let level = v(vdd_dut)[0] - 1e-3
meas tran t_edge when v(pre_drive) = $&half fall = 1
meas tran t_settle when v(sense) = $&level rise = 1
let settle = 1e6 * (t_settle - t_edge)
echo "settle_us = $&settle"
.endc
.end
