"""Every bench of the whole circuit gets the control logic and its kit cells."""

import re
import tomllib
from pathlib import Path

import pytest

CONFIG = Path("signoff/wetwell.toml")
HELD_COMMANDS = ("trim", "extremes", "trimtemp", "model")
# decks that simulate the logic's gate netlist; the others take the stand-in in regulation
GATE_DECKS = ("benches/supply.sp", "benches/en_edge.sp", "benches/ramp.sp", "benches/code_step.sp")
HELD_DECKS = ("benches/system.sp", "benches/mismatch.sp", "benches/ripple.sp")


def kit_cells():
    text = Path("cells/wwb_ctrl.sp").read_text()
    cells = set(re.findall(r"^X\S+ .* (sky130_fd_sc_hd__\w+)$", text, re.M))
    assert cells, "cells/wwb_ctrl.sp instantiates no kit cell"
    return cells


@pytest.fixture(scope="module")
def config():
    print(f"reading {CONFIG}", flush=True)
    return tomllib.loads(CONFIG.read_text())


def test_every_kit_cell_is_extracted(config):
    entries = {cell["name"]: cell for cell in config.get("cell", [])}
    for name in sorted(kit_cells()):
        assert name in entries, f"{name} has no [[cell]] entry"
        assert entries[name].get("parasitics") == "c", f"{name} is not extracted"
        assert entries[name].get("schematic") == "", f"{name} takes the library's schematic path"


@pytest.mark.parametrize("bench", HELD_COMMANDS)
def test_held_command_benches_name_no_kit_cell(config, bench):
    # these benches build their decks with fixture.generator(held=True)
    (entry,) = [b for b in config["bench"] if b["name"] == bench]
    assert not [c for c in entry["cell"] if c.startswith("sky130_fd_sc_hd__")]


def test_decks_of_the_whole_circuit_include_the_logic(config):
    decks = [Path(b["deck"]) for b in config["bench"] if "deck" in b]
    decks.append(Path("benches/ramp.sp"))
    whole = [deck for deck in decks if re.search(r"^XDUT .* wwb_top$", deck.read_text(), re.M)]
    assert len(whole) >= 6
    assert {str(d) for d in whole} == set(GATE_DECKS) | set(HELD_DECKS)
    for deck in whole:
        text = deck.read_text()
        logic = ".include cells/wwb_ctrl.sp" if str(deck) in GATE_DECKS else ".include benches/wwb_ctrl_held.sp"
        assert logic in text, f"{deck} lacks {logic.split()[1]}"
        assert re.search(r"^XDUT .* vwell ready wwb_top$", text, re.M), f"{deck}: READY is not wired"
