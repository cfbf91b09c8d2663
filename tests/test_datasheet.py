import pytest

from ridvane import datasheet
from ridvane.measure import MeasureError


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def config(tmp_path):
    write(tmp_path / "limits.toml", '[[spec]]\nname = "rise"\nfigure = "wordline.rise_ns"\nmax = 6\nunit = "ns"\n')
    write(tmp_path / "top.toml", 'include = "limits.toml"\n[[spec]]\nname = "gain"\nfigure = "loop.gm_db"\nmin = 10\nunit = "dB"\n')
    return tmp_path


def test_rows_follow_the_include(config):
    assert [row["name"] for row in datasheet.read_rows("top.toml", config)] == ["rise", "gain"]


RISE = {"name": "rise", "max": 6}
GAIN = {"name": "gain", "min": 10}


def test_summary_known_answer_both_orders():
    figures = [("slow_hot", 3.44, "ns", "extracted"), ("tt", 2.33, "ns", "extracted"),
               ("fast_cold", 1.9, "ns", "extracted")]
    assert datasheet.summary(RISE, figures) == (1.9, 2.33, 3.44)
    assert datasheet.summary(RISE, figures[::-1]) == (1.9, 2.33, 3.44)


@pytest.mark.parametrize("reverse", [False, True])
def test_typical_is_the_worst_load_at_tt(reverse):
    figures = [("tt iload=0", 27.0, "dB", "schematic"), ("tt iload=1m", 12.9, "dB", "schematic"),
               ("slow_cold iload=1m", 12.1, "dB", "schematic")]
    figures = figures[::-1] if reverse else figures
    assert datasheet.summary(GAIN, figures) == (12.1, 12.9, 27.0)
    rises = [("tt", 2.3, "ns", "schematic"), ("tt A3 late", 2.5, "ns", "schematic")]
    rises = rises[::-1] if reverse else rises
    assert datasheet.summary(RISE, rises)[1] == 2.5


def test_typical_counts_mismatch_samples_at_tt():
    figures = [("tt sample 3", 9.8, "mV", "schematic"), ("tt sample 4", 1.4, "mV", "schematic")]
    assert datasheet.summary({"name": "trim", "max": 20}, figures)[1] == 9.8


def test_typical_without_tt_is_empty():
    assert datasheet.summary(RISE, [("slow_hot", 3.4, "ns", "schematic")])[1] is None


def test_row_without_limit_takes_its_figure_at_tt():
    figures = [("slow_hot", 4.0, "mV/mA", "schematic"), ("tt", 3.1, "mV/mA", "schematic"),
               ("fast_cold", 2.2, "mV/mA", "schematic")]
    assert datasheet.summary({"name": "load"}, figures) == (2.2, 3.1, 4.0)
    assert datasheet.limit_text({"name": "load"}) == "none, recorded"


def test_row_without_limit_and_two_figures_at_tt_fails():
    with pytest.raises(MeasureError):
        datasheet.summary({"name": "odd"}, [("tt iload=0", 1.0, "ns", "schematic"), ("tt iload=1m", 2.0, "ns", "schematic")])


VALUES = ("row,where,value,unit,netlist\nrise,tt,2.33,ns,{netlist}\nrise,slow_hot,3.44,ns,{netlist}\n"
          "gain,tt iload=0,27.0,dB,schematic\ngain,tt iload=1m,11.5,dB,schematic\n")


def test_table_from_values(config, tmp_path):
    values = write(tmp_path / "values.csv", VALUES.format(netlist="extracted"))
    text = datasheet.table(datasheet.read_rows("top.toml", config), datasheet.read_values(values))
    assert "     - every corner\n     - at most 6\n     - 2.33\n     - 2.33\n     - 3.44\n     - ns\n     - extracted\n" in text
    assert "     - at least 10\n     - 11.5\n     - 11.5\n     - 27\n     - dB\n     - schematic\n" in text


def test_conditions_of_a_row():
    assert datasheet.conditions({"name": "r"}) == "every corner"
    assert datasheet.conditions({"name": "r", "corners": ["fast_hot"]}) == "fast_hot"
    assert datasheet.conditions({"name": "r", "samples": 30}) == "tt, 30 mismatch seeds"
    assert datasheet.conditions({"name": "r", "at": {"iload": ["0", "1m"], "temp": 27}}) == \
        "every corner; iload 0, 1m; temp 27"


def test_from_column_follows_the_netlist_column(config, tmp_path):
    values = write(tmp_path / "values.csv", VALUES.format(netlist="model"))
    text = datasheet.table(datasheet.read_rows("top.toml", config), datasheet.read_values(values))
    assert "     - ns\n     - model\n" in text
    mixed = write(tmp_path / "mixed.csv", "row,where,value,unit,netlist\nrise,tt,2.3,ns,schematic\n"
                  "rise,slow_hot,3.4,ns,extracted\ngain,tt,11,dB,schematic\n")
    text = datasheet.table(datasheet.read_rows("top.toml", config), datasheet.read_values(mixed))
    assert "     - ns\n     - schematic and extracted\n" in text


