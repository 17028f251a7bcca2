import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "plots_run"
COMMAND = "signoff sim signoff/chopamp.toml loop ac startup --corner tt,ss"

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


ENTRIES = plots.read_values(RUN / "spec/values.csv")
LIMITS = plots.row_limits(CASES / "characteristics.limits.toml", "offset")


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def replace_line(path, name, line):
    lines = [line if text.split("=")[0].strip() == name else text for text in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


# loop gain

def test_crossover_and_phase_margin():
    frequency, vectors = plots.read_response(RUN / "spec/loop/tt/loop.dat", ["lg", "lgu"])
    frequency_c, margin = plots.crossover(frequency, vectors["lg"])
    assert frequency_c == pytest.approx(20e3, rel=1e-4)
    assert margin == pytest.approx(60.0, abs=0.01)
    frequency_c, margin = plots.crossover(frequency, vectors["lgu"])
    assert frequency_c == pytest.approx(2e6, rel=1e-4)
    assert margin == pytest.approx(45.0, abs=0.01)


def test_loop_plot_checks_printed_figures(tmp_path):
    plots.plot_loop(RUN, COMMAND, tmp_path / "loop.png", ENTRIES)
    assert (tmp_path / "loop.png").stat().st_size > 0


@pytest.mark.parametrize("name, line", [("pm_deg", "pm_deg = 61"),
                                        ("ugf_khz", "ugf_khz = 20.5"),
                                        ("pm_unity_deg", "pm_unity_deg = 60")])
def test_loop_plot_fails_on_other_printed_figure(tmp_path, name, line):
    run = copy_run(tmp_path)
    replace_line(run / "spec/loop/tt/run.log", name, line)
    with pytest.raises(ValueError, match=name):
        plots.plot_loop(run, COMMAND, tmp_path / "loop.png", ENTRIES)


def test_loop_plot_fails_without_printed_figure(tmp_path):
    run = copy_run(tmp_path)
    replace_line(run / "spec/loop/tt/run.log", "pm_deg", "")
    with pytest.raises(ValueError, match="pm_deg printed 0 times"):
        plots.plot_loop(run, COMMAND, tmp_path / "loop.png", ENTRIES)


def test_garbled_wrdata_line_fails():
    with pytest.raises(ValueError, match=":5: 4 fields"):
        plots.read_response(CASES / "plots_loop_garbled.dat", ["lg", "lgu"])


def test_missing_wrdata_file_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/loop/tt/loop.dat").unlink()
    with pytest.raises(ValueError, match="loop.dat"):
        plots.plot_loop(run, COMMAND, tmp_path / "loop.png", ENTRIES)


def test_wrong_vector_names_fail():
    with pytest.raises(ValueError, match="header"):
        plots.read_response(RUN / "spec/loop/tt/loop.dat", ["lgu", "lg"])


def test_curves_fail_against_another_run(tmp_path):
    entries = [dict(entry, value=61.0) if entry["row"] == "phase_margin" else entry for entry in ENTRIES]
    with pytest.raises(ValueError, match="row phase_margin has 61"):
        plots.plot_loop(RUN, COMMAND, tmp_path / "loop.png", entries)
    entries = [entry for entry in ENTRIES if not (entry["row"] == "bandwidth" and entry["where"] == "ss")]
    with pytest.raises(ValueError, match="0 values of row bandwidth at ss"):
        plots.plot_closed_loop(RUN, COMMAND, tmp_path / "closed_loop.png", entries)


# closed loop

def test_bandwidth():
    for corner, expected in (("tt", 10 ** 4.15), ("ss", 10 ** 3.95)):
        frequency, vectors = plots.read_response(RUN / f"spec/ac/{corner}/closed_loop.dat", ["closed_loop"])
        reference, frequency_3db = plots.bandwidth(frequency, vectors["closed_loop"])
        assert reference == pytest.approx(40.0, abs=1e-3)
        assert frequency_3db == pytest.approx(expected, rel=1e-4)


def test_closed_loop_plot_fails_on_other_bandwidth(tmp_path):
    run = copy_run(tmp_path)
    plots.plot_closed_loop(run, COMMAND, tmp_path / "closed_loop.png", ENTRIES)
    replace_line(run / "spec/ac/ss/run.log", "bw_khz", "bw_khz = 14.1254")
    with pytest.raises(ValueError, match="bw_khz"):
        plots.plot_closed_loop(run, COMMAND, tmp_path / "closed_loop.png", ENTRIES)


def test_closed_loop_plot_fails_without_slow_corner(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec/ac/ss")
    with pytest.raises(ValueError, match="no such run"):
        plots.plot_closed_loop(run, COMMAND, tmp_path / "closed_loop.png", ENTRIES)


# start-up

def test_startup_plot_checks_printed_times(tmp_path):
    folder = RUN / "spec/startup/tt_vdd_1.6"
    time, currents = plots.startup.read_waveform(folder / "startup.dat")
    result = plots.startup.figures(time, currents)
    # the tail's last exit from its band is the end of the glitch at 15 us, not its first rise
    assert result["t_tail_us"] == pytest.approx(15.3, abs=0.01)
    assert result["t_sink_us"] == pytest.approx(6 + 1.5 * np.log(100), abs=0.02)
    plots.plot_startup(RUN, COMMAND, tmp_path / "startup.png", ENTRIES)


def test_startup_plot_fails_on_swapped_times(tmp_path):
    run = copy_run(tmp_path)
    log = run / "spec/startup/tt_vdd_1.6/post.log"
    replace_line(log, "t_tail_us", "t_tail_us = 12.9126")
    replace_line(log, "t_sink_us", "t_sink_us = 15.2993")
    with pytest.raises(ValueError, match="t_tail_us"):
        plots.plot_startup(run, COMMAND, tmp_path / "startup.png", ENTRIES)


# residual offset

@pytest.mark.parametrize("name, where", [("plots_values_worst_last.csv", "ss temp=85 vdd=1.6"),
                                         ("plots_values_worst_first.csv", "ss temp=85 vdd=1.6"),
                                         ("plots_values_negative.csv", "tt temp=-40 vdd=1.6")])
def test_worst_point(name, where):
    point, count, bounds = plots.worst_point(plots.read_values(CASES / name), "offset")
    assert point == where
    assert count == 5
    assert bounds[0] < 0 < bounds[1]


def test_offset_plot_matches_the_bounds(tmp_path):
    plots.plot_offset(RUN, "signoff run signoff/chopamp.toml", tmp_path / "offset.png", ENTRIES, LIMITS)


def test_offset_plot_fails_on_other_samples(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/offset/ss_temp_85_vdd_1.6_sample_3/post.log").write_text("vos_uv = 70\n")
    with pytest.raises(ValueError, match="the samples give"):
        plots.plot_offset(run, "signoff run signoff/chopamp.toml", tmp_path / "offset.png",
                          plots.read_values(run / "spec/values.csv"), LIMITS)


def test_offset_plot_fails_on_missing_sample(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec/offset/ss_temp_85_vdd_1.6_sample_5")
    with pytest.raises(ValueError, match="sample_5"):
        plots.plot_offset(run, "signoff run signoff/chopamp.toml", tmp_path / "offset.png",
                          plots.read_values(run / "spec/values.csv"), LIMITS)


def test_missing_offset_row_fails():
    with pytest.raises(ValueError, match="row offset: no values"):
        plots.worst_point(plots.read_values(CASES / "plots_values_no_offset.csv"), "offset")


def test_garbled_values_line_fails():
    with pytest.raises(ValueError, match=":3: 4 fields"):
        plots.read_values(CASES / "plots_values_garbled.csv")


# whole run

def test_main_writes_four_plots(tmp_path):
    assert LIMITS == (-100, 100)
    assert plots.main([str(RUN), "--doc", str(tmp_path)]) == 0
    for name in ("loop", "closed_loop", "startup", "offset_histogram"):
        assert (tmp_path / f"{name}.png").stat().st_size > 0


def test_main_fails_without_values(tmp_path):
    run = copy_run(tmp_path)
    (run / "spec/values.csv").unlink()
    assert plots.main([str(run), "--doc", str(tmp_path)]) == 1
