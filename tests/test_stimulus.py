import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import stimulus  # noqa: E402
import vectors  # noqa: E402


def test_bits_are_twos_complement_msb_first():
    assert stimulus.bits(5) == [0, 0, 1, 0, 1]
    assert stimulus.bits(-1) == [1, 1, 1, 1, 1]
    assert stimulus.bits(-16) == [1, 0, 0, 0, 0]
    assert stimulus.bits(15) == [0, 1, 1, 1, 1]
    for code in (16, -17):
        with pytest.raises(ValueError):
            stimulus.bits(code)


def test_pulse_source_width_and_timing():
    text = stimulus.pulse_source([((1, 0, 0), (125, 0, 0)), ((1, 0, 0), (1000, 0, 0))], 0, 1e-6)
    times = [float(value[:-1]) for value in re.findall(r"([\d.]+u)", text)]
    # 50 % crossings: rise at the cycle's 0.30 us, fall one width later
    assert (times[1] + times[2]) / 2 == pytest.approx(1.30)
    assert (times[3] + times[4]) / 2 - (times[1] + times[2]) / 2 == pytest.approx(0.125)
    assert (times[7] + times[8]) / 2 - (times[5] + times[6]) / 2 == pytest.approx(1.0)
    with pytest.raises(ValueError):
        stimulus.pulse_source([((1, 0, 0), (1001, 0, 0))], 0, 1e-6)


def test_weight_changes_between_cycles_only():
    text = stimulus.weight_source([((0, 0, 0), (0, 0, 0)), ((-16, 0, 0), (0, 0, 0))], 0, 0, 1e-6)
    assert text == "pwl(0u 0 4.149u 0 4.151u {vdd})"


def test_committed_decks_are_current(tmp_path):
    stimulus.main([str(tmp_path)])
    for name in stimulus.DECKS:
        assert (tmp_path / name).read_text() == (ROOT / "bench" / name).read_text(), f"run make decks: {name} is stale"


def test_mac_vectors_cover_the_row():
    x = sorted(codes[0] * widths[0] for codes, widths in vectors.MAC)
    assert len(vectors.MAC) == 38 and x[0] == -16000 and x[-1] == 15000
    assert all(codes[1:] == (0, 0) for codes, _ in vectors.MAC)


def test_parts_are_consecutive_and_even():
    table = list(range(38))
    slices = stimulus.parts(table, 5)
    assert [len(part) for part in slices] == [8, 8, 8, 8, 6]
    assert [item for part in slices for item in part] == table
    assert stimulus.parts(table, 1) == [table]
    for count in (0, 39):
        with pytest.raises(ValueError):
            stimulus.parts(table, count)


def test_phi1_starts_high_then_keeps_the_cycle():
    text = stimulus.phi1_source(2, 1e-6)
    values = re.findall(r"([\d.]+)u (\{vdd\}|0)", text)
    corners = [(float(time), level != "0") for time, level in values]
    assert corners[0] == (0.0, True)
    # 50 % crossings: the preamble ends at 50 ns; each cycle is high 0.101 to 1.901 us after its start
    middles = [(a[0] + b[0]) / 2 for a, b in zip(corners, corners[1:]) if a[1] != b[1]]
    assert middles == pytest.approx([0.05, 1.101, 2.901, 4.101, 5.901])
