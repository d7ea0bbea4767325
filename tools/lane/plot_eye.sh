#!/bin/bash
# Eye plot from a lane run
# usage: tools/lane/plot_eye.sh RUN_DIR OUT.png [TITLE]
set -euo pipefail

run=$1 out=$2 title=${3:-"eye at slicer input, tt"}
bin=${BUILD:-build}/bin
settle=8e-9

# take the centre delay from the run's own eye measurement
[ -s "$run/eye.out" ] || { echo "plot_eye: $run/eye.out is missing" >&2; exit 1; }
delay=$(awk '$1 == "eye_centre_delay_ps" { print $3 * 1e-12 }' "$run/eye.out")
[ -n "$delay" ] || { echo "plot_eye: no eye centre in $run/eye.out" >&2; exit 1; }
end=$(awk 'NR > 1 { t = $1 } END { printf "%.6e", t }' "$run/slicer.txt")

echo "plot_eye: centre $delay s, samples from $settle to $end s"
"$bin/lane_eye_plot" --table "$run/slicer.txt" --column slicer_in --sent "$run/sent.txt" \
  --from $settle --to "$end" --delay "$delay" --title "$title" --out "$out"
echo "plot_eye: wrote $out ($(stat -c %s "$out") bytes)"
