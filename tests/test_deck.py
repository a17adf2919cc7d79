"""Deck composition of the command benches"""

import pytest

from tone_measure import deck
from tone_measure.waveform import MeasureError

DECK = """* A bench
.include ../circuits/tone_analog.spice
.include ../build/netlist/ota.spice
.param vdd=3.3 vdd_logic=1.2
xdut a b tone_analog
.control
optran 1 1 1 0 0 0
op
.endc
.end
"""


def test_cells_and_supplies_come_from_the_configuration(tmp_path):
    print("checking that the deck's own cells and default supplies are replaced")
    path = tmp_path / "bench.sp"
    path.write_text(DECK)
    text = deck.compose(path, "/run/header.spice", "/run/cells.spice", 3)
    lines = text.splitlines()
    assert lines[0] == "* A bench"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {deck.ROOT}/circuits/tone_analog.spice" in lines
    assert not any("build/netlist" in line for line in lines)
    assert not any(line.startswith(".param vdd") for line in lines)
    assert lines[lines.index("optran 1 1 1 0 0 0") + 1] == "option gminfactor=3"


def test_a_deck_with_the_fallback_on_or_no_title_fails(tmp_path):
    print("checking that a deck without optran or a title is refused")
    path = tmp_path / "bench.sp"
    path.write_text(DECK.replace("optran 1 1 1 0 0 0\n", ""))
    with pytest.raises(MeasureError):
        deck.compose(path, "h", "n", 10)
    path.write_text(DECK.replace("* A bench\n", ""))
    with pytest.raises(MeasureError):
        deck.compose(path, "h", "n", 10)
