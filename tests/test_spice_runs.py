import pytest

import spice_runs as runs

DECK = """altzin test deck
.include ../cir/altzin_dac.sp
.include '/opt/abs.lib'
.lib models.lib tt
r1 a 0 1k
.end
"""


def test_compose_puts_corner_and_cells_first(tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    deck = bench / "deck.sp"
    deck.write_text(DECK)
    text = runs.compose(deck, tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    assert text[0] == "altzin test deck"
    assert text[1] == f".include {(tmp_path / 'header.spice').resolve()}"
    assert text[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert text[3] == f".include {(tmp_path / 'cir' / 'altzin_dac.sp').resolve()}"
    assert text[4] == ".include '/opt/abs.lib'"
    assert text[5] == f".lib {(bench / 'models.lib').resolve()} tt"
    assert text[6] == "r1 a 0 1k"


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include x.sp\nr1 a 0 1k\n")
    with pytest.raises(runs.RunFailed, match="no title"):
        runs.compose(deck, "h", "c")


def test_log_failures():
    assert runs.log_failure("Warning: redefinition of .subckt x, ignored\nshort_ohm = 2468\n") is None
    assert runs.log_failure("Error: no such vector oap\n") == "Error: no such vector oap"
    assert runs.log_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-3\n").startswith("doAnalyses")
    assert runs.log_failure("tran simulation(s) aborted\n") == "tran simulation(s) aborted"


def test_echoed_values():
    text = "dac_q0_fc = 289.99\nnoise\n lsb_fc = -4.5668 \nother = 3\n"
    assert runs.echoed(text, ["dac_q0_fc", "lsb_fc"]) == {"dac_q0_fc": 289.99, "lsb_fc": -4.5668}


def test_echoed_missing_fails():
    with pytest.raises(runs.RunFailed, match="no value for lsb_fc"):
        runs.echoed("dac_q0_fc = 289.99\n", ["dac_q0_fc", "lsb_fc"])


def test_echoed_twice_fails():
    with pytest.raises(runs.RunFailed, match="printed twice"):
        runs.echoed("a = 1\na = 2\n", ["a"])


def test_echoed_garbled_fails():
    with pytest.raises(runs.RunFailed, match="not a number"):
        runs.echoed("a = 1.2.3\n", ["a"])


def test_failed_command_raises(tmp_path):
    with pytest.raises(runs.RunFailed, match="exited with status 3"):
        runs.run(["sh", "-c", "exit 3"], tmp_path, "fail.log", 10)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NOT_SET", raising=False)
    with pytest.raises(runs.RunFailed, match="SIGNOFF_NOT_SET is not set"):
        runs.environment(["SIGNOFF_NOT_SET"])
