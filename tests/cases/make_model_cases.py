#!/usr/bin/env python3
"""Writes the model_* inputs that tests/test_model.py reads."""

from pathlib import Path

cases = Path(__file__).resolve().parent

NODES = ["inp", "fb", "out", "ref", "o1", "cx", "g1", "g2", "irg", "cp", "ga"]
HEADER = " frequency " + " ".join(f"v({name}) v({name})" for name in NODES) + "\n"


def ac_line(frequency, imaginary, first=None):
    values = [first or "1.0e-03", imaginary] + ["1.0e-03", imaginary] * (len(NODES) - 1)
    return frequency + " " + " ".join(values) + "\n"


good = ac_line("1.0e+01", "-2.0e-06") + ac_line("1.0e+02", "-2.0e-05")
(cases / "model_ac_good.txt").write_text(HEADER + good)

# one imaginary part is not a number
garbled = ac_line("1.0e+01", "-2.0e-06") + ac_line("1.0e+02", "-2.0e-05").replace("-2.0e-05", "-2.0e-0x", 1)
(cases / "model_ac_garbled.txt").write_text(HEADER + garbled)

# the first real part is nan
(cases / "model_ac_nan.txt").write_text(HEADER + ac_line("1.0e+01", "-2.0e-06")
                                        + ac_line("1.0e+02", "-2.0e-05", first="nan"))

# the last row lacks the last imaginary part
short = ac_line("1.0e+02", "-2.0e-05").rstrip("\n").rsplit(" ", 1)[0] + "\n"
(cases / "model_ac_short.txt").write_text(HEADER + ac_line("1.0e+01", "-2.0e-06") + short)

(cases / "model_op_garbled.txt").write_text("vo = 4.48e-02 mV\n")

(cases / "model_ngspice_clean.log").write_text(
    "Circuit: model bench\n\nNote: Starting dynamic gmin stepping\n"
    "Warning: Dynamic gmin stepping failed\nNote: Dynamic gmin stepping completed\n")
(cases / "model_ngspice_error.log").write_text(
    "Circuit: model bench\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
    "Error: no such vector v(xdut.xamp.xs2.cx)\n")

# a record whose line at 290 ns is replaced by a line of two fields
lines = ["time vo vi\n"]
for index in range(50):
    if index == 29:
        lines.append("3.000000000e-07 0.000000000e+00\n")
    else:
        lines.append(f"{index * 1e-8:.9e} 0.000000000e+00 0.000000000e+00\n")
(cases / "model_record_garbled.txt").write_text("".join(lines))
