* Core under test with its stimulus

.include $ROOT/ip/tsense_core.spice

* Core
XCORE vdd_dut 0 vref_dut en pre_n sel_bias cold rst_n trim0 trim1 trim2 trim3 trim4 cmp_out tsense_core

* Loads of cmp_out: the controller's synchroniser input and its route
XLOAD_P load_out cmp_out vdd_dut vdd_dut sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOAD_N load_out cmp_out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLOAD_ROUTE cmp_out 0 20f

* Supply and reference
.param vsup = {vdd}
.param sel_level = 0
.param range_level = 0
.param trim_code = 15
VDD vdd_dut 0 {vsup}
VREF vref_src 0 {vref}
RREF vref_src vref_dut 100

* Controls through the controller's output resistance, 10 ns edges
* en rises at 2 us; precharge ends at 80 us, past the 64 us settle interval
VEN en_src 0 PWL(0 0 2u 0 2.01u {vsup})
REN en_src en 1k
VPRE pre_src 0 PWL(0 0 80u 0 80.01u {vsup})
RPRE pre_src pre_n 1k
VSEL sel_src 0 {sel_level * vsup}
RSEL sel_src sel_bias 1k
* The range changes at 40 us, inside the precharge, as the controller changes it in Settle
VCOLD cold_src 0 PWL(0 0 40u 0 40.01u {range_level * vsup})
RCOLD cold_src cold 1k

* Mirror reset released before the run
* The operating point then holds the replica mirror as it stands long after reset. The wait
* after a release is the power-up bench's.
VRST rst_src 0 {vsup}
RRST rst_src rst_n 1k

* Trim code
VT0 t0_src 0 {vsup * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
RT0 t0_src trim0 1k
VT1 t1_src 0 {vsup * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
RT1 t1_src trim1 1k
VT2 t2_src 0 {vsup * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
RT2 t2_src trim2 1k
VT3 t3_src 0 {vsup * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
RT3 t3_src trim3 1k
VT4 t4_src 0 {vsup * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
RT4 t4_src trim4 1k
