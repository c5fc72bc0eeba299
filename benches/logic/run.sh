#!/usr/bin/env bash
# Command register benches in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

out="${SIGNOFF_DIR:-build/logic}"
cells="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
netlist=build/synth/command_register.v
mkdir -p "$out"

# Refuse a missing or stale gate netlist
for file in model/leoset.sv "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done
for source in rtl/command_register.sv synth/command_register.tcl; do
  [ "$netlist" -nt "$source" ] || { echo "$netlist is older than $source: run make synth" >&2; exit 1; }
done

# Run one bench, keeping its log
run() {
  local name=$1
  shift
  echo "compiling $name"
  iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; echo "$name did not compile" >&2; exit 1; }
  echo "running $name"
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 \
    || { tail -n 20 "$out/$name.log" >&2; echo "$name stopped with an error" >&2; exit 1; }
  grep -v -E '^[A-Za-z_][A-Za-z0-9_]* *=' "$out/$name.log" || true
}

run bench model/leoset.sv rtl/command_register.sv benches/logic/command_register_tb.sv
run reset_rtl rtl/command_register.sv benches/logic/reset_tb.sv
run reset_gates -DFUNCTIONAL -DUNIT_DELAY=#1 "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  benches/logic/reset_tb.sv

# Read the counts last
python3 tools/logic_figures.py failures "logic bench finished" "$out/bench.log"
python3 tools/logic_figures.py unknown_outputs "reset test finished" "$out/reset_rtl.log" "$out/reset_gates.log"
