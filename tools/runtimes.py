#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# runtimes.py: minutes of each bench's runs in sign-off run folders
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import statistics
import sys
from pathlib import Path


class TimingError(Exception):
    """A run folder that cannot be timed."""


# ---------------------------------------------------------------- one run

def run_minutes(folder: Path) -> float:
    """Minutes from the first file a run wrote to its last (links are skipped)."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not stamps:
        raise TimingError(f"{folder} holds no file to time")
    return (max(stamps) - min(stamps)) / 60


# ---------------------------------------------------------------- every bench

def bench_minutes(spec: Path) -> dict[str, list[float]]:
    """{bench: [minutes of each run]} for spec/BENCH/RUN folders."""
    if not spec.is_dir():
        raise TimingError(f"no run folders at {spec}")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimingError(f"{bench} holds no run folder")
        benches[bench.name] = [run_minutes(run) for run in runs]
    if not benches:
        raise TimingError(f"{spec} holds no bench folder")
    return benches


def report(benches: dict[str, list[float]]) -> str:
    lines = [f"{'bench':<14}{'runs':>6}{'median min':>12}{'longest min':>13}{'run min':>10}"]
    for name, runs in sorted(benches.items(), key=lambda item: -sum(item[1])):
        lines.append(f"{name:<14}{len(runs):>6}{statistics.median(runs):>12.2f}{max(runs):>13.2f}{sum(runs):>10.1f}")
    total = sum(sum(runs) for runs in benches.values())
    lines.append(f"{'all':<14}{sum(len(runs) for runs in benches.values()):>6}{'':>12}{'':>13}{total:>10.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: runtimes.py SPEC_FOLDER (for example build/signoff/ferdub/spec)", file=sys.stderr)
        return 2
    try:
        print(report(bench_minutes(Path(argv[1]))))
    except (TimingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
