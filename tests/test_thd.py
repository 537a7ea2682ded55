import math

import numpy as np
import pytest

from conftest import figures, run_cli, write_bandpass, write_raw
from sasbiq.measure import MeasureError, distortion, thd_f0_figures, thd_figures
from sasbiq.raw import RawFileError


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


def write_thd(directory, time, outputs, ascii=False, **options):
    """thd.raw with one output per name in outputs, each with its own harmonics."""
    vectors = {"time": time}
    for name, harmonics in outputs.items():
        vin, vectors[f"v({name})"] = record(time, harmonics, **options)
    vectors["v(vin)"] = vin
    return write_raw(directory / "thd.raw", "Transient Analysis", vectors, ascii=ascii)


THREE_OUTPUTS = {"lp": {2: 0.01}, "bp": {3: 0.005}, "hp": {2: 0.03, 5: 0.01}}


def test_second_harmonic_of_one_percent(tmp_path):
    time = uneven_time(12e-6, 1 / 1.01e6 / 60)
    write_thd(tmp_path, time, {"lp": {2: 0.01}, "bp": {}, "hp": {}})
    result = thd_figures(tmp_path)
    assert result["thd_db"] == pytest.approx(-40, abs=0.2)
    assert result["lp_amp_mv"] == pytest.approx(100, rel=0.002)


def test_each_output_has_its_own_thd(tmp_path):
    time = uneven_time(12e-6, 1 / 1.01e6 / 60)
    write_thd(tmp_path, time, THREE_OUTPUTS)
    result = thd_figures(tmp_path)
    assert result["thd_db"] == pytest.approx(-40, abs=0.2)
    assert result["bp_thd_db"] == pytest.approx(20 * math.log10(0.005), abs=0.2)
    assert result["hp_thd_db"] == pytest.approx(10 * math.log10(0.03 ** 2 + 0.01 ** 2), abs=0.2)


@pytest.mark.parametrize("first, second", [("lp", "bp"), ("bp", "hp"), ("lp", "hp")])
def test_swapped_outputs_give_swapped_figures(tmp_path, first, second):
    time = uneven_time(12e-6, 1 / 1.01e6 / 60)
    names = {"lp": "thd_db", "bp": "bp_thd_db", "hp": "hp_thd_db"}
    write_thd(tmp_path, time, THREE_OUTPUTS)
    straight = thd_figures(tmp_path)
    write_thd(tmp_path, time, dict(THREE_OUTPUTS, **{first: THREE_OUTPUTS[second], second: THREE_OUTPUTS[first]}))
    swapped = thd_figures(tmp_path)
    assert swapped[names[first]] == pytest.approx(straight[names[second]], abs=0.01)
    assert swapped[names[second]] == pytest.approx(straight[names[first]], abs=0.01)
    assert abs(swapped[names[first]] - swapped[names[second]]) > 5


