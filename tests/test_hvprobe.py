import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ridvane import hvprobe
from ridvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def devices():
    subcircuits = hvprobe.read_subcircuits([CASES / "hv_cells.spice"])
    return hvprobe.hv_devices(subcircuits, hvprobe.deck_instances(CASES / "hv_top.sp", ["block"]))


def test_nets_are_named_as_ngspice_names_them():
    # the source of xm2 is node 0 inside a subcircuit, which ngspice keeps global
    assert devices() == [("xdut.xm1", "a", "b", "xdut.n1"), ("xdut.x1.xm2", "xdut.n1", "a", "0")]


def test_deck_without_the_master_fails():
    with pytest.raises(MeasureError):
        hvprobe.deck_instances(CASES / "hv_top.sp", ["nothing"])


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\nxdut a b block\n.end\n")
    subcircuits = hvprobe.read_subcircuits([CASES / "hv_cells.spice"])
    with pytest.raises(MeasureError):
        hvprobe.hv_devices(subcircuits, hvprobe.deck_instances(deck, ["block"]))


def drawn_devices(tmp_path, drawn):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\nxdut a y 0 column\n.end\n")
    subcircuits = hvprobe.read_subcircuits([CASES / "hv_drawn.spice"])
    return hvprobe.hv_devices(subcircuits, hvprobe.deck_instances(deck, ["column"]), drawn)


def test_nets_below_a_drawn_cell_take_flat_names(tmp_path):
    assert drawn_devices(tmp_path, ["pair"]) == [
        ("xdut.xs.x0.xma", "xdut.xs.x0_mid", "a", "0"),
        ("xdut.xs.x0.xmb", "xdut.xs.y0", "xdut.xs.x0_mid", "0"),
        ("xdut.xs.x1.xma", "xdut.xs.x1_mid", "xdut.xs.y0", "0"),
        ("xdut.xs.x1.xmb", "y", "xdut.xs.x1_mid", "0"),
    ]


def test_schematic_names_without_a_drawn_cell(tmp_path):
    assert drawn_devices(tmp_path, [])[0] == ("xdut.xs.x0.xma", "xdut.xs.x0.mid", "a", "0")


def test_drawn_cell_that_is_never_reached_fails(tmp_path):
    with pytest.raises(MeasureError):
        drawn_devices(tmp_path, ["pairs"])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gate_voltage_in_ngspice(tmp_path, order):
    for name in ("hv_top.sp", "hv_cells.spice"):
        shutil.copy(CASES / name, tmp_path)
    (tmp_path / "hv.inc").write_text(hvprobe.include_text(devices()[::order]))
    run = subprocess.run(["ngspice", "-b", "hv_top.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"hv_vgs_max_v = (\S+)", run.stdout)
    assert found, run.stdout + run.stderr
    # xm1 sees 3.5 V (b against a and n1 at 0 V), xm2 sees 4 V (a against ground at 1 us)
    assert float(found[1]) == pytest.approx(4.0, abs=1e-3)
    assert "hv_device: xdut.x1.xm2" in run.stdout
