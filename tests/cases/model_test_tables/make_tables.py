#!/usr/bin/env python3
# Small typical table set for the model tests
#
# These tables are drawn from simple formulas, not from block runs. They only give the model
# and the logic bench a plausible lane (0.7 V, a 5 dB channel, 1 % crosstalk) to work on.
import math
import os
import sys

VDD = 0.70
UI = 125e-12
STEP = 1e-12
here = os.path.dirname(os.path.abspath(__file__))
out = sys.argv[1] if len(sys.argv) > 1 else here


def gamma_step(x, tau):
    # step response of a third-order gamma impulse
    if x <= 0:
        return 0.0
    u = x / tau
    return 1.0 - math.exp(-u) * (1.0 + u + u * u / 2.0)


def step(t, tau=26e-12):
    # delayed channel step, fast part and a slow skin-effect tail
    x = t - 120e-12
    if x <= 0:
        return 0.0
    return 0.86 * gamma_step(x, tau) + 0.14 * (1.0 - math.exp(-x / 200e-12))


def levels(weight_code, pull_code):
    # SST levels with an MSB to LSB weight error and a pull-up compression, both trimmed
    a = -0.030 + 0.006 * (weight_code - 8)
    b = 0.040 - 0.008 * (pull_code - 8)
    fractions = [0.0, (1 + a) / 3, 2 * (1 - a / 2) / 3, 1.0]
    return [0.0006 + VDD / 2 * x * (1 - b * x) for x in fractions]


def write(name, header, rows):
    with open(os.path.join(out, name), "w") as f:
        f.write("# %s, drawn from formulas by make_tables.py for the model tests\n" % name)
        f.write(header + "\n")
        for row in rows:
            f.write(" ".join(row) + "\n")
    print("make_tables: wrote %s" % name, file=sys.stderr)


# rising and falling steps, the falls a little slower, crosstalk as the derivative of the full-swing step
times = [i * STEP for i in range(1501)]
rise = [step(t) for t in times]
fall = [-step(t, 30e-12) for t in times]


def derivative(values):
    return [(values[min(i + 1, len(values) - 1)] - values[max(i - 1, 0)]) / (2 * STEP) for i in range(len(values))]


peak_slope = max(abs(s) for s in derivative(rise))
xtalk_rise = [-0.0028 * s / peak_slope for s in derivative(rise)]
xtalk_fall = [-0.0028 * s / peak_slope for s in derivative(fall)]
base = levels(8, 8)
msb_dc = base[2] - base[0]
lsb_dc = base[1] - base[0]
post_dc = (msb_dc + lsb_dc) / 48
rows = []
for i, t in enumerate(times):
    values = [msb_dc * rise[i], msb_dc * fall[i], lsb_dc * rise[i], lsb_dc * fall[i], -post_dc * rise[i],
              -post_dc * fall[i], xtalk_rise[i], xtalk_fall[i]]
    rows.append(["%.4e" % t] + ["%.6e" % value for value in values])
write("pulse.txt", "time_s msb_rise msb_fall lsb_rise lsb_fall post_rise post_fall xtalk_rise xtalk_fall", rows)

# levels against each trim field, the other at 8
rows = []
for code in range(16):
    rows.append(["%d" % code, "8"] + ["%.6f" % v for v in levels(code, 8)])
for code in range(16):
    if code != 8:
        rows.append(["8", "%d" % code] + ["%.6f" % v for v in levels(8, code)])
write("levels.txt", "weight_code pull_code level0 level1 level2 level3", rows)

# threshold DAC, 1 mV steps with a small bow
rows = [["%d" % c, "%.6f" % (c * VDD / 700 + 0.0003 * math.sin(c / 80.0))] for c in range(512)]
write("dac.txt", "code volts", rows)

write("slicer.txt", "threshold_v trim_step_v offset_v offset_sigma_v",
      [["0.058", "0.0042", "-0.004", "0.011"], ["0.292", "0.0014", "0.005", "0.010"]])

# as many phase codes as the logic's rx_phase has, over the same 250 ps
with open(os.path.join(here, "..", "..", "..", "rtl", "generated", "gorva_regs.h")) as f:
    bits = [int(line.split()[2]) for line in f if line.startswith("#define GORVA_REGS__PHASE_STATUS__CODE_bw ")]
if len(bits) != 1:
    sys.exit("make_tables: no rx_phase width in rtl/generated/gorva_regs.h")
codes = 1 << bits[0]
scale = 64.0 / codes
rows = [["%d" % c, "%.4e" % (372e-12 + 3.9e-12 * scale * c + 0.4e-12 * math.sin(scale * c / 5.0))] for c in range(codes)]
write("rx_delay.txt", "code delay_s", rows)

with open(os.path.join(out, "jitter.txt"), "w") as f:
    f.write("# jitter.txt, drawn from formulas by make_tables.py for the model tests\n")
    f.write("duty_error_s = -2.0e-12\n")
    f.write("period_jitter_s = 1.5e-12\n")
    f.write("random_terms = 1\n")
    f.write("rj_rx_s = 0.4e-12\n")
    f.write("rj_tx_s = 0.3e-12\n")
    f.write("supply_tx_s = 0.2e-12\n")
    f.write("supply_rx_s = 0.3e-12\n")
    f.write("supply_rms_v = 0.002\n")
    f.write("rx_random_jitter_included = 1\n")
    for lane in range(16):
        f.write("skew_s_%d = %.2e\n" % (lane, 6e-12 * math.sin(1.7 * lane + 0.3)))
print("make_tables: wrote jitter.txt", file=sys.stderr)

ratio_spacings = [base[i + 1] - base[i] for i in range(3)]
print("make_tables: untrimmed level ratio %.4f" % (3 * min(ratio_spacings) / (base[3] - base[0])),
      file=sys.stderr)
