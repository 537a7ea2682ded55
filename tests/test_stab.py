import math

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import biquad, figures, run_cli, run_deck, write_bandpass, write_raw
from sasbiq.measure import MeasureError, bandwidth_figures, loop_margin, stab_figures


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_margin(gain, first, second):
    ugf = brentq(lambda f: abs(two_pole(f, gain, first, second)) - 1, first, 1e4 * second)
    return ugf, 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))


def test_two_pole_loop_from_ngspice(tmp_path):
    for bias, second in (("20", 50e6), ("80", 100e6), ("160", 200e6)):
        run_deck(tmp_path, "two_pole.cir", f"stab_{bias}.raw", a0=1000, f1="10k", f2=second,
                 r=100, l="1u", c="1n", points=20, fstart="1k", fstop="10g")
    result = stab_figures(tmp_path) | bandwidth_figures(tmp_path)
    for bias, second in (("20", 50e6), ("80", 100e6), ("160", 200e6)):
        ugf, pm = two_pole_margin(1000, 10e3, second)
        assert result[f"pm{bias}_deg"] == pytest.approx(pm, abs=1)
        assert result[f"ugf{bias}_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
        assert result[f"f0_{bias}_mhz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-15)) / 1e6, rel=0.005)
    assert result["pm_deg"] == pytest.approx(two_pole_margin(1000, 10e3, 50e6)[1], abs=1)


@pytest.mark.parametrize("gain,first,second", [(1000, 10e3, 50e6), (300, 1e5, 20e6), (30, 1e6, 1e6)])
def test_loop_margin_matches_two_poles(gain, first, second):
    freq = np.logspace(2, 10, 161)
    ugf, pm = loop_margin(freq, two_pole(freq, gain, first, second))
    expected_ugf, expected_pm = two_pole_margin(gain, first, second)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=1)


def write_stab(directory, loops, f0s):
    for (bias, loop), f0 in zip(loops.items(), f0s):
        write_bandpass(directory / f"stab_{bias}.raw", f0, 1, tloop=loop)


@pytest.mark.parametrize("worst", ["20", "160"])
def test_least_margin_and_ratio_in_either_file(tmp_path, worst):
    loops = {bias: (lambda f: two_pole(f, 1000, 10e3, 200e6)) for bias in ("20", "80", "160")}
    loops[worst] = lambda f: two_pole(f, 1000, 10e3, 30e6)
    f0s = [9.34e6] * 3
    write_stab(tmp_path, loops, f0s)
    result = stab_figures(tmp_path) | bandwidth_figures(tmp_path)
    ugf, pm = two_pole_margin(1000, 10e3, 30e6)
    assert result["pm_deg"] == pytest.approx(pm, abs=1)
    assert result["pm_deg"] == result[f"pm{worst}_deg"]
    assert result["ugf_ratio"] == pytest.approx(ugf / 9.34e6, rel=0.01)


@pytest.mark.parametrize("slow", ["20", "160"])
def test_least_ratio_uses_each_files_own_f0(tmp_path, slow):
    loops = {bias: (lambda f: two_pole(f, 1000, 10e3, 100e6)) for bias in ("20", "80", "160")}
    f0s = [12e6 if bias == slow else 6e6 for bias in loops]
    write_stab(tmp_path, loops, f0s)
    result = bandwidth_figures(tmp_path)
    ugf = two_pole_margin(1000, 10e3, 100e6)[0]
    assert result["ugf_ratio"] == pytest.approx(ugf / 12e6, rel=0.01)


def in_filter(freq, loop, f0, q):
    """Return ratio at xs with the filter closed around a DDCC of open-loop gain loop."""
    s = 1j * np.asarray(freq) / f0
    return loop / (1 + loop * (1 / s ** 2 + 1 / (q * s)))


def notched(freq, gain, first, second, center=1e6, depth=1000):
    s = 1j * np.asarray(freq) / center
    return two_pole(freq, gain, first, second) * (s * s + s / (10 * depth) + 1) / (s * s + s / 10 + 1)


def top_crossing(function, low, high):
    """Highest unity crossing of a loop and its margin, found between low and high."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    level = np.abs(function(grid)) - 1
    index = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))[-1]
    ugf = brentq(lambda f: abs(function(f)) - 1, grid[index], grid[index + 1])
    return ugf, 180 + math.degrees(np.angle(function(ugf)))


@pytest.mark.parametrize("q,second", [(2 ** 0.25, 300e6), (0.6, 600e6), (3.6, 150e6)])
def test_highest_crossing_in_the_filter(q, second):
    def loop(f):
        return in_filter(f, two_pole(f, 1000, 150e3, second), 10e6, q)
    freq = np.logspace(4, 10, 241)
    ugf, pm = loop_margin(freq, loop(freq))
    expected_ugf, expected_pm = top_crossing(loop, 1e4, 1e10)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=1)

    # the return ratio also rises through 1 near f0, well below the reading
    assert abs(loop(1e6)) < 1 < abs(loop(ugf / 5))


@pytest.mark.parametrize("second", [1e9, 150e6])
def test_three_crossings_read_the_highest(second):
    def loop(f):
        return notched(f, 1000, 100e3, second)
    freq = np.logspace(2, 10, 321)
    magnitude = np.abs(loop(freq))
    assert np.count_nonzero(np.diff(np.sign(magnitude - 1))) == 3
    ugf, pm = loop_margin(freq, loop(freq))
    expected_ugf, expected_pm = top_crossing(loop, 1e7, 1e10)
    assert ugf == pytest.approx(expected_ugf, rel=0.01) and ugf > 1e7
    assert pm == pytest.approx(expected_pm, abs=1)


def test_crossing_beyond_the_sweep_fails():
    # the notch's falling edge must not be taken for the loop's crossing
    freq = np.logspace(2, 7, 201)
    with pytest.raises(MeasureError, match="beyond the sweep"):
        loop_margin(freq, notched(freq, 1000, 100e3, 1e9))


def test_loop_that_never_crosses_one_fails(tmp_path):
    freq = np.logspace(2, 6, 81)
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop_margin(freq, two_pole(freq, 1000, 10e3, 100e6))
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop_margin(freq, two_pole(freq, 0.5, 10e3, 100e6))


@pytest.mark.parametrize("closed", [False, True])
def test_negative_loop_fails(closed):
    freq = np.logspace(2, 10, 161)
    loop = -two_pole(freq, 1000, 150e3, 300e6)
    if closed:
        loop = in_filter(freq, loop, 10e6, 1)
    with pytest.raises(MeasureError, match="leads"):
        loop_margin(freq, loop)


def test_unstable_loop_fails():
    freq = np.logspace(2, 10, 161)
    loop = two_pole(freq, 1000, 10e3, 100e6) * np.exp(-2j * math.pi * freq * 29e-9)
    with pytest.raises(MeasureError, match="no margin"):
        loop_margin(freq, loop)


def test_cli_prints_stab(tmp_path):
    loops = {bias: (lambda f: two_pole(f, 1000, 10e3, 100e6)) for bias in ("20", "80", "160")}
    write_stab(tmp_path, loops, [9.34e6] * 3)
    result = run_cli("stab", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == [
        "pm20_deg", "ugf20_mhz", "pm80_deg", "ugf80_mhz", "pm160_deg", "ugf160_mhz", "pm_deg"]
    result = run_cli("bandwidth", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == [
        "f0_20_mhz", "ugf20_ratio", "f0_80_mhz", "ugf80_ratio", "f0_160_mhz", "ugf160_ratio", "ugf_ratio"]


def test_bandwidth_needs_the_filter_response(tmp_path):
    freq = np.logspace(2, 10, 161)
    for bias in ("20", "80", "160"):
        write_raw(tmp_path / f"stab_{bias}.raw", "AC Analysis",
                  {"frequency": freq, "tloop": two_pole(freq, 1000, 10e3, 1e8)})
    assert run_cli("stab", tmp_path).returncode == 0
    result = run_cli("bandwidth", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "v(bp)" in result.stderr


def test_stab_needs_all_three(tmp_path):
    loops = {bias: (lambda f: two_pole(f, 1000, 10e3, 100e6)) for bias in ("20", "80")}
    write_stab(tmp_path, loops, [9.34e6] * 2)
    result = run_cli("stab", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "stab_160.raw" in result.stderr


def test_one_bias_is_read_where_another_has_no_f0(tmp_path):
    loops = {bias: (lambda f: two_pole(f, 1000, 10e3, 100e6)) for bias in ("20", "80", "160")}
    write_stab(tmp_path, loops, [9.34e6] * 3)
    freq = np.logspace(2, 10, 161)
    write_raw(tmp_path / "stab_20.raw", "AC Analysis", {"frequency": freq, "tloop": two_pole(freq, 1000, 10e3, 1e8),
                                                       "v(bp)": np.zeros_like(freq) + 1e-3, "v(vin)": np.ones_like(freq)})
    assert run_cli("bandwidth", tmp_path).returncode != 0
    result = run_cli("bandwidth", tmp_path, "--bias", "80")
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["f0_80_mhz", "ugf80_ratio"]
    assert figures(result.stdout)["ugf80_ratio"] == pytest.approx(
        two_pole_margin(1000, 10e3, 100e6)[0] / 9.34e6, rel=0.01)


@pytest.mark.parametrize("bench,bias", [("bandwidth", "40"), ("stab", "80")])
def test_bias_option_is_refused_where_it_does_not_apply(tmp_path, bench, bias):
    loops = {b: (lambda f: two_pole(f, 1000, 10e3, 100e6)) for b in ("20", "80", "160")}
    write_stab(tmp_path, loops, [9.34e6] * 3)
    result = run_cli(bench, tmp_path, "--bias", bias)
    assert result.returncode != 0 and result.stdout == "" and "--bias" in result.stderr
