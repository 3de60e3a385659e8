"""Time points of a whole-circuit run by part of the clock cycle."""

import sys

import numpy as np

sys.path.insert(0, ".")
from measure import rawfile  # noqa: E402

PERIOD, FIRST_RISE, WINDOW = 10e-6, 1e-6, 1.2e-6


def split(time):
    """Points in the WINDOW after each CLK rise, after each fall, and the rest, a cycle each."""
    phase = np.mod(time - FIRST_RISE, PERIOD)
    cycle = np.floor((time - FIRST_RISE) / PERIOD).astype(int)
    part = np.where(phase < WINDOW, 0, np.where((phase >= PERIOD / 2) & (phase < PERIOD / 2 + WINDOW), 1, 2))
    n = cycle.max() + 1
    table = np.zeros((n + 1, 3), int)
    np.add.at(table, (np.clip(cycle, -1, n - 1) + 1, part), 1)
    return table


def main(path):
    data = rawfile.read(path)
    table = split(np.asarray(data["time"]))
    print("cycle  after rise  after fall  rest")
    for c, row in enumerate(table):
        print(f"{c - 1:5d}  {row[0]:10d}  {row[1]:10d}  {row[2]:4d}")
    print(f"total {table.sum()} points over {len(table) - 1} cycles")


if __name__ == "__main__":
    main(sys.argv[1])
