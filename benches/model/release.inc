* Switch charge injection at each release, and the analog supply current

.include $ROOT/ip/tsense_core.spice

* Core driven with the controller's shortest intervals at 32 MHz
* en and sel_bias rise at 2 us; Settle lasts 64 us and three cycles, so the bias phase is
* released at 66.1 us. Recharge starts at 100 us and lasts 8 us and three cycles, so the
* ground phase is released at 108.1 us.
XCORE vdd_dut 0 vref_dut en pre_n sel_bias cold rst_n trim0 trim1 trim2 trim3 trim4 cmp_out tsense_core
XLOAD_P load_out cmp_out vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the controller's synchroniser input, as in the core benches
XLOAD_N load_out cmp_out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the synchroniser input's NMOS
CLOAD_ROUTE cmp_out 0 20f $ route to the controller

VDD vdd_dut 0 {supply}
VREF vref_src 0 {vref}
RREF vref_src vref_dut 100
VEN en_src 0 PWL(0 0 2u 0 2.01u {supply})
REN en_src en 1k
VPRE pre_src 0 PWL(0 0 66.1u 0 66.11u {supply} 100u {supply} 100.01u 0 108.1u 0 108.11u {supply})
RPRE pre_src pre_n 1k
VSEL sel_src 0 PWL(0 0 2u 0 2.01u {supply} 100u {supply} 100.01u 0)
RSEL sel_src sel_bias 1k

* Normal range all through
* Left open, cold floats in the operating point and the plate and width switches go with it.
VCOLD cold_src 0 0
RCOLD cold_src cold 1k

* Mirror reset released before the run
* The operating point then holds the replica mirror as it stands long after reset. The wait
* after a release is the power-up bench's.
VRST rst_src 0 {supply}
RRST rst_src rst_n 1k

* Trim code 15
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
