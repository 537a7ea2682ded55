import math
import re

import numpy as np
import pytest

from conftest import biquad, figures, run_cli, write_raw
from sasbiq.measure import (SETTLE_BIASES, SETTLE_RUNS, MeasureError, residual_swing, settle_figures,
                            settle_name)

F0 = 6.3e6
LEVEL = 1.08


def record(tail, f0=F0, ramp=1e-6, step=None, response=0.1):
    """Power-up, a ten-cycle 200 mVpp burst at f0 that bp follows with the given amplitude,
    3 us of quiet, and bp from tail(t after the burst)."""
    start = ramp + 2e-6
    stop = start + 10 / f0 + 3e-6
    step = step or 1 / (40 * f0)
    time = np.concatenate((np.arange(0, stop, step), [stop]))
    vin = 0.9 * np.minimum(time / ramp, 1)
    inside = (time >= start) & (time <= start + 10 / f0)
    vin[inside] += 0.1 * np.sin(2 * math.pi * f0 * (time[inside] - start))
    after = np.maximum(time - start - 10 / f0, 0)
    bp = LEVEL + np.where(time > start, tail(after), 0.0)
    bp[inside] += response * np.sin(2 * math.pi * f0 * (time[inside] - start) - 0.2)
    return time, bp, vin


def ringing(amplitude, tau, f0=F0):
    return lambda t: amplitude * np.exp(-t / tau) * np.sin(2 * math.pi * f0 * t)


def limit_cycle(amplitude, frequency):
    return lambda t: amplitude * np.sin(2 * math.pi * frequency * t + 0.4)


def expected_swing(tail):
    """Peak-to-peak of tail over the last microsecond, on a fine grid."""
    t = np.linspace(2e-6, 3e-6, 200001)
    return np.ptp(tail(t))


def write_operating_point(directory, bias, level=LEVEL):
    write_raw(directory / f"settle_{'_'.join(bias)}_op.raw", "DC transfer characteristic",
              {"v(v-sweep)": np.zeros(1), "v(bp)": np.full(1, level), "v(vin)": np.full(1, 0.9)})


def write_settle(directory, tails, gain=1.0):
    """Every run's record, with an ac record of band-pass peak gain and an operating point per bias."""
    freq = np.logspace(2, 10, 401)
    for bias in SETTLE_BIASES:
        write_raw(directory / f"settle_{'_'.join(bias)}_ac.raw", "AC Analysis",
                  {"frequency": freq + 0j, "v(bp)": gain * biquad(freq, F0, 1.0)[1], "v(vin)": freq * 0j + 1})
        write_operating_point(directory, bias)
    for run in SETTLE_RUNS:
        time, bp, vin = record(tails.get(run, ringing(0.3, 0.2e-6)))
        write_raw(directory / f"settle_{'_'.join(run)}.raw", "Transient Analysis",
                  {"time": time, "v(bp)": bp, "v(vin)": vin})


def write_run(directory, run, time, bp, vin):
    write_raw(directory / f"settle_{'_'.join(run)}.raw", "Transient Analysis", {"time": time, "v(bp)": bp, "v(vin)": vin})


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
    assert list(values) == [settle_name(*run) for run in SETTLE_RUNS] + ["settle_mv", "settle_burst_ratio",
                                                                         "settle_from_op_mv"]
    assert "settle_20_12p5_slow_mv" in values and "settle_160_100_fast_mv" in values
    assert "settle_80_40_slow_mv" in values and "settle_80_40_fast_mv" in values
    assert values["settle_burst_ratio"] == pytest.approx(1, abs=0.01)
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


# a filter that does not take part

