import math

import numpy as np
import pytest

from conftest import figures, run_cli, write_raw
from sasbiq.measure import SETTLE_RUNS, MeasureError, residual_swing, settle_figures, settle_name

F0 = 6.3e6


def record(tail, f0=F0, ramp=1e-6, step=None):
    """Power-up, a ten-cycle 200 mVpp burst at f0, 3 us of quiet, and bp from tail(t after the burst)."""
    start = ramp + 2e-6
    stop = start + 10 / f0 + 3e-6
    step = step or 1 / (40 * f0)
    time = np.concatenate((np.arange(0, stop, step), [stop]))
    vin = 0.9 * np.minimum(time / ramp, 1)
    inside = (time >= start) & (time <= start + 10 / f0)
    vin[inside] += 0.1 * np.sin(2 * math.pi * f0 * (time[inside] - start))
    after = np.maximum(time - start - 10 / f0, 0)
    bp = 1.08 + np.where(time > start, tail(after), 0.0)
    return time, bp, vin


def ringing(amplitude, tau, f0=F0):
    return lambda t: amplitude * np.exp(-t / tau) * np.sin(2 * math.pi * f0 * t)


def limit_cycle(amplitude, frequency):
    return lambda t: amplitude * np.sin(2 * math.pi * frequency * t + 0.4)


def expected_swing(tail):
    """Peak-to-peak of tail over the last microsecond, on a fine grid."""
    t = np.linspace(2e-6, 3e-6, 200001)
    return np.ptp(tail(t))


def write_settle(directory, tails):
    for run in SETTLE_RUNS:
        time, bp, vin = record(tails.get(run, ringing(0.3, 0.2e-6)))
        write_raw(directory / f"settle_{'_'.join(run)}.raw", "Transient Analysis",
                  {"time": time, "v(bp)": bp, "v(vin)": vin})


def test_decaying_ringing_settles():
    tail = ringing(0.4, 0.25e-6)
    swing = residual_swing(*record(tail))
    assert swing == pytest.approx(expected_swing(tail), rel=0.02)
    assert 0.05e-3 < swing < 1e-3


def test_limit_cycle_does_not_settle():
    tail = limit_cycle(0.56, 3.6e6)
    time, bp, vin = record(tail)
    assert residual_swing(time, bp, vin) == pytest.approx(1.12, rel=0.01)


def test_slow_ringing_reads_its_tail():
    # tau three times longer leaves about a thousand times more swing
    fast, slow = ringing(0.4, 0.25e-6), ringing(0.4, 0.75e-6)
    assert residual_swing(*record(slow)) == pytest.approx(expected_swing(slow), rel=0.02)
    assert residual_swing(*record(slow)) > 100 * residual_swing(*record(fast))


@pytest.mark.parametrize("worst", [SETTLE_RUNS[0], SETTLE_RUNS[-1]])
def test_worst_run_in_either_place(tmp_path, worst):
    write_settle(tmp_path, {worst: limit_cycle(0.25, 3e6), SETTLE_RUNS[3]: limit_cycle(0.1, 3e6)})
    result = settle_figures(tmp_path)
    assert result["settle_mv"] == pytest.approx(500, rel=0.01)
    assert result[settle_name(*worst)] == result["settle_mv"]
    assert result[settle_name(*SETTLE_RUNS[3])] == pytest.approx(200, rel=0.01)


def test_cli_prints_every_run(tmp_path):
    write_settle(tmp_path, {})
    result = run_cli("settle", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == [settle_name(*run) for run in SETTLE_RUNS] + ["settle_mv"]
    assert "settle_20_12p5_slow_mv" in values and "settle_160_100_fast_mv" in values
    assert values["settle_mv"] == pytest.approx(expected_swing(ringing(0.3, 0.2e-6)) * 1e3, rel=0.02)


def test_missing_run_fails(tmp_path):
    write_settle(tmp_path, {})
    (tmp_path / "settle_160_12.5_fast.raw").unlink()
    with pytest.raises(Exception, match="settle_160_12.5_fast.raw"):
        settle_figures(tmp_path)
    result = run_cli("settle", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_truncated_file_fails(tmp_path):
    write_settle(tmp_path, {})
    path = tmp_path / "settle_20_100_slow.raw"
    path.write_bytes(path.read_bytes()[:-24])
    result = run_cli("settle", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "truncated" in result.stderr


def test_transient_cut_short_fails(tmp_path):
    # a transient that stopped 1 us after the burst writes a consistent but short file
    write_settle(tmp_path, {})
    time, bp, vin = record(ringing(0.3, 0.2e-6))
    keep = time <= time[-1] - 2e-6
    write_raw(tmp_path / "settle_20_12.5_fast.raw", "Transient Analysis",
              {"time": time[keep], "v(bp)": bp[keep], "v(vin)": vin[keep]})
    with pytest.raises(MeasureError, match="short of 3.00 us of quiet"):
        settle_figures(tmp_path)


def test_record_without_burst_fails():
    time, bp, vin = record(ringing(0.3, 0.2e-6))
    with pytest.raises(MeasureError, match="no burst"):
        residual_swing(time, bp, np.full_like(vin, 0.9))


def test_ac_plot_in_place_of_the_transient_fails(tmp_path):
    write_settle(tmp_path, {})
    freq = np.logspace(5, 8, 301)
    write_raw(tmp_path / "settle_20_12.5_slow.raw", "AC Analysis",
              {"frequency": freq + 0j, "v(bp)": freq * 0j + 1, "v(vin)": freq * 0j + 1})
    with pytest.raises(MeasureError, match="not time"):
        settle_figures(tmp_path)
