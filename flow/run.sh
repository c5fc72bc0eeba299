#!/usr/bin/env bash
# Command register through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

# Check the tools
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "no stock flow in $FLOW_HOME" >&2; exit 1; }

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    LEOSET_ROOT="$root" NUM_CORES=2 "$@"
}

# Start from an empty work folder
rm -rf "$work" "$out/timing" "$out/flow.log"
mkdir -p "$out/timing"
start=$(date +%s)

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "== $stage"
  if ! orfs "$stage" >> "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "stock flow failed at $stage, see $out/flow.log" >&2
    exit 1
  fi
done
results=$work/results/sky130hd/command_register/base
logs=$work/logs/sky130hd/command_register/base

# Time the routed design one corner at a time, with the flow's own Liberty
for corner in slow fast; do
  echo "== timing $corner"
  variable=${corner^^}_LIB_FILES
  lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$lib" ] || { echo "no single Liberty file for $corner: '$lib'" >&2; exit 1; }
  if ! FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_LIB=$lib \
      FLOW_SDC=$root/flow/command_register.sdc \
      openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "$out/timing/$corner.rpt" 2>&1; then
    tail -n 30 "$out/timing/$corner.rpt" >&2
    echo "timing at $corner failed, see $out/timing/$corner.rpt" >&2
    exit 1
  fi
done
echo "flow took $(( $(date +%s) - start )) s"

# Print the figures
python3 "$root/tools/flow_report.py" "$logs/5_2_route.log" "$out/timing/slow.rpt" "$out/timing/fast.rpt"
