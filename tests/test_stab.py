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


def test_loop_that_never_crosses_one_fails(tmp_path):
    freq = np.logspace(2, 6, 81)
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop_margin(freq, two_pole(freq, 1000, 10e3, 100e6))


def test_negative_loop_fails():
    freq = np.logspace(2, 10, 161)
    with pytest.raises(MeasureError, match="positive and real"):
        loop_margin(freq, -two_pole(freq, 1000, 10e3, 100e6))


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


def test_bandwidth_needs_the_filter_copy(tmp_path):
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
