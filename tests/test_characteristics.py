import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "characteristics_run"
CONFIG = CASES / "characteristics.toml"
HEADER = ["parameter", "conditions", "min", "typical", "max", "unit", "limit", "typical_from",
          "source", "row"]

spec = importlib.util.spec_from_file_location("characteristics", ROOT / "tools" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)


def table(run=RUN):
    verdict, lines, mislabelled = characteristics.build_table(run, CONFIG, root=CASES)
    rows = {line[-1].split(" ")[0]: dict(zip(HEADER, line)) for line in lines}
    return verdict, [line[-1].split(" ")[0] for line in lines], rows, mislabelled


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_every_row_in_order():
    verdict, order, _, _ = table()
    assert verdict == "OPEN"
    assert order == ["offset", "gain_tt", "gain", "bandwidth", "model_ripple", "core_area",
                     "stage_gain", "gain_mismatch", "ripple_bound"]


def test_min_and_max_over_points_in_either_order():
    _, _, rows, _ = table()
    assert (rows["bandwidth"]["min"], rows["bandwidth"]["max"]) == ("12.3", "19.5")
    assert (rows["gain"]["min"], rows["gain"]["max"]) == ("39.61", "39.83")
    # the offset's points give their bounds low first and high first
    assert (rows["offset"]["min"], rows["offset"]["max"]) == ("-60.5", "69.4")
    assert (rows["gain_mismatch"]["min"], rows["gain_mismatch"]["max"]) == ("39.67", "39.84")


def test_one_sided_row_has_no_other_bound():
    _, _, rows, _ = table()
    assert (rows["ripple_bound"]["min"], rows["ripple_bound"]["max"]) == ("", "33.7")
    # a two-sided row keeps both
    assert (rows["offset"]["min"], rows["offset"]["max"]) == ("-60.5", "69.4")


def test_typical():
    _, _, rows, _ = table()
    assert (rows["bandwidth"]["typical"], rows["bandwidth"]["typical_from"]) == ("15.3", "tt")
    assert (rows["gain"]["typical"], rows["gain"]["typical_from"]) == ("39.74", "tt vcm=0.9")
    assert rows["gain_mismatch"]["typical"] == "39.74"
    assert rows["gain_mismatch"]["typical_from"] == "gain_tt, tt vcm=0.9"
    assert (rows["offset"]["typical"], rows["offset"]["typical_from"]) == ("", "no run without mismatch")
    # only -40 and 85 C at tt, so there is no typical
    assert rows["stage_gain"]["typical"] == ""


def test_row_without_figure_reads_not_run():
    _, _, rows, _ = table()
    row = rows["model_ripple"]
    assert [row["min"], row["typical"], row["max"]] == ["not run"] * 3
    assert row["row"] == "model_ripple (fail, pending)"
    assert row["source"] == "model against extracted layout (chop_stage), schematic (bias, stage2)"


def test_sources_come_from_the_runs():
    _, _, rows, mislabelled = table()
    assert rows["gain"]["source"] == "extracted layout (chop_stage), schematic (bias, stage2)"
    assert rows["stage_gain"]["source"] == "extracted layout (chop_stage), schematic (bias)"
    assert rows["core_area"]["source"] == "layout (chop_stage)"
    assert rows["core_area"]["row"] == "core_area (measured, stretch)"
    assert "core_area" not in mislabelled and "gain" in mislabelled


def test_limits_and_conditions():
    _, _, rows, _ = table()
    assert rows["offset"]["limit"] == "-100 to 100"
    assert rows["bandwidth"]["limit"] == "at least 10"
    assert rows["core_area"]["limit"] == "none, reported"
    assert rows["offset"]["conditions"] == ("corners tt and ss, 1.6 V, -40 and 85 C, "
                                            "5 mismatch samples, mean -/+ 3 sigma")


def test_schematic_run_of_a_drawn_cell_fails(tmp_path):
    run = copy_run(tmp_path)
    cells = run / "spec/ac/tt/cells.spice"
    cells.write_text(cells.read_text().replace("* chop_stage, extracted by Magic", "* chop_stage"))
    with pytest.raises(ValueError, match="bandwidth"):
        table(run)


def test_missing_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(ValueError, match="report.json"):
        table(run)
    assert characteristics.main([str(run), "--config", str(CONFIG), "--root", str(CASES), "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_values_line_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.copy(CASES / "characteristics_values_garbled.csv", run / "spec/values.csv")
    with pytest.raises(ValueError, match=":10: 4 fields"):
        table(run)


def test_row_missing_from_report_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.copy(CASES / "characteristics_report_missing_row.json", run / "report.json")
    with pytest.raises(ValueError, match="row gain is not in report.json"):
        table(run)


def test_unknown_row_in_values_fails(tmp_path):
    run = copy_run(tmp_path)
    with open(run / "spec/values.csv", "a") as handle:
        handle.write("gain_typo,tt,39.7,dB,schematic\n")
    with pytest.raises(ValueError, match="gain_typo"):
        table(run)


def test_rst_output(tmp_path):
    out = tmp_path / "characteristics.rst"
    assert characteristics.main([str(RUN), "--config", str(CONFIG), "--root", str(CASES), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith(".. generated by tools/characteristics.py from ")
    assert str(RUN) in text.splitlines()[0]
    assert "\\|mean\\| + 3 sigma" in text
    assert text.count("   * - ") == 10
