# Loop bench deck writing

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

LEVELS = {("az_sampling", "xbuf.nbh"): 0.79, ("az_sampling", "xbuf.pbh"): 0.43,
          ("az_sampling", "xbuf.nrh"): 0.79, ("az_sampling", "xbuf.xa"): 0.52,
          ("az_copier", "xbuf.h"): 1.12}


def top_cell_lines():
    return loop.open_top_cell(loop.TOP.read_text()).splitlines()


# ---- the opened top cell ----

def test_open_cell_parts_the_amplifier_output_from_out():
    lines = top_cell_lines()
    header = next(line for line in lines if line.startswith(".subckt noniq_open "))
    assert header.split()[-2:] == ["out", "oa"]
    integrator = next(line for line in lines if line.startswith("XINT "))
    assert integrator.split()[1:4] == ["sum", "out", "oa"]
    assert ".ends noniq_open" in lines


def test_open_cell_keeps_every_other_line():
    original = loop.TOP.read_text().splitlines()
    opened = top_cell_lines()
    assert len(original) == len(opened)
    changed = [pair for pair in zip(original, opened) if pair[0] != pair[1]]
    assert len(changed) == 3


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("XINT sum out out", "XINT sum out oa"),
    lambda text: text.replace(".subckt noniq ", ".subckt channel "),
    lambda text: text.replace(".ends noniq\n", ".ends\n"),
])
def test_open_cell_refuses_a_top_cell_it_cannot_open(broken):
    with pytest.raises(RuntimeError):
        loop.open_top_cell(broken(loop.TOP.read_text()))


# ---- held nodes ----

def test_sampling_states_hold_what_they_do_not_sample():
    assert loop.holds("az_sampling") == {}
    assert loop.holds("az_copier") == {f"xbuf.{node}": "az_sampling" for node in ("nbh", "pbh", "nrh", "xa")}
    assert loop.holds("az")["xbuf.h"] == "az_copier"
    assert "xint.pos" not in loop.holds("az")


@pytest.mark.parametrize("state", [name for name, levels in loop.STATES.items() if not levels["az"]])
def test_integrating_states_tie_every_held_node(state):
    ties = loop.holds(state)
    assert ties["xint.pos"] is None
    assert sorted(ties) == sorted(["xint.pos"] + [f"xbuf.{node}" for node in loop.BUFFER_HELD])


def test_every_state_is_in_one_group():
    grouped = [state for states in loop.GROUPS.values() for state in states]
    assert sorted(grouped) == sorted(loop.STATES)


# ---- decks ----

def test_sampling_deck_reads_the_levels_that_the_others_keep():
    text, sampled = loop.deck_text("header.spice", "cells.spice", loop.SAMPLING, {})
    assert sorted(sampled) == sorted(LEVELS)
    assert re.search(r"^Etaz_copier_xbuf_nbh taz_copier_xbuf_nbh 0 xaz_sampling\.xbuf\.nbh 0 1$", text, re.MULTILINE)
    assert "LFaz" not in text


def test_integrating_deck_ties_its_held_nodes_to_sources():
    text, sampled = loop.deck_text("header.spice", "cells.spice", ["quiet_p1"], dict(LEVELS))
    assert sampled == []
    assert re.search(r"^Vtquiet_p1_xbuf_h tquiet_p1_xbuf_h 0 1\.120000$", text, re.MULTILINE)
    assert re.search(r"^Ltquiet_p1_xint_pos vcm_quiet_p1 xquiet_p1\.xint\.pos 1e9$", text, re.MULTILINE)
    assert re.search(r"^LFquiet_p1 out_quiet_p1 xquiet_p1\.sum 1e9$", text, re.MULTILINE)
    pins = next(line for line in text.splitlines() if line.startswith("Xquiet_p1 ")).split()
    assert pins[9:15] == ["0", "0", "0", "vdd", "0", "0"]
    assert "E" not in [line[0] for line in text.splitlines() if line]


def test_values_must_all_be_printed():
    text = "held0 = 0.79\nfu_quiet_p0 = 8.5e6\n"
    with pytest.raises(RuntimeError, match="pm_quiet_p0"):
        loop.read_values(text, ["held0", "fu_quiet_p0", "pm_quiet_p0"], "quiet_p0.log")
    with pytest.raises(RuntimeError, match="fu_quiet_p0"):
        loop.read_values("fu_quiet_p0 = nan\n", ["fu_quiet_p0"], "quiet_p0.log")
