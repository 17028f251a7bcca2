import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chopped  # noqa: E402

PERIOD = 4e-6
START = 1e-6
END = 121e-6
COUNT = 10


def decaying_ripple(time, initial, final, periods_to_band):
    """Triangle ripple whose swing falls linearly from initial to final, then stays."""
    phase = ((time - START) % PERIOD) / PERIOD
    shape = 1 - np.abs(2 * phase - 1)
    elapsed = np.clip((time - START) / PERIOD, 0, None)
    swing = np.where(elapsed < periods_to_band, initial + (final - initial) * np.floor(elapsed) / periods_to_band, final)
    return swing * (shape - 0.5)


def record(initial, final, periods_to_band, points=200):
    time = np.linspace(0, END, int(END / PERIOD * points) + 1)
    return time, decaying_ripple(time, initial, final, periods_to_band)


def test_settling_known_answer():
    # swings of 20, 19, ... mVpp: the period starting at k periods swings 20 - k, so the
    # last one over 2 + 1 mVpp is the one starting after 16 periods
    time, vo = record(20e-3, 2e-3, 18)
    settled = chopped.settling_time(time, vo, PERIOD, START, END, COUNT, 1e-3)
    assert settled == pytest.approx(17 * PERIOD, rel=1e-9)


def test_settling_zero_when_always_inside_the_band():
    time, vo = record(2.5e-3, 2e-3, 5)
    assert chopped.settling_time(time, vo, PERIOD, START, END, COUNT, 1e-3) == 0


def test_late_excursion_counts():
    time, vo = record(2e-3, 2e-3, 1)
    late = (time >= START + 20 * PERIOD) & (time < START + 21 * PERIOD)
    vo[late] *= 4
    settled = chopped.settling_time(time, vo, PERIOD, START, END, COUNT, 1e-3)
    assert settled == pytest.approx(21 * PERIOD, rel=1e-9)


@pytest.mark.parametrize("start, band", [(-1e-6, 1e-3), (115e-6, 1e-3), (START, 0.0)])
def test_settling_bad_arguments_fail(start, band):
    time, vo = record(20e-3, 2e-3, 18)
    with pytest.raises(chopped.RecordError):
        chopped.settling_time(time, vo, PERIOD, start, END, COUNT, band)


def test_balance_record_header():
    time, balance = chopped.parse_record("time balance\n0 1e-3\n1e-6 -1e-3\n", chopped.BALANCE_HEADER)
    assert list(balance) == [1e-3, -1e-3]
    with pytest.raises(chopped.RecordError):
        chopped.parse_record("time vo\n0 1e-3\n1e-6 2e-3\n", chopped.BALANCE_HEADER)
