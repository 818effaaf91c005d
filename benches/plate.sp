Range switches: bottom plate settling from ground to the supply

* Switches under test, changed from the normal to the cold range at 0.5 us
XRANGE sense wide plate vdd_dut vdd_dut vdd_dut vdd_dut cold cold_n plate_pre_n vdd_dut 0 tsense_range
VCOLD cold_src 0 PWL(0 0 0.5u 0 0.501u {vdd})
RCOLD cold_src cold 5k
VCOLD_N cold_n_src 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0)
RCOLD_N cold_n_src cold_n 5k

* Next stage: Cs from sense, held by the precharge switch, to the plate, and the cold fingers on wide
XLOAD_CS sense plate sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ the 0.82 pF sense capacitor Cs
VSENSE sense_src 0 {vdd}
RSENSE sense_src sense 5k
XLOAD_WIDE wide 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 ad=0.3625 as=0.725 pd=2.79 ps=5.58 $ one cold finger, channel off

* Supply
VDD vdd_dut 0 {vdd}

* Drive the plate precharge low after 1 us with a 1 ns edge
* 5 kOhm stands for the output resistance of the core's minimum gates, here and above.
VPRE pre_drive 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
RPRE pre_drive plate_pre_n 5k

.control
save v(pre_drive) v(plate) v(vdd_dut)

* Start every node from zero
* From the operating point the run stopped within its first few ns on ss at -40 C ("Timestep too
* small" at the plate precharge's drive), with wide held only by off devices. The nodes settle
* within tens of ns, long before the range changes at 0.5 us.
* Cap the step at 5 ns
* With the 0.42/20 um width switch the run stopped at 5.4 us on ss at -40 C ("Timestep too small"
* at the plate precharge's drive) once the steps had grown, and with Gear integration at 0.5 us.
tran 1n 12u 0 5n uic

* Time from the drive edge to within 1 mV of the supply
let half = v(vdd_dut)[0] / 2
let level = v(vdd_dut)[0] - 1e-3
meas tran t_edge when v(pre_drive) = $&half fall = 1
meas tran t_settle when v(plate) = $&level rise = 1
let settle = 1e6 * (t_settle - t_edge)
echo "settle_us = $&settle"
.endc
.end
