"""Filter figures from the ngspice raw files of the sasbiq benches."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .raw import read_raw

HALF_POWER_DB = -10 * math.log10(2)
SECOND_PEAK_DB = 20
TUNE_BIASES = ("20", "160")
QTUNE_BIASES = ("12.5", "25", "40", "70", "100")
STAB_BIASES = ("20", "80", "160")
SETTLE_BIASES = (("20", "12.5"), ("20", "100"), ("160", "12.5"), ("160", "100"), ("80", "40"))
SETTLE_RUNS = tuple((tuning, damping, ramp) for tuning, damping in SETTLE_BIASES for ramp in ("slow", "fast"))
SETTLE_QUIET = 3e-6
SETTLE_WINDOW = 1e-6
SETTLE_DRIFT = 0.02
BURST_LEVEL = 0.05
BURST_SWING = 0.2
BURST_CYCLES = 10
BURST_RESPONSE = 0.5
NOISE_BAND = (1e3, 100e6)
THD_HARMONICS = range(2, 10)
THD_F0_LEVELS = ("100", "200")
THD_F0_OUTPUTS = ("lp", "bp", "hp")
THD_F0_SETTLING = 5
THD_F0_PERIODS = 4
THD_F0_MATCH = 1e-3
THD_F0_SETTLED_DB = -60


class MeasureError(Exception):
    pass


def db(value):
    return 20 * np.log10(np.abs(value))


def crossing(x, y, level, start, step):
    """x where y first passes level, walking from index start by step."""
    index = start
    while 0 <= index + step < len(y):
        here, there = y[index], y[index + step]
        if (here - level) * (there - level) <= 0 and here != there:
            return x[index] + (level - here) * (x[index + step] - x[index]) / (there - here)
        index += step
    raise MeasureError("level is not crossed inside the sweep")


def at_frequency(freq, y, frequency):
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return np.interp(np.log(frequency), np.log(freq), y)


def sweep(raw):
    freq = raw.scale
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{raw.path}: frequency scale is not positive and increasing")
    return freq


def transfer(raw, name):
    return raw.vector(name) / raw.vector("v(vin)")


# band-pass centre and Q

def center_frequency(freq, gain):
    phase = np.unwrap(np.angle(gain))
    falling = np.flatnonzero((phase[:-1] >= 0) & (phase[1:] < 0))
    if not falling.size:
        raise MeasureError("band-pass phase does not fall through zero inside the sweep")
    index = falling[0]

    # We interpolate tan(phase) instead of the phase because it is close to
    # linear in log f for a biquad, which keeps coarse sweeps accurate at high Q.
    pair = slice(index, index + 2)
    if np.all(np.abs(phase[pair]) < math.pi / 2):
        phase = np.tan(phase)
    return math.exp(crossing(np.log(freq), phase, 0.0, index, 1))


def quality_factor(freq, gain, f0):
    level = db(gain)
    peak = int(np.argmax(level))
    if peak in (0, len(level) - 1):
        raise MeasureError("band-pass peak is at the edge of the sweep")

    # A hump beside the main peak (a conveyor's own pole pair) makes Q
    # meaningless. A sweep end still rising counts as a hump cut off.
    rising = np.concatenate(([True], level[1:] > level[:-1]))
    falling = np.concatenate((level[:-1] >= level[1:], [True]))
    humps = np.flatnonzero(rising & falling & (level >= level[peak] - SECOND_PEAK_DB))
    humps = humps[humps != peak]
    if humps.size:
        other = humps[np.argmax(level[humps])]
        raise MeasureError(f"band-pass has a second peak at {freq[other]:.4g} Hz, "
                           f"{level[peak] - level[other]:.1f} dB below the one at {freq[peak]:.4g} Hz")

    # refine the peak on 1/|H|^2, which is nearly a parabola in log f there
    around = slice(peak - 1, peak + 2)
    a, b, c = np.polyfit(np.log(freq[around]), np.abs(gain[around]) ** -2, 2)
    peak_db = -10 * math.log10(c - b * b / (4 * a)) if a > 0 else level[peak]

    low = crossing(np.log(freq), level, peak_db + HALF_POWER_DB, peak, -1)
    high = crossing(np.log(freq), level, peak_db + HALF_POWER_DB, peak, 1)

    # A pole pair in the right half-plane still gives a peak in an AC sweep,
    # but the phase rises through it and its zero crossing lies elsewhere.
    phase = np.unwrap(np.angle(gain))
    if np.interp(high, np.log(freq), phase) >= np.interp(low, np.log(freq), phase):
        raise MeasureError("band-pass phase rises through the peak, so the filter is unstable")
    if not low <= math.log(f0) <= high:
        raise MeasureError(f"band-pass phase zero at {f0:.4g} Hz lies outside the -3 dB band")
    return f0 / (math.exp(high) - math.exp(low)), peak_db


def bandpass(raw):
    freq = sweep(raw)
    gain = transfer(raw, "v(bp)")
    f0 = center_frequency(freq, gain)
    q, peak_db = quality_factor(freq, gain, f0)
    return f0, q, peak_db


# loop gain

def loop_margin(freq, loop):
    """Unity-gain frequency and phase margin at the highest unity crossing.

    Broken inside the closed filter, the DDCC's return ratio is small at low
    frequencies and rises through unity near f0, where its phase follows the
    filter's Q. The DDCC's own crossing is the highest one.
    """
    log_freq = np.log(freq)
    magnitude = np.log(np.maximum(np.abs(loop), np.finfo(float).tiny))
    falling = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not falling.size:
        raise MeasureError("loop gain magnitude never falls through 1 inside the sweep")
    if magnitude[-1] >= 0:
        raise MeasureError("loop gain magnitude rises through 1 again after its last fall, "
                           "so the highest crossing lies beyond the sweep")
    index = falling[-1]
    log_ugf = crossing(log_freq, magnitude, 0.0, index, 1)

    # phase lag at the crossing, taken from 0 to 360 degrees
    pair = slice(index, index + 2)
    phase = np.degrees(np.interp(log_ugf, log_freq[pair], np.unwrap(np.angle(loop[pair]))))
    lag = -phase % 360
    if lag >= 180:
        raise MeasureError(f"return ratio leads by {360 - lag:.1f} deg at its highest unity crossing, "
                           "so the loop is inverted or has no margin")
    return math.exp(log_ugf), 180 - lag


# distortion

def drop_repeats(time, *vectors):
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time scale goes backwards")
    keep = np.concatenate(([True], step > 0))
    return (time[keep],) + tuple(vector[keep] for vector in vectors)


def rising_edges(time, source):
    """Times where source rises through its own mean."""
    mean = np.trapezoid(source, time) / (time[-1] - time[0])
    rising = np.flatnonzero((source[:-1] < mean) & (source[1:] >= mean))
    return [crossing(time, source, mean, index, 1) for index in rising]


def line_powers(time, output, start, period, periods, samples):
    """Power spectrum of output over whole periods from start, bin k at k/(periods period)."""
    uniform = start + period / samples * np.arange(periods * samples)
    spectrum = np.fft.rfft(CubicSpline(time, output)(uniform)) / (periods * samples)
    return np.abs(spectrum) ** 2


def harmonic_distortion(power, periods):
    harmonics = sum(power[h * periods] for h in THD_HARMONICS)
    return 10 * math.log10(harmonics / power[periods]), 2 * math.sqrt(power[periods])


def distortion(time, source, output, samples=128):
    time, source, output = drop_repeats(time, source, output)

    # period from rising mean-crossings of the input in the second half
    late = time >= (time[0] + time[-1]) / 2
    edges = rising_edges(time[late], source[late])
    periods = len(edges) - 1
    if periods < 3:
        raise MeasureError(f"only {max(periods, 0)} whole input periods in the second half, need 3")
    period = (edges[-1] - edges[0]) / periods
    return harmonic_distortion(line_powers(time, output, edges[0], period, periods, samples), periods)


def distortion_at_f0(time, source, outputs, f0, swing, samples=128):
    """THD and amplitude of each output over the last whole periods of a record driven at f0.

    The deck runs THD_F0_SETTLING periods and then THD_F0_PERIODS more, all
    at the f0 that its own ac run found, so the record must span exactly that
    many periods of f0 and its input must run at f0 with the given swing.
    """
    time, source, *outputs = drop_repeats(time, source, *outputs)
    count = THD_F0_SETTLING + THD_F0_PERIODS
    span = (time[-1] - time[0]) * f0
    if abs(span / count - 1) > THD_F0_MATCH:
        raise MeasureError(f"record spans {span:.4f} periods of f0 = {f0:.6g} Hz, not the deck's {count}")

    # input frequency from the settled part, against f0
    settled = time >= time[0] + THD_F0_SETTLING / f0
    edges = rising_edges(time[settled], source[settled])
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising input edges after {THD_F0_SETTLING} periods, need 3")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    if abs(frequency / f0 - 1) > THD_F0_MATCH:
        raise MeasureError(f"input runs at {frequency:.6g} Hz, not at the band-pass f0 of {f0:.6g} Hz")

    # last whole periods of the input, ending with the record
    period = 1 / frequency
    start = time[-1] - THD_F0_PERIODS * period
    amplitude = harmonic_distortion(line_powers(time, source, start, period, THD_F0_PERIODS, samples),
                                    THD_F0_PERIODS)[1]
    if abs(2 * amplitude / swing - 1) > 0.02:
        raise MeasureError(f"input swings {2e3 * amplitude:.1f} mVpp, not {1e3 * swing:.0f} mVpp")

    # Power off the input's harmonics is a transient that has not died out,
    # or an oscillation of its own, and either would leak into the harmonics.
    results = []
    for output in outputs:
        power = line_powers(time, output, start, period, THD_F0_PERIODS, samples)
        lines = power[THD_F0_PERIODS::THD_F0_PERIODS].sum()
        residue_db = 10 * math.log10(max(power[1:].sum() - lines, np.finfo(float).tiny) / power[THD_F0_PERIODS])
        if residue_db > THD_F0_SETTLED_DB:
            raise MeasureError(f"output holds {residue_db:.1f} dBc off the input's harmonics, "
                               f"above {THD_F0_SETTLED_DB} dBc, so it has not settled or oscillates")
        results.append(harmonic_distortion(power, THD_F0_PERIODS))
    return results


# recovery

def burst_end(time, source):
    """Index of the last input point off the final rest level, which ends the burst."""
    rest = np.median(source[time >= time[-1] - SETTLE_WINDOW])
    burst = np.flatnonzero(np.abs(source - rest) > BURST_LEVEL)
    if not burst.size:
        raise MeasureError(f"no burst in the input, which never leaves {rest:.3f} V by {BURST_LEVEL * 1e3:.0f} mV")
    return burst[-1]


def residual_swing(time, output, source, quiet=SETTLE_QUIET, window=SETTLE_WINDOW):
    """Peak-to-peak output over the last window, after at least quiet without a burst."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time scale goes backwards")
    if time[-1] - time[0] <= window:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is no longer than the {window:.3g} s window")

    after = time[-1] - time[burst_end(time, source)]
    if after < quiet:
        raise MeasureError(f"record ends {after * 1e6:.2f} us after the burst, short of {quiet * 1e6:.2f} us of quiet")

    late = time >= time[-1] - window
    if np.count_nonzero(late) < 10:
        raise MeasureError(f"only {np.count_nonzero(late)} points in the last {window * 1e6:.2f} us")
    return float(np.ptp(output[late]))


