# Threshold DAC step figures
# Input lines: output code volts. Every output must have every code 0..511 exactly once.

BEGIN { codes = 512; bad = 0 }

# skip comments and blank lines
/^[ \t]*(#|$)/ { next }

# read one sample
{
    if (NF != 3 || $1 !~ /^[0-2]$/ || $2 !~ /^[0-9]+$/ || $3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) {
        printf "steps: garbled line %d: %s\n", NR, $0 > "/dev/stderr"
        bad = 1
        next
    }
    key = $1 SUBSEP ($2 + 0)
    if ($2 + 0 >= codes) {
        printf "steps: code %s out of range on line %d\n", $2, NR > "/dev/stderr"
        bad = 1
        next
    }
    if (key in volts) {
        printf "steps: output %s code %s given twice\n", $1, $2 > "/dev/stderr"
        bad = 1
        next
    }
    volts[key] = $3 + 0
}

END {
    if (bad) exit 1

    # check every code of every output is present
    for (out = 0; out < 3; out++)
        for (code = 0; code < codes; code++)
            if (!((out SUBSEP code) in volts)) {
                printf "steps: output %d code %d missing\n", out, code > "/dev/stderr"
                exit 1
            }

    # find the extreme steps and the smallest span
    first = 1
    for (out = 0; out < 3; out++) {
        for (code = 1; code < codes; code++) {
            step = (volts[out SUBSEP code] - volts[out SUBSEP (code - 1)]) * 1000
            if (first || step > step_max) { step_max = step; max_at = out " " code }
            if (first || step < step_min) { step_min = step; min_at = out " " code }
            first = 0
        }
        span = (volts[out SUBSEP (codes - 1)] - volts[out SUBSEP 0]) * 1000
        if (out == 0 || span < range) range = span
    }

    printf "steps: largest step at output/code %s, smallest at %s\n", max_at, min_at > "/dev/stderr"
    printf "step_max_mv = %.4f\n", step_max
    printf "step_min_mv = %.4f\n", step_min
    printf "range_mv = %.3f\n", range
}
