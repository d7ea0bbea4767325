#!/bin/bash
# Logic bench: the Verilated training logic closed around the model, then the reset test
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
build=${BUILD:-build}
dir=${SIGNOFF_DIR:-$root/$build/logic_bench}

fail() {
  echo "logic: $*" >&2
  exit 1
}

mkdir -p "$dir" || fail "cannot make $dir"

# check the bench program is built
[ -x "$build/bin/gorva_logic_bench" ] || fail "$build/bin/gorva_logic_bench is not built (make tools)"

# Take the typical tables kept in the tree (block runs at tt, remade by their make.sh), so the
# cases do not follow the circuits of the day.
tables=tests/cases/model_typical
[ -f "$tables/pulse.txt" ] || fail "$tables holds no block-run tables"
echo "logic: training cases on the tables in $tables" >&2

# run the cases, progress on stderr
"$build/bin/gorva_logic_bench" --tables "$tables" > "$dir/cases.out"
status=$?
cat "$dir/cases.out"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$dir/cases.out" | tail -1)
[ -n "$failures" ] || fail "the bench program printed no failures line (exit $status)"
[ "$status" = 0 ] || fail "the bench program stopped (exit $status)"

# pass the reset test's figure through
[ -f tests/logic/reset_test.sh ] || fail "tests/logic/reset_test.sh is missing"
echo "logic: reset test" >&2
bash tests/logic/reset_test.sh "$dir/reset" > "$dir/reset.out"
status=$?
grep -v -E '^reset_unknowns = ' "$dir/reset.out" >&2
line=$(grep -E '^reset_unknowns = [0-9]+$' "$dir/reset.out" | tail -1)
[ -n "$line" ] || fail "the reset test printed no reset_unknowns line (exit $status)"
echo "$line"
[ "$status" = 0 ] || fail "the reset test failed (exit $status)"
