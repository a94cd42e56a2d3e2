"""Figures from the tables that the benches write."""

import os
import sys

import numpy as np

from flashstart import measure
from flashstart import noise as noise_table
from flashstart.model_bench import VOUT_REF


def _table(name, columns):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.read_columns(os.path.join(folder, name), columns)


def _supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number") from error


def _margin_figures(frequency, gain):
    margin, crossover = measure.phase_margin(frequency, gain)
    return {
        "pm_deg": margin,
        "ugf_mhz": crossover / 1e6,
        "dc_gain_db": 20 * np.log10(abs(gain[0])),
    }


def loop():
    names = ["frequency", "re_i_v", "im_i_v", "re_v_v", "im_v_v", "re_i_i", "im_i_i", "re_v_i", "im_v_i"]
    data = _table("loop.txt", names)
    gain = measure.loop_gain(
        data["re_v_v"] + 1j * data["im_v_v"],
        data["re_i_i"] + 1j * data["im_i_i"],
    )
    return _margin_figures(data["frequency"], gain)


def follower():
    names = ["frequency", "re_in", "im_in", "re_out", "im_out"]
    data = _table("follower.txt", names)
    gain = measure.follower_loop_gain(
        data["re_in"] + 1j * data["im_in"],
        data["re_out"] + 1j * data["im_out"],
    )
    return _margin_figures(data["frequency"], gain)


def startup():
    data = _table("startup.txt", ["time", "vvout", "gate", "vpg", "ven"])
    time = data["time"]
    t_en = measure.crossing(time, data["ven"], 0.9, rising=True)
    settle = measure.settle_time(time, data["vvout"], t_en)
    tail = time >= time[-1] - 0.02 * (time[-1] - time[0])
    final = float(np.mean(data["vvout"][tail]))
    t_pg = measure.crossing(time, data["vpg"], _supply() / 2, rising=True, after=t_en) - t_en
    vout_pg = measure.value_at(time, data["vvout"], t_en + t_pg)
    gate_final = float(np.mean(data["gate"][tail]))
    t20 = measure.crossing(time, data["gate"], 0.2 * gate_final, rising=True, after=t_en)
    t80 = measure.crossing(time, data["gate"], 0.8 * gate_final, rising=True, after=t20)
    return {
        "t_settle_us": settle * 1e6,
        "t_pg_us": t_pg * 1e6,
        "pg_to_settle_us": (settle - t_pg) * 1e6,
        "vout_pg_pct": vout_pg / VOUT_REF * 100,
        "overshoot_mv": measure.overshoot(time, data["vvout"], t_en, final) * 1e3,
        "gate_slew_v_per_us": 0.6 * gate_final / (t80 - t20) / 1e6,
        "vout_final_v": final,
    }


def load_step():
    data = _table("load_step.txt", ["time", "vvout", "vpg", "vsink"])
    time = data["time"]
    vout = data["vvout"]
    t_step = measure.crossing(time, data["vsink"], 0.9, rising=True)
    t_release = measure.crossing(time, data["vsink"], 0.9, rising=False, after=t_step)
    before = float(np.mean(vout[(time > t_step - 0.2e-6) & (time < t_step)]))
    loaded = float(np.mean(vout[(time > t_release - 0.2e-6) & (time < t_release)]))
    dip = measure.undershoot(time, vout, t_step, t_release, before)
    after = time >= t_release
    rise = measure.overshoot(time[after], vout[after], t_release, loaded)
    tail = time >= time[-1] - 0.2e-6
    rebound = measure.undershoot(time, vout, t_release, time[-1], float(np.mean(vout[tail])))
    held = float(np.min(data["vpg"][time >= t_step]) > _supply() / 2)
    return {
        "undershoot_mv": dip * 1e3,
        "release_overshoot_mv": rise * 1e3,
        "release_rebound_mv": rebound * 1e3,
        "pg_held": held,
        "vout_before_v": before,
        "vout_loaded_v": loaded,
    }


def noise():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header, table = noise_table.read_table(os.path.join(folder, "noise_devices.txt"))
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            cells = noise_table.subckt_instances(handle.read())
    except OSError as error:
        raise measure.MeasureError(f"cannot read the cells of the run: {error}") from error
    if "ldo_core" not in cells:
        raise measure.MeasureError("cells.spice holds no ldo_core")
    core = ("xdut.xtop.xcore", "ldo_core")
    result = noise_table.breakdown(header, table, cells, core, "sky130_fd_pr__res_high_po_1p41", [1e4, 1e5, 1e6])
    reference = measure.read_figures(os.path.join(folder, "run.log"), ["noise_rms_uv"])["noise_rms_uv"]

    # every device's share at 10 kHz and the negative generators, for the report
    ranked = sorted(result["devices"].items(), key=lambda item: -item[1])
    with open(os.path.join(folder, "noise_shares.txt"), "w") as handle:
        for device, share in ranked:
            found = noise_table.resolve(device, cells, core)
            model, sizes = found if found else ("outside", "")
            handle.write(f"{device} {share:.6g} {model} {sizes}".rstrip() + "\n")
    with open(os.path.join(folder, "noise_negative.txt"), "w") as handle:
        handle.writelines(f"{name}\n" for name in result["negative"])

    rms = result["rms"] * 1e6
    return {
        "noise_10k_nv": result["density"][0] * 1e9,
        "noise_100k_nv": result["density"][1] * 1e9,
        "noise_1m_nv": result["density"][2] * 1e9,
        "rms_check_uv": rms,
        "rms_mismatch_pct": abs(rms - reference) / reference * 100,
        "rms_positive_uv": result["rms_positive"] * 1e6,
        "negative_share_ppm": result["negative_share"] * 1e6,
        "negative_generators": float(len(result["negative"])),
        "divider_share_10k_pct": result["divider_share"] * 100,
    }


COMMANDS = {"noise": noise, "loop": loop, "follower": follower, "startup": startup, "load_step": load_step}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m flashstart.post {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        measure.print_figures(COMMANDS[argv[0]]())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
