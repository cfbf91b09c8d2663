import pytest

from ridvane import timing
from ridvane.measure import MeasureError


def line(clock, cmpen=0, trim="10000", cmpout=0, done=0, code="00000", start=0):
    return f"clock {clock} start {start} cmpen {cmpen} trim {trim} cmpout {cmpout} done {done} code {code}"


def record(extra=(), offset=0):
    lines = [line(offset - 2), line(offset - 1), line(offset, cmpen=1, start=1), line(offset + 1, cmpen=1),
             line(offset + 2, cmpen=1, trim="11000"), line(offset + 3, cmpen=1, trim="11000", cmpout=1),
             line(offset + 4, trim="10000", done=1, code="10000")]
    return "\n".join(lines + list(extra) + ["end"]) + "\n"


def test_clocks_count_from_cmpen():
    records = timing.read_timing(record(offset=13))
    assert [entry["clock"] for entry in records] == [-2, -1, 0, 1, 2, 3, 4]
    assert records[4]["trim"] == 0b11000


def test_decisions_known_answer():
    found = timing.decisions(timing.read_timing(record()))
    assert found == [(2, 0b10000, 0b11000), (4, 0b11000, 0b10000)]


def test_unfinished_record_fails():
    with pytest.raises(MeasureError):
        timing.read_timing(record().replace("end\n", ""))


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        timing.read_timing(record().replace("trim 11000", "trim 11O00", 1))


def test_missing_clock_fails():
    with pytest.raises(MeasureError):
        timing.read_timing(record().replace(line(1, cmpen=1) + "\n", ""))


def test_no_enable_fails():
    with pytest.raises(MeasureError):
        timing.read_timing("\n".join([line(0), line(1), "end"]))
