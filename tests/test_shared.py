"""The benches' shared corner reader and plain-deck include file."""

import pytest

from benches import shared

NAMES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]


def corner_environment(monkeypatch, tmp_path):
    values = [tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "1.71", "ss"]
    for name, value in zip(NAMES, values):
        monkeypatch.setenv(name, str(value))


def test_corner_reads_the_environment(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path)
    run = shared.corner()
    assert run["vdd"] == 1.71 and run["name"] == "ss" and run["dir"] == tmp_path


@pytest.mark.parametrize("missing", NAMES)
def test_corner_without_the_simulator_fails(monkeypatch, tmp_path, missing):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(missing)
    with pytest.raises(shared.BenchError, match=missing):
        shared.corner()


def test_plain_deck_writes_values_and_code_vectors(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path)
    run = shared.corner()
    decks = []
    monkeypatch.setattr(shared, "ngspice", lambda run, name, lines, account: decks.append((name, lines, account)))
    shared.plain_deck(run, "dco_fit", "loop_dco.sp", {"count": 2}, ["* extra"],
                       vectors={"band": [20, 21], "fine": [0, 1023]}, account="fit")
    written = (tmp_path / "dco_fit" / "loop_fit.spice").read_text().splitlines()
    assert written[:2] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert written[2:2 + len(shared.HAND_SPICE)] == shared.hand_spice()
    assert written[2 + len(shared.HAND_SPICE):] == [
        ".param vdd=1.71", ".param count=2", ".csparam band_0=20", ".csparam band_1=21",
        ".csparam fine_0=0", ".csparam fine_1=1023", "* extra"]
    name, lines, account = decks[0]
    assert (name, account) == ("dco_fit", "fit")
    assert lines[0].startswith("* DCO frequency") and ".include loop_fit.spice" in lines
    assert lines[-1] != ".end"


def test_plain_deck_without_end_fails(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(shared, "ROOT", tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "cut.sp").write_text("* cut short\nvdd vdd 0 1\n")
    with pytest.raises(shared.BenchError, match="does not end with .end"):
        shared.plain_deck(shared.corner(), "cut", "cut.sp", {})
