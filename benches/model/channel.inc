* Leakage device and precharge switch: sense current against gate, sense and temperature

* Leakage device with the precharge switch off, and the range switches in the normal range
XLEAK sense gate 0 0 0 tsense_leak
XRANGE sense 0 0 0 vdd_dut vdd_dut vdd_dut 0 tsense_range
XPRE sense pre_n vdd_dut tsense_precharge
VDD vdd_dut 0 {supply}
VPRE pre_n 0 {supply}
VGATE gate 0 0
VSENSE sense 0 1.0

.control
* Sweep sense at each gate level and temperature
* The first gate level, far below threshold, leaves only the current that does not follow the gate.
foreach celsius $temperatures
  option temp = $celsius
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
