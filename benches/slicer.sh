#!/bin/bash
# Slicer sign-off bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/common.sh"
source "$root/benches/slicer/pins.sh"
build=${BUILD:-build}
[[ $build == /* ]] || build=$root/$build
tool=$build/bin/slicer_trim

fail() {
  echo "slicer: $*" >&2
  exit 1
}

# check the environment from the sign-off command
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
  [ -n "${!name:-}" ] || { echo "slicer: $name is not set" >&2; exit 2; }
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -r "$file" ] || { echo "slicer: cannot read $file" >&2; exit 2; }
done
[ -x "$tool" ] || { echo "slicer: $tool is not built (make tools)" >&2; exit 2; }
ports="in ref clk trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 unit1 unit2 unit3 unitb1 unitb2 unitb3 cal q qb vdd vss"
found=$(awk 'tolower($1) == ".subckt" && $2 == "strongarm_slicer" { p = 1; $1 = $2 = ""; print; next }
  p && /^\+/ { sub(/^\+/, ""); print; next } { p = 0 }' "$SIGNOFF_NETLIST" | xargs)
[ "$found" = "$ports" ] || fail "strongarm_slicer in $SIGNOFF_NETLIST has ports '$found', expected '$ports'"
mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"
echo "slicer: corner ${SIGNOFF_CORNER:-unknown}, vdd $SIGNOFF_VDD, in $SIGNOFF_DIR" >&2

# lay out the run folder the way benches/ngrun does
[ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
[ "$SIGNOFF_NETLIST" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice
write_spiceinit .
ticks=$(getconf CLK_TCK)
children_cpu() { awk '{ print $16 + $17 }' /proc/$$/stat; }
start_cpu=$(children_cpu)

# Take both codes of every carry of the low four bits in each half at both thresholds, and the top
# threshold's ends for the range and its largest step. Codes 0 and 63 trip furthest out, so their
# window is twice as wide, which costs them half the resolution. One deck a carry runs about a
# quarter faster than one deck of every slicer.
carries="1 3 7 15 31 33 35 39 47"
groups=()
for code in $carries; do groups+=("$code $((code + 1))"); done
groups+=("0 62 63")
rm -f trips.txt
echo "threshold code low_mv high_mv edge_low_mv edge_high_mv" > trips.txt
for group in "${groups[@]}"; do
  slicers="" names="" fractions="" windows="" count=0
  for threshold in bottom top; do
    [ $threshold = bottom ] && fraction=0.0833 || fraction=0.4167
    for code in $group; do
      window=0.128
      case $code in
        0|63) [ $threshold = top ] && window=0.256 || continue ;;
        62) [ $threshold = top ] || continue ;;
      esac
      name=${threshold}_$code
      slicers+="Vin_$name in_$name 0 dc 0"$'\n'
      slicers+="X$name in_$name $threshold clk $(slicer_trim_levels "$code" hi lo) lo q_$name qb_$name vdd 0 strongarm_slicer"$'\n'
      slicers+="Cq_$name q_$name 0 1.5f"$'\n'"Cqb_$name qb_$name 0 1.5f"$'\n'
      slicers+=".ic v(x$name.gtrim)={$fraction*vdd} v(x$name.gref)={$fraction*vdd}"$'\n'
      names+=" $name" fractions+=" $fraction" windows+=" $window"
      count=$((count + 1))
    done
  done
  deck=trim_${group// /_}
  printf '%s' "$slicers" > "$deck.slicers"
  sed -e "/@SLICERS@/{r $deck.slicers" -e "d}" -e "s|@HEADER@|header.spice|" -e "s|@NETLIST@|cells.spice|" \
    -e "s|@COUNT@|$count|" -e "s|@NAMES@|$names|g" -e "s|@FRACTIONS@|$fractions|" -e "s|@WINDOWS@|$windows|" \
    -e "s|@VDD@|$SIGNOFF_VDD|" -e "s|@ROUNDS@|10|g" -e "s|@OUT@|$deck.txt|" "$root/benches/slicer/trim.sp" > "$deck.sp"

  # bisect the group's trip points
  echo "slicer: codes $group, $count trip points, 10 rounds of bisection" >&2
  rm -f "$deck.txt"
  if ! ngspice -b "$deck.sp" > "$deck.log" 2>&1; then
    tail -20 "$deck.log" >&2
    fail "ngspice failed on $deck.sp"
  fi
  if grep -q -i -E "^error|fatal|aborted|timestep too small|could not find|singular|no decision" "$deck.log"; then
    grep -i -E "^error|fatal|aborted|timestep too small|could not find|singular|no decision" "$deck.log" | head -5 >&2
    fail "errors in $deck.log"
  fi
  [ "$(wc -l < "$deck.txt")" -eq $((count + 1)) ] || fail "$deck.sp wrote no complete set of trip points"
  sed -e '1d' -e 's/_/ /' "$deck.txt" >> trips.txt
done
echo "slicer: trim runs took $(( ($(children_cpu) - start_cpu) / ticks )) CPU seconds" >&2

# count reversals at the carries and measure the top threshold's steps and range
"$tool" trips.txt
