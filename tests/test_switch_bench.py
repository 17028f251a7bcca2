import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "switch.sp").read_text()


def test_switch_bench_measures_the_cell_itself():
    # copies of the switch devices would miss a resize and, once drawn, the layout
    assert not re.search(r"^x\S+ .*sky130_fd_pr__", BENCH, flags=re.M)
    assert re.search(r"^xdut inp inn ref ref o1 ph1 ph1b ph2 ph2b vbn vdd 0 chop_stage$", BENCH, flags=re.M)


def test_switch_bench_holds_both_phases_on():
    sources = dict(re.findall(r"^v(ph\S+) \S+ 0 (\S+)$", BENCH, flags=re.M))
    assert sources == {"ph1": "{vdd}", "ph1b": "0", "ph2": "{vdd}", "ph2b": "0"}
