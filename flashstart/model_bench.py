# Model bench: block simulations, DC model, transistor loop

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from flashstart import measure, model

VREF = 0.6
VOUT_REF = 1.2
LOAD_REF = 0.5e-3
HEAVY_LOAD = 10e-3
VIN_RANGE = (1.45, 1.95)

# The amplifier is measured at the highest VIN, where the gate clamp leaks
# least; at low VIN its leakage grows exponentially with the gate, which a
# gain fitted between two gates does not follow.
VIN_REF = VIN_RANGE[1]
GATE_RAMP = (1.5, 2.7)
FB_RAMP_MV = (-40, 40)
TABLE_LOADS = (0.1e-3, 20e-3)
DC_DECK = "benches/dc.sp"

# The block benches open the whole circuit of bench dc instead of simulating
# each block alone. ngspice draws each device's mismatch in netlist order, so
# only the same netlist gives a mismatch sample the same devices as the loop.
OPEN_CELL = "fb fb_ea ib_bias ib_ea flashstart_ldo_open"
GATE_NODE = "xdut.gate"

# Sweep by slow ramps, not by dc: with the boost detector's clamps every dc
# point falls back to gmin stepping and some land on another state. Over 1 s
# Cp's charging current is 30 pA, well below the leakage that counts. The
# operating point found by the transient fallback still settles for some ms,
# so each ramp starts after a hold. EN rises at the start of the hold, so the
# bias starts through its own start-up path, as in bench startup.
HOLD = 0.05
RAMP = f"tran 4m {1 + HOLD:g} 0 4m"
ENABLE = "ven en_src 0 pwl(0 0 1u 0 1.002u 1.8)"

# The amplifier's bias current, not bias_ok, shows that the bias runs: in
# some mismatch samples bias_ok stays low while the loop regulates.
BIAS_MIN = 0.1e-6

PASS_SOURCES = f"""\
* pass stage: VOUT and the gate forced, fb_ea at the reference
vforce vout 0 {VOUT_REF}
vgate {GATE_NODE} 0 pwl(0 {GATE_RAMP[0]} {HOLD} {GATE_RAMP[0]} {1 + HOLD} {GATE_RAMP[1]})
vfbea fb_ea 0 {VREF}
vibias ib_bias ib_ea 0
"""

PASS_CONTROL = """\
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vout) v(fb) v({gate}) v(xdut.run_lv) vforce#branch vgate#branch vibias#branch
{sweeps}
.endc
"""

PASS_SWEEP = """\
alter vvin dc={vin}
{ramp}
let gate = v({gate})
let load = vforce#branch
let node = vgate#branch
let beta = v(fb) / v(vout)
let run = v(xdut.run_lv)
let bias = vibias#branch
wrdata pass_{index}.txt gate load node beta run bias
"""

AMPLIFIER_SOURCES = """\
* amplifier: fb_ea ramped and the gate forced, VOUT held at its target, pass stage attached
vforce vout 0 {vout}
vgate {node} 0 {gate:.9f}
vfbea fb_ea 0 pwl(0 {low:.9f} {hold} {low:.9f} {end} {high:.9f})
vibias ib_bias ib_ea 0
"""

AMPLIFIER_CONTROL = """\
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(fb_ea) vgate#branch vibias#branch
alter vvin dc={vin}
{sweeps}
.endc
"""

AMPLIFIER_SWEEP = """\
alter vgate dc={gate:.9f}
{ramp}
let fbea = v(fb_ea)
let out = vgate#branch
let bias = vibias#branch
wrdata amplifier_{index}.txt fbea out bias
"""


def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"model: ngspice {name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise model.ModelError(f"ngspice {name} failed, see {name}.log")
    return result.stdout


def echoed(text, name):
    return measure.figures_in_text(text, [name], "ngspice output", once=True)[name]


def replace_once(pattern, replacement, text, what, flags=re.M):
    found = re.compile(pattern, flags)
    if len(found.findall(text)) != 1:
        raise model.ModelError(f"{DC_DECK} does not hold {what} once")
    return found.sub(replacement if callable(replacement) else lambda _: replacement, text)


def bench_deck(root, corner):
    """Bench dc's deck, on this run's models and cells."""
    with open(os.path.join(root, DC_DECK)) as handle:
        text = handle.read()

    # the run's header and cells stand in for the deck's own copy of the core
    text = replace_once(r"^\.include spice/ldo_core\.spice$",
                        f".include {corner['header']}\n.include {corner['netlist']}", text, "the core's include")
    return re.sub(r"^\.include (?!/)(\S+)$", lambda m: f".include {os.path.join(root, m.group(1))}", text, flags=re.M)


def loop_deck(text, load, vin):
    """The whole circuit at one load and VIN, VOUT printed to 12 digits."""
    text = replace_once(r"^\.param iload=\S+$", f".param iload={load}", text, "iload")
    text = replace_once(r"^\.control$", ".control\nset numdgt=12", text, "one control section")
    text = replace_once(r'^echo "vout = \$&vout"$', "print vout", text, "the vout figure")
    replace_once(r"^vvin vin 0 \{vdd\}$", "", text, "the VIN source")
    return text.replace("{vdd}", f"{vin}")


