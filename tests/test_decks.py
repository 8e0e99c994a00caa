# ------------------------------------------------------------------------------
# test_decks.py   bench decks put together at a corner
# ------------------------------------------------------------------------------

import pytest

from reufold import decks

RUN_DECK = """* run at tt, 1.2 v, 27 c
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
.include cells.spice
vdd vdd 0 {vdd}
"""


def test_header_from_run(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(RUN_DECK)
    header = decks.header_from_run(deck)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in header
    assert ".param vdd=1.2" in header
    assert "vdd vdd 0" not in header and "cells.spice" not in header


def test_header_needs_the_cells_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(RUN_DECK.replace(".include cells.spice\n", ""))
    with pytest.raises(decks.DeckError):
        decks.header_from_run(deck)


def test_header_needs_models(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(RUN_DECK.replace(".lib /kit/models/cornerMOSlv.lib mos_tt\n", ""))
    with pytest.raises(decks.DeckError):
        decks.header_from_run(deck)


def test_body_drops_what_the_netlist_holds(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (tmp_path / "load.spice").write_text(".include cell.spice\n.subckt load a\nx1 a 0 cell\n.ends load\n")
    bench = tmp_path / "bench.sp"
    bench.write_text(f"* title\n.include {tmp_path / 'load.spice'}\nx2 n 0 cell\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a b\nr1 a b 2k\n.ends cell\n")
    text = decks.body(bench, netlist)
    assert ".subckt load a" in text
    assert "r1 a b 1k" not in text
    assert "* title" not in text


def test_body_missing_include(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(f"* title\n.include {tmp_path / 'gone.spice'}\n")
    with pytest.raises(decks.DeckError):
        decks.body(bench, None)


def test_figures_read_names_and_numbers():
    values = decks.figures("tau_ns = 2.86\nnoise = \nloop_dc  =  -1.3e+01\nx = 1 at= 2\n")
    assert values == {"tau_ns": 2.86, "loop_dc": -13.0}
