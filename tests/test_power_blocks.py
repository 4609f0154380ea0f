import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import stimulus  # noqa: E402

DECK = ROOT / "bench" / "power_blocks.sp"
TOP = ROOT / "cells" / "lusmac_neuron.spice"
SUPPLIES = {"xbias": "vdd_bias", "xdec0": "vdd_dec0", "xdec1": "vdd_dec1", "xdec2": "vdd_dec2",
            "xarray": "vdd_array", "xint": "vdd_int", "xshift": "vdd_shift", "xvpc": "vdd_vpc"}


def cards(text):
    """Element lines with their continuations joined, comments and control lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def stimulus_cards(text):
    return [card for card in cards(text) if card.split()[0].lower().startswith(("vphi", "rphi", "vpx", "rpx", "vw", "rw"))]


def test_same_stimulus_as_the_power_bench():
    reference = stimulus_cards(stimulus.DECKS["power.sp"]())
    own = stimulus_cards(DECK.read_text())
    assert len(reference) == 2 * (2 + 3 + 15)
    assert own == reference


def test_wired_as_the_neuron_top_with_a_supply_a_block():
    top = cards(TOP.read_text())
    ports = top[0].split()[2:]
    body = [card for card in top[1:] if not card.lower().startswith(".ends")]
    deck = {card.split()[0].lower(): card.lower().split() for card in cards(DECK.read_text()) if card.lower().startswith("x")}
    for card in body:
        words = card.split()
        name = words[0].lower()
        assert name in deck, f"{name} of the neuron top is missing from the deck"
        expected = []
        for word in words[1:]:
            if word in ports and word == "VDD":
                expected.append(SUPPLIES[name])
            elif word == "VSS":
                expected.append("0")
            else:
                expected.append(word.lower())
        assert deck[name][1:] == expected, f"{name} is wired differently from the neuron top"
    assert set(SUPPLIES) <= set(deck)
