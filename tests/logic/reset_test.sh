#!/bin/bash
# Reset test of the Yosys netlist under Icarus
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run=${1:-$root/build/logic/reset}
mkdir -p "$run"
cd "$root"

# Synthesise with the hierarchy kept. Icarus takes minutes on a module of 50,000 cells
# and grows faster than the cell count, so a flat netlist of the whole top is far slower.
echo "reset_test: synthesising gorva_logic with Yosys into $run/gorva_logic_net.v"
sources=$(tr '\n' ' ' < rtl/sources.f)
if ! TMPDIR=/tmp yosys -q -l "$run/yosys.log" \
     -p "read_slang $sources --top gorva_logic --best-effort-hierarchy; synth -top gorva_logic; write_verilog -noattr $run/gorva_logic_net.v" \
     > "$run/yosys.out" 2>&1; then
  tail -20 "$run/yosys.out" >&2
  echo "reset_test: Yosys failed" >&2
  exit 1
fi

# compile and run the testbench
echo "reset_test: compiling the testbench with Icarus"
if ! iverilog -g2012 -o "$run/reset_tb.vvp" rtl/gorva_pkg.sv tests/logic/reset_tb.sv "$run/gorva_logic_net.v" > "$run/iverilog.out" 2>&1; then
  tail -20 "$run/iverilog.out" >&2
  echo "reset_test: iverilog failed" >&2
  exit 1
fi
echo "reset_test: running the testbench"
if ! vvp -n "$run/reset_tb.vvp" > "$run/vvp.out" 2>&1; then
  tail -20 "$run/vvp.out" >&2
  echo "reset_test: vvp failed" >&2
  exit 1
fi
grep '^reset_tb:' "$run/vvp.out"

# the count is the result
line=$(grep -E '^reset_unknowns = [0-9]+$' "$run/vvp.out" | tail -1)
if [ -z "$line" ]; then
  echo "reset_test: the testbench printed no reset_unknowns line" >&2
  exit 1
fi
echo "$line"
