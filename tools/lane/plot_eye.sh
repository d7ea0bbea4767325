#!/bin/bash
# Eye plot from a lane run
# usage: tools/lane/plot_eye.sh RUN_DIR OUT.png [TITLE]
set -euo pipefail

run=$1 out=$2 title=${3:-"eye at slicer input, tt"}
python=${PLOT_PYTHON:-/usr/bin/python3}

# take the centre delay from the run's own eye measurement
[ -s "$run/eye.out" ] || { echo "plot_eye: $run/eye.out is missing" >&2; exit 1; }
for file in slicer.txt sent.txt compare.out; do
  [ -s "$run/$file" ] || { echo "plot_eye: $run/$file is missing" >&2; exit 1; }
done
delay=$(awk '$1 == "eye_centre_delay_ps" && $2 == "=" { print $3 * 1e-12 }' "$run/eye.out")
[ -n "$delay" ] || { echo "plot_eye: no eye centre in $run/eye.out" >&2; exit 1; }
from=$(awk '$1 == "compare_from_ns" && $2 == "=" { printf "%.4e", $3 * 1e-9 }' "$run/compare.out")
[ -n "$from" ] || { echo "plot_eye: no compare_from_ns in $run/compare.out" >&2; exit 1; }
end=$(awk 'NR > 1 { t = $1 } END { printf "%.6e", t }' "$run/slicer.txt")

echo "plot_eye: centre $delay s, samples from $from to $end s, as compared"
"$python" "$(dirname "$0")/plot_eye.py" --table "$run/slicer.txt" --column slicer_in --sent "$run/sent.txt" \
  --from "$from" --to "$end" --delay "$delay" --title "$title" --out "$out"
