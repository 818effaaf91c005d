* Whole sensor with its controller at 100 kHz

.include $ROOT/ip/tsense_core.spice

* Core
XCORE vdd_dut 0 vref_dut en pre_n sel_bias cold rst_n trim0 trim1 trim2 trim3 trim4 cmp_out tsense_core

* Supply and reference
VDD vdd_dut 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref_dut 100

* Trim code 15, the middle of the range
VT_HIGH trim_high 0 {vdd}
RT0 trim_high trim0 1k
RT1 trim_high trim1 1k
RT2 trim_high trim2 1k
RT3 trim_high trim3 1k
RT4 0 trim4 1k

* Controller clock, all in the event domain
* d_osc with its control input on ground keeps the clock edges away from the analog solver
aclock 0 clk clock_100k
.model clock_100k d_osc cntl_array=[-1 1] freq_array=[100k 100k] duty_cycle=0.5
+ init_phase=0 rise_delay=1n fall_delay=1n

* Reset and start from the system, through a driver
VRESET reset_src 0 PWL(0 0 200u 0 200.01u {vdd})
VSTART start_src 0 PWL(0 0 300u 0 300.01u {vdd} 350u {vdd} 350.01u 0)
RRESET reset_src reset_in 1k
RSTART start_src start_in 1k
CRESET reset_in 0 20f
CSTART start_in 0 20f

* Range mode from the system, held for the conversion
VMODE1 mode1_src 0 {vdd * floor(range_mode / 2)}
VMODE0 mode0_src 0 {vdd * (range_mode - 2 * floor(range_mode / 2))}
RMODE1 mode1_src mode1_in 1k
RMODE0 mode0_src mode0_in 1k

* Comparator output into the synchroniser, with its route
CCMP_ROUTE cmp_out 0 20f
ainputs [cmp_out start_in reset_in mode1_in mode0_in] [cmp_d start_d reset_d mode1_d mode0_d] input_bridge
.model input_bridge adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=1n fall_delay=1n

* Controller
actrl [mode1_d mode0_d cmp_d start_d reset_d clk]
+ [range_cold_d range_d under_range_d fault_d done_d busy_d sel_bias_d pre_n_d en_d
+  tbe4 tbe3 tbe2 tbe1 tbe0 tbm11 tbm10 tbm9 tbm8 tbm7 tbm6 tbm5 tbm4 tbm3 tbm2 tbm1 tbm0
+  tge4 tge3 tge2 tge1 tge0 tgm11 tgm10 tgm9 tgm8 tgm7 tgm6 tgm5 tgm4 tgm3 tgm2 tgm1 tgm0] tsense_ctrl
* Verilator, not Icarus: ngspice takes back a rejected time point, which a two-state
* Verilator model without timing ignores, while the Icarus shim reports it as an error.
.model tsense_ctrl d_cosim simulation="$ROOT/build/rtl/tsense_ctrl_cosim.so"

* Controller outputs with real edges, through the driver resistance
* The outputs change 100 ns after the clock edge, the controller's clock-to-output delay
aendelay en_d en_q output_delay
apredelay pre_n_d pre_n_q output_delay
aseldelay sel_bias_d sel_bias_q output_delay
acolddelay range_cold_d range_cold_q output_delay
.model output_delay d_buffer rise_delay=100n fall_delay=100n
aswitch [en_q pre_n_q sel_bias_q range_cold_q] [en_drive pre_n_drive sel_bias_drive cold_drive] control_bridge
.model control_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
REN_DRIVE en_drive en 1k
RPRE_DRIVE pre_n_drive pre_n 1k
RSEL_DRIVE sel_bias_drive sel_bias 1k
RCOLD_DRIVE cold_drive cold 1k

* Mirror reset released before the run
* The operating point then holds the replica mirror as it stands long after reset. The wait
* after a release is the power-up bench's.
VRST rst_src 0 {vdd}
RRST rst_src rst_n 1k

