#!/bin/bash
# Generate the register block, its C header and its table from rtl/gorva_regs.rdl
set -euo pipefail

cd "$(dirname "$0")/.."
venv=${PEAKRDL_VENV:-${BUILD:-build}/peakrdl}
out=${1:-rtl/generated}
readme=${2:-rtl/README.md}

# check the generator
if [ ! -x "$venv/bin/peakrdl" ]; then
  echo "generate_regs: $venv/bin/peakrdl is missing, run scripts/install_deps.sh" >&2
  exit 1
fi
mkdir -p "$out"

# take the phase code width from the logic's package
phase_bits=$(sed -n 's/^ *localparam int PHASE_BITS *= *\([0-9][0-9]*\);.*/\1/p' rtl/gorva_pkg.sv)
if [ -z "$phase_bits" ]; then
  echo "generate_regs: no PHASE_BITS in rtl/gorva_pkg.sv" >&2
  exit 1
fi
echo "generate_regs: PHASE_BITS = $phase_bits"

# register block with a flat APB3 port, for Icarus and the flow
echo "generate_regs: register block into $out"
"$venv/bin/peakrdl" regblock rtl/gorva_regs.rdl -D PHASE_BITS="$phase_bits" -o "$out" \
  --cpuif apb3-flat --default-reset arst_n --addr-width 12

# C header for the model and its tests
echo "generate_regs: C header into $out/gorva_regs.h"
"$venv/bin/peakrdl" c-header rtl/gorva_regs.rdl -D PHASE_BITS="$phase_bits" -o "$out/gorva_regs.h"

# table in the logic's user guide
"$venv/bin/python" rtl/regs_markdown.py rtl/gorva_regs.rdl "$readme" PHASE_BITS="$phase_bits"
