import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "coupling.py"
spec = importlib.util.spec_from_file_location("coupling", SCRIPT)
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

HEADER = ".subckt chop_stage inp inn cp cn o1 ph1 ph1b ph2 ph2b vbn vdd vss\n"
DEVICES = """X0 g1 ph1 inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X1 d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X2 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X3 d1 cp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
X4 d2 cn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
"""
MEMBERS = [member for group in coupling.LINES.values() for member in group]


def netlist(capacitors):
    return HEADER + DEVICES + capacitors + ".ends chop_stage\n"


def measure(text):
    return coupling.couplings(*coupling.read_cell(text))


def even(value):
    return "".join(f"C{k} {line} {net} {value}\n" for k, (line, net) in enumerate(
        (line, net) for line in MEMBERS for net in ("g1", "g2", "d1", "d2")))


def test_known_answer():
    table = measure(netlist(even("1e-15") + "Cx ph2 g2 0.15f\nCy d1 ph1b 0.05f\n"))
    assert table["ph2", "g2"] == pytest.approx(1.15)
    assert table["ph1b", "d1"] == pytest.approx(1.05)
    assert coupling.worst(table) == pytest.approx({"g": 0.15, "d": 0.05})


def test_worst_phase_is_picked_in_either_order():
    extra = "Ca ph1 g1 0.3f\nCb g2 ph2b 0.7f\nCc ph2 d2 0.4f\nCd d1 ph1 0.1f\n"
    assert coupling.worst(measure(netlist(even("1f") + extra))) == pytest.approx({"g": 0.7, "d": 0.4})


def test_correction_pair_counts_as_one_line():
    extra = "Ca cp d1 0.5f\nCb d2 cn 0.45f\nCc cp g2 0.1f\n"
    table = measure(netlist(even("1f") + extra))
    assert table["correction", "d1"] == pytest.approx(2.5)
    assert table["correction", "d2"] == pytest.approx(2.45)
    assert coupling.worst(table) == pytest.approx({"g": 0.1, "d": 0.05})


@pytest.mark.parametrize("extra, expected", [
    ("Ca ph1 g1 0.1f\nCb cn g1 0.3f\nCc d2 cp 0.25f\nCd ph2b d1 0.05f\n", {"g": 0.3, "d": 0.25}),
    ("Ca cp g2 0.1f\nCb ph1b g2 0.3f\nCc cn d1 0.05f\nCd d2 ph2 0.25f\n", {"g": 0.3, "d": 0.25}),
])
def test_worst_of_phase_lines_and_correction_pair(extra, expected):
    assert coupling.worst(measure(netlist(even("1f") + extra))) == pytest.approx(expected)


def test_factor_of_two_and_summed_capacitors():
    extra = "Ca ph2 d1 1f\nCb ph2 d1\n+ 1e-15\n"
    table = measure(netlist(even("2f").replace("C10 ph2 d1 2f", "C10 ph2 d1 c=2f") + extra))
    assert table["ph2", "d1"] == pytest.approx(2 * table["ph2", "d2"])
    assert coupling.worst(table)["d"] == pytest.approx(2.0)


def test_schematic_without_capacitors_fails():
    with pytest.raises(coupling.NetlistError, match="no capacitor"):
        measure(netlist(""))


def test_phase_line_without_capacitor_fails():
    with pytest.raises(coupling.NetlistError, match="ph2b is on no capacitor"):
        measure(netlist("C1 ph1 g1 1f\nC2 ph1b g2 1f\nC3 ph2 d1 1f\n"))


def test_missing_net_fails():
    with pytest.raises(coupling.NetlistError, match="net d2 not found"):
        measure(netlist(even("1f")).replace("X2 d2", "X2 dx").replace(" d2 ", " vss "))


def test_missing_correction_gate_fails():
    with pytest.raises(coupling.NetlistError, match="net cn not found"):
        measure(netlist(even("1f")).replace(" cn ", " vss "))


@pytest.mark.parametrize("line", ["C9 ph1 g1 abc", "C9 ph1 g1 1f m=2", "C9 ph1 1f", "Q1 a b c model",
                                  "C9 cp d1 1f 2f", "C9 cn 0.3f"])
def test_garbled_line_fails(line):
    with pytest.raises(coupling.NetlistError):
        measure(netlist(even("1f") + line + "\n"))


def test_command_exits_non_zero_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""


def test_command_prints_the_figures(tmp_path):
    path = tmp_path / "chop_stage.spice"
    path.write_text(netlist(even("1f") + "Ca ph1 g2 0.5f\n"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "correction_g2_ff = 2.0000" in result.stdout
    assert "coupling_g_ff = 0.5000" in result.stdout
    assert "coupling_d_ff = 0.0000" in result.stdout