def opened_deck(text, sources, control):
    """The whole circuit with the loop opened at fb and the amplifier's bias brought out."""
    text = replace_once(r"^(xdut .*) flashstart_ldo$", lambda m: f"{m.group(1)} {OPEN_CELL}", text, "the macro")
    text = replace_once(r"^iload vout 0 \{iload\}$", sources, text, "the load")
    text = replace_once(r"^ven en_src 0 1\.8$", ENABLE, text, "the enable source")
    return replace_once(r"^\.control$.*?^\.endc$", control, text, "one control section", re.M | re.S)


def pass_stage(folder, text, vins, vin_ref):
    """VGS and the gate leakage against load, at each VIN.

    The leakage is the change, from vin_ref, of the current that the gate
    node takes with the amplifier running at a fixed fb_ea; the amplifier's
    zero at vin_ref carries the little that the clamp leaks there. An
    unbiased amplifier does not stand in: its output devices change the
    node's current by nA at VIN 1.45 V.
    """
    sweeps = "".join(PASS_SWEEP.format(vin=vin, ramp=RAMP, gate=GATE_NODE, index=k) for k, vin in enumerate(vins))
    run_deck(folder, "pass", opened_deck(text, PASS_SOURCES, PASS_CONTROL.format(gate=GATE_NODE, sweeps=sweeps)))

    sweeps = []
    for k, vin in enumerate(vins):
        sweep = ramp(os.path.join(folder, f"pass_{k}.txt"), ["gate", "load", "node", "beta", "run", "bias"])
        if not np.min(sweep["run"]) > 0.5 * vin:
            raise model.ModelError(f"run_lv is low in the pass-stage bench at VIN {vin:g} V, so the gate's hold device is on")
        if not np.min(sweep["bias"]) > BIAS_MIN:
            raise model.ModelError(f"the amplifier's bias line carries under {BIAS_MIN:g} A in the pass-stage bench at VIN {vin:g} V")
        sweeps.append(sweep)
    return stage_tables(sweeps, vins, vin_ref), sweeps[vins.index(vin_ref)]


def stage_tables(sweeps, vins, vin_ref):
    """Gate voltage for each load, and the node current's change from vin_ref there."""
    loads = np.geomspace(*TABLE_LOADS, 200)
    reference = sweeps[vins.index(vin_ref)]
    vgs, leaks = [], []
    for sweep in sweeps:
        gate = rising_inverse(sweep["load"], sweep["gate"], loads)
        vgs.append(gate - VOUT_REF)
        leaks.append(np.interp(gate, reference["gate"], reference["node"]) - np.interp(gate, sweep["gate"], sweep["node"]))
    return model.PassStage(load_a=loads, vin_v=np.array(vins), vgs_v=np.array(vgs),
                           gate_leak_a=np.array(leaks), vout_ref_v=VOUT_REF)


def ramp(path, names):
    """Columns of a ramp's table after the hold."""
    table = measure.read_columns(path, ["time"] + names)
    kept = table["time"] >= HOLD
    if np.count_nonzero(kept) < 100:
        raise model.ModelError(f"{path}: fewer than 100 points on the ramp")
    return {name: table[name][kept] for name in names}


def rising_inverse(current, gate, loads):
    """Gate voltage at each load, from a sweep whose current rises with the gate.

    Below half the lightest load the pass device is off and the divider's
    current may still settle, so the sweep must rise only above it.
    """
    used = current >= 0.5 * loads[0]
    if np.any(np.diff(current[np.argmax(used):]) < -1e-9):
        raise model.ModelError("pass-stage current falls as the gate rises")
    rising = np.maximum.accumulate(current)
    if rising[0] > loads[0] or rising[-1] < loads[-1]:
        raise model.ModelError("gate sweep does not span the load table")
    return np.interp(loads, rising, gate)


def amplifier(folder, text, gates, vin):
    """Offset, gain and Gm from the fb_ea where the gate node's current falls through zero."""
    low, high = (VREF + value * 1e-3 for value in FB_RAMP_MV)
    sources = AMPLIFIER_SOURCES.format(vout=VOUT_REF, node=GATE_NODE, gate=gates[0], low=low, high=high,
                                      hold=HOLD, end=1 + HOLD)
    sweeps = "".join(AMPLIFIER_SWEEP.format(gate=gate, ramp=RAMP, index=k) for k, gate in enumerate(gates))
    run_deck(folder, "amplifier", opened_deck(text, sources, AMPLIFIER_CONTROL.format(vin=vin, sweeps=sweeps)))
    zeros, slopes = [], []
    for k in range(len(gates)):
        sweep = ramp(os.path.join(folder, f"amplifier_{k}.txt"), ["fbea", "out", "bias"])
        if not np.min(sweep["bias"]) > BIAS_MIN:
            raise model.ModelError(f"the amplifier's bias line carries under {BIAS_MIN:g} A in the amplifier bench")
        zero, slope = falling_zero(sweep["fbea"], sweep["out"])
        zeros.append(zero)
        slopes.append(slope)
    return model.Amplifier(
        offset_v=VREF - zeros[0],
        gain=(gates[1] - gates[0]) / (zeros[0] - zeros[1]),
        gm_s=-slopes[0],
        gate_ref_v=gates[0])


