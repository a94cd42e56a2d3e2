#!/usr/bin/env python3
"""Datasheet plots from typical runs.

Reads the run folders of `signoff sim signoff/flashstart.toml BENCH --corner tt` for startup,
load_step, psrr and loop, and of `signoff sim noise/noise.toml noise --corner tt` (make plots
runs them first), and writes startup_tt.png, load_step_tt.png, psrr_tt.png, loop_tt.png and
noise_tt.png in doc/img.
"""

import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from flashstart import measure  # noqa: E402

RUNS = "build/signoff/{config}.sim.{bench}/spec/{bench}/{case}"
OUT = "doc/img"


def run_table(bench, case, name, columns, config="flashstart"):
    path = os.path.join(RUNS.format(config=config, bench=bench, case=case), name)
    print(f"reading {path}")
    return measure.read_columns(path, columns)


def plot_startup():
    data = run_table("startup", "tt_iload_0.01", "startup.txt", ["time", "vvout", "gate", "vpg", "ven"])
    time = data["time"] * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, data["ven"], label="EN", color="0.6")
    axis.plot(time, data["gate"], label="gate")
    axis.plot(time, data["vvout"], label="VOUT")
    axis.plot(time, data["vpg"], label="PG", linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Start-up, tt, 10 mA, 500 pF (extracted core)")
    axis.set_xlim(0.5, 7.0)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "startup_tt.png"))


def plot_load_step():
    data = run_table("load_step", "tt", "load_step.txt", ["time", "vvout", "vpg", "vsink"])
    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    top.plot(time, data["vvout"] * 1e3)
    top.set_ylabel("VOUT (mV)")
    top.set_title("Load step from the on-chip sink, tt (extracted core)")
    top.grid(True, alpha=0.3)
    bottom.plot(time, data["vsink"], label="SINK_EN")
    bottom.plot(time, data["vpg"], label="PG", linestyle="--")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(1.8, 3.0)
    bottom.set_ylabel("V")
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "load_step_tt.png"))


def plot_psrr():
    data = run_table("psrr", "tt_iload_0.01", "psrr.txt", ["frequency", "rej"])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(data["frequency"], data["rej"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Rejection of VIN ripple, tt, 10 mA, 500 pF (extracted core)")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "psrr_tt.png"))


def plot_loop():
    names = ["frequency", "re_v_v", "im_v_v", "re_i_i", "im_i_i"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    for case, label in (("tt_iload_0.0005", "0.5 mA"), ("tt_iload_0.01", "10 mA")):
        data = run_table("loop", case, "loop.txt", names)
        gain = measure.loop_gain(data["re_v_v"] + 1j * data["im_v_v"], data["re_i_i"] + 1j * data["im_i_i"])
        margin, _ = measure.phase_margin(data["frequency"], gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360.0 * np.round(phase[0] / 360.0)
        top.semilogx(data["frequency"], 20 * np.log10(np.abs(gain)), label=f"{label}, margin {margin:.0f} deg")
        bottom.semilogx(data["frequency"], phase)
    top.set_ylabel("gain (dB)")
    top.set_title("Loop gain broken at fb, tt, 500 pF (extracted core)")
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower left", fontsize=8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(100, 1e9)
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop_tt.png"))


def plot_noise():
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for case, label in (("tt_iload_0.0005", "0.5 mA"), ("tt_iload_0.01", "10 mA")):
        data = run_table("noise", case, "noise.txt", ["frequency", "onoise_spectrum"], config="noise")
        axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/sqrt(Hz))")
    axis.set_title(".noise estimate of VOUT, tt, 500 pF (extracted core)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "noise_tt.png"))


def main():
    os.makedirs(OUT, exist_ok=True)
    plot_startup()
    plot_load_step()
    plot_psrr()
    plot_loop()
    plot_noise()
    print(f"plots written to {OUT}")


if __name__ == "__main__":
    main()
