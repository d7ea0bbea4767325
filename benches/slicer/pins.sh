# Slicer trim pins from a 6-bit trim code

# Print the levels of the strongarm_slicer trim pins for CODE, in port order, with HIGH and LOW as
# the words for a high and a low pin. Bits 1 to 3 go out true, bits 0 to 3 complemented, and bits 4
# and 5 as three thermometer units with their complements, as the logic's register drives them.
slicer_trim_levels() {
  local code=$1 high=$2 low=$3 bit unit levels=()
  for bit in 1 2 3; do
    [ $(((code >> bit) & 1)) = 1 ] && levels+=("$high") || levels+=("$low")
  done
  for bit in 0 1 2 3; do
    [ $(((code >> bit) & 1)) = 1 ] && levels+=("$low") || levels+=("$high")
  done
  for unit in 1 2 3; do
    [ $((code >> 4)) -ge $unit ] && levels+=("$high") || levels+=("$low")
  done
  for unit in 1 2 3; do
    [ $((code >> 4)) -ge $unit ] && levels+=("$low") || levels+=("$high")
  done
  echo "${levels[*]}"
}

# Print the names of slicer S's trim nets in the lane, in the same order
slicer_trim_nets() {
  local s=$1
  echo "trim${s}_1 trim${s}_2 trim${s}_3 trimb${s}_0 trimb${s}_1 trimb${s}_2 trimb${s}_3" \
    "unit${s}_1 unit${s}_2 unit${s}_3 unitb${s}_1 unitb${s}_2 unitb${s}_3"
}
