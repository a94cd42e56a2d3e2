import os
import subprocess

import numpy as np
import pytest

from flashstart import measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_pole(freq, gain=1000.0, f1=159.155, f2=1e6):
    s = 1j * freq
    return gain / ((1 + s / f1) * (1 + s / f2))


def exact_margin(gain, f1, f2):
    freq = np.logspace(0, 9, 400001)
    loop = two_pole(freq, gain, f1, f2)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k])), freq[k]


# phase margin
def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(1, 9, 321)
    margin, crossover = measure.phase_margin(freq, two_pole(freq))
    expected, f_expected = exact_margin(1000.0, 159.155, 1e6)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(f_expected, rel=0.01)


def test_phase_margin_sees_closer_second_pole():
    freq = np.logspace(1, 9, 321)
    margin, _ = measure.phase_margin(freq, two_pole(freq, f2=0.2e6))
    expected, _ = exact_margin(1000.0, 159.155, 0.2e6)
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin < 60


def test_phase_margin_rejects_loop_without_crossover():
    freq = np.logspace(1, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole(freq))


def test_phase_margin_rejects_short_input():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([1.0, 2.0], [10.0, 0.1])


# Middlebrook injection through ngspice
@pytest.mark.parametrize("rin, expected_load", [(1e12, 1e3), (1e4, 1e3 * 1e4 / 1.1e4)])
def test_loop_gain_from_probe_deck(tmp_path, rin, expected_load):
    deck = tmp_path / "loop.sp"
    text = open(os.path.join(CASES, "tian_loop.sp")).read()
    deck.write_text(text.replace("rin=1e12", f"rin={rin:g}"))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    names = ["frequency", "re_v_v", "im_v_v", "re_i_i", "im_i_i"]
    data = measure.read_columns(tmp_path / "loop.txt", names)
    gain = measure.loop_gain(data["re_v_v"] + 1j * data["im_v_v"], data["re_i_i"] + 1j * data["im_i_i"])
    margin, _ = measure.phase_margin(data["frequency"], gain)
    pole = 1 / (2 * np.pi * expected_load * 159.155e-12)
    expected, _ = exact_margin(expected_load, 159.155, pole)
    assert abs(gain[0]) == pytest.approx(expected_load, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


# settling, crossings and excursions
def exponential(tau=1e-6, start=1e-6, final=1.2, rising=True):
    time = np.linspace(0, 20e-6, 20001)
    ramp = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    value = final * ramp if rising else final * (2 - ramp)
    return time, value


def test_settle_time_of_rising_exponential():
    time, value = exponential()
    assert measure.settle_time(time, value, 1e-6) == pytest.approx(np.log(50) * 1e-6, rel=0.01)


def test_settle_time_of_falling_exponential():
    time, value = exponential(tau=0.5e-6, rising=False)
    assert measure.settle_time(time, value, 1e-6) == pytest.approx(np.log(50) * 0.5e-6, rel=0.01)


def test_settle_time_fails_when_record_never_settles():
    time = np.linspace(0, 10e-6, 1001)
    value = 1.2 + 0.1 * np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1e-6, final=1.2)


def test_crossing_tells_edges_apart():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 1, 0, 0])
    assert measure.crossing(time, value, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.crossing(time, value, 0.5, rising=False) == pytest.approx(2.5)


def test_crossing_fails_without_edge():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, np.zeros(11), 0.5)


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_undershoot_takes_deeper_dip_in_either_order(first, second):
    time = np.linspace(0, 10, 1001)
    value = 1.2 - first * np.exp(-((time - 3) ** 2) * 20) - second * np.exp(-((time - 7) ** 2) * 20)
    assert measure.undershoot(time, value, 1, 10, 1.2) == pytest.approx(max(first, second), rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_overshoot_takes_higher_peak_in_either_order(first, second):
    time = np.linspace(0, 10, 1001)
    value = 1.2 + first * np.exp(-((time - 3) ** 2) * 20) + second * np.exp(-((time - 7) ** 2) * 20)
    assert measure.overshoot(time, value, 0, 1.2) == pytest.approx(max(first, second), rel=1e-3)


def test_edge_of_linear_ramp_and_exponential():
    time = np.linspace(0, 1e-6, 10001)
    ramp = np.interp(time, [0, 0.2e-6, 0.3e-6, 1e-6], [0, 0, 10e-3, 10e-3])
    assert measure.edge_10_90(time, ramp) == pytest.approx(80e-9, rel=0.01)
    time, value = exponential(tau=40e-9, start=0.1e-6)
    assert measure.edge_10_90(time, value) == pytest.approx(np.log(9) * 40e-9, rel=0.01)


def test_value_at_interpolates_a_ramp():
    time = np.linspace(0, 1e-6, 11)
    value = 2.0 * time / 1e-6
    assert measure.value_at(time, value, 0.25e-6) == pytest.approx(0.5)
    assert measure.value_at(time, value[::-1], 0.25e-6) == pytest.approx(1.5)


def test_value_at_fails_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, 2e-6)


