# Pass and fail lines of the shell tests. A test sources this file, calls report NAME STATUS for
# each case, and fails at its end when failures is not 0.
failures=0

report() {
  if [ "$2" = 0 ]; then
    echo "  pass: $1"
  else
    echo "  FAIL: $1"
    failures=$((failures + 1))
  fi
}
