#!/bin/bash
# Size check and sizer cases
set -u

bin=${1:?usage: tests/sizer/cases.sh BIN_FOLDER}
cases=$(cd "$(dirname "$0")/../cases" && pwd)
log=$(mktemp)
trap 'rm -f "$log"' EXIT
failures=0

# run one case and compare its exit status with the expected one
expect() {
  local want=$1 name=$2
  shift 2
  "$@" > "$log" 2>&1
  local status=$?
  if { [ "$want" = pass ] && [ $status -eq 0 ]; } || { [ "$want" = fail ] && [ $status -ne 0 ]; }; then
    echo "sizer_cases: $name: $want as expected"
  else
    echo "sizer_cases: FAIL $name: expected $want, exit status $status"
    sed 's/^/  /' "$log"
    failures=$((failures + 1))
  fi
}

# report must name the device that differs
expect_text() {
  local name=$1 text=$2
  if grep -q -- "$text" "$log"; then
    echo "sizer_cases: $name: names '$text'"
  else
    echo "sizer_cases: FAIL $name: output does not name '$text'"
    failures=$((failures + 1))
  fi
}

check=$bin/gorva_sizecheck
expect pass "sizes that agree" "$check" "$cases/sizer_agree.txt" "$cases/sizer_block.sp"
expect fail "one fin more" "$check" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect_text "one fin more" "sizer_case nload: netlist nfin=4, sizer nfin=5"
expect fail "one fin more at half weight" "$check" "$cases/sizer_off_by_one_half.txt" "$cases/sizer_block.sp"
expect_text "one fin more at half weight" "sizer_case(weight=0.5) nload: netlist nfin=2, sizer nfin=3"
expect fail "device missing from the sizer" "$check" "$cases/sizer_missing_device.txt" "$cases/sizer_block.sp"
expect_text "device missing from the sizer" "ntail"
expect fail "sizer device missing from the netlist" "$check" "$cases/sizer_extra_device.txt" "$cases/sizer_block.sp"
expect_text "sizer device missing from the netlist" "nextra"
expect pass "nested sizes that agree" "$check" "$cases/sizer_nested.txt" "$cases/sizer_nested.sp"
expect fail "nested switch one fin more" "$check" "$cases/sizer_nested_off_by_one.txt" "$cases/sizer_nested.sp"
expect_text "nested switch one fin more" "sizer_nested xinv.xdown.n1: netlist nfin=3, sizer nfin=4"
expect pass "helper beside the block" "$check" "$cases/sizer_helper.txt" "$cases/sizer_helper.sp"
expect pass "subcircuit selected in a level file" "$check" "$cases/sizer_selected.txt" "$cases/sizer_helper.sp:sizer_helper_switch"
expect_text "subcircuit selected in a level file" "sizer_helper_switch: 1 devices, 0 differences"
expect fail "unselected block of a level file" "$check" "$cases/sizer_helper.txt" "$cases/sizer_helper.sp:sizer_helper_switch"
expect_text "unselected block of a level file" "sizer_helper_switch: 1 devices and none in the sizer output"
expect fail "selected subcircuit that is not in the file" "$check" "$cases/sizer_selected.txt" "$cases/sizer_helper.sp:sizer_absent"
expect_text "selected subcircuit that is not in the file" "no subcircuit sizer_absent"
expect fail "multiplier on an instance" "$check" "$cases/sizer_agree.txt" "$cases/sizer_instance_m.sp"
expect fail "garbled fin count" "$check" "$cases/sizer_garbled.txt" "$cases/sizer_block.sp"
expect fail "garbled sizer line" "$check" "$cases/sizer_garbled_fields.txt" "$cases/sizer_block.sp"
expect fail "netlist with no .ends" "$check" "$cases/sizer_agree.txt" "$cases/sizer_no_ends.sp"
expect fail "device with no nfin" "$check" "$cases/sizer_agree.txt" "$cases/sizer_no_nfin.sp"
expect fail "half a fin" "$check" "$cases/sizer_half_fin.txt" "$cases/sizer_half_fin.sp"
expect fail "missing netlist" "$check" "$cases/sizer_agree.txt" "$cases/sizer_absent.sp"
expect fail "missing sizes" "$check" "$cases/sizer_absent.txt" "$cases/sizer_block.sp"
expect fail "empty sizes" "$check" /dev/null "$cases/sizer_block.sp"
expect fail "no netlist" "$check" "$cases/sizer_agree.txt"