def startup_table(path, t_pg):
    time = np.linspace(0, 10e-6, 10001)
    vout = 1.2 * np.clip((time - 2e-6) / 4e-6, 0, 1)
    pg = np.where(time >= t_pg, 1.7, 0.0)
    en = np.where(time >= 1e-6, 1.8, 0.0)
    rows = ["time vvout gate vpg ven"]
    rows += [f"{t:.9e} {v:.6f} {v * 1.7:.6f} {p:.3f} {e:.3f}" for t, v, p, e in zip(time, vout, pg, en)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("t_pg, percent", [(5e-6, 75.0), (5.8e-6, 95.0)])
def test_startup_reads_vout_at_the_pg_edge(tmp_path, monkeypatch, t_pg, percent):
    startup_table(tmp_path / "startup.txt", t_pg)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    figures = post.startup()
    assert figures["vout_pg_pct"] == pytest.approx(percent, abs=0.1)
    assert figures["t_pg_us"] == pytest.approx(t_pg * 1e6 - 1.0, abs=0.01)


def test_startup_fails_when_pg_never_rises(tmp_path, monkeypatch):
    startup_table(tmp_path / "startup.txt", 20e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    with pytest.raises(measure.MeasureError):
        post.startup()


# tables
def test_read_columns_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time vout\n 0 1.0\n 1e-6 1.2\n")
    data = measure.read_columns(path, ["time", "vout"])
    assert list(data["vout"]) == [1.0, 1.2]


def test_read_columns_missing_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time vout\n 0 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["time", "gate"])


def test_read_columns_garbled_row(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time vout\n 0 1.0\n 1e-6 nan(x)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["time", "vout"])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["time"])


def test_read_columns_empty_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time vout\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["time", "vout"])


# loop gain of a unity follower
def test_follower_loop_gain_recovers_two_pole_loop():
    freq = np.logspace(1, 9, 321)
    loop = two_pole(freq)
    v_input = 0.3 * np.exp(1j * freq / 1e7)
    v_output = v_input * loop / (1 + loop)
    gain = measure.follower_loop_gain(v_input, v_output)
    assert np.allclose(gain, loop, rtol=1e-6)
    margin, _ = measure.phase_margin(freq, gain)
    expected, _ = exact_margin(1000.0, 159.155, 1e6)
    assert margin == pytest.approx(expected, abs=0.2)


def test_follower_loop_gain_tells_inverted_output():
    freq = np.logspace(1, 9, 321)
    loop = two_pole(freq)
    v_input = np.ones(freq.size, dtype=complex)
    gain = measure.follower_loop_gain(v_input, -loop / (1 + loop))
    assert abs(gain[0]) < 1
    assert not np.allclose(gain, loop, rtol=0.5)


def test_follower_loop_gain_rejects_undriven_input():
    with pytest.raises(measure.MeasureError):
        measure.follower_loop_gain([1.0, 0.0, 1.0], [0.9, 0.0, 0.5])


def test_follower_loop_gain_rejects_ragged_runs():
    with pytest.raises(measure.MeasureError):
        measure.follower_loop_gain([1.0, 1.0, 1.0], [0.9, 0.5])