def burst_response(time, output, source, f0, gain, rest):
    """Output swing in the burst over the one that the ac gain at f0 predicts, and the final level less rest.

    A filter stuck at a rail or cut off from its input is quiet at the end too,
    which the residual swing alone would pass.
    """
    end = time[burst_end(time, source)]
    inside = (time >= end - BURST_CYCLES / f0) & (time <= end)
    if np.ptp(source[inside]) < 0.9 * BURST_SWING:
        raise MeasureError(f"burst of {np.ptp(source[inside]) * 1e3:.1f} mVpp at the input, "
                           f"not {BURST_SWING * 1e3:.0f} mVpp")
    expected = gain * BURST_SWING
    ratio = np.ptp(output[inside]) / expected
    if ratio < BURST_RESPONSE:
        raise MeasureError(f"bp swings {np.ptp(output[inside]) * 1e3:.1f} mVpp in the burst, under half of the "
                           f"{expected * 1e3:.1f} mVpp that the ac gain of {gain:.3g} at f0 gives")

    late = time >= time[-1] - SETTLE_WINDOW
    level = np.trapezoid(output[late], time[late]) / (time[late][-1] - time[late][0])
    if abs(level - rest) > SETTLE_DRIFT:
        raise MeasureError(f"bp ends at {level:.4f} V, {(level - rest) * 1e3:+.1f} mV from its operating point "
                           f"of {rest:.4f} V, beyond {SETTLE_DRIFT * 1e3:.0f} mV")
    return float(ratio), float(level - rest)


