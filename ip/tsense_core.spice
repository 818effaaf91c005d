* Leakage-ratio temperature sensor core
.subckt tsense_core vdd vss vref en pre_n sel_bias cold rst_n trim0 trim1 trim2 trim3 trim4 cmp_out

* Input buffers
* two minimum inverters each: the core sees sharp, local edges whatever the route from the controller
XBUF_EN en en_b vdd vss tsense_core_buffer
XBUF_PRE pre_n pre_b vdd vss tsense_core_buffer
XBUF_SEL sel_bias sel_b vdd vss tsense_core_buffer
XBUF_COLD cold cold_b vdd vss tsense_core_buffer
XBUF_RST rst_n rst_b vdd vss tsense_core_buffer
XINV_COLD cold_b cold_nb vdd vss tsense_core_inverter
XINV_PRE pre_b pre_ib vdd vss tsense_core_inverter
XNAND_PLATE cold_b pre_ib plate_pre_nb vdd vss tsense_core_nand
XBUF_T0 trim0 trim0_b vdd vss tsense_core_buffer
XBUF_T1 trim1 trim1_b vdd vss tsense_core_buffer
XBUF_T2 trim2 trim2_b vdd vss tsense_core_buffer
XBUF_T3 trim3 trim3_b vdd vss tsense_core_buffer
XBUF_T4 trim4 trim4_b vdd vss tsense_core_buffer

* Blocks
XLEAK sense gate plate wide mirror mirror vss tsense_leak
XRANGE sense wide plate mirror mirror mirror mirror cold_b cold_nb plate_pre_nb vdd vss tsense_range
XPRE sense pre_b mirror mirror vdd tsense_precharge
XMIRROR mirror sense rst_b vdd tsense_mirror
XMUX gate vbias sel_b vdd vss tsense_gate_mux
XDIV vref en_b trim0_b trim1_b trim2_b trim3_b trim4_b vbias vthr vdd vss tsense_divider
XCMP sense vthr en_b cmp_out vdd vss tsense_comparator

* Estimated wire loads between the blocks
* The top level is not drawn, so these stay. Wiring inside a drawn cell comes with its extraction.
* sense runs from the leakage cell's pin past the switch to the comparator's, about 40 um of metal 2
CW_SENSE sense vss 8f
CW_GATE gate vss 4f
CW_VBIAS vbias vss 6f
CW_VTHR vthr vss 8f
CW_EN en_b vss 6f
CW_PRE pre_b vss 4f
CW_SEL sel_b vss 4f
* wide and plate run from the leakage cell to the range switches beside it
CW_WIDE wide vss 3f
CW_PLATE plate vss 3f
CW_COLD cold_b vss 4f
CW_COLDN cold_nb vss 4f
CW_PLATE_PRE plate_pre_nb vss 3f
* mirror joins the twins in the leakage, range and precharge cells to the mirror beside them
CW_MIRROR mirror vss 3f
CW_RST rst_b vss 4f
CW_TRIM0 trim0_b vss 3f
CW_TRIM1 trim1_b vss 3f
CW_TRIM2 trim2_b vss 3f
CW_TRIM3 trim3_b vss 3f
CW_TRIM4 trim4_b vss 3f
CW_OUT cmp_out vss 10f

.ends

.subckt tsense_core_buffer in out vdd vss
XN1_P mid in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XN1_N mid in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one local gate load
XN2_P out mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XN2_N out mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one local gate load
.ends

.subckt tsense_core_inverter in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a mid-rail trip point
XN out in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two local gates
.ends

.subckt tsense_core_nand a b out vdd vss
XPA out a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, as strong as the inverters'
XPB out b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
XNA out a stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, two in series
XNB stack b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second of the series pair
.ends
