# ==============================================================================
# tests/test_run_deck.py
# Deck benches assembled on the active netlist
# ==============================================================================

import runpy
import sys
from pathlib import Path

import pytest

from figring import bench

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.fixture
def run_deck(monkeypatch):
    monkeypatch.syspath_prepend(str(BENCHES))
    return runpy.run_path(str(BENCHES / "run_deck.py"), run_name="run_deck_under_test")


def test_header_follows_the_deck_cards_and_the_include_names_both_files(run_deck):
    deck = "* figring lsb: title\n.include macro.spice\n.param code=0 vctl=0.8\n.control\nrun\n.endc\n.end\n"
    header = ".lib models.lib mos_ss\n.temp -40\n.param vctl=1.1\n"
    text = run_deck["assemble"](deck, header, Path("/run/cells_active.spice")).split("\n")
    assert text[0] == "* figring lsb: title"
    assert text[1] == '.include "/run/cells_active.spice"'
    assert text[2] == f'.include "{BENCHES / "macro.spice"}"'
    assert text[3:7] == [".param code=0 vctl=0.8", ".lib models.lib mos_ss", ".temp -40", ".param vctl=1.1"]
    assert text[7] == ".control"


def test_header_goes_before_the_end_without_a_control_block(run_deck):
    deck = "* title\n.include macro.spice\n.tran 5p 1n\n.end\n"
    text = run_deck["assemble"](deck, ".temp 25\n", Path("cells.spice")).split("\n")
    assert text[-4:] == [".tran 5p 1n", ".temp 25", ".end", ""]


@pytest.mark.parametrize("deck", ["* title\n.param code=0\n.end\n",
                                  "* title\n.include macro.spice\n.include macro.spice\n.end\n"])
def test_deck_without_exactly_one_macro_include_is_refused(run_deck, deck):
    with pytest.raises(bench.BenchError, match="not one"):
        run_deck["assemble"](deck, ".temp 25\n", Path("cells.spice"))


def test_deck_without_an_end_is_refused(run_deck):
    with pytest.raises(bench.BenchError, match="neither"):
        run_deck["assemble"]("* title\n.include macro.spice\n", ".temp 25\n", Path("cells.spice"))


@pytest.mark.parametrize("name", ["lsb", "lsb_again", "startup", "range"])
def test_each_listed_deck_has_its_one_include(run_deck, name):
    deck = (BENCHES / f"{name}.sp").read_text()
    assert run_deck["assemble"](deck, ".temp 25\n", Path("cells.spice")).count(".include") == 2


def test_unknown_bench_is_refused(run_deck, monkeypatch, tmp_path):
    with pytest.raises(bench.BenchError, match="no deck bench named 'osc2'"):
        run_deck["run"]("osc2")


# lsb codes run again

def test_lsb_state_lines_give_each_code_its_means(run_deck):
    text = "noise\nlsb state 0 0.91 0.45 0.66 0.61\nrailnow = 0.9\nlsb state 1.0 0.92 0.46 0.67 0.62\n"
    assert run_deck["lsb_states"](text) == {0: (0.91, 0.45, 0.66, 0.61), 1: (0.92, 0.46, 0.67, 0.62)}


@pytest.mark.parametrize("text, message", [("lsb state 3 0.9 0.4 0.6\n", "four means"),
                                           ("lsb state 3 0.9 0.4 0.6 0.6\nlsb state 3 0.9 0.4 0.6 0.6\n", "twice")])
def test_short_or_repeated_lsb_state_is_refused(run_deck, text, message):
    with pytest.raises(bench.BenchError, match=message):
        run_deck["lsb_states"](text)


def test_lsb_deck_logs_a_state_line_for_each_code():
    deck = (BENCHES / "lsb.sp").read_text()
    assert "  echo lsb state $&index $&railnow $&ringnow $&platenow $&gatenow" in deck.split("\n")
