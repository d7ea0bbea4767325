#!/bin/bash
# Slicer trim command-line checks
set -u
tool=$1/slicer_trim
cases=$2
failures=0

# figures from the known case
echo "test_slicer_cli: known case"
out=$("$tool" "$cases/slicer_trim_known.txt" 2>/dev/null)
for line in "slicer_trim_reversals = 0" "slicer_trim_step_max_mv = 12.000" "slicer_trim_range_mv = 50.60"; do
  if grep -qx "$line" <<< "$out"; then
    echo "pass $line"
  else
    echo "FAIL expected '$line'"
    failures=$((failures + 1))
  fi
done

# refused inputs print no figure and exit non-zero
for name in garbled edge absent; do
  if out=$("$tool" "$cases/slicer_trim_$name.txt" 2>/dev/null); then
    echo "FAIL $name case exited 0"
    failures=$((failures + 1))
  elif [ -n "$out" ]; then
    echo "FAIL $name case printed figures"
    failures=$((failures + 1))
  else
    echo "pass $name case refused"
  fi
done
if "$tool" > /dev/null 2>&1; then
  echo "FAIL no argument exited 0"
  failures=$((failures + 1))
fi

echo "test_slicer_cli: $failures failed"
[ $failures -eq 0 ]
