#!/bin/bash
# Model bench: block runs at the corner, then training and a long PRBS7 run on 16 lanes
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source benches/common.sh
refuse_settings model
build=${BUILD:-build}

fail() {
  echo "model: $*" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
dir=$SIGNOFF_DIR
mkdir -p "$dir" || fail "cannot make $dir"
echo "model: corner ${SIGNOFF_CORNER:-unknown}, vdd ${SIGNOFF_VDD:-unknown} V, in $dir" >&2

# check the model and the block-run tools are built
for tool in gorva_model model_tables; do
  [ -x "$build/bin/$tool" ] || fail "$build/bin/$tool is not built (make tools)"
done

# make every table at this corner with the random terms, figures through and progress aside
RX_DELAY_STRIDE=4 bash benches/model_tables.sh --random "$dir/tables" > "$dir/tables.out"
status=$?
grep -E '^[a-z0-9_]+ = ' "$dir/tables.out"
grep -v -E '^[a-z0-9_]+ = ' "$dir/tables.out" >&2
[ "$status" = 0 ] || fail "benches/model_tables.sh failed (exit $status)"
grep -q -E '^rx_random_jitter_included = [01]$' "$dir/tables.out" ||
  fail "the tables do not say whether the receive random jitter is included"

# train 16 lanes through the logic and run the long PRBS7
symbols=${MODEL_SYMBOLS:-1000000}
"$build/bin/gorva_model" --tables "$dir/tables" --lanes 16 --symbols "$symbols" --seed 1 \
  --bathtub "$dir/bathtub.txt" --write-codes "$dir/codes.sh" > "$dir/model.out"
status=$?
cat "$dir/model.out"
[ "$status" = 0 ] || fail "gorva_model failed (exit $status)"
grep -q '^trained_lanes = ' "$dir/model.out" || fail "gorva_model printed no training result"
grep -q '^symbol_errors = ' "$dir/model.out" || fail "gorva_model printed no symbol count"
grep -q '^random_jitter_terms = 1$' "$dir/model.out" || fail "gorva_model ran without the random jitter terms"
