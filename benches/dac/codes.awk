# Threshold DAC sweep to output, code and volts
# Input lines from wrdata, four pairs of scale and value: sweep, th0, th1 and th2. Output k runs 171 k codes ahead of the sweep.

/^[ \t]*$/ { next }

{
    if (NF != 8) {
        printf "codes: line %d has %d fields, expected 8\n", NR, NF > "/dev/stderr"
        exit 1
    }
    sweep = int($2 + 0.5)
    for (out = 0; out < 3; out++)
        print out, (sweep + 171 * out) % 512, $(4 + 2 * out)
}