def test_filter_stuck_at_a_rail_fails(tmp_path):
    # every record's bp held flat at vdd, which leaves no swing at the end
    write_settle(tmp_path, {})
    for run in SETTLE_RUNS:
        time, _, vin = record(ringing(0.3, 0.2e-6))
        write_run(tmp_path, run, time, np.full_like(time, 1.8), vin)
    assert residual_swing(time, np.full_like(time, 1.8), vin) == 0
    with pytest.raises(MeasureError, match="settle_20_12.5_slow.raw: bp swings 0.0 mVpp in the burst"):
        settle_figures(tmp_path)
    result = run_cli("settle", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("run", [SETTLE_RUNS[0], SETTLE_RUNS[-1]])
def test_filter_that_never_sees_the_burst_fails(tmp_path, run):
    write_settle(tmp_path, {})
    write_run(tmp_path, run, *record(lambda t: 0 * t, response=0))
    with pytest.raises(MeasureError, match=f"settle_{'_'.join(run)}.raw: bp swings 0.0 mVpp in the burst, "
                                           "under half of the 200.0 mVpp"):
        settle_figures(tmp_path)


@pytest.mark.parametrize("response,passes", [(0.055, True), (0.045, False)])
def test_burst_response_against_half_the_ac_gain(tmp_path, response, passes):
    write_settle(tmp_path, {})
    write_run(tmp_path, SETTLE_RUNS[4], *record(ringing(0.3, 0.2e-6), response=response))
    if passes:
        assert settle_figures(tmp_path)["settle_burst_ratio"] == pytest.approx(0.55, abs=0.01)
    else:
        with pytest.raises(MeasureError, match=r"bp swings (89\.9|90\.0) mVpp in the burst"):
            settle_figures(tmp_path)


def test_burst_is_held_to_the_ac_gain(tmp_path):
    # bp follows the burst at unity, but the ac run promised 2.5 times that
    write_settle(tmp_path, {}, gain=2.5)
    with pytest.raises(MeasureError, match=r"under half of the 49\d\.\d mVpp that the ac gain of 2.5 at f0"):
        settle_figures(tmp_path)


@pytest.mark.parametrize("offset,passes", [(0.015, True), (-0.015, True), (0.025, False), (-0.025, False)])
def test_final_level_against_the_operating_point(tmp_path, offset, passes):
    write_settle(tmp_path, {})
    write_operating_point(tmp_path, SETTLE_BIASES[2], LEVEL - offset)
    if passes:
        assert settle_figures(tmp_path)["settle_from_op_mv"] == pytest.approx(15, abs=0.1)
    else:
        with pytest.raises(MeasureError, match=re.escape(f"settle_160_12.5_slow.raw: bp ends at 1.0800 V, "
                                                         f"{offset * 1e3:+.1f} mV from its operating point")):
            settle_figures(tmp_path)


def test_weak_burst_at_the_input_fails(tmp_path):
    write_settle(tmp_path, {})
    time, bp, vin = record(ringing(0.3, 0.2e-6))
    vin = 0.9 + np.where(time > 1e-6, 0.6 * (vin - 0.9), vin - 0.9)
    write_run(tmp_path, SETTLE_RUNS[1], time, bp, vin)
    with pytest.raises(MeasureError, match="burst of 120.0 mVpp at the input, not 200 mVpp"):
        settle_figures(tmp_path)


@pytest.mark.parametrize("kind", ["op", "ac"])
def test_missing_expected_figures_fail(tmp_path, kind):
    write_settle(tmp_path, {})
    (tmp_path / f"settle_80_40_{kind}.raw").unlink()
    result = run_cli("settle", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and f"settle_80_40_{kind}.raw" in result.stderr


def test_truncated_operating_point_fails(tmp_path):
    write_settle(tmp_path, {})
    path = tmp_path / "settle_20_100_op.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(Exception, match="truncated"):
        settle_figures(tmp_path)


def test_operating_point_of_many_points_fails(tmp_path):
    write_settle(tmp_path, {})
    write_raw(tmp_path / "settle_20_100_op.raw", "DC transfer characteristic",
              {"v(v-sweep)": np.array([0.0, 0.1]), "v(bp)": np.full(2, LEVEL), "v(vin)": np.full(2, 0.9)})
    with pytest.raises(MeasureError, match="2 points, not the one of an operating point"):
        settle_figures(tmp_path)


def test_default_biases_are_read(tmp_path):
    write_settle(tmp_path, {("80", "40", "slow"): limit_cycle(0.2, 3e6)})
    result = settle_figures(tmp_path)
    assert result["settle_80_40_slow_mv"] == result["settle_mv"] == pytest.approx(400, rel=0.01)
    (tmp_path / "settle_80_40_fast.raw").unlink()
    with pytest.raises(MeasureError, match="settle_80_40_fast.raw: no such file"):
        settle_figures(tmp_path)
