import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

DECK = ROOT / "bench" / "ota_loop.sp"
TOP = ROOT / "cells" / "lusmac_neuron.spice"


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


def deck_cards():
    text = DECK.read_text()
    return cards(text[:text.index(".control")])


# WIRING

def test_wired_as_the_neuron_top_but_for_the_break():
    top = cards(TOP.read_text())
    ports = top[0].split()[2:]
    body = [card for card in top[1:] if not card.lower().startswith(".ends")]
    deck = {card.split()[0].lower(): card.lower().split() for card in deck_cards() if card.lower().startswith("x")}
    pins = {"VDD": "vdd", "VSS": "0"}
    for card in body:
        words = card.split()
        name = words[0].lower()
        assert name in deck, f"{name} of the neuron top is missing from the deck"
        expected = [pins.get(word, word.lower()) if word in ports else word.lower() for word in words[1:]]
        if name == "xint":
            # the one difference: the OTA's output VO, which the neuron ties to VINT, is the break
            assert words[2:4] == ["VINT", "VINT"], "the neuron no longer ties VO to VINT"
            expected[2] = "vo"
        assert deck[name][1:] == expected, f"{name} is wired differently from the neuron top"
    assert set(deck) == {card.split()[0].lower() for card in body} | {"xcib"}, "the deck has blocks the neuron has not"


def test_break_sits_between_vint_and_vo():
    sources = {card.split()[0].lower(): card.lower().split() for card in deck_cards() if card.lower()[0] in "vi"}
    assert sources["vinj"][1:3] == ["vint", "vo"] and sources["iinj"][1:3] == ["0", "vo"]
    assert "vo" not in " ".join(" ".join(words) for name, words in sources.items() if name not in ("vinj", "iinj")).split()


def test_every_pin_low_through_500_ohm_reset_closed():
    top = cards(TOP.read_text())[0].split()[2:]
    inputs = [port.lower() for port in top if port not in ("VDD", "VSS", "IBIAS", "PY")]
    resistors = {card.split()[2].lower(): card.lower().split() for card in deck_cards() if card.lower().startswith("r")}
    for pin in inputs:
        assert pin in resistors and resistors[pin][3] == "500", f"{pin} is not driven through 500 ohm"
    sources = {card.split()[0].lower(): card.lower().split() for card in deck_cards() if card.lower().startswith("v")}
    assert sources["vphi2"][3] == "{vdd}" and sources["vphi1"][3] == "0" and sources["vlo"][3] == "0"


# METHOD, ON A LOOP WITH A KNOWN RETURN RATIO

# Two transconductors in cascade (ga, then gb into VO), reset-style feedback from VINT through a
# switch resistance and Cint to SUM, the inverting input's gate load with a Cgd to the first
# stage, and a second path: the compensation capacitor from SUM to VCM, the non-inverting input,
# which a buffer holds with a rising output impedance (rb and lb). Both paths cross VO. With VCM
# held the margin is 67.6 deg, with this buffer 34.4 deg.
KNOWN = """
ga 0 m vcm sum 20u
rm m 0 50k
cm m 0 0.6p
gb 0 vo m 0 40u
rvo vo 0 20meg
ro vint 0 50meg
co vint 0 0.2p
rsw vint sum 10k
cint vint sum 1p
csum sum 0 0.65p
cgd sum m 0.05p
cc sum vcm 2.4p
cvcm vcm 0 2p
rb vcm nb 20k
lb nb 0 9m
"""


def known_return_ratio(f, rb=20e3, lb=9e-3):
    """The return ratio of gb by nodal analysis: gb replaced by a unit test current into VO."""
    s = 2j * np.pi * np.asarray(f)
    nodes = ["m", "vint", "sum", "vcm"]                   # VO joined to VINT
    ratio = []
    for x in s:
        Y = np.zeros((4, 4), complex)

        def branch(a, b, y):
            i, j = nodes.index(a), (nodes.index(b) if b else None)
            Y[i, i] += y
            if j is not None:
                Y[j, j] += y
                Y[i, j] -= y
                Y[j, i] -= y

        branch("m", None, 1 / 50e3 + x * 0.6e-12)
        branch("vint", None, 1 / 20e6 + 1 / 50e6 + x * 0.2e-12)
        branch("vint", "sum", 1 / 10e3 + x * 1e-12)
        branch("sum", None, x * 0.65e-12)
        branch("sum", "m", x * 0.05e-12)
        branch("sum", "vcm", x * 2.4e-12)
        branch("vcm", None, 1 / (rb + x * lb) + x * 2e-12)
        Y[0, 3] -= 20e-6                                    # ga: 20 uS (vcm - sum) into m
        Y[0, 2] += 20e-6
        v = np.linalg.solve(Y, np.array([0, 1, 0, 0], complex))
        ratio.append(-40e-6 * v[0])
    return np.array(ratio)


def run_known(tmp_path, circuit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    breaks = [card for card in cards(text[:text.index(".control")]) if card.lower().startswith(("vinj", "iinj"))]
    (tmp_path / "known.sp").write_text("known return ratio\n" + circuit + "\n".join(breaks) + "\n" + control + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result


def test_bench_control_gives_the_known_return_ratio(tmp_path):
    result = run_known(tmp_path, KNOWN)
    assert result.returncode == 0, result.stdout + result.stderr
    f, loop = measure.read_loop(tmp_path / "loop.dat")
    known = known_return_ratio(f)
    assert np.max(np.abs(loop / known - 1)) < 1e-6
    margin, crossing = measure.phase_margin_deg(f, loop)
    assert margin == pytest.approx(measure.phase_margin_deg(f, known)[0], abs=0.01)
    printed = float(re.search(r"pm_meas_deg = (\S+)", result.stdout).group(1))
    assert printed == pytest.approx(margin, abs=0.5)


def test_known_answer_with_vcm_held(tmp_path):
    # VCM held by 1 ohm: the second path gone, and the margin 33 deg higher
    result = run_known(tmp_path, KNOWN.replace("rb vcm nb 20k", "rb vcm nb 1").replace("lb nb 0 9m", "lb nb 0 1p"))
    assert result.returncode == 0, result.stdout + result.stderr
    f, held = measure.read_loop(tmp_path / "loop.dat")
    assert np.max(np.abs(held / known_return_ratio(f, rb=1, lb=1e-12) - 1)) < 1e-6
    assert measure.phase_margin_deg(f, held)[0] == pytest.approx(67.6, abs=0.2)
    assert measure.phase_margin_deg(f, known_return_ratio(f))[0] == pytest.approx(34.4, abs=0.2)


def test_reversed_break_fails(tmp_path):
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = "reversed\n" + KNOWN + "vinj vo vint dc 0 ac 1\niinj 0 vint dc 0 ac 0\n" + control + "\n.end\n"
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0, "a reversed break passed the checks"
