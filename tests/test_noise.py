import math

import numpy as np
import pytest

from conftest import figures, run_cli, run_deck, write_raw
from sasbiq.measure import MeasureError, band_power, device_totals, noise_figures

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15


def rc_band_noise(resistance, capacitance, low=1e3, high=100e6):
    """Output noise power of an RC low-pass between low and high."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    return 4 * BOLTZMANN * TEMPERATURE * resistance * corner * (math.atan(high / corner) - math.atan(low / corner))


@pytest.fixture(scope="module")
def rc_noise(tmp_path_factory):
    directory = tmp_path_factory.mktemp("noise")
    run_deck(directory, "rc_noise.cir", "noise.raw", r1=600, r2=400, c="1n", points=10)
    return directory


def test_rc_noise_and_shares(rc_noise):
    result = noise_figures(rc_noise, [("r1", r"^onoise_r1$"), ("both", r"onoise_r[12]")])
    assert result["vn_uv"] == pytest.approx(math.sqrt(rc_band_noise(1000, 1e-9)) * 1e6, rel=0.01)
    assert result["r1_share_pct"] == pytest.approx(60, abs=0.3)
    assert result["both_share_pct"] == pytest.approx(100, abs=0.3)


def test_generator_parts_are_not_counted_twice():
    names = ["frequency", "inoise_spectrum", "onoise_r1", "onoise_r1_1overf", "onoise_r1_thermal",
             "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt", "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf", "onoise_r.x1.xr1a.rbody",
             "onoise_r.x1.xr1a.rbody_thermal", "onoise_r.x1.xr1a.rhead", "onoise_spectrum"]
    assert device_totals(names) == ["onoise_r1", "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt",
                                    "onoise_r.x1.xr1a.rbody", "onoise_r.x1.xr1a.rhead"]


def test_unmatched_part_fails(rc_noise):
    with pytest.raises(MeasureError, match="matches no noise device"):
        noise_figures(rc_noise, [("r9", "onoise_r9")])
    result = run_cli("noise", rc_noise, "--part", "r9=onoise_r9")
    assert result.returncode != 0 and result.stdout == ""


def test_cli_prints_noise(rc_noise):
    result = run_cli("noise", rc_noise, "--part", "r1=onoise_r1$")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["vn_uv", "r1_share_pct"]
    assert values["r1_share_pct"] == pytest.approx(60, abs=0.3)


def test_bad_part_option_fails(rc_noise):
    result = run_cli("noise", rc_noise, "--part", "r1")
    assert result.returncode != 0 and result.stdout == ""


def test_flat_and_flicker_densities():
    freq = np.logspace(3, 8, 51)
    assert band_power(freq, np.full(freq.shape, 1e-16)) == pytest.approx(1e-16 * (1e8 - 1e3), rel=1e-9)
    assert band_power(freq, 1e-12 / freq) == pytest.approx(1e-12 * math.log(1e5), rel=1e-9)
    wide = np.logspace(2, 9, 71)
    assert band_power(wide, 1e-12 / wide) == pytest.approx(1e-12 * math.log(1e5), rel=1e-9)


def test_sweep_must_cover_the_band(tmp_path):
    freq = np.logspace(3, 7, 41)
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": freq, "onoise_r1": np.full(freq.shape, 1e-8), "onoise_spectrum": np.full(freq.shape, 1e-8)})
    with pytest.raises(MeasureError, match="does not cover"):
        noise_figures(tmp_path)


def test_parts_that_do_not_add_up_fail(tmp_path):
    freq = np.logspace(3, 8, 51)
    density = np.full(freq.shape, 1e-8)
    write_raw(tmp_path / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": freq, "onoise_r1": density, "onoise_r1x": density, "onoise_spectrum": density})
    assert noise_figures(tmp_path)["vn_uv"] == pytest.approx(1e-2 * math.sqrt(1e8 - 1e3), rel=1e-9)
    with pytest.raises(MeasureError, match="adds up to 200"):
        noise_figures(tmp_path, [("r1", "onoise_r1")])
