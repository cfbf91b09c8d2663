"""Clock-by-clock record of one trim, as the engine's timing bench prints it."""

import re

from .measure import MeasureError

LINE = re.compile(r"^clock (-?\d+) start ([01]) cmpen ([01]) trim ([01]{5}) cmpout ([01]) done ([01]) "
                  r"code ([01]{5})$")
PINS = ("start", "cmpen", "trim", "cmpout", "done", "code")


def read_timing(text):
    """Pin levels by clock, counted from the clock edge that raises CMPEN."""
    records, finished = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line == "end":
            finished = True
            continue
        found = LINE.match(line)
        if not found:
            raise MeasureError(f"timing: cannot read {line!r}")
        clock, start, cmpen, trim, cmpout, done, code = found.groups()
        records.append({"clock": int(clock), "start": int(start), "cmpen": int(cmpen), "trim": int(trim, 2),
                        "cmpout": int(cmpout), "done": int(done), "code": int(code, 2)})
    if not finished:
        raise MeasureError("timing: the bench did not finish")
    clocks = [record["clock"] for record in records]
    if not records or clocks != list(range(clocks[0], clocks[0] + len(clocks))):
        raise MeasureError("timing: the clocks are not consecutive")
    origin = next((record["clock"] for record in records if record["cmpen"]), None)
    if origin is None:
        raise MeasureError("timing: CMPEN never rose")
    for record in records:
        record["clock"] -= origin
    return records


def decisions(records):
    """Clock of each decision, with the code before it and after it, and the end of the trim."""
    found = []
    for before, after in zip(records, records[1:]):
        if before["cmpen"] and (after["trim"] != before["trim"] or not after["cmpen"]):
            found.append((after["clock"], before["trim"], after["code"] if after["done"] else after["trim"]))
    return found
