#!/bin/bash
# Controller flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/tsense_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane

# Yosys's abc can hang under a long TMPDIR
export TMPDIR=/tmp

# Start afresh
rm -rf "$work"
mkdir -p "$work/sta"
cd "$work"

# Run the stock flow step by step
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      "$step" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: $step failed, see $work/flow.log" >&2
    exit 1
  fi
done

# Time the final design one corner at a time: slow with maximum RC, fast with minimum
time_corner() {
  echo "flow: timing at the $1 corner"
  FINAL_ODB=$results/6_final.odb FINAL_SDC=$results/6_final.sdc \
  CORNER_LIB=$lib/$2 CORNER_RCX=$rcx/$3 CORNER_SPEF=$work/sta/$1.spef \
    openroad -exit -no_init "$root/flow/corner_slack.tcl" > "$work/sta/$1.log" 2>&1 || {
      tail -n 30 "$work/sta/$1.log"
      echo "flow: timing at the $1 corner failed" >&2
      exit 1
    }
}
time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# Print the figures
python3 "$root/flow/flow_figures.py" "$work/logs/sky130hd/tsense_ctrl/base/5_2_route.json" \
  "$work/sta/slow.log" "$work/sta/fast.log"
