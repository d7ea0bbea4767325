#!/bin/bash
# Threshold DAC, every code of the three outputs
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/common.sh"

# check the environment from the sign-off command
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
  if [ -z "${!name:-}" ]; then
    echo "dac: $name is not set" >&2
    exit 2
  fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -r "$file" ] || { echo "dac: cannot read $file" >&2; exit 2; }
done
mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"
echo "dac: corner ${SIGNOFF_CORNER:-unknown}, vdd ${SIGNOFF_VDD:-unknown}, in $SIGNOFF_DIR" >&2

# lay out the run folder the way benches/ngrun does
[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
[ "$SIGNOFF_NETLIST" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice
write_spiceinit .
cp "$root/benches/dac/sweep.sp" sweep.sp
rm -f sweep.txt

# set every code on every output, one operating point each
echo "dac: 512 operating points, three outputs each" >&2
if ! ngspice -b sweep.sp > sweep.log 2>&1; then
  tail -20 sweep.log >&2
  echo "dac: ngspice failed" >&2
  exit 1
fi
if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find|singular" sweep.log; then
  grep -i -E "^error|fatal|aborted|timestep too small|could not find|singular" sweep.log | head -5 >&2
  echo "dac: errors in sweep.log" >&2
  exit 1
fi
[ -s sweep.txt ] || { echo "dac: no sweep output" >&2; exit 1; }

# turn the sweep into output, code and volts, undoing the per-output code offset
awk -f "$root/benches/dac/codes.awk" sweep.txt > codes.txt
echo "dac: $(wc -l < codes.txt) samples" >&2

# measure the steps and the span
awk -f "$root/benches/dac/steps.awk" codes.txt
