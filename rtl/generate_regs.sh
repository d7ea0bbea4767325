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

# register block with a flat APB3 port, for Icarus and the flow
echo "generate_regs: register block into $out"
"$venv/bin/peakrdl" regblock rtl/gorva_regs.rdl -o "$out" \
  --cpuif apb3-flat --default-reset arst_n --addr-width 12

# C header for the model and its tests
echo "generate_regs: C header into $out/gorva_regs.h"
"$venv/bin/peakrdl" c-header rtl/gorva_regs.rdl -o "$out/gorva_regs.h"

# table in the logic's user guide
"$venv/bin/python" rtl/regs_markdown.py rtl/gorva_regs.rdl "$readme"