def falling_zero(fb, current):
    """fb where the output current falls through zero, and the slope there."""
    crossing = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if crossing.size != 1:
        raise model.ModelError("amplifier output current does not fall through zero once within the fb steps")
    k = crossing[0]
    slope = (current[k + 1] - current[k]) / (fb[k + 1] - fb[k])
    return fb[k] - current[k] / slope, slope


def transistor_loop(folder, text, load, vin, name):
    return echoed(run_deck(folder, name, loop_deck(text, load, vin)), "vout")


def corner_from_environment():
    names = {"vin": "SIGNOFF_VDD", "vaux": "SIGNOFF_VAUX", "header": "SIGNOFF_HEADER",
             "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR", "load": "SIGNOFF_ILOAD"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise model.ModelError(f"not set: {', '.join(missing)}")
    corner = {key: os.environ[variable] for key, variable in names.items()}
    for key in ("vin", "vaux", "load"):
        corner[key] = float(corner[key])
    return corner


def table_vins(vin):
    """VIN ends of the specification and the corner's own VIN, rising."""
    vins = sorted(set(VIN_RANGE) | {vin})
    if vins[0] < VIN_RANGE[0] - 1e-9 or vins[-1] > VIN_RANGE[1] + 1e-9:
        raise model.ModelError(f"corner VIN {vin:g} V lies outside {VIN_RANGE[0]:g} to {VIN_RANGE[1]:g} V")
    return [vin if abs(vin - other) < 1e-9 else other for other in vins]


def line_regulation(vout_low, vout_high):
    return (vout_high - vout_low) / (VIN_RANGE[1] - VIN_RANGE[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC output error model against the transistor loop")
    parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        folder, load, vin = corner["folder"], corner["load"], corner["vin"]
        root = os.getcwd()
        text = bench_deck(root, corner)

        # pass stage at both VIN ends and the corner's VIN, then the amplifier at its gates
        vins = table_vins(vin)
        stage, reference = pass_stage(folder, text, vins, VIN_REF)
        gates = [VOUT_REF + stage.vgs(LOAD_REF, VIN_REF), VOUT_REF + stage.vgs(HEAVY_LOAD, VIN_REF)]
        divider = model.Divider(float(np.interp(gates[0], reference["gate"], reference["beta"])))
        amp = amplifier(folder, text, gates, VIN_REF)

        def solve(load_a, vin_v):
            return model.output(VREF, load_a, vin_v, divider, amp, stage, LOAD_REF, VIN_REF)

        terms = solve(load, vin)
        low_end, high_end = (solve(load, end) for end in VIN_RANGE)
        figures = {
            "vout_model_v": terms.vout_v,
            "beta": divider.beta,
            "offset_mv": amp.offset_v * 1e3,
            "gain_db": 20 * np.log10(amp.gain),
            "gm_us": amp.gm_s * 1e6,
            "vgs_v": stage.vgs(load, vin),
            "offset_term_mv": terms.offset_v * 1e3,
            "gain_term_mv": terms.gain_v * 1e3,
            "load_term_mv": terms.load_v * 1e3,
            "line_term_mv": terms.line_v * 1e3,
            "leak_term_mv": terms.leak_v * 1e3,
            "leak_term_low_vin_mv": low_end.leak_v * 1e3,
            "leak_term_high_vin_mv": high_end.leak_v * 1e3,
            "load_regulation_mv": (solve(HEAVY_LOAD, vin).vout_v - solve(LOAD_REF, vin).vout_v) * 1e3,
            "line_regulation_mv_per_v": line_regulation(low_end.vout_v, high_end.vout_v) * 1e3,
        }

        # whole circuit at the run's load, at the corner's VIN and at both VIN ends
        measured = {vin: transistor_loop(folder, text, load, vin, "loop")}
        for end, name in zip(VIN_RANGE, ("loop_low_vin", "loop_high_vin")):
            if end not in measured:
                measured[end] = transistor_loop(folder, text, load, end, name)
        line = line_regulation(measured[VIN_RANGE[0]], measured[VIN_RANGE[1]])
        figures["vout_transistor_v"] = measured[vin]
        figures["error_mv"] = abs(terms.vout_v - measured[vin]) * 1e3
        figures["line_transistor_mv_per_v"] = line * 1e3
        figures["line_error_mv_per_v"] = abs(figures["line_regulation_mv_per_v"] - line * 1e3)
    except (model.ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
