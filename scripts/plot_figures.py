#!/usr/bin/env python3
"""Datasheet plots from the typical start-up and load-step runs.

Reads the run folders of `signoff sim signoff/flashstart.toml startup --corner tt` and
`... load_step --corner tt` (make plots runs both first) and writes doc/img/startup_tt.png and
doc/img/load_step_tt.png.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from flashstart import measure  # noqa: E402

RUNS = "build/signoff/flashstart.sim.{bench}/spec/{bench}/{case}"
OUT = "doc/img"


def run_table(bench, case, name, columns):
    path = os.path.join(RUNS.format(bench=bench, case=case), name)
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
    axis.set_xlim(0.5, 4.5)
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


def main():
    os.makedirs(OUT, exist_ok=True)
    plot_startup()
    plot_load_step()
    print(f"plots written to {OUT}")


if __name__ == "__main__":
    main()
