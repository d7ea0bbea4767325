#!/bin/bash
# Driver bench exit status
# usage: tests/benches/test_driver_bench.sh BIN_DIR
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$(cd "${1:?usage: test_driver_bench.sh BIN_DIR}" && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

source "$(dirname "$0")/../report.sh"

for tool in unit_segments driver_figures driver_levels; do
  [ -x "$bin/$tool" ] || { echo "test_driver_bench: $bin/$tool is not built" >&2; exit 1; }
done

# Lay out a project root that runs the real bench script with stand-ins for ngspice, the model's block
# runs and the model. FAKE_SIMULATION, FAKE_TABLES and FAKE_MODEL choose how each stand-in behaves.
project=$scratch/project
mkdir -p "$project/benches" "$project/build/bin" "$project/tools"
ln -s "$root/benches/common.sh" "$project/benches/common.sh"
ln -s "$root/benches/driver" "$project/benches/driver"
ln -s "$root/circuits" "$project/circuits"
for tool in unit_segments driver_figures driver_levels; do
  ln -s "$bin/$tool" "$project/build/bin/$tool"
done

# ngspice: ideal levels for every point a deck asks for, and a known wave for every transient. The
# known waves step at 200 ps and the bench measures from -150 ps, so they are moved 350 ps earlier.
cat > "$project/tools/ngspice" <<'FAKE'
#!/bin/bash
deck=${@: -1}
case ${FAKE_SIMULATION:-pass} in
  exit) echo "fake ngspice: stopped"; exit 1 ;;
  error) echo "Error: fake ngspice could not find a model"; exit 0 ;;
esac
earlier() { awk '{ $1 = sprintf("%.6e", $1 - 350e-12); print }' "$1" > "$2"; }
wave=$(sed -n 's/^wrdata \([a-z_0-9]*\.txt\) v(pin)$/\1/p' "$deck")
if [ -n "$wave" ]; then
  earlier "$FAKE_CASES/driver_wave_known.txt" "$wave"
elif grep -q '^wrdata merged_wave.txt' "$deck"; then
  earlier "$FAKE_CASES/driver_merged_wave.txt" merged_wave.txt
else
  sed -n 's/^echo "\([0-9]*\) \([0-9]*\) \([0-3]\) .*>> \([a-z_]*\.txt\)$/\1 \2 \3 \4/p' "$deck" |
    while read -r weight pull symbol out; do
      awk -v w="$weight" -v p="$pull" -v s="$symbol" 'BEGIN { printf "%s %s %s %.6f %.6e\n", w, p, s, s * 0.7 / 6, s * 1e-3 }' >> "$out"
    done
fi
echo "fake ngspice: $deck done"
FAKE
cat > "$project/benches/model_tables.sh" <<'FAKE'
#!/bin/bash
[ "${FAKE_TABLES:-pass}" = pass ] || { echo "fake model_tables: stopped" >&2; exit 1; }
echo "fake model_tables: done"
FAKE
cat > "$project/build/bin/gorva_model" <<'FAKE'
#!/bin/bash
[ "${FAKE_MODEL:-pass}" = pass ] || { echo "fake gorva_model: stopped" >&2; exit 1; }
printf 'level_fail = 0\nlevel_ratio_model = 0.9900\nlevel_trim = 136\n'
FAKE
chmod +x "$project/tools/ngspice" "$project/benches/model_tables.sh" "$project/build/bin/gorva_model"
touch "$project/header.spice" "$project/cells.spice"

# run the bench with one stand-in set to fail, leaving the exit status in $status
source "$root/benches/common.sh"
clean=()
for name in "${figure_settings[@]}"; do
  clean+=(-u "$name")
done
run_bench() {
  local name=$1
  shift
  rm -rf "$scratch/work"
  (cd "$project" && env "${clean[@]}" PATH="$project/tools:$PATH" PDK_ROOT="${PDK_ROOT:-/nokit}" BUILD=build \
    FAKE_CASES="$root/tests/cases" SIGNOFF_DIR="$scratch/work" SIGNOFF_HEADER="$project/header.spice" SIGNOFF_NETLIST="$project/cells.spice" \
    SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 "$@" bash "$root/benches/driver.sh") > "$scratch/$name.out" 2> "$scratch/$name.err"
  status=$?
}

echo "test_driver_bench: every run and the loop succeed"
run_bench pass
report "the bench exits 0" $status
grep -q '^rlm = ' "$scratch/pass.out"
report "the bench prints rlm" $?

echo "test_driver_bench: a failed run or loop stops the bench"
for case in FAKE_SIMULATION=exit FAKE_SIMULATION=error FAKE_TABLES=fail FAKE_MODEL=fail; do
  run_bench "${case%=*}" "$case"
  [ $status -ne 0 ]
  report "$case: the bench exits non-zero ($status)" $?
  ! grep -q '^rlm = ' "$scratch/${case%=*}.out"
  report "$case: no rlm is printed" $?
done
grep -q '^deemphasis_code12_db = ' "$scratch/FAKE_MODEL.out"
report "a failed loop still prints the figures measured before it" $?

if [ $failures -ne 0 ]; then
  echo "test_driver_bench: $failures failed"
  exit 1
fi
echo "test_driver_bench: all passed"
