#!/bin/bash
# Package channel runs and check
# usage: channel/run_channel.sh CHECK_PROGRAM RUNDIR
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 CHECK_PROGRAM RUNDIR" >&2
  exit 2
fi
check=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
rundir=$2
here=$(cd "$(dirname "$0")" && pwd)

# Lay out the run folder
mkdir -p "$rundir"
cp "$here/channel3.sp" "$here/channel_ac.sp" "$here/channel_tran.sp" "$rundir/"
rm -f "$rundir/channel_ac.txt" "$rundir/channel_tran.txt"
echo "set num_threads=1" > "$rundir/.spiceinit"
cd "$rundir"

# Run both decks
for deck in channel_ac channel_tran; do
  echo "run_channel: ngspice $deck.sp in $rundir"
  if ! ngspice -b "$deck.sp" > "$deck.log" 2>&1; then
    tail -20 "$deck.log"
    echo "run_channel: ngspice failed on $deck.sp" >&2
    exit 1
  fi

  # Catch aborted runs, which can still exit 0
  if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find|no such" "$deck.log"; then
    grep -i -E "^error|fatal|aborted|timestep too small|could not find|no such" "$deck.log" | head -5
    echo "run_channel: errors in $deck.log" >&2
    exit 1
  fi
done

# Measure
echo "run_channel: checking loss, crosstalk and pulse response"
"$check" channel_ac.txt channel_tran.txt
