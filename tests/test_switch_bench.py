import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^x\S+ (\S+ ){4}(sky130_fd_pr__\S+) (.*)$")


def devices(path, names):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        match = DEVICE.match(line)
        if match and line.split()[0] in names:
            found[line.split()[0]] = (match.group(2), match.group(3).split())
    return found


def test_switch_bench_copies_the_input_chopper_gate():
    cell = devices("cells/chop_stage.spice", {"xsi1n", "xsi1p"})
    bench = devices("benches/switch.sp", {"xsn", "xsp"})
    assert set(cell) == {"xsi1n", "xsi1p"}
    assert set(bench) == {"xsn", "xsp"}
    assert bench["xsn"] == cell["xsi1n"]
    assert bench["xsp"] == cell["xsi1p"]