def test_row_without_figure_fails(config, tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nrise,tt,2.33,ns,schematic\n")
    with pytest.raises(MeasureError):
        datasheet.table(datasheet.read_rows("top.toml", config), datasheet.read_values(values))


def test_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(write(tmp_path / "a.csv", "row,where,value,unit,netlist\nrise,tt,fast,ns,schematic\n"))
    with pytest.raises(MeasureError):
        datasheet.read_values(write(tmp_path / "b.csv", "rise,tt,2.33,ns,schematic\n"))
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "missing.csv")
    with pytest.raises(MeasureError):
        datasheet.read_values(write(tmp_path / "c.csv", "row,where,value,unit,netlist\nrise,tt,2.33,ns,\n"))


# README RESULTS

def test_readme_rows_known_answer(config, tmp_path):
    values = write(tmp_path / "values.csv", VALUES.format(netlist="extracted"))
    lines = datasheet.readme_table(datasheet.read_rows("top.toml", config), datasheet.read_values(values))
    assert lines == ["| rise | at most 6 | 3.44 ns | slow_hot | extracted | met |",
                     "| gain | at least 10 | 11.5 dB | tt iload=1m | schematic | met |"]


@pytest.mark.parametrize("reverse", [False, True])
def test_readme_worst_and_where_in_both_orders(reverse):
    figures = [("slow_hot", 7.0, "ns", "schematic"), ("tt", 2.0, "ns", "schematic")]
    figures = figures[::-1] if reverse else figures
    assert datasheet.readme_table([{"name": "rise", "max": 6, "unit": "ns"}], {"rise": figures}) == \
        ["| rise | at most 6 | 7 ns | slow_hot | schematic | not met |"]


def test_readme_row_without_limit_shows_tt():
    figures = [("slow_hot", 40.0, "dB", "schematic"), ("tt", 20.0, "dB", "schematic")]
    assert datasheet.readme_table([{"name": "psrr", "unit": "dB"}], {"psrr": figures}) == \
        ["| psrr | none, recorded | 20 dB | tt | schematic | recorded |"]


def test_readme_markers_replace_only_the_table():
    text = f"intro\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\nafter\n"
    assert datasheet.replace_between(text, ["new"]) == \
        f"intro\n{datasheet.README_BEGIN}\nnew\n{datasheet.README_END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.README_END}\n{datasheet.README_BEGIN}\n",
                                  f"{datasheet.README_BEGIN}\n{datasheet.README_BEGIN}\n{datasheet.README_END}\n"])
def test_readme_without_its_markers_fails(text):
    with pytest.raises(MeasureError):
        datasheet.replace_between(text, ["new"])


def test_readme_where_is_every_run_when_all_agree():
    figures = [("tt", 0.0, "count", "schematic"), ("slow_hot", 0.0, "count", "schematic")]
    assert datasheet.readme_table([{"name": "function", "max": 0, "unit": "count"}], {"function": figures}) == \
        ["| function | at most 0 | 0 count | all 2 runs | schematic | met |"]


def test_readme_stretch_label_only_with_a_limit():
    figures = [("tt", 2.0, "dB", "schematic")]
    rows = [{"name": "psrr", "unit": "dB", "stretch": True}, {"name": "rise", "max": 4, "unit": "dB", "stretch": True}]
    lines = datasheet.readme_table(rows, {"psrr": figures, "rise": figures})
    assert lines[0].startswith("| psrr |") and lines[1].startswith("| rise (stretch) |")


def test_bars_in_a_row_description_are_escaped(config, tmp_path):
    rows = [{"name": "loop_vm", "min": 0.7, "unit": "1", "about": "smallest |1+L| over frequency"}]
    text = datasheet.table(rows, {"loop_vm": [("tt", 0.9, "1", "schematic")]})
    assert "smallest \\|1+L\\| over frequency" in text


# WHAT A ROW SIMULATED

def deck(spec, bench, corner, text):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_made_from_reads_the_run_folders(tmp_path):
    deck(tmp_path, "walk", "tt", "* ridvane_slice4, extracted by Magic\n")
    deck(tmp_path, "loop", "tt", "* ridvane_pass\n")
    deck(tmp_path, "loop", "slow_hot", "* ridvane_pass\n")
    assert datasheet.made_from({"name": "function", "figure": "walk.errors"}, tmp_path) == \
        "schematic with the extracted slice"
    assert datasheet.made_from({"name": "phase_margin", "figure": "loop.pm_deg"}, tmp_path) == "schematic"


def test_made_from_commands_by_figure(tmp_path):
    assert datasheet.made_from({"name": "rise_by_model", "figure": "model.rise_ns"}, tmp_path) == "model"
    assert datasheet.made_from({"name": "break_before_make", "figure": "model.bbm_gap_ns"}, tmp_path) == \
        "address buffer schematic"
    assert datasheet.made_from({"name": "setup", "figure": "flow.setup_slack_slow_ns"}, tmp_path) == "routed layout"


def test_made_from_without_a_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.made_from({"name": "glitch", "figure": "wordline.glitch_mv"}, tmp_path)


def test_readme_row_with_what_it_simulated():
    figures = [("tt", 2.0, "ns", "schematic"), ("slow_hot", 3.0, "ns", "schematic")]
    assert datasheet.readme_table([{"name": "rise", "max": 6, "unit": "ns"}], {"rise": figures},
                                  {"rise": "schematic with the extracted slice"}) == \
        ["| rise | at most 6 | 3 ns | slow_hot | schematic | schematic with the extracted slice | met |"]
