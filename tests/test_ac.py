import math

import numpy as np
import pytest

from conftest import biquad, figures, run_cli, run_deck, write_bandpass, write_raw
from sasbiq.measure import MeasureError, ac_figures, center_frequency, qtune_figures, quality_factor, tune_figures


def rlc(f0, q, r=100):
    """Series RLC values for a given centre frequency and Q."""
    l = q * r / (2 * math.pi * f0)
    return dict(r=r, l=l, c=1 / ((2 * math.pi * f0) ** 2 * l))


def close(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


def run_ac(directory, f0=10e6, q=1 / math.sqrt(2), glp=1, ghp=1, swap=0, points=20, fstart="10k", fstop="1g"):
    run_deck(directory, "rlc_ac.cir", "ac.raw", glp=glp, ghp=ghp, swap=swap, points=points,
             fstart=fstart, fstop=fstop, **rlc(f0, q))
    return directory


@pytest.mark.parametrize("q", [1 / math.sqrt(2), 2, 0.5])
def test_rlc_gives_f0_and_q(tmp_path, q):
    result = ac_figures(run_ac(tmp_path, f0=9.34e6, q=q))
    assert close(result["f0_mhz"], 9.34, 0.005)
    assert close(result["q"], q, 0.005)
    assert abs(result["bp_peak_db"]) < 0.01
    lp, _, hp = biquad(np.array([9.34e6 / 100, 5 * 9.34e6]), 9.34e6, q)
    assert result["lp_db"] == pytest.approx(20 * math.log10(abs(lp[0])), abs=0.01)
    assert result["hp_db"] == pytest.approx(20 * math.log10(abs(hp[1])), abs=0.01)
    assert result["gain_err_db"] < 0.35
    assert abs(result["vcm_db"] + 40) < 0.01


def test_q_off_by_two_is_caught(tmp_path):
    q = ac_figures(run_ac(tmp_path, q=2))["q"]
    assert close(q, 2, 0.005)
    assert not close(q, 1, 0.05)


def test_swapped_lp_and_hp_are_caught(tmp_path):
    result = ac_figures(run_ac(tmp_path, swap=1))
    assert result["gain_err_db"] > 20


@pytest.mark.parametrize("glp,ghp", [(0.9, 0.95), (0.95, 0.9)])
def test_gain_error_is_the_worse_output(tmp_path, glp, ghp):
    result = ac_figures(run_ac(tmp_path, glp=glp, ghp=ghp))
    assert result["gain_err_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)


@pytest.mark.parametrize("q", [0.366, 3.65])
def test_passband_error_at_the_ends_of_the_q_range(tmp_path, q):
    # an ideal biquad at Q = 0.37 already reads hp 0.83 dB low at 5 f0
    result = ac_figures(run_ac(tmp_path, f0=9.5e6, q=q))
    lp, _, hp = biquad(np.array([9.5e6 / 100, 5 * 9.5e6]), 9.5e6, q)
    expected = max(abs(20 * math.log10(abs(lp[0]))), abs(20 * math.log10(abs(hp[1]))))
    assert result["gain_err_db"] == pytest.approx(expected, abs=0.01)
    assert (result["gain_err_db"] > 0.8) == (q < 1)


@pytest.mark.parametrize("fstart,fstop", [("12meg", "1g"), ("10k", "8meg")])
def test_sweep_must_bracket_f0(tmp_path, fstart, fstop):
    run_ac(tmp_path, fstart=fstart, fstop=fstop)
    with pytest.raises(MeasureError):
        ac_figures(tmp_path)
    result = run_cli("ac", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_lp_point_outside_sweep_fails(tmp_path):
    run_ac(tmp_path, fstart="200k")
    with pytest.raises(MeasureError, match="outside the sweep"):
        ac_figures(tmp_path)


def test_cli_prints_ac_figures(tmp_path):
    run_ac(tmp_path, f0=9.34e6, q=2)
    result = run_cli("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["f0_mhz", "q", "bp_peak_db", "lp_db", "hp_db", "gain_err_db", "vcm_db"]
    assert close(values["f0_mhz"], 9.34, 0.005) and close(values["q"], 2, 0.005)


def test_cli_needs_a_directory():
    result = run_cli("ac", None)
    assert result.returncode != 0 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("q", [0.5, 1, 3])
def test_coarse_sweep_keeps_f0(q):
    freq = np.logspace(5, 9, 41)
    bp = biquad(freq, 9.34e6, q)[1]
    f0 = center_frequency(freq, bp)
    assert close(f0, 9.34e6, 0.002)
    assert close(quality_factor(freq, bp, f0)[0], q, 0.02)


def test_unstable_biquad_is_refused():
    freq = np.logspace(5, 9, 401)
    s = 1j * freq / 9.34e6
    bp = (s / 20) / (s * s - s / 20 + 1)
    with pytest.raises(MeasureError, match="unstable"):
        quality_factor(freq, bp, 9.34e6)


# tuning

def test_tune_ratio(tmp_path):
    write_bandpass(tmp_path / "tune_20.raw", 6e6, 1)
    write_bandpass(tmp_path / "tune_160.raw", 10.08e6, 1)
    result = tune_figures(tmp_path)
    assert close(result["f0_20_mhz"], 6, 0.001) and close(result["f0_160_mhz"], 10.08, 0.001)
    assert close(result["f0_ratio"], 1.68, 0.002)


def test_tune_needs_both_files(tmp_path):
    write_bandpass(tmp_path / "tune_20.raw", 6e6, 1)
    with pytest.raises(Exception, match="tune_160.raw"):
        tune_figures(tmp_path)


@pytest.mark.parametrize("low_bias,high_bias", [("12.5", "100"), ("100", "12.5")])
def test_qtune_extremes_in_either_order(tmp_path, low_bias, high_bias):
    settings = {"25": (9.2e6, 0.7), "40": (9.34e6, 0.9), "70": (9.4e6, 1.1)}
    settings[low_bias] = (9.0e6, 0.5)
    settings[high_bias] = (9.5e6, 1.4)
    for bias, (f0, q) in settings.items():
        write_bandpass(tmp_path / f"qtune_{bias}.raw", f0, q)
    result = qtune_figures(tmp_path)
    assert close(result["q_min"], 0.5, 0.005) and close(result["q_max"], 1.4, 0.005)
    assert close(result["q_ratio"], 2.8, 0.01)
    assert result["f0_shift_pct"] == pytest.approx((9.34 - 9.0) / 9.34 * 100, abs=0.02)


def test_qtune_needs_all_five(tmp_path):
    for bias in ("12.5", "25", "40", "70"):
        write_bandpass(tmp_path / f"qtune_{bias}.raw", 9.34e6, 1)
    result = run_cli("qtune", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "qtune_100.raw" in result.stderr


def test_half_power_points_must_be_inside_the_sweep(tmp_path):
    freq = np.logspace(6, math.log10(9.8e6), 61)
    write_raw(tmp_path / "tune_20.raw", "AC Analysis",
              {"frequency": freq + 0j, "v(bp)": biquad(freq, 9.34e6, 5)[1], "v(vin)": freq * 0j + 1})
    write_bandpass(tmp_path / "tune_160.raw", 9.34e6, 5)
    with pytest.raises(MeasureError, match="not crossed"):
        tune_figures(tmp_path)


# second peak

def two_resonances(freq, hump_f0, hump_gain, hump_q=5):
    return biquad(freq, 10e6, 1)[1] + hump_gain * biquad(freq, hump_f0, hump_q)[1]


@pytest.mark.parametrize("hump_f0", [35e6, 2.5e6])
def test_second_peak_is_refused(tmp_path, hump_f0):
    freq = np.logspace(4, 9, 501)
    with pytest.raises(MeasureError, match="second peak"):
        quality_factor(freq, two_resonances(freq, hump_f0, 0.5), 10e6)
    write_raw(tmp_path / "ac.raw", "AC Analysis",
              {"frequency": freq + 0j, "v(lp)": freq * 0j + 1, "v(bp)": two_resonances(freq, hump_f0, 0.5),
               "v(hp)": freq * 0j + 1, "v(vcm)": freq * 0j + 0.01, "v(vin)": freq * 0j + 1})
    result = run_cli("ac", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "second peak" in result.stderr


def test_hump_far_below_the_peak_is_kept():
    # a hump 30 dB down is left alone and barely moves f0 and Q
    freq = np.logspace(4, 9, 501)
    bp = two_resonances(freq, 35e6, 0.03)
    f0 = center_frequency(freq, bp)
    assert close(f0, 10e6, 0.02)
    assert close(quality_factor(freq, bp, f0)[0], 1, 0.05)


def test_sweep_end_still_rising_is_refused():
    freq = np.logspace(4, 7.68, 369)
    with pytest.raises(MeasureError, match="second peak"):
        quality_factor(freq, two_resonances(freq, 50e6, 0.5), 10e6)
