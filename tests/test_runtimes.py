import os

import pytest

from ridvane import runtimes
from ridvane.measure import MeasureError


def run(folder, start, end):
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "post.log"
    deck.write_text("deck\n")
    log.write_text("figures\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def test_minutes_by_bench_known_answer(tmp_path):
    run(tmp_path / "spec" / "walk" / "tt", 1000, 1120)
    run(tmp_path / "spec" / "walk" / "slow_hot", 2000, 2060)
    run(tmp_path / "spec" / "idle" / "tt", 3000, 3030)
    table = runtimes.by_bench(tmp_path)
    assert table["spec/walk"] == [2, pytest.approx(3.0)]
    assert table["spec/idle"] == [1, pytest.approx(0.5)]


def test_run_ends_with_its_last_file_in_either_order(tmp_path):
    run(tmp_path / "a", 1000, 1240)
    late = tmp_path / "a" / "run.log"
    late.write_text("log\n")
    os.utime(late, (1100, 1100))
    assert runtimes.run_seconds(tmp_path / "a") == pytest.approx(240)
    os.utime(late, (1300, 1300))
    assert runtimes.run_seconds(tmp_path / "a") == pytest.approx(300)


def test_no_runs_fails(tmp_path):
    with pytest.raises(MeasureError):
        runtimes.by_bench(tmp_path)
    assert runtimes.main([str(tmp_path / "missing")]) == 1
