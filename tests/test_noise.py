import math
import os
import subprocess

import numpy as np
import pytest

from flashstart import measure, noise

CASES = os.path.join(os.path.dirname(__file__), "cases")
BOLTZMANN = 1.380649e-23


# integration and interpolation
def test_integral_of_white_density():
    freq = np.logspace(1, 6, 101)
    assert noise.power_law_integral(freq, np.full(101, 4e-16)) == pytest.approx(4e-16 * (1e6 - 10), rel=1e-9)


def test_integral_of_flicker_density():
    freq = np.logspace(1, 6, 51)
    assert noise.power_law_integral(freq, 1e-12 / freq) == pytest.approx(1e-12 * math.log(1e5), rel=1e-9)


def test_integral_of_falling_density():
    freq = np.logspace(1, 6, 11)
    expected = 1e-6 * (1 / 10 - 1 / 1e6)
    assert noise.power_law_integral(freq, 1e-6 / freq**2) == pytest.approx(expected, rel=1e-9)


def test_integral_rejects_negative_density_and_falling_frequency():
    with pytest.raises(measure.MeasureError):
        noise.power_law_integral([10.0, 100.0, 1000.0], [1e-16, -1e-16, 1e-16])
    with pytest.raises(measure.MeasureError):
        noise.power_law_integral([100.0, 10.0], [1e-16, 1e-16])


