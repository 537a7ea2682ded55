import math

import numpy as np
import pytest

from conftest import figures, run_cli, write_raw
from sasbiq.measure import MeasureError, distortion, thd_figures


def uneven_time(stop, step, seed=7):
    """Time points with steps between 0.3 and 1.7 times step."""
    steps = np.random.default_rng(seed).uniform(0.3 * step, 1.7 * step, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def record(time, harmonics, frequency=1.01e6, amplitude=0.1, level=0.9, delay=37e-9):
    """Input sine and an output with the given relative harmonic amplitudes."""
    phase = 2 * math.pi * frequency * (time - delay)
    vin = level + amplitude * np.sin(2 * math.pi * frequency * time)
    lp = level + amplitude * np.sin(phase)
    for order, size in harmonics.items():
        lp += amplitude * size * np.sin(order * phase + 0.3 * order)
    return vin, lp


def test_second_harmonic_of_one_percent(tmp_path):
    time = uneven_time(12e-6, 1 / 1.01e6 / 60)
    vin, lp = record(time, {2: 0.01})
    write_raw(tmp_path / "thd.raw", "Transient Analysis", {"time": time, "v(lp)": lp, "v(vin)": vin})
    result = thd_figures(tmp_path)
    assert result["thd_db"] == pytest.approx(-40, abs=0.2)
    assert result["lp_amp_mv"] == pytest.approx(100, rel=0.002)


def test_harmonics_add_in_power():
    time = uneven_time(10e-6, 1 / 1.01e6 / 80)
    vin, lp = record(time, {2: 1e-3, 3: 2e-3, 9: 2e-3})
    thd_db, _ = distortion(time, vin, lp)
    assert thd_db == pytest.approx(10 * math.log10(1e-6 + 4e-6 + 4e-6), abs=0.2)


def test_tenth_harmonic_is_not_counted():
    time = uneven_time(10e-6, 1 / 1.01e6 / 100)
    vin, lp = record(time, {2: 1e-3, 10: 1e-2})
    assert distortion(time, vin, lp)[0] == pytest.approx(-60, abs=0.2)


def test_repeated_time_points_are_dropped():
    time = uneven_time(10e-6, 1 / 1.01e6 / 60)
    time = np.sort(np.concatenate((time, time[100:110])))
    vin, lp = record(time, {2: 0.01})
    assert distortion(time, vin, lp)[0] == pytest.approx(-40, abs=0.2)


def test_too_few_periods_fail(tmp_path):
    time = uneven_time(4e-6, 1 / 1.01e6 / 60)
    vin, lp = record(time, {2: 0.01})
    with pytest.raises(MeasureError, match="whole input periods"):
        distortion(time, vin, lp)
    write_raw(tmp_path / "thd.raw", "Transient Analysis", {"time": time, "v(lp)": lp, "v(vin)": vin})
    result = run_cli("thd", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_prints_thd(tmp_path):
    time = uneven_time(12e-6, 1 / 1.01e6 / 60)
    vin, lp = record(time, {3: 0.003})
    write_raw(tmp_path / "thd.raw", "Transient Analysis", {"time": time, "v(lp)": lp, "v(vin)": vin}, ascii=True)
    result = run_cli("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["thd_db"] == pytest.approx(20 * math.log10(0.003), abs=0.2)
