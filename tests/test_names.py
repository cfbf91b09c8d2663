from pathlib import Path

import pytest

from ridvane import names

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/names_config.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_configuration_with_its_include():
    assert names.configuration(CONFIG) == (["walk", "loop"], ["tt", "slow_hot"])


def test_known_names_pass():
    assert names.main([CONFIG, "walk loop", "slow_hot,tt"]) == 0


@pytest.mark.parametrize("benches, corners", [("walk", "slow_hto"), ("wlak", "tt"), ("loop walk", "tt,fast"),
                                              ("walk", "")])
def test_unknown_or_missing_names_fail(benches, corners, capsys):
    assert names.main([CONFIG, benches, corners]) == 1
    assert "names:" in capsys.readouterr().err


def test_garbled_configuration_fails():
    assert names.main(["tests/cases/names_garbled.toml", "walk", "tt"]) == 2


def test_missing_configuration_fails():
    assert names.main(["tests/cases/no_such.toml", "walk", "tt"]) == 2
