#!/usr/bin/env python3
"""Generator of the raw-file test inputs: the tests call write_cases(folder) into a temporary
folder (raw files, waveforms in form, are not committed); `python3 make_cases.py DIR` writes them
by hand.

tone_binary.raw: a binary ngspice-format raw file, time plus v(a) = 0.2 cos(wt) + 0.02 cos(2wt)
  - 0.05, f = 1 GHz, 6 periods on an uneven time grid (as ngspice's steps are).
tone_ascii.raw: the same in ngspice's ASCII layout.
garbled.raw: tone_binary.raw cut short in its data, as a crashed run leaves it.
"""
from pathlib import Path

import numpy as np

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


def write_cases(folder):
    folder = Path(folder)
    t, v = signal()
    data = np.column_stack([t, v]).astype("<f8")
    binary = header(len(t), "Binary").encode() + data.tobytes()
    (folder / "tone_binary.raw").write_bytes(binary)
    lines = [header(len(t), "Values")]
    for k, (a, b) in enumerate(zip(t, v)):
        lines.append(f" {k}\t{a:.17e}\n\t{b:.17e}\n")
    (folder / "tone_ascii.raw").write_text("".join(lines))
    (folder / "garbled.raw").write_bytes(binary[: len(binary) // 2])


if __name__ == "__main__":
    import sys
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
