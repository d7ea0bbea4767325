#!/usr/bin/env python3
"""Lane test cases"""
import os
import sys

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases")
GRAY = [0, 1, 3, 2]


# Written apart from the C++ library, so the stimulus test compares two implementations
def prbs7_levels(seed, count):
    state = seed & 0x7F
    levels = []

    def bit():
        nonlocal state
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        return new

    for _ in range(count):
        gray = (bit() << 1) | bit()
        levels.append(GRAY.index(gray))
    return levels


def write_table(path, names, rows):
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in rows:
            out.write(" ".join("%.6g" % value for value in row) + "\n")
    print("make_cases: wrote", os.path.relpath(path))


def write_sent(path, ui, levels, first=0.0):
    with open(path, "w") as out:
        out.write("# known-answer case\n# ui %g\n" % ui)
        for index, level in enumerate(levels):
            out.write("%d %.6e %d\n" % (index, first + index * ui, level))
    print("make_cases: wrote", os.path.relpath(path))


def merge(signals):
    """Sample piecewise-linear signals (lists of (t, v)) on the union of their breakpoints."""
    times = sorted({t for points in signals for t, _ in points})

    def value(points, t):
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]

    return [[t] + [value(points, t) for points in signals] for t in times]


def eye_cases():
    ui, ramp, start = 100e-12, 2e-12, 200e-12
    levels = prbs7_levels(127, 64)
    nominal = [0.0, 0.1, 0.2, 0.3]

    def first_index(level):
        return next(i for i in range(8, 64) if levels[i] == level)

    def first_transition(before, after):
        return next(i for i in range(8, 63) if levels[i] == before and levels[i + 1] == after)

    def waveform(deviations, late_boundary):
        values = [nominal[level] + deviations.get(i, 0.0) for i, level in enumerate(levels)]
        points = [(0.0, values[0])]
        for i in range(1, 64):
            boundary = start + i * ui + (30e-12 if i == late_boundary else 0.0)
            points.append((boundary - ramp / 2, values[i - 1]))
            points.append((boundary + ramp / 2, values[i]))
        points.append((start + 64 * ui + 500e-12, values[-1]))
        return points

    # eye heights 80, 70, 60 mV and a 2-to-1 boundary 30 ps late, which narrows eye 1
    deviations_a = {first_index(0): 0.010, first_index(1): -0.010,
                    [i for i in range(8, 64) if levels[i] == 1][1]: 0.015,
                    first_index(2): -0.015, [i for i in range(8, 64) if levels[i] == 2][1]: 0.020,
                    first_index(3): -0.020}
    late_a = first_transition(2, 1) + 1
    write_table(os.path.join(CASES, "lane_eye_a.txt"), ["time", "slicer_in"],
                waveform(deviations_a, late_a))

    # eye heights 60, 70, 80 mV and a 0-to-1 boundary 30 ps late, which narrows eye 0
    deviations_b = {first_index(0): 0.020, first_index(1): -0.020,
                    [i for i in range(8, 64) if levels[i] == 1][1]: 0.015,
                    first_index(2): -0.015, [i for i in range(8, 64) if levels[i] == 2][1]: 0.010,
                    first_index(3): -0.010}
    late_b = first_transition(0, 1) + 1
    write_table(os.path.join(CASES, "lane_eye_b.txt"), ["time", "slicer_in"],
                waveform(deviations_b, late_b))
    write_sent(os.path.join(CASES, "lane_eye_sent.txt"), ui, levels)


