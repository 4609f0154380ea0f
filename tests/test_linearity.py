import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import linearity  # noqa: E402

NOMINAL = ROOT / "tests/cases/nominal.params"


def test_synapse_cycles_drive_one_synapse():
    cycles = linearity.synapse_cycles(2)
    assert len(cycles) == 32
    assert cycles[0] == ((0, 0, -16), (0, 0, 1000))
    assert cycles[-1] == ((0, 0, 15), (0, 0, 1000))


def test_nominal_record(tmp_path):
    # 25 ns a code about 500 ns; -16 at 1 us is 100 ns, +15 is 875 ns
    result = linearity.record(NOMINAL, tmp_path)
    for synapse in range(3):
        widths, error, slope, intercept = result[synapse]
        assert slope == pytest.approx(25.0, abs=0.01)
        assert intercept == pytest.approx(500.0, abs=0.1)
        assert error < 0.01
        assert widths[0] == pytest.approx(100.0, abs=0.1) and widths[-1] == pytest.approx(875.0, abs=0.1)


def test_run_without_parameter_file_fails(tmp_path):
    folder = tmp_path / "spec/model/typ/characterise"
    folder.mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        linearity.parameter_file(tmp_path, "typ")
    shutil.copy(NOMINAL, folder / "lusmac.params")
    assert linearity.parameter_file(tmp_path, "typ").is_file()
