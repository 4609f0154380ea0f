import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "coupling.py")

# A flat netlist as Magic writes it: one unit with its inverter on S0_UP0 (output u0b), a
# second control port S1_DN2, the steering node nx and the six analog nets.
HEAD = """* a hand-written extraction
.subckt cell SUM DUMP S0_UP0 S1_DN2 VBN VBNC VBP VBPC VDD VSS
X0 u0b S0_UP0 VSS VSS sg13_lv_nmos ad=82.5f pd=1.1u as=0 ps=0 w=0.15u l=0.13u
X1 VDD S0_UP0 u0b VDD sg13_lv_pmos ad=0.12p pd=1.1u as=0.165p ps=1.7u
+ w=0.3u l=0.13u
X2 SUM S0_UP0 nx VSS sg13_lv_nmos w=0.15u l=0.13u
X3 DUMP u0b nx VSS sg13_lv_nmos w=0.15u l=0.13u
"""
CAPS = """C0 VBN S0_UP0 0.40f
C1 S1_DN2 VBN 1.2e-16
C2 VBN u0b 30a
C3 VBN VSS 50f
C4 VBN nx 7f
C5 SUM S0_UP0 2.0f
C6 u0b SUM 0.5f
C7 SUM S1_DN2 1.0e-15
C8 SUM DUMP 4f
C9 DUMP S1_DN2 3f
C10 DUMP S0_UP0 0.25f
C11 DUMP S0_UP0 0.25f
C12 S0_UP0 S1_DN2 9f
C13 VBP VDD 10f
"""
TAIL = ".ends cell\n"


def write(folder, text, name="cell.spice"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(path, *options):
    done = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True, timeout=60)
    figures = {}
    for net, total, largest, source in re.findall(
            r"^coupling\.(\w+)_fF = (\S+)\s+\(largest (?:(\S+) fF from (\S+);|none;)", done.stdout, re.M):
        figures[net] = (float(total), float(largest) if largest else None, source or None)
    return done.returncode, figures, done.stdout + done.stderr


def test_known_sums(tmp_path):
    rc, figures, text = run(write(tmp_path, HEAD + CAPS + TAIL))
    assert rc == 0, text
    # VBN: 0.40 + 0.12 + 0.03; the supply and nx are not counted
    assert figures["VBN"] == (pytest.approx(0.55), pytest.approx(0.40), "S0_UP0")
    # SUM: 2.0 + 0.5 + 1.0, the inverter output counted as toggling, DUMP not
    assert figures["SUM"] == (pytest.approx(3.5), pytest.approx(2.0), "S0_UP0")
    # DUMP: two capacitors to S0_UP0 add up to 0.5, the largest single net is S1_DN2
    assert figures["DUMP"] == (pytest.approx(3.5), pytest.approx(3.0), "S1_DN2")
    assert figures["VBP"] == (0.0, None, None)
    # of SUM's 3.5 fF, 0.5 fF come from the inverter output, the rest from the two ports
    assert "coupling.SUM_fF = 3.500  (largest 2.000 fF from S0_UP0; 3 toggling nets, 3.000 fF from ports;" in text
    assert "1 control ports" not in text and "2 control ports and 1 inverter outputs" in text


def test_largest_in_both_orders(tmp_path):
    caps = "C0 VBN S0_UP0 0.2f\nC1 VBN S1_DN2 0.3f\n"
    rc, figures, text = run(write(tmp_path, HEAD + caps + TAIL, "a.spice"))
    assert rc == 0, text
    assert figures["VBN"][1:] == (pytest.approx(0.3), "S1_DN2")
    caps = "C0 S1_DN2 VBN 0.2f\nC1 S0_UP0 VBN 0.3f\n"
    rc, figures, text = run(write(tmp_path, HEAD + caps + TAIL, "b.spice"))
    assert rc == 0, text
    assert figures["VBN"][1:] == (pytest.approx(0.3), "S0_UP0")


def test_limit_on_either_side(tmp_path):
    path = write(tmp_path, HEAD + CAPS + TAIL)
    rc, _, text = run(path, "--max", "SUM=3.6", "--max", "VBN=0.6")
    assert rc == 0, text
    rc, _, text = run(path, "--max", "SUM=3.4", "--max", "VBN=0.6")
    assert rc == 1, text
    assert "OVER coupling.SUM_fF = 3.500" in text and "OVER coupling.VBN" not in text


@pytest.mark.parametrize("line, message", [("C14 VBN S0_UP0 2.0q", "cannot read the value"),
                                           ("C14 VBN S0_UP0 about 2f", "two nodes and a value"),
                                           ("X9 SUM S0_UP0 sg13_lv_nmos w=1u", "four nodes and a model")])
def test_garbled_line_fails(tmp_path, line, message):
    rc, figures, text = run(write(tmp_path, HEAD + CAPS + line + "\n" + TAIL))
    assert rc == 2, text
    assert message in text and not figures


def test_unknown_card_fails(tmp_path):
    rc, _, text = run(write(tmp_path, HEAD + CAPS + "Q1 VBN SUM DUMP npn\n" + TAIL))
    assert rc == 2, text
    assert "cannot read 'Q1" in text


def test_resistor_fails(tmp_path):
    rc, _, text = run(write(tmp_path, HEAD + CAPS + "R0 SUM SUM.n1 12\n" + TAIL))
    assert rc == 2, text
    assert "resistors" in text


def test_missing_file_fails(tmp_path):
    rc, _, text = run(str(tmp_path / "absent.spice"))
    assert rc == 2, text
    assert "cannot read" in text


def test_truncated_file_fails(tmp_path):
    rc, _, text = run(write(tmp_path, HEAD + CAPS))
    assert rc == 2, text
    assert "no .ends" in text


def test_empty_file_fails(tmp_path):
    rc, _, text = run(write(tmp_path, ""))
    assert rc == 2, text
    assert "no subcircuit" in text


def test_missing_analog_net_fails(tmp_path):
    rc, _, text = run(write(tmp_path, HEAD + CAPS + TAIL), "--analog", "VBN,VCM")
    assert rc == 2, text
    assert "no net VCM" in text


def test_no_control_port_fails(tmp_path):
    rc, _, text = run(write(tmp_path, HEAD + CAPS + TAIL), "--toggling", r"CLK\d")
    assert rc == 2, text
    assert "no port" in text
