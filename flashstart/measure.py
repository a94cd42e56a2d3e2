"""Waveform measurements for the benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_words(path):
    """Header and rows of a whitespace table, split into words."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return header, rows


def read_columns(path, names):
    """Read a whitespace table written by ngspice's wrdata with wr_vecnames set."""
    header, rows = read_words(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged table")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: table[:, header.index(name)] for name in names}


def _check_series(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError("series must be two 1-D arrays of the same length, at least 3 points")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("abscissa must increase")
    return x, y


def phase_margin(freq, gain):
    """Phase margin and crossover of a loop gain T, closed loop A/(1+T)."""
    freq, gain = _check_series(freq, np.asarray(gain, dtype=complex))
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)

    # first fall through unity, interpolated in log frequency
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    k = below[0]
    m0, m1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = m0 / (m0 - m1)
    f0, f1 = math.log10(freq[k - 1]), math.log10(freq[k])
    crossover = 10 ** (f0 + share * (f1 - f0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, crossover


def loop_gain(v_return, i_probe):
    """Loop gain from Middlebrook's double injection at one break.

    The series probe source runs from the return node (minus) to the
    forward node (plus); v_return is the return node's voltage with 1 V on
    the probe, and i_probe the current through the probe with 1 A injected
    into the return node.
    """
    v_return = np.asarray(v_return, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if v_return.shape != i_probe.shape:
        raise MeasureError("injection runs differ in length")
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -v_return / (v_return + 1.0)
        current_ratio = -(1.0 + i_probe) / i_probe
        gain = np.where(
            np.abs(i_probe) < 1e-15,
            voltage_ratio,
            (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0),
        )
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite")
    return gain


def follower_loop_gain(v_input, v_output):
    """Loop gain of a unity follower from its closed-loop response.

    With the output fed straight back to the inverting input, the closed
    loop is G = T/(1 + T), so T = G/(1 - G).
    """
    v_input = np.asarray(v_input, dtype=complex)
    v_output = np.asarray(v_output, dtype=complex)
    if v_input.ndim != 1 or v_input.shape != v_output.shape:
        raise MeasureError("input and output runs differ in length")
    if np.any(np.abs(v_input) == 0):
        raise MeasureError("the follower's input is not driven")
    closed = v_output / v_input
    error = 1.0 - closed
    if np.any(np.abs(error) == 0):
        raise MeasureError("closed loop is exactly unity, so the loop gain is undefined")
    gain = closed / error
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite")
    return gain


def settle_time(time, value, start, band=0.02, final=None):
    """Time from start until value stays within band of its final value."""
    time, value = _check_series(time, np.asarray(value, dtype=float))
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    if final is None:
        tail = time >= time[-1] - 0.02 * (time[-1] - time[0])
        final = float(np.mean(value[tail]))
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    outside = np.abs(value - final) > band * abs(final)
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    k = late[-1]
    if k == time.size - 1:
        raise MeasureError("value never settles within the record")
    return float(time[k + 1] - start)


def crossing(time, value, level, rising=True, after=None):
    """First time value crosses level in the given direction, interpolated."""
    time, value = _check_series(time, np.asarray(value, dtype=float))
    start = time[0] if after is None else after
    sign = 1.0 if rising else -1.0
    shifted = sign * (value - level)
    for k in range(1, time.size):
        if time[k] < start:
            continue
        if shifted[k - 1] < 0 <= shifted[k]:
            share = -shifted[k - 1] / (shifted[k] - shifted[k - 1])
            return float(time[k - 1] + share * (time[k] - time[k - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def value_at(time, value, when):
    """Value at a time inside the record, interpolated."""
    time, value = _check_series(time, np.asarray(value, dtype=float))
    if not time[0] <= when <= time[-1]:
        raise MeasureError("time lies outside the record")
    return float(np.interp(when, time, value))


def overshoot(time, value, start, final):
    """Largest excursion above final after start, zero if none."""
    time, value = _check_series(time, np.asarray(value, dtype=float))
    after = time >= start
    if not np.any(after):
        raise MeasureError("start lies after the record")
    return max(0.0, float(np.max(value[after]) - final))


def undershoot(time, value, start, stop, before):
    """Largest dip below the level before a step, between start and stop."""
    time, value = _check_series(time, np.asarray(value, dtype=float))
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError("empty window")
    return max(0.0, float(before - np.min(value[window])))


def edge_10_90(time, value, after=None):
    """10 to 90 percent rise time of a step from its first to its last value."""
    time, value = _check_series(time, np.asarray(value, dtype=float))
    low, high = float(value[0]), float(value[-1])
    if high <= low:
        raise MeasureError("record does not rise")
    span = high - low
    t10 = crossing(time, value, low + 0.1 * span, True, after)
    t90 = crossing(time, value, low + 0.9 * span, True, t10)
    return t90 - t10


def figures_in_text(text, names, source, once=False):
    """Figures printed as "name = number", the last of each name; once: a repeat fails."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            continue
        name, value = words[0].strip(), words[1].strip()
        if once and name in found:
            raise MeasureError(f"{source}: {name} is printed more than once")
        try:
            number = float(value)
        except ValueError as error:
            raise MeasureError(f"{source}: {name} is not a number: {value!r}") from error
        if not math.isfinite(number):
            raise MeasureError(f"{source}: {name} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no figure {', '.join(missing)}")
    return found


def read_figures(path, names, once=False):
    """Figures printed in a log file, as figures_in_text reads them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return figures_in_text(text, names, path, once)


def print_figures(figures):
    for name, number in figures.items():
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {number:.6g}")
