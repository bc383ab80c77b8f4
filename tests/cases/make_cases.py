#!/usr/bin/env python3
"""Generator of the raw-file test inputs in this folder (tests/cases/*.raw): run it to remake them.

tone_binary.raw: a binary ngspice-format raw file, time plus v(a) = 0.2 cos(wt) + 0.02 cos(2wt)
  - 0.05, f = 1 GHz, 6 periods on an uneven time grid (as ngspice's steps are).
tone_ascii.raw: the same in ngspice's ASCII layout.
garbled.raw: tone_binary.raw cut short in its data, as a crashed run leaves it.
"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
F0 = 1e9


def signal():
    rng = np.random.default_rng(7)  # fixed seed: the uneven steps are the same every time
    steps = rng.uniform(0.5, 1.5, 600)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t *= 6 / F0 / t[-1]
    v = 0.2 * np.cos(2 * np.pi * F0 * t) + 0.02 * np.cos(4 * np.pi * F0 * t) - 0.05
    return t, v


def header(npoints, kind):
    return (f"Title: ferdub test tone\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: 2\nNo. Points: {npoints}\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n{kind}:\n")


def main():
    t, v = signal()
    data = np.column_stack([t, v]).astype("<f8")
    binary = header(len(t), "Binary").encode() + data.tobytes()
    (HERE / "tone_binary.raw").write_bytes(binary)
    lines = [header(len(t), "Values")]
    for k, (a, b) in enumerate(zip(t, v)):
        lines.append(f" {k}\t{a:.17e}\n\t{b:.17e}\n")
    (HERE / "tone_ascii.raw").write_text("".join(lines))
    (HERE / "garbled.raw").write_bytes(binary[: len(binary) // 2])


if __name__ == "__main__":
    main()