@pytest.mark.parametrize("missing", ["bp", "hp"])
def test_missing_output_fails(tmp_path, missing):
    time = uneven_time(12e-6, 1 / 1.01e6 / 60)
    write_thd(tmp_path, time, {name: size for name, size in THREE_OUTPUTS.items() if name != missing})
    with pytest.raises(RawFileError, match=rf"vector v\({missing}\) not found"):
        thd_figures(tmp_path)
    result = run_cli("thd", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and f"v({missing})" in result.stderr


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
    write_thd(tmp_path, time, THREE_OUTPUTS)
    result = run_cli("thd", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_prints_thd(tmp_path):
    time = uneven_time(12e-6, 1 / 1.01e6 / 60)
    write_thd(tmp_path, time, {"lp": {3: 0.003}, "bp": {2: 0.02}, "hp": {4: 0.001}}, ascii=True)
    result = run_cli("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["thd_db", "lp_amp_mv", "bp_thd_db", "hp_thd_db"]
    assert values["thd_db"] == pytest.approx(20 * math.log10(0.003), abs=0.2)
    assert values["bp_thd_db"] == pytest.approx(20 * math.log10(0.02), abs=0.2)
    assert values["hp_thd_db"] == pytest.approx(-60, abs=0.2)


# distortion at f0

F0 = 9.59e6


def at_f0_record(directory, harmonics, f0=F0, drive=F0, periods=9, swing=None, extra=None):
    """AC record with its band-pass f0 and a transient record per level, outputs with the given harmonics.

    Each output starts with a decaying ring at 0.8 f0, which the settling periods must leave out.
    """
    write_bandpass(directory / "thd_f0_ac.raw", f0, 1.0, decades=(5, 9))
    stop = periods / f0
    time = uneven_time(stop, 1 / drive / 100)
    time = np.append(time[time < stop - 1e-12], stop)
    for level in ("100", "200"):
        amplitude = (swing or int(level) * 1e-3) / 2
        phase = 2 * math.pi * drive * time
        vectors = {"time": time, "v(vin)": 0.9 + amplitude * np.sin(phase)}
        for name in ("lp", "bp", "hp"):
            output = 0.9 + amplitude * np.sin(phase - 0.7)
            for order, size in harmonics.get(name, {}).items():
                output += amplitude * size * np.sin(order * (phase - 0.7) + 0.4 * order)
            output += 0.3 * amplitude * np.exp(-time * f0 / 0.8) * np.sin(2 * math.pi * 0.8 * f0 * time)
            if extra:
                output += extra(time)
            vectors[f"v({name})"] = output
        write_raw(directory / f"thd_f0_{level}.raw", "Transient Analysis", vectors)
    return directory


def thd(*sizes):
    return 10 * math.log10(sum(size ** 2 for size in sizes))


def test_known_harmonics_at_f0(tmp_path):
    harmonics = {"lp": {2: 0.01, 3: 0.005}, "bp": {3: 0.003}, "hp": {2: 0.03, 5: 0.01}}
    result = thd_f0_figures(at_f0_record(tmp_path, harmonics))
    assert result["f0_mhz"] == pytest.approx(9.59, rel=1e-4)
    for suffix in ("", "200"):
        assert result[f"lp{suffix}_db"] == pytest.approx(thd(0.01, 0.005), abs=0.1)
        assert result[f"bp{suffix}_db"] == pytest.approx(thd(0.003), abs=0.1)
        assert result[f"hp{suffix}_db"] == pytest.approx(thd(0.03, 0.01), abs=0.1)
    assert result["worst_db"] == result["lp_db"]


def test_second_harmonic_twice_as_large_is_caught(tmp_path):
    result = thd_f0_figures(at_f0_record(tmp_path, {"lp": {2: 0.02}, "bp": {2: 0.01}}))
    assert result["lp_db"] == pytest.approx(-33.98, abs=0.1)
    assert result["bp_db"] == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("worse", ["lp", "bp"])
def test_worst_of_lp_and_bp_in_either_order(tmp_path, worse):
    better = "bp" if worse == "lp" else "lp"
    harmonics = {worse: {2: 0.02}, better: {3: 0.005}, "hp": {2: 0.1}}
    result = thd_f0_figures(at_f0_record(tmp_path, harmonics))
    assert result["worst_db"] == pytest.approx(thd(0.02), abs=0.1)
    assert result["worst_db"] == result[f"{worse}_db"] > result[f"{better}_db"] + 10
    assert result["hp_db"] == pytest.approx(-20, abs=0.1)


def test_drive_off_f0_fails(tmp_path):
    # the transient ran at the bench's default frequency, not at the f0 that its ac run found
    at_f0_record(tmp_path, {"lp": {2: 0.01}}, drive=10e6)
    with pytest.raises(MeasureError, match="not at the band-pass f0"):
        thd_f0_figures(tmp_path)


@pytest.mark.parametrize("periods", [9.5, 10, 8])
def test_record_of_another_period_count_fails(tmp_path, periods):
    at_f0_record(tmp_path, {"lp": {2: 0.01}}, periods=periods)
    with pytest.raises(MeasureError, match="not the deck's 9"):
        thd_f0_figures(tmp_path)


def test_wrong_input_swing_fails(tmp_path):
    at_f0_record(tmp_path, {"lp": {2: 0.01}}, swing=0.1)
    with pytest.raises(MeasureError, match="thd_f0_200.raw: input swings 100.0 mVpp, not 200 mVpp"):
        thd_f0_figures(tmp_path)


def test_output_that_has_not_settled_fails(tmp_path):
    at_f0_record(tmp_path, {"lp": {2: 0.01}}, extra=lambda t: 0.002 * np.sin(2 * math.pi * 0.7 * F0 * t))
    with pytest.raises(MeasureError, match="has not settled or oscillates"):
        thd_f0_figures(tmp_path)


@pytest.mark.parametrize("name", ["thd_f0_ac.raw", "thd_f0_200.raw"])
def test_missing_record_at_f0_fails(tmp_path, name):
    at_f0_record(tmp_path, {"lp": {2: 0.01}})
    (tmp_path / name).unlink()
    result = run_cli("thd_f0", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and name in result.stderr


def test_truncated_record_at_f0_fails(tmp_path):
    at_f0_record(tmp_path, {"lp": {2: 0.01}})
    path = tmp_path / "thd_f0_100.raw"
    path.write_bytes(path.read_bytes()[:-40])
    result = run_cli("thd_f0", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "truncated" in result.stderr


def test_cli_prints_thd_at_f0(tmp_path):
    at_f0_record(tmp_path, {"lp": {2: 0.01}, "bp": {2: 0.004}, "hp": {3: 0.02}})
    result = run_cli("thd_f0", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["f0_mhz", "lp_db", "bp_db", "hp_db", "worst_db", "lp200_db", "bp200_db", "hp200_db"]
    assert values["worst_db"] == pytest.approx(-40, abs=0.1)
    assert values["hp200_db"] == pytest.approx(thd(0.02), abs=0.1)