# listed misses
listed="$check --listed-misses"
expect pass "listed miss that matches" $listed "$cases/sizer_listed_one.txt" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect_text "listed miss that matches" "sizer_case nload: listed miss, netlist nfin=4, sizer nfin=5"
expect_text "listed miss that matches" "PASS.* apart from 1 listed misses"
expect pass "two listed misses at both weights" $listed "$cases/sizer_listed_both.txt" "$cases/sizer_off_by_one_both.txt" "$cases/sizer_block.sp"
expect_text "two listed misses at both weights" "apart from 2 listed misses"
expect fail "new difference beside a listed miss" $listed "$cases/sizer_listed_one.txt" "$cases/sizer_off_by_one_both.txt" "$cases/sizer_block.sp"
expect_text "new difference beside a listed miss" "sizer_case(weight=0.5) nload: netlist nfin=2, sizer nfin=3$"
expect fail "difference with an empty list" $listed "$cases/sizer_listed_empty.txt" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect_text "difference with an empty list" "sizer_case nload: netlist nfin=4, sizer nfin=5$"
expect fail "stale listed line" $listed "$cases/sizer_listed_one.txt" "$cases/sizer_agree.txt" "$cases/sizer_block.sp"
expect_text "stale listed line" "line 2, sizer_case nload 4 5: stale"
expect fail "listed with other numbers" $listed "$cases/sizer_listed_other_numbers.txt" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect_text "listed with other numbers" "but listed as 4 and 6 on line 2"
expect pass "nested listed miss" $listed "$cases/sizer_listed_nested.txt" "$cases/sizer_nested_off_by_one.txt" "$cases/sizer_nested.sp"
expect fail "listed block not checked" $listed "$cases/sizer_listed_unchecked.txt" "$cases/sizer_nested_off_by_one.txt" "$cases/sizer_nested.sp"
expect_text "listed block not checked" "sizer_case nload 4 5: stale"
expect fail "garbled listed fin count" $listed "$cases/sizer_listed_garbled.txt" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect fail "listed line with no reason" $listed "$cases/sizer_listed_no_reason.txt" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect fail "device listed twice" $listed "$cases/sizer_listed_twice.txt" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect fail "listed with equal fin counts" $listed "$cases/sizer_listed_equal.txt" "$cases/sizer_agree.txt" "$cases/sizer_block.sp"
expect fail "missing list" $listed "$cases/sizer_listed_absent.txt" "$cases/sizer_off_by_one.txt" "$cases/sizer_block.sp"
expect fail "list option with no sizes" $listed "$cases/sizer_listed_one.txt"

sizer=$bin/gorva_sizer
expect pass "sizer on the known-answer kit" "$sizer" --tables "$cases/sizer_kit_full"
while read -r block device fins; do
  case $block in ''|'#'*) continue ;; esac
  if awk -v want="$block $device $fins  #" 'index($0, want) == 1 { found = 1 } END { exit !found }' "$log"; then
    echo "sizer_cases: known answer $block $device $fins"
  else
    echo "sizer_cases: FAIL known answer $block $device $fins, got: $(grep -F -- "$block $device " "$log" | head -1)"
    failures=$((failures + 1))
  fi
done < "$cases/sizer_kit_full_expected.txt"
expect fail "sizer with no tables" "$sizer" --tables "$cases/sizer_kit_absent"
expect fail "sizer with garbled tables" "$sizer" --tables "$cases/sizer_kit_garbled"
expect fail "sizer with garbled targets" "$sizer" --tables "$cases/sizer_kit" --targets "$cases/sizer_targets_garbled.csv"

if [ $failures -ne 0 ]; then
  echo "sizer_cases: $failures cases failed"
  exit 1
fi
echo "sizer_cases: all cases passed"