def test_density_between_points_follows_power_law():
    freq = np.array([1e3, 1e4, 1e5])
    density = 1e-6 / np.sqrt(freq)
    assert noise.density_at(freq, density, 3e4) == pytest.approx(1e-6 / math.sqrt(3e4), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        noise.density_at(freq, density, 2e5)


# names of ngspice's noise sources
HEADER = [
    "frequency",
    "frequency",
    "inoise_spectrum",
    "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5",
    "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5.1overf",
    "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5.id",
    "onoise.m.xdut.xbias.xm7.msky130_fd_pr__nfet_g5v0d10v5",
    "onoise.m.xdut.xbias.xm7.msky130_fd_pr__nfet_g5v0d10v5.id",
    "onoise_r.xdut.xcore.x9.x0.rbody",
    "onoise_r.xdut.xcore.x9.x0.rbody_thermal",
    "onoise_ren",
    "onoise_ren_thermal",
    "onoise_spectrum",
]


def test_sources_are_generators_not_device_totals():
    assert noise.sources(HEADER) == [
        "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5.1overf",
        "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5.id",
        "onoise.m.xdut.xbias.xm7.msky130_fd_pr__nfet_g5v0d10v5.id",
        "onoise_r.xdut.xcore.x9.x0.rbody_thermal",
        "onoise_ren_thermal",
    ]
    assert noise.device_of(HEADER[5]) == "xdut.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5"
    assert noise.device_of(HEADER[9]) == "xdut.xcore.x9.x0.rbody"
    assert noise.device_of(HEADER[11]) == "ren"


CELLS = """
.subckt ldo_core a b
X3 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 nf=10
X9 a b b sky130_fd_pr__res_high_po_1p41 l=4.22
.ends
"""


def synthetic(negative_power):
    """Table of HEADER: flicker, channel and divider noise, one negative generator."""
    freq = np.array([1e1, 1e2, 1e3, 1e4, 1e5, 1e6])
    flicker = 1e-14 / freq
    channel = np.full(6, 1e-15)
    divider = np.full(6, 2e-15)
    enable = np.full(6, 1e-22)
    total = flicker + channel + divider + enable - negative_power
    columns = {
        "frequency": freq,
        "inoise_spectrum": np.sqrt(total),
        HEADER[3]: np.sqrt(flicker + channel),
        HEADER[4]: np.sqrt(flicker),
        HEADER[5]: np.sqrt(channel),
        HEADER[6]: np.full(6, np.nan),
        HEADER[7]: np.full(6, np.nan),
        HEADER[8]: np.sqrt(divider),
        HEADER[9]: np.sqrt(divider),
        HEADER[10]: np.sqrt(enable),
        HEADER[11]: np.sqrt(enable),
        "onoise_spectrum": np.sqrt(total),
    }
    table = np.column_stack([columns[name] for name in HEADER])
    return table, flicker + channel + divider + enable


def test_breakdown_of_known_sources():
    table, positive = synthetic(0.3e-15)
    cells = noise.subckt_instances(CELLS)
    result = noise.breakdown(
        HEADER, table, cells, ("xdut.xcore", "ldo_core"), "sky130_fd_pr__res_high_po_1p41", [1e4, 1e5, 1e6]
    )
    total_10k = 1e-18 + 1e-15 + 2e-15 + 1e-22 - 0.3e-15
    assert result["density"][0] == pytest.approx(math.sqrt(total_10k), rel=1e-9)
    assert result["divider_share"] == pytest.approx(2e-15 / total_10k, rel=1e-9)
    assert result["negative"] == [HEADER[7]]
    assert result["negative_share"] == pytest.approx(0.3e-15 / (1e-20 + 3e-15 + 1e-22 - 0.3e-15), rel=1e-6)
    expected_positive = noise.power_law_integral(table[:, 0], positive)
    assert result["rms_positive"] == pytest.approx(math.sqrt(expected_positive), rel=1e-9)
    assert result["rms"] < result["rms_positive"]
    assert noise.resolve("xdut.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5", cells, ("xdut.xcore", "ldo_core")) == (
        "sky130_fd_pr__nfet_g5v0d10v5",
        "w=20 l=4 nf=10",
    )
    assert noise.resolve("xdut.xbias.xm7.m0", cells, ("xdut.xcore", "ldo_core")) is None


def test_breakdown_needs_the_share_frequency_on_the_sweep():
    table, _ = synthetic(0.0)
    with pytest.raises(measure.MeasureError):
        noise.breakdown(HEADER, table, {}, ("xdut.xcore", "ldo_core"), "none", [2e4, 1e5])


def test_breakdown_fails_without_total_or_sources():
    table, _ = synthetic(0.0)
    with pytest.raises(measure.MeasureError):
        noise.breakdown(HEADER[:-1], table[:, :-1], {}, ("xdut.xcore", "ldo_core"), "none", [1e4])
    with pytest.raises(measure.MeasureError):
        noise.breakdown(["frequency", "onoise_spectrum"], table[:, [0, -1]], {}, ("x", "y"), "none", [1e4])


# tables and logs
def test_read_table_keeps_nan_and_rejects_garbage(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum onoise_x\n 10 1e-8 nan\n 100 1e-8 nan\n")
    header, table = noise.read_table(path)
    assert header[2] == "onoise_x" and np.isnan(table[0, 2])
    path.write_text(" frequency onoise_spectrum\n 10 1e-8\n 100 x1e-8\n")
    with pytest.raises(measure.MeasureError):
        noise.read_table(path)
    path.write_text(" frequency onoise_spectrum\n 10 1e-8\n 100\n")
    with pytest.raises(measure.MeasureError):
        noise.read_table(path)
    with pytest.raises(measure.MeasureError):
        noise.read_table(tmp_path / "absent.txt")


def test_read_figures_takes_named_numbers(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: x = y\nnoise_rms_uv = 44.7\nvout_noise = 1.2\n")
    assert measure.read_figures(path, ["noise_rms_uv", "vout_noise"]) == {"noise_rms_uv": 44.7, "vout_noise": 1.2}
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["noise_1m_nv"])
    path.write_text("noise_rms_uv = nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["noise_rms_uv"])
    path.write_text("noise_rms_uv = 44.7uV\n")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["noise_rms_uv"])


# resistor divider through ngspice
def test_divider_noise_from_ngspice(tmp_path):
    deck = os.path.join(CASES, "noise_divider.sp")
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(done.stdout)
    header, table = noise.read_table(tmp_path / "noise_devices.txt")
    cells = noise.subckt_instances(open(deck).read())
    result = noise.breakdown(header, table, cells, ("xtop", "pair"), "half", [1e4, 1e5, 1e6])
    thermal = 4 * BOLTZMANN * 300.15 * 750
    assert result["density"][1] == pytest.approx(math.sqrt(thermal), rel=1e-3)
    assert result["divider_share"] == pytest.approx(0.25, rel=1e-3)
    assert result["rms"] == pytest.approx(math.sqrt(thermal * (1e6 - 10)), rel=1e-3)
    assert result["negative"] == [] and result["negative_share"] < 1e-6
    reference = measure.read_figures(tmp_path / "run.log", ["noise_rms_uv"])["noise_rms_uv"]
    assert result["rms"] * 1e6 == pytest.approx(reference, rel=1e-3)


def test_instances_of_schematic_lines_with_expressions():
    text = (
        ".subckt ldo_ea a b c d\n"
        "XM11 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1\n"
        "XR1 a b d sky130_fd_pr__res_high_po_1p41 L={4.221} mult=1 m=1\n"
        ".ends\n"
    )
    cells = noise.subckt_instances(text)
    assert cells["ldo_ea"]["xm11"] == ("sky130_fd_pr__nfet_g5v0d10v5", "l=4 w=20 nf=10")
    assert cells["ldo_ea"]["xr1"][0] == "sky130_fd_pr__res_high_po_1p41"