def settle_name(tuning, damping, ramp):
    return f"settle_{tuning}_{damping.replace('.', 'p')}_{ramp}_mv"


# noise

def band_power(freq, power, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Integral of power over [low, high], taken as a power law between points."""
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"noise sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    x = np.log(freq)
    inside = (x > math.log(low)) & (x < math.log(high))
    x = np.concatenate(([math.log(low)], x[inside], [math.log(high)]))
    y = np.interp(x, np.log(freq), power)

    width = np.diff(x)
    start = y[:-1] * np.exp(x[:-1])
    trapezoid = (start + y[1:] * np.exp(x[1:])) / 2 * width
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        rate = np.log(y[1:] / y[:-1]) / width + 1
        law = np.where(np.abs(rate * width) < 1e-9, start * width, start * np.expm1(rate * width) / rate)
    usable = (y[:-1] > 0) & (y[1:] > 0) & np.isfinite(law)
    return float(np.sum(np.where(usable, law, trapezoid)))


def device_totals(names):
    """Per-device noise vectors, without the generator parts under each."""
    devices = [n for n in names if n.lower().startswith("onoise") and n.lower() != "onoise_spectrum"]

    # Resistors add _thermal and _1overf to the device name, MOS devices add
    # .id, .1overf, .rd and so on, so a part is a device name plus one suffix.
    def is_part(name):
        return any(name[len(other)] in "_." and not re.search(r"[_.]", name[len(other) + 1:])
                   for other in devices if len(name) > len(other) + 1 and name.startswith(other))
    return [n for n in devices if not is_part(n)]


# figures per bench

def ac_figures(directory):
    raw = read_raw(Path(directory) / "ac.raw", ("v(lp)", "v(bp)", "v(hp)", "v(vcm)", "v(vin)"))
    freq = sweep(raw)
    f0, q, peak_db = bandpass(raw)
    lp_db = at_frequency(freq, db(transfer(raw, "v(lp)")), f0 / 100)
    hp_db = at_frequency(freq, db(transfer(raw, "v(hp)")), 5 * f0)
    return {
        "f0_mhz": f0 / 1e6,
        "q": q,
        "bp_peak_db": peak_db,
        "lp_db": lp_db,
        "hp_db": hp_db,
        "gain_err_db": max(abs(lp_db), abs(hp_db)),
        "vcm_db": at_frequency(freq, db(transfer(raw, "v(vcm)")), f0),
    }


def tune_figures(directory):
    f0 = {bias: bandpass(read_raw(Path(directory) / f"tune_{bias}.raw", ("v(bp)", "v(vin)")))[0]
          for bias in TUNE_BIASES}
    return {"f0_20_mhz": f0["20"] / 1e6, "f0_160_mhz": f0["160"] / 1e6, "f0_ratio": f0["160"] / f0["20"]}


def qtune_figures(directory):
    runs = {bias: bandpass(read_raw(Path(directory) / f"qtune_{bias}.raw", ("v(bp)", "v(vin)")))
            for bias in QTUNE_BIASES}
    q = [run[1] for run in runs.values()]
    reference = runs["40"][0]
    shift = max(abs(run[0] - reference) / reference * 100 for run in runs.values())
    return {"q_min": min(q), "q_max": max(q), "q_ratio": max(q) / min(q), "f0_shift_pct": shift}


def thd_figures(directory):
    raw = read_raw(Path(directory) / "thd.raw", ("v(lp)", "v(bp)", "v(hp)", "v(vin)"))
    source = raw.vector("v(vin)")
    thd_db, amplitude = distortion(raw.scale, source, raw.vector("v(lp)"))
    figures = {"thd_db": thd_db, "lp_amp_mv": amplitude * 1e3}
    for name in ("bp", "hp"):
        figures[f"{name}_thd_db"] = distortion(raw.scale, source, raw.vector(f"v({name})"))[0]
    return figures


def thd_f0_figures(directory):
    directory = Path(directory)
    ac = read_raw(directory / "thd_f0_ac.raw", ("v(bp)", "v(vin)"))
    f0 = center_frequency(sweep(ac), transfer(ac, "v(bp)"))
    figures = {"f0_mhz": f0 / 1e6}
    for level in THD_F0_LEVELS:
        path = directory / f"thd_f0_{level}.raw"
        raw = read_raw(path, [f"v({name})" for name in THD_F0_OUTPUTS + ("vin",)])
        if raw.names[0].lower() != "time":
            raise MeasureError(f"{path}: scale is {raw.names[0]}, not time")
        try:
            results = distortion_at_f0(raw.scale, raw.vector("v(vin)"),
                                       [raw.vector(f"v({name})") for name in THD_F0_OUTPUTS], f0,
                                       int(level) * 1e-3)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        suffix = "" if level == THD_F0_LEVELS[0] else level
        figures.update({f"{name}{suffix}_db": thd_db for name, (thd_db, _) in zip(THD_F0_OUTPUTS, results)})
        if level == THD_F0_LEVELS[0]:
            figures["worst_db"] = max(figures["lp_db"], figures["bp_db"])
    return figures


def noise_figures(directory, parts=()):
    raw = read_raw(Path(directory) / "noise.raw", ("frequency", "onoise_spectrum"))
    freq = sweep(raw)
    total = band_power(freq, raw.vector("onoise_spectrum") ** 2)
    figures = {"vn_uv": math.sqrt(total) * 1e6}
    if not parts:
        return figures

    # device totals must add up to the output noise, or parts are counted twice
    devices = {name: band_power(freq, raw.vector(name) ** 2) for name in device_totals(raw.names)}
    if abs(sum(devices.values()) / total - 1) > 0.01:
        raise MeasureError(f"device noise adds up to {100 * sum(devices.values()) / total:.1f}% "
                           f"of onoise_spectrum in {len(devices)} vectors")
    for name, pattern in parts:
        matched = [power for device, power in devices.items() if re.search(pattern, device)]
        if not matched:
            raise MeasureError(f"part {name} ({pattern}) matches no noise device")
        figures[f"{name}_share_pct"] = 100 * sum(matched) / total
    return figures


def loop_figures(directory, bias):
    raw = read_raw(Path(directory) / f"stab_{bias}.raw", ("tloop",))
    return raw, loop_margin(sweep(raw), raw.vector("tloop"))


def stab_figures(directory):
    figures = {}
    for bias in STAB_BIASES:
        ugf, pm = loop_figures(directory, bias)[1]
        figures.update({f"pm{bias}_deg": pm, f"ugf{bias}_mhz": ugf / 1e6})
    figures["pm_deg"] = min(figures[f"pm{bias}_deg"] for bias in STAB_BIASES)
    return figures


def bandwidth_figures(directory, biases=STAB_BIASES):
    # One bias alone is read where another bias's filter response has no
    # clean f0, so that the default-bias row keeps its figure.
    figures = {}
    for bias in biases:
        raw, (ugf, _) = loop_figures(directory, bias)
        f0 = bandpass(raw)[0]
        figures.update({f"f0_{bias}_mhz": f0 / 1e6, f"ugf{bias}_ratio": ugf / f0})
    if tuple(biases) == STAB_BIASES:
        figures["ugf_ratio"] = min(figures[f"ugf{bias}_ratio"] for bias in STAB_BIASES)
    return figures


def settle_figures(directory):
    directory = Path(directory)
    figures, ratios, drifts = {}, [], []
    for tuning, damping in SETTLE_BIASES:
        # f0, the band-pass gain there and the operating point of this bias
        stem = f"settle_{tuning}_{damping}"
        ac = read_raw(directory / f"{stem}_ac.raw", ("v(bp)", "v(vin)"))
        freq = sweep(ac)
        response = transfer(ac, "v(bp)")
        f0 = center_frequency(freq, response)
        gain = math.exp(at_frequency(freq, np.log(np.abs(response)), f0))
        op = read_raw(directory / f"{stem}_op.raw", ("v(bp)",))
        if len(op.scale) != 1:
            raise MeasureError(f"{op.path}: {len(op.scale)} points, not the one of an operating point")
        rest = float(op.vector("v(bp)")[0])

        for ramp in ("slow", "fast"):
            path = directory / f"{stem}_{ramp}.raw"
            if not path.is_file():
                raise MeasureError(f"{path}: no such file, which the deck leaves out where its ac run finds no f0")
            raw = read_raw(path, ("v(bp)", "v(vin)"))
            if raw.names[0].lower() != "time":
                raise MeasureError(f"{path}: scale is {raw.names[0]}, not time")
            time, bp, vin = raw.scale, raw.vector("v(bp)"), raw.vector("v(vin)")
            try:
                swing = residual_swing(time, bp, vin)
                ratio, drift = burst_response(time, bp, vin, f0, gain, rest)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            figures[settle_name(tuning, damping, ramp)] = swing * 1e3
            ratios.append(ratio)
            drifts.append(abs(drift))
    figures["settle_mv"] = max(figures.values())
    figures["settle_burst_ratio"] = min(ratios)
    figures["settle_from_op_mv"] = max(drifts) * 1e3
    return figures


BENCHES = {
    "ac": ac_figures,
    "tune": tune_figures,
    "qtune": qtune_figures,
    "thd": thd_figures,
    "thd_f0": thd_f0_figures,
    "noise": noise_figures,
    "stab": stab_figures,
    "bandwidth": bandwidth_figures,
    "settle": settle_figures,
}


def part_option(text):
    name, equals, pattern = text.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z]\w*", name):
        raise argparse.ArgumentTypeError(f"expected NAME=REGEX, got {text!r}")
    try:
        re.compile(pattern)
    except re.error as error:
        raise argparse.ArgumentTypeError(f"bad regex {pattern!r}: {error}") from None
    return name, pattern


def measure(bench, directory, parts=(), bias=None):
    if parts and bench != "noise":
        raise MeasureError("--part applies to the noise bench only")
    if bias is not None and bench != "bandwidth":
        raise MeasureError("--bias applies to the bandwidth bench only")
    if bias is not None and bias not in STAB_BIASES:
        raise MeasureError(f"--bias {bias} is not one of the stab biases {', '.join(STAB_BIASES)}")
    if bench == "noise":
        figures = noise_figures(directory, parts)
    elif bias is not None:
        figures = bandwidth_figures(directory, (bias,))
    else:
        figures = BENCHES[bench](directory)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"non-finite figures: {', '.join(bad)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sasbiq.measure", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="directory of the raw files (default: $SIGNOFF_DIR)")
    parser.add_argument("--part", type=part_option, action="append", default=[], metavar="NAME=REGEX",
                        help="noise share of the devices whose vector name matches REGEX")
    parser.add_argument("--bias", metavar="UA",
                        help="bandwidth of one stab bias alone (IB1 in uA: 20, 80 or 160)")
    args = parser.parse_args(argv)

    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("measure: no --dir given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(args.bench, directory, args.part, args.bias)
    except Exception as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        print(f"measure {args.bench}: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