* Flags for readback
aflags [under_range_d fault_d done_d range_d] [under_range fault done range] readback_bridge

* Latch the counts 1 us after done and bridge only the latched bits
* A running count bridged to analog forces a time point at every increment and slows the run a hundredfold.
alatch done_d latch_clock latch_delay
amark latch_clock mark_d latch_delay
.model latch_delay d_buffer rise_delay=1u fall_delay=1u
amark_out [mark_d] [latched] readback_bridge
abm0 tbm0 latch_clock NULL NULL bm0_q NULL count_latch
abm1 tbm1 latch_clock NULL NULL bm1_q NULL count_latch
abm2 tbm2 latch_clock NULL NULL bm2_q NULL count_latch
abm3 tbm3 latch_clock NULL NULL bm3_q NULL count_latch
abm4 tbm4 latch_clock NULL NULL bm4_q NULL count_latch
abm5 tbm5 latch_clock NULL NULL bm5_q NULL count_latch
abm6 tbm6 latch_clock NULL NULL bm6_q NULL count_latch
abm7 tbm7 latch_clock NULL NULL bm7_q NULL count_latch
abm8 tbm8 latch_clock NULL NULL bm8_q NULL count_latch
abm9 tbm9 latch_clock NULL NULL bm9_q NULL count_latch
abm10 tbm10 latch_clock NULL NULL bm10_q NULL count_latch
abm11 tbm11 latch_clock NULL NULL bm11_q NULL count_latch
abe0 tbe0 latch_clock NULL NULL be0_q NULL count_latch
abe1 tbe1 latch_clock NULL NULL be1_q NULL count_latch
abe2 tbe2 latch_clock NULL NULL be2_q NULL count_latch
abe3 tbe3 latch_clock NULL NULL be3_q NULL count_latch
abe4 tbe4 latch_clock NULL NULL be4_q NULL count_latch
agm0 tgm0 latch_clock NULL NULL gm0_q NULL count_latch
agm1 tgm1 latch_clock NULL NULL gm1_q NULL count_latch
agm2 tgm2 latch_clock NULL NULL gm2_q NULL count_latch
agm3 tgm3 latch_clock NULL NULL gm3_q NULL count_latch
agm4 tgm4 latch_clock NULL NULL gm4_q NULL count_latch
agm5 tgm5 latch_clock NULL NULL gm5_q NULL count_latch
agm6 tgm6 latch_clock NULL NULL gm6_q NULL count_latch
agm7 tgm7 latch_clock NULL NULL gm7_q NULL count_latch
agm8 tgm8 latch_clock NULL NULL gm8_q NULL count_latch
agm9 tgm9 latch_clock NULL NULL gm9_q NULL count_latch
agm10 tgm10 latch_clock NULL NULL gm10_q NULL count_latch
agm11 tgm11 latch_clock NULL NULL gm11_q NULL count_latch
age0 tge0 latch_clock NULL NULL ge0_q NULL count_latch
age1 tge1 latch_clock NULL NULL ge1_q NULL count_latch
age2 tge2 latch_clock NULL NULL ge2_q NULL count_latch
age3 tge3 latch_clock NULL NULL ge3_q NULL count_latch
age4 tge4 latch_clock NULL NULL ge4_q NULL count_latch
.model count_latch d_dff clk_delay=1n
areadbias [bm0_q bm1_q bm2_q bm3_q bm4_q bm5_q bm6_q bm7_q bm8_q bm9_q bm10_q bm11_q be0_q be1_q be2_q be3_q be4_q]
+ [bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 bm8 bm9 bm10 bm11 be0 be1 be2 be3 be4] readback_bridge
areadground [gm0_q gm1_q gm2_q gm3_q gm4_q gm5_q gm6_q gm7_q gm8_q gm9_q gm10_q gm11_q ge0_q ge1_q ge2_q ge3_q ge4_q]
+ [gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11 ge0 ge1 ge2 ge3 ge4] readback_bridge
.model readback_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

