* Comparator edge at the discharge slope of each phase

* Comparator on the divider's threshold, its input ramped at the slope of a phase
* The ramp stands in for the sense node, whose slope near the threshold is constant to a few
* parts in a thousand, so that the run needs no precharge and no core operating point.
XDIV vref_pin en trim0 trim1 trim2 trim3 trim4 vbias vthr vdd_dut 0 tsense_divider
XCMP sense vthr en cmp_out vdd_dut 0 tsense_comparator
XLOAD_P load_out cmp_out vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the controller's synchroniser input, as in the core benches
XLOAD_N load_out cmp_out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the synchroniser input's NMOS
CW_SENSE sense 0 8f $ the core's estimated sense wire
CW_VTHR vthr 0 8f $ the core's estimated vthr wire
CW_VBIAS vbias 0 6f $ the core's estimated vbias wire
CLOAD_ROUTE cmp_out 0 20f $ route to the controller

* Supply, reference and controls, trim code 15
VDD vdd_dut 0 {supply}
VREF vref_src 0 {vref}
RREF vref_src vref_pin 100
VEN en_src 0 {supply}
REN en_src en 1k
VT0 t0_src 0 {supply}
RT0 t0_src trim0 1k
VT1 t1_src 0 {supply}
RT1 t1_src trim1 1k
VT2 t2_src 0 {supply}
RT2 t2_src trim2 1k
VT3 t3_src 0 {supply}
RT3 t3_src trim3 1k
VT4 t4_src 0 0
RT4 t4_src trim4 1k

* Sense ramp through a real source resistance
.param ramp_start = 0.45 ramp_end = 0.35 ramp_time = 1m
VRAMP ramp_src 0 PWL(0 {ramp_start} {ramp_time} {ramp_end})
RRAMP ramp_src sense 1k
