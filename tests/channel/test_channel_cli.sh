#!/bin/bash
# Channel check command-line tests
# usage: tests/channel/test_channel_cli.sh CHECK_PROGRAM CASES_DIR
set -u

check=$1
cases=$2
passed=0
failed=0

# Expect exit code 1 and no figures
refuse() {
  local name=$1
  shift
  local output status
  output=$("$check" "$@" 2>&1)
  status=$?
  if [ "$status" -eq 1 ] && ! grep -q " = " <<< "$output"; then
    echo "  ok    $name ($(tail -1 <<< "$output"))"
    passed=$((passed + 1))
  else
    echo "  FAIL  $name: exit $status"
    echo "$output" | sed 's/^/        /'
    failed=$((failed + 1))
  fi
}

echo "channel_check command line"
refuse "missing AC file" "$cases/channel_missing_ac.txt" "$cases/channel_truncated_tran.txt"
refuse "garbled AC file" "$cases/channel_garbled_ac.txt" "$cases/channel_truncated_tran.txt"
refuse "missing transient file" "$cases/channel_good_ac.txt" "$cases/channel_missing_tran.txt"
refuse "truncated transient file" "$cases/channel_good_ac.txt" "$cases/channel_truncated_tran.txt"
refuse "files given in the wrong order" "$cases/channel_truncated_tran.txt" "$cases/channel_good_ac.txt"

# Expect a usage error without both files
if "$check" "$cases/channel_good_ac.txt" > /dev/null 2>&1; then
  echo "  FAIL  one argument was accepted"
  failed=$((failed + 1))
else
  echo "  ok    one argument is refused"
  passed=$((passed + 1))
fi

echo "test_channel_cli: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
