* Leakage device and precharge switch: sense current against gate, sense and temperature

* Leakage device with the precharge switch off
XLEAK sense gate plate wide mirror mirror 0 tsense_leak
XPRE sense pre_n mirror mirror vdd_dut tsense_precharge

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

VDD vdd_dut 0 {supply}
VPRE pre_n 0 {supply}
VGATE gate 0 0
VSENSE sense 0 1.0

.control
* Sweep sense at each gate level and temperature
* The first gate level, far below threshold, leaves only the current that does not follow the gate.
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
  let index = 0
  foreach level $gate_levels
    alter VGATE dc = $level
    dc VSENSE $sense_low $sense_high $sense_step
    let current = -i(VSENSE)
    wrdata channel_{$celsius}_{$&index}.txt current
    destroy all
    let index = index + 1
  end
  echo "progress: channel at $celsius C"
end
.endc
