"""Figures of the rectifier's sine benches, read from the waveforms that each deck writes with wrdata."""

import math
import re

import numpy as np

from breve_sizer.measure import MeasureError, read_columns

# The bandwidth is read against the mean at this frequency, the first of the bench's list
REFERENCE_HZ = 100e3
HALF_POWER = 1 / math.sqrt(2)

# Share by which a period of VIN may differ from their mean, and the first frequency from the
# reference, before the input is taken as garbled
PERIOD_SPREAD = 0.01

INPUT = ("time", "vin_rel")
OUTPUT = (*INPUT, "vout_rel")
SUPPLY = (*INPUT, "idd")
SWEEP_FILE = re.compile(r"^bandwidth_(\d+)\.txt$")


def read_waveform(path, columns):
    """{column: array} of a wrdata file written with wr_singlescale and wr_vecnames, time its scale."""
    time, wave = read_columns(path, [name for name in columns if name != "time"])
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name}: time does not rise from row to row")
    return {"time": time, **wave}


# Input period and windows

def crossings(time, signal, rising):
    """Times at which signal passes through zero upwards (or downwards), linearly interpolated."""
    above = signal > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def input_period(time, vin):
    """Period of VIN - VREF from successive crossings in the same direction."""
    spans = np.concatenate([np.diff(crossings(time, vin, rising)) for rising in (True, False)])
    if not spans.size:
        raise MeasureError("VIN - VREF crosses zero too seldom to give a period")
    period = float(np.mean(spans))
    if np.max(np.abs(spans / period - 1)) > PERIOD_SPREAD:
        raise MeasureError(f"VIN - VREF is not a steady sine (periods from {spans.min():.4g} to {spans.max():.4g} s)")
    return period


def mean_over(time, values, start, end):
    """Time average of values from start to end, by the trapezoid rule with both ends interpolated."""
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s is not inside the waveform")
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (end - start))


def period_means(wave, column):
    """(period of VIN, mean of column over the last period, mean over the period before)."""
    time = wave["time"]
    period = input_period(time, wave["vin_rel"])
    end = time[-1]
    if end - 2 * period < time[0]:
        raise MeasureError(f"the waveform holds {(end - time[0]) / period:.2f} periods of VIN, two are needed")
    values = wave[column]
    return period, mean_over(time, values, end - period, end), mean_over(time, values, end - 2 * period, end - period)


# Figures

def half_peaks(time, vin, vout, start, end):
    """(largest VOUT - VREF while VIN is above VREF, largest while it is below) from start to end."""
    window = (time >= start) & (time <= end)
    peaks = []
    for name, half in (("above", vin > 0), ("below", vin < 0)):
        chosen = window & half
        if not chosen.any():
            raise MeasureError(f"VIN is never {name} VREF in the last period")
        peaks.append(float(np.max(vout[chosen])))
    return tuple(peaks)


def mean_error_pct(mean, peak):
    """Signed error of a mean output against the ideal full-wave mean (2/pi) x peak, in percent."""
    if not peak > 0:
        raise MeasureError(f"the input peak is {peak:g} V")
    return (mean / (2 / math.pi * peak) - 1) * 100


def f3db(frequencies, means):
    """Frequency at which the mean first falls through 1/sqrt(2) of the first mean, interpolated on log
    frequency, or None if it never does within the list."""
    frequencies, means = np.asarray(frequencies, dtype=float), np.asarray(means, dtype=float)
    if frequencies.size < 2 or frequencies.size != means.size:
        raise MeasureError(f"{frequencies.size} frequencies and {means.size} means, two or more of each needed")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequencies do not rise through the list")
    if not means[0] > 0:
        raise MeasureError(f"the mean at {frequencies[0]:.4g} Hz is {means[0]:g} V")
    ratios = means / means[0]
    for index in range(1, ratios.size):
        high, low = ratios[index - 1], ratios[index]
        if low < HALF_POWER <= high:
            fraction = (high - HALF_POWER) / (high - low)
            return float(math.exp(math.log(frequencies[index - 1])
                                  + fraction * math.log(frequencies[index] / frequencies[index - 1])))
    return None


def worst_drift(drifts):
    """The drift of largest magnitude, with its sign."""
    return max(drifts, key=abs)


def frequency_name(frequency):
    """300khz, 1mhz or 2p5mhz: the frequency to three digits, as a figure name may hold it."""
    rounded = float(f"{frequency:.3g}")
    if rounded >= 1e6:
        text = f"{rounded / 1e6:g}mhz"
    else:
        text = f"{rounded / 1e3:g}khz"
    return text.replace(".", "p")


# Post scripts of the benches

def small_signal(folder):
    wave = read_waveform(folder / "small_signal.txt", OUTPUT)
    time, vin, vout = wave["time"], wave["vin_rel"], wave["vout_rel"]
    period, mean, before = period_means(wave, "vout_rel")
    start = time[-1] - period
    peak = float(np.max(np.abs(vin[time >= start])))
    ideal = 2 / math.pi * peak
    peak_pos, peak_neg = half_peaks(time, vin, vout, start, time[-1])
    return {
        "mean_error_pct": mean_error_pct(mean, peak),
        "mean_mv": mean * 1e3,
        "ideal_mv": ideal * 1e3,
        "peak_pos_mv": peak_pos * 1e3,
        "peak_neg_mv": peak_neg * 1e3,
        "drift_pct": (mean - before) / ideal * 100,
    }


def supply(folder):
    wave = read_waveform(folder / "supply.txt", SUPPLY)
    _, current, before = period_means(wave, "idd")
    if not current > 0:
        raise MeasureError(f"the mean supply current is {current:g} A")
    return {"idd_ua": current * 1e6, "drift_pct": (current - before) / current * 100}


def sweep_files(folder):
    """The bandwidth bench's files in the order of its list, bandwidth_0.txt first, with no gaps."""
    try:
        names = [path.name for path in folder.iterdir()]
    except OSError as error:
        raise MeasureError(f"{folder}: can't list ({error.strerror})") from None
    found = {}
    for name in names:
        match = SWEEP_FILE.match(name)
        if match:
            found[int(match.group(1))] = folder / name
    if not found:
        raise MeasureError(f"no bandwidth_0.txt in {folder}")
    absent = [index for index in range(max(found) + 1) if index not in found]
    if absent:
        raise MeasureError(f"no bandwidth_{absent[0]}.txt, although bandwidth_{max(found)}.txt was written")
    return [found[index] for index in sorted(found)]


def bandwidth(folder):
    frequencies, means, drifts = [], [], []
    for path in sweep_files(folder):
        period, mean, before = period_means(read_waveform(path, OUTPUT), "vout_rel")
        frequencies.append(1 / period)
        means.append(mean)
        drifts.append(mean - before)
    if abs(frequencies[0] / REFERENCE_HZ - 1) > PERIOD_SPREAD:
        raise MeasureError(f"the list starts at {frequencies[0]:.4g} Hz, not at {REFERENCE_HZ:.4g} Hz")
    crossing = f3db(frequencies, means)

    figures = {} if crossing is None else {"f3db_mhz": crossing / 1e6}
    for frequency, mean in zip(frequencies, means):
        name = f"ratio_{frequency_name(frequency)}"
        if name in figures:
            raise MeasureError(f"two frequencies of the list are both named {name}")
        figures[name] = mean / means[0]
    figures["mean_100khz_mv"] = means[0] * 1e3
    figures["drift_pct"] = worst_drift(drifts) / means[0] * 100
    return figures
