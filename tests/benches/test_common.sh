#!/bin/bash
# Shared bench helpers
# usage: tests/benches/test_common.sh
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
source "$root/benches/common.sh"

source "$(dirname "$0")/../report.sh"

# Run a script with SIGNOFF_DIR and one setting, and none of the corner's variables, so a script
# that lets the setting through stops at once on something else.
refused() {
  local setting=$1 script=$2
  shift 2
  local clean=()
  for name in "${figure_settings[@]}"; do
    clean+=(-u "$name")
  done
  (cd "$root" && env "${clean[@]}" -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_CORNER -u SIGNOFF_VDD \
    SIGNOFF_DIR="$scratch/work" "$setting=4" bash "$root/$script" "$@") > "$scratch/out" 2> "$scratch/err"
  local status=$?
  [ $status -ne 0 ] && [ "$(wc -l < "$scratch/err")" = 1 ] && grep -q "$setting is set" "$scratch/err" &&
    [ ! -s "$scratch/out" ]
}

echo "test_common: the shared check"
(SIGNOFF_DIR=$scratch LANE_WORDS=4 refuse_settings lane) 2> "$scratch/err"
[ $? -ne 0 ] && grep -q "^lane: LANE_WORDS is set" "$scratch/err"
report "LANE_WORDS is refused under sign-off" $?
(unset SIGNOFF_DIR; LANE_WORDS=4 refuse_settings lane)
report "LANE_WORDS is taken outside sign-off" $?
(SIGNOFF_DIR=$scratch RX_DELAY_STRIDE=4 refuse_settings rx_delay_table RX_DELAY_TMAX)
report "a called script takes its caller's RX_DELAY_STRIDE" $?
(SIGNOFF_DIR=$scratch RX_DELAY_TMAX= refuse_settings rx_delay_table RX_DELAY_TMAX) 2> /dev/null
[ $? -ne 0 ]
report "an empty setting is refused too" $?

echo "test_common: every setting that the benches read is listed"
for name in $(cd "$root" && grep -oh '\${[A-Z_][A-Z0-9_]*:-' benches/*.sh benches/*/*.sh benches/ngrun | sort -u); do
  name=${name#\$\{}
  name=${name%:-}
  case $name in
    SIGNOFF_*|BUILD|PDK_ROOT) continue ;;
  esac
  [[ " ${figure_settings[*]} " == *" $name "* ]]
  report "$name is listed" $?
done

echo "test_common: every bench refuses every setting"
for script in benches/lane.sh benches/model.sh benches/driver.sh benches/clock.sh; do
  for setting in "${figure_settings[@]}"; do
    refused "$setting" "$script"
    report "$script refuses $setting" $?
  done
done

echo "test_common: called scripts refuse the settings no caller makes"
for setting in MODEL_TABLES_DAC_EVERY MODEL_TABLES_SEEDS MODEL_TABLES_RX_TMAX; do
  refused "$setting" benches/model_tables.sh "$scratch/tables"
  report "benches/model_tables.sh refuses $setting" $?
done
refused RX_DELAY_TMAX benches/clock/rx_delay_table.sh "$scratch/rx"
report "benches/clock/rx_delay_table.sh refuses RX_DELAY_TMAX" $?
refused WIRE_SCALE benches/ngrun nokit "$scratch/none.sp" "$scratch/ngrun"
report "benches/ngrun refuses WIRE_SCALE" $?

# print the held-stage offset for the given lines, or nothing when the function fails
hold_figure() {
  printf "%s" "$1" | hold_offset_mv 2>/dev/null | awk '$1 == "noise_hold_offset_mv" {print $3}'
}

echo "test_common: held-stage offset from the crossing level"
# inverters 20 mV above a crossing at 0.330 V, amplifier 4 mV below 0.310 V
small="amp 0.306 0.306 0.309 0.311"$'\n'
large="inv 0.350 0.349 0.330 0.330"$'\n'
[ "$(hold_figure "$small$large")" = 20.000 ]
report "worst of two stages is 20 mV" $?
[ "$(hold_figure "$large$small")" = 20.000 ]
report "same worst in the other order" $?
[ "$(hold_figure "out 0.306 0.318 0.310 0.306"$'\n')" = 10.000 ]
report "the worse node of a pair is taken, 10 mV on the n side" $?
[ "$(hold_figure "out 0.318 0.306 0.310 0.306"$'\n')" = 10.000 ]
report "the worse node of a pair is taken, 10 mV on the p side" $?
[ "$(hold_figure "out 0.290 0.290 0.300 0.320"$'\n')" = 20.000 ]
report "the crossing level is the mean of rise and fall, 20 mV" $?
for input in "amp 0.306 0.309 0.311"$'\n' "amp 0.306 x 0.309 0.311"$'\n' ""; do
  ! printf "%s" "$input" | hold_offset_mv > /dev/null 2>&1
  report "refuses '${input%$'\n'}'" $?
done

if [ $failures -ne 0 ]; then
  echo "test_common: $failures failed"
  exit 1
fi
echo "test_common: all passed"
