* Gate path: trim taps, threshold and the M1 gate in both phases

* Divider with the multiplexer and M1 on vbias, the comparator on vthr
XDIV vref_pin en trim0 trim1 trim2 trim3 trim4 vbias vthr vdd_dut 0 tsense_divider
XMUX gate vbias sel vdd_dut 0 tsense_gate_mux
XLEAK sense gate plate wide mirror mirror 0 tsense_leak
XPRE sense vdd_dut mirror mirror vdd_dut tsense_precharge
XCMP sense vthr en cmp_out vdd_dut 0 tsense_comparator
CW_GATE gate 0 4f $ the core's estimated gate wire
CW_VBIAS vbias 0 6f $ the core's estimated vbias wire
CW_VTHR vthr 0 8f $ the core's estimated vthr wire
CLOAD_OUT cmp_out 0 30f $ synchroniser input and route to the controller

* Supply, reference and sense held mid-discharge
VDD vdd_dut 0 {supply}
VREF vref_src 0 {vref}
RREF vref_src vref_pin 100
VSENSE sense_src 0 1.0
RSENSE sense_src sense 1k

* Controls through a driver resistance
VEN en_src 0 {supply}
REN en_src en 1k
VSEL sel_src 0 {supply}
RSEL sel_src sel 1k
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

* Range switches in the normal range: width switch off, plate held at vss, plate precharge off
* wide gets its own node, held only by the cold-range fingers, as in the core.
XRANGE sense wide plate mirror mirror mirror mirror cold cold_n plate_pre_n vdd_dut 0 tsense_range
CW_WIDE wide 0 3f $ the core's estimated wide wire
CW_PLATE plate 0 3f $ the core's estimated plate wire

* Replica mirror, released, with every twin on its input
XMIRROR mirror sense rst vdd_dut tsense_mirror
VRST rst 0 {supply}
CW_MIRROR mirror 0 3f $ the core's estimated mirror wire
VCOLD cold_src 0 0
RCOLD cold_src cold 1k
VCOLDN cold_n_src 0 {supply}
RCOLDN cold_n_src cold_n 1k
VPLATE_PRE plate_pre_src 0 {supply}
RPLATE_PRE plate_pre_src plate_pre_n 1k

.control
* Read every code in the bias phase, then the ground phase, at each temperature
foreach celsius $temperatures
  option temp = $celsius

  * Hold the mirror in reset below 25 C, and loosen the current tolerance above
  * No DC solve settles the mirror's input below 25 C, where it carries less than gmin across its
  * junctions, and what it returns is below 0.03% of M1 at Vgs = 0 at 20 C. From 25 C it runs, and
  * at 1e-18 A its input, with a few femtoamperes at 25 C, failed to converge at each point.
  if $celsius lt 25
    alter VRST dc = 0
    option abstol=1e-18
  else
    alter VRST dc = $supply
    option abstol=1e-16
  end
  alter VSEL dc = $supply
  let code = 0
  while code < 32
    let bit = code - 2 * floor(code / 2)
    alter VT0 dc = $&bit * $supply
    let bit = floor(code / 2) - 2 * floor(code / 4)
    alter VT1 dc = $&bit * $supply
    let bit = floor(code / 4) - 2 * floor(code / 8)
    alter VT2 dc = $&bit * $supply
    let bit = floor(code / 8) - 2 * floor(code / 16)
    alter VT3 dc = $&bit * $supply
    let bit = floor(code / 16)
    alter VT4 dc = $&bit * $supply
    op
    let tap_uv = 1e6 * v(vbias)
    let error_uv = 1e6 * (v(gate) - v(vbias))
    let threshold_uv = 1e6 * v(vthr)
    echo "gate_bias $celsius $&code $&tap_uv $&error_uv $&threshold_uv"
    destroy all
    let code = code + 1
  end
  alter VSEL dc = 0
  op
  let ground_uv = 1e6 * v(gate)
  echo "gate_ground $celsius $&ground_uv"
  destroy all
  echo "progress: gate path at $celsius C"
end
.endc
