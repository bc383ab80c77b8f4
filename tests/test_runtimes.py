# ----------------------------------------------------------------------------------------------
# test_runtimes.py: bench minutes from run folders
# ----------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from runtimes import TimingError, bench_minutes, main, report  # noqa: E402


def make_run(folder: Path, first: float, last: float):
    folder.mkdir(parents=True)
    start, end = folder / "run.sp", folder / "post.log"
    start.write_text("deck\n")
    end.write_text("figures\n")
    os.utime(start, (first, first))
    os.utime(end, (last, last))


@pytest.fixture
def spec(tmp_path):
    base = 1.7e9
    make_run(tmp_path / "top" / "tt", base, base + 150)
    make_run(tmp_path / "top" / "tt_sample_1", base, base + 90)
    make_run(tmp_path / "top" / "tt_sample_2", base + 10, base + 70)
    make_run(tmp_path / "rf" / "tt", base, base + 30)
    return tmp_path


def test_minutes_of_each_run(spec):
    benches = bench_minutes(spec)
    assert sorted(benches["top"]) == pytest.approx([1.0, 1.5, 2.5])
    assert benches["rf"] == pytest.approx([0.5])


def test_report_lists_the_longest_bench_first(spec):
    lines = report(bench_minutes(spec)).splitlines()
    assert lines[1].split()[:2] == ["top", "3"]
    assert lines[1].split()[2:] == ["1.50", "2.50", "5.0"]
    assert lines[2].split()[0] == "rf"
    assert lines[-1].split() == ["all", "4", "5.5"]


def test_a_link_is_not_timed(spec):
    link = spec / "rf" / "tt" / "image.vvp"
    link.symlink_to(ROOT / "Makefile")
    assert bench_minutes(spec)["rf"] == pytest.approx([0.5])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TimingError):
        bench_minutes(tmp_path / "nothing")
    assert main(["runtimes.py", str(tmp_path / "nothing")]) == 1


def test_empty_run_fails(tmp_path):
    (tmp_path / "top" / "tt").mkdir(parents=True)
    with pytest.raises(TimingError):
        bench_minutes(tmp_path)
