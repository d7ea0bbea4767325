#!/usr/bin/env python3
"""True alternation test case"""
import os

from make_cases import CASES, merge, write_table

# period jitter of +0.5, +0.5, -0.5, -0.5 ps repeating, which averages to zero over the even periods
# and over the odd ones
JITTER = [0.5e-12, 0.5e-12, -0.5e-12, -0.5e-12]


def clock(rise_split, fall_split):
    """Even periods of each edge are longer than the odd ones by its split (shorter if negative)."""
    points = [(0.0, 0.0)]
    rise, fall = 100e-12, 225e-12
    for period in range(17):
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, 0.7), (fall - 5e-12, 0.7), (fall + 5e-12, 0.0)]
        jitter = JITTER[period % 4]
        rise += 250e-12 + (0.5 if period % 2 == 0 else -0.5) * rise_split + jitter
        fall += 250e-12 + (0.5 if period % 2 == 0 else -0.5) * fall_split - jitter
    return points


def main():
    rows = merge([clock(1.2e-12, 0.4e-12), clock(-1.2e-12, 0.4e-12), clock(0.4e-12, -1.2e-12)])
    write_table(os.path.join(CASES, "lane_true_alternation.txt"), ["time", "even_longer", "odd_longer", "fall_worse"],
                rows)


if __name__ == "__main__":
    main()
