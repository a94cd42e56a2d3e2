"""Output noise from ngspice's .noise tables."""

import math
import re

import numpy as np

from flashstart.measure import MeasureError, read_words

TOTAL = "onoise_spectrum"
MOS_GENERATORS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
RESISTOR_GENERATORS = ("1overf", "thermal")


def read_table(path):
    """Read a wrdata table of noise densities.

    ngspice writes the square root of each generator's density, so a
    generator that the model makes negative reads nan. nan is kept; any
    other unreadable entry fails.
    """
    header, rows = read_words(path)
    if not header or header[0] != "frequency":
        raise MeasureError(f"{path}: no frequency column")
    if not rows:
        raise MeasureError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: ragged table")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row: {error}") from error
    if np.any(np.isinf(table)) or not np.all(np.isfinite(table[:, 0])):
        raise MeasureError(f"{path}: infinite value or unreadable frequency")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequency must increase")
    return header, table


def _generator_of(name, present):
    for separator, suffixes in (("_", RESISTOR_GENERATORS), (".", MOS_GENERATORS)):
        for suffix in suffixes:
            tail = separator + suffix
            if name.endswith(tail) and name[: -len(tail)] in present:
                return name[: -len(tail)]
    return None


def sources(header):
    """Leaf noise sources: each device's generators, or the device where it has none."""
    names = [name for name in header if name.startswith("onoise") and name != TOTAL]
    present = set(names)
    parents = {_generator_of(name, present) for name in names} - {None}
    return [name for name in names if name not in parents]


def device_of(name):
    """Device name of a source, without the generator suffix."""
    if name.startswith("onoise.m."):
        body = name[len("onoise.m."):]
        for suffix in MOS_GENERATORS:
            if body.endswith("." + suffix):
                body = body[: -len(suffix) - 1]
        return body
    body = name[len("onoise_"):]
    for suffix in RESISTOR_GENERATORS:
        if body.endswith("_" + suffix):
            body = body[: -len(suffix) - 1]
    return body.removeprefix("r.")


def power_law_integral(freq, psd):
    """Integral of a density (per Hz) over freq, each segment taken as a power law."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise MeasureError("density and frequency must be 1-D, of equal length, at least 2 points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and increase")
    if np.any(~np.isfinite(psd)) or np.any(psd <= 0):
        raise MeasureError("density must be finite and positive")
    total = 0.0
    for k in range(freq.size - 1):
        f0, f1, s0, s1 = freq[k], freq[k + 1], psd[k], psd[k + 1]
        ratio = f1 / f0
        slope = math.log(s1 / s0) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def density_at(freq, density, at):
    """Density at one frequency, interpolated in log-log."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("density must be finite and positive")
    return float(10 ** np.interp(math.log10(at), np.log10(freq), np.log10(density)))


def subckt_instances(text):
    """Instances of every .subckt of a netlist: cell or model, and the parameters."""
    cells = {}
    current = None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = re.sub(r"'[^']*'|\{[^}]*\}", "expression", line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            sizes = " ".join(word.lower() for word in words[1:] if word.split("=")[0].lower() in ("w", "l", "nf"))
            if plain:
                cells[current][keyword] = (plain[-1].lower(), sizes)
    return cells


def resolve(device, cells, top):
    """Cell or model, and sizes, of a flattened device path such as xdut.xtop.xcore.x9.x0.rbody.

    top is the instance path and cell where the search starts, for example
    ("xdut.xtop.xcore", "ldo_core"). A device outside top gives None.
    """
    prefix, cell = top
    if not device.startswith(prefix + "."):
        return None
    sizes = ""
    for part in device[len(prefix) + 1:].split("."):
        inner = cells.get(cell)
        if inner is None or part not in inner:
            break
        cell, sizes = inner[part]
    return cell, sizes


def _row(freq, at):
    matches = np.nonzero(np.abs(freq / at - 1) < 1e-6)[0]
    if matches.size != 1:
        raise MeasureError(f"{at:g} Hz is not a point of the sweep")
    return int(matches[0])


def breakdown(header, table, cells, top, divider_model, at):
    """Figures of one .noise run.

    Returns the output density at the frequencies in at (V/sqrt(Hz)), the
    rms over the sweep from ngspice's total, the rms with the negative
    generators left out, their largest share of the total power, their
    names, and the divider's and each device's share of the power at
    at[0], which must be a point of the sweep.
    """
    if TOTAL not in header:
        raise MeasureError(f"no column {TOTAL}")
    freq = table[:, 0]
    total = table[:, header.index(TOTAL)]
    if np.any(~np.isfinite(total)) or np.any(total <= 0):
        raise MeasureError("ngspice's total output noise is not finite and positive")
    leaves = sources(header)
    if not leaves:
        raise MeasureError("no noise source columns: was pts_per_summary given?")
    values = table[:, [header.index(name) for name in leaves]]
    negative = [name for k, name in enumerate(leaves) if np.any(np.isnan(values[:, k]))]
    power = np.where(np.isnan(values), 0.0, values**2)
    positive = power.sum(axis=1)
    removed = (positive - total**2) / total**2
    if np.any(removed < -1e-6):
        raise MeasureError("the sources add up to less than ngspice's total")

    # shares at the first frequency
    row = _row(freq, at[0])
    reference = total[row] ** 2
    devices = {}
    divider = 0.0
    for k, name in enumerate(leaves):
        device = device_of(name)
        devices[device] = devices.get(device, 0.0) + power[row, k] / reference
        found = resolve(device, cells, top)
        if found is not None and found[0] == divider_model:
            divider += power[row, k] / reference
    return {
        "density": [density_at(freq, total, point) for point in at],
        "rms": math.sqrt(power_law_integral(freq, total**2)),
        "rms_positive": math.sqrt(power_law_integral(freq, positive)),
        "negative_share": max(0.0, float(np.max(removed))),
        "negative": negative,
        "divider_share": divider,
        "devices": devices,
    }
