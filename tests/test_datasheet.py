import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

RUN = ROOT / "tests" / "cases" / "datasheet_run"
SHEET = "# Sheet\n\nText before.\n\n" + datasheet.BEGIN + "\nold table\n" + datasheet.END + "\n\nText after.\n"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def lines_of(run):
    return {line.split(" | ")[0][2:]: line for line in datasheet.table(datasheet.read_rows(), datasheet.read_values(run / "spec" / "values.csv"), run)[2:]}


def test_rows_corners_views_and_misses(run):
    rows = lines_of(run)
    # max side missed at fast, min side missed at slow
    assert rows["mac_error"] == "| mac_error | at most 3 | % FS | 0.771 | 0.749 | 3.35 (missed) | extracted array | mac |"
    assert rows["stability"] == "| stability | at least 60 | deg | 71.1 | 59.8 (missed) | 62.3 | schematic | ota_loop |"
    assert rows["zero_weight"] == "| zero_weight | -4 to 4 | % FS | -3.19 / +3.29 (3sigma of 30 samples) |  |  | extracted array | zero |"
    assert rows["startup"] == "| startup | at most 2 | cycles | 2 | 2 | 1 | from the sign-off run | startup |"
    # rows held at typ alone, and a row whose bench has no figure yet
    assert rows["power"] == "| power | at most 8 | uW | from the sign-off run |  |  | from the sign-off run | power |"
    assert rows["learn_and"].count("from the sign-off run") == 3 and "model with the update logic" in rows["learn_and"]
    assert set(rows) >= {"vcm_stability", "dump_stability", "flow_routing", "power_stretch"}


def test_fill_keeps_the_text_around_the_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(SHEET)
    text = datasheet.fill(sheet, ["| a |", "| b |"], "test run")
    assert text.startswith("# Sheet\n\nText before.\n\n" + datasheet.BEGIN + "\nFigures from the test run")
    assert text.endswith("| a |\n| b |\n" + datasheet.END + "\n\nText after.\n")
    sheet.write_text(text)
    assert datasheet.fill(sheet, ["| a |", "| b |"], "test run") == text


@pytest.mark.parametrize("text", [SHEET.replace(datasheet.END, ""), SHEET + datasheet.BEGIN,
                                  "# Sheet\n" + datasheet.END + "\n" + datasheet.BEGIN + "\n"])
def test_fill_needs_its_markers(tmp_path, text):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(text)
    with pytest.raises(ValueError):
        datasheet.fill(sheet, ["| a |"], "test run")


@pytest.mark.parametrize("old, new", [("0.748579", "x"), ("mac_error,slow", "mac_error,hot"), ("stability,fast", "gain,fast"),
                                      ("71.1452,deg", "71.1452,dB")])
def test_garbled_values_fail(run, old, new):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ValueError):
        lines_of(run)


def test_missing_values_fail(run, tmp_path):
    (run / "spec" / "values.csv").unlink()
    sheet = tmp_path / "sheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main([str(run), "--name", "test run", "--sheet", str(sheet)]) == 1
    assert sheet.read_text() == SHEET


def test_main_writes_the_table(run, tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(SHEET)
    assert datasheet.main([str(run), "--name", "test run", "--sheet", str(sheet)]) == 0
    assert "| mac_error | at most 3 |" in sheet.read_text() and "old table" not in sheet.read_text()