def compare_cases():
    ui, vdd, latency, edge, clock_to_q = 125e-12, 0.7, 1.3e-9, 20e-12, 30e-12
    count = 112
    levels = prbs7_levels(127, count)
    clocks = {"rck0": 0, "rck1": 1, "rck0b": 2, "rck1b": 3}
    streams = {"e0": "rck0", "o0": "rck1", "e1": "rck0b", "o1": "rck1b"}
    end = latency + (count + 8) * ui

    def clock(offset):
        points = [(0.0, 0.0)]
        t = latency + offset * ui
        while t + 4 * ui < end:
            points += [(t - edge / 2, 0.0), (t + edge / 2, vdd),
                       (t + 2 * ui - edge / 2, vdd), (t + 2 * ui + edge / 2, 0.0)]
            t += 4 * ui
        points.append((end, 0.0))
        return points

    def stream(threshold, offset, flips, invert):
        points = [(0.0, 0.0)]
        last = 0.0
        for n in range(offset, count, 4):
            bit = (levels[n] > threshold) != ((threshold, n) in flips)
            value = vdd * (bit != invert)
            t = latency + n * ui + clock_to_q
            points += [(t - edge / 2, last), (t + edge / 2, value)]
            last = value
        points.append((end, last))
        return points

    def table(flips=(), invert=False, drop=None):
        names, signals = ["time"], []
        for name, offset in clocks.items():
            names.append(name)
            signals.append(clock(offset))
        for threshold in range(3):
            for suffix, clock_name in streams.items():
                if "d%d%s" % (threshold, suffix) == drop:
                    continue
                names.append("d%d%s" % (threshold, suffix))
                signals.append(stream(threshold, clocks[clock_name], set(flips), invert))
        return names, merge(signals)

    write_sent(os.path.join(CASES, "lane_compare_sent.txt"), ui, levels)
    write_table(os.path.join(CASES, "lane_compare_ok.txt"), *table())

    # four wrong symbols, each with one threshold decision flipped
    flips = [(0, 40), (1, 70), (2, 71), (2, 90)]
    bubbles = 0
    for threshold, n in flips:
        bits = [levels[n] > k for k in range(3)]
        bits[threshold] = not bits[threshold]
        bubbles += not (bits[0] >= bits[1] >= bits[2])
    write_table(os.path.join(CASES, "lane_compare_errors.txt"), *table(flips=flips))
    with open(os.path.join(CASES, "lane_compare_errors.expected"), "w") as out:
        out.write("symbol_errors = %d\nbubbles = %d\n" % (len(flips), bubbles))
    print("make_cases: errors case has", len(flips), "wrong symbols,", bubbles, "bubbles")
    write_table(os.path.join(CASES, "lane_compare_inverted.txt"), *table(invert=True))
    write_table(os.path.join(CASES, "lane_compare_missing.txt"), *table(drop="d2o1"))


def energy_cases():
    rows = []
    for step in range(0, 401):
        t = step * 10e-12
        phase = (step % 100) / 100.0
        rows.append([t, 2e-3, 4e-3 if phase < 0.25 else 0.0, 3e-3, -1e-3])
    write_table(os.path.join(CASES, "lane_energy.txt"), ["time", "i_a", "i_b", "i_c", "i_back"],
                rows)


def stimulus_cases():
    # --words 6 --change 300e-12 --ui 125e-12 --seed 127, one symbol dropped ahead for the post tap
    levels = prbs7_levels(127, 25)[1:]
    write_sent(os.path.join(CASES, "lane_stimulus_sent.txt"), 125e-12, levels,
               first=300e-12 - 4 * 125e-12)


def alternation_cases():
    # consecutive periods of one edge alternate 250 - a and 250 + a ps, so that edge's figure is a
    def clock(rise_alternation, fall_alternation):
        points = [(0.0, 0.0)]
        rise, fall = 100e-12, 225e-12
        for cycle in range(16):
            sign = 1 if cycle % 2 else -1
            points += [(rise - 10e-12, 0.0), (rise + 10e-12, 0.7), (fall - 10e-12, 0.7),
                       (fall + 10e-12, 0.0)]
            rise += 250e-12 + sign * rise_alternation
            fall += 250e-12 + sign * fall_alternation
        return points

    rows = merge([clock(10e-12, 4e-12), clock(3e-12, 8e-12)])
    write_table(os.path.join(CASES, "lane_alternation.txt"), ["time", "rise_worse", "fall_worse"],
                rows)


def main():
    os.makedirs(CASES, exist_ok=True)
    eye_cases()
    compare_cases()
    energy_cases()
    stimulus_cases()
    alternation_cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
