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
LINE_STEP = 0.05
GATE_SWEEP = (1.3, 3.0, 0.002)
COARSE_STEPS_MV = (-30, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 30)
FINE_STEPS_MV = (-0.5, -0.2, 0, 0.2, 0.5)
TABLE_LOADS = (0.1e-3, 20e-3)
VIN_RANGE = (1.45, 1.95)
DC_DECK = "benches/dc.sp"

PASS_DECK = """\
pass stage: divider ratio, VGS against load and VIN, gate leakage
.include {header}
.include {netlist}

vin vin 0 {vin}
vout vout 0 {vout_ref}
vgate gate 0 2.0
vrun run_lv 0 {vin}
xpass vin vout 0 gate fb pg_rise pg_fall run_lv ldo_pass

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let beta = v(fb) / v(vout)
echo "beta = $&beta"
dc vgate {gate_low} {gate_high} {gate_step}
let load = i(vout)
let leak = -i(vgate)
wrdata pass_vin.txt v(gate) load leak
alter vin dc={vin_line}
alter vrun dc={vin_line}
dc vgate {gate_low} {gate_high} {gate_step}
let load = i(vout)
wrdata pass_line.txt v(gate) load
.endc
.end
"""

AMPLIFIER_DECK = """\
error amplifier on its bias: output current against fb and gate
.include {header}
.include {netlist}

vaux vaux 0 {vaux}
vin vin 0 {vin}
ven en 0 1.8
vref vref 0 {vref}
vfb fb 0 {vref}
vgate gate 0 {gate_ref}
vout vout 0 {vout_ref}
xbias vaux vin 0 en en_hv enb_hv bias_ok run_lv ib_ea ib_pg ldo_bias
xea vaux 0 vref fb gate ib_ea en_hv enb_hv vin vout ldo_ea

* power-good bias input, its next stage
xpg ib_pg ib_pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
{points}
.endc
.end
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


def pass_stage(folder, corner):
    gate_low, gate_high, gate_step = GATE_SWEEP
    text = run_deck(folder, "pass", PASS_DECK.format(
        vin_line=corner["vin"] + LINE_STEP, vout_ref=VOUT_REF,
        gate_low=gate_low, gate_high=gate_high, gate_step=gate_step, **corner))
    beta = echoed(text, "beta")
    base = measure.read_columns(os.path.join(folder, "pass_vin.txt"), ["v(gate)", "load", "leak"])
    line = measure.read_columns(os.path.join(folder, "pass_line.txt"), ["v(gate)", "load"])

    # VGS where the pass stage delivers each load, from VIN and VIN + step
    loads = np.geomspace(*TABLE_LOADS, 200)
    gate = rising_inverse(base["load"], base["v(gate)"], loads)
    gate_line = rising_inverse(line["load"], line["v(gate)"], loads)
    leak = np.interp(gate, base["v(gate)"], base["leak"])
    stage = model.PassStage(
        load_a=loads, vgs_v=gate - VOUT_REF, gate_leak_a=leak,
        vgs_per_vds=(gate_line - gate) / LINE_STEP,
        vin_ref_v=corner["vin"], vout_ref_v=VOUT_REF)
    return model.Divider(beta), stage


def rising_inverse(current, gate, loads):
    """Gate voltage at each load, from a sweep whose current rises with the gate."""
    rising = np.maximum.accumulate(current)
    if np.any(np.diff(current) < -1e-9):
        raise model.ModelError("pass-stage current falls as the gate rises")
    if rising[0] > loads[0] or rising[-1] < loads[-1]:
        raise model.ModelError("gate sweep does not span the load table")
    return np.interp(loads, rising, gate)


def amplifier(folder, corner, gates):
    # coarse steps find each zero, fine steps about it measure it
    coarse = [VREF + np.array(COARSE_STEPS_MV) * 1e-3 for _ in gates]
    zeros, _ = amplifier_zeros(folder, "amplifier_coarse", corner, gates, coarse)
    fine = [zero + np.array(FINE_STEPS_MV) * 1e-3 for zero in zeros]
    zeros, slopes = amplifier_zeros(folder, "amplifier", corner, gates, fine)
    return model.Amplifier(
        offset_v=VREF - zeros[0],
        gain=(gates[1] - gates[0]) / (zeros[0] - zeros[1]),
        gm_s=-slopes[0],
        gate_ref_v=gates[0])


def amplifier_zeros(folder, name, corner, gates, fb_points):
    points = ["op"]
    for gate_index, (gate, fbs) in enumerate(zip(gates, fb_points)):
        points.append(f"alter vgate dc={gate:.9f}")
        for fb_index, fb in enumerate(fbs):
            points += [
                f"alter vfb dc={fb:.9f}",
                "op",
                "let out = i(vgate)",
                f'echo "amp_{gate_index}_{fb_index} = $&out"',
            ]
    text = run_deck(folder, name, AMPLIFIER_DECK.format(
        vref=VREF, vout_ref=VOUT_REF, gate_ref=gates[0], points="\n".join(points), **corner))

    # fb at zero output current, at each gate voltage
    zeros, slopes = [], []
    for gate_index, fbs in enumerate(fb_points):
        current = np.array([echoed(text, f"amp_{gate_index}_{k}") for k in range(len(fbs))])
        zero, slope = falling_zero(fbs, current)
        zeros.append(zero)
        slopes.append(slope)
    return zeros, slopes


def falling_zero(fb, current):
    """fb where the output current falls through zero, and the slope there."""
    crossing = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if crossing.size != 1:
        raise model.ModelError("amplifier output current does not fall through zero once within the fb steps")
    k = crossing[0]
    slope = (current[k + 1] - current[k]) / (fb[k + 1] - fb[k])
    return fb[k] - current[k] / slope, slope


def loop_deck(root, corner, load):
    """Bench dc's deck, on this run's models and cells, at one load."""
    with open(os.path.join(root, DC_DECK)) as handle:
        text = handle.read()

    # the run's header and cells stand in for the deck's own copy of the core
    core = re.compile(r"^\.include spice/ldo_core\.spice$", re.M)
    if len(core.findall(text)) != 1:
        raise model.ModelError(f"{DC_DECK} does not include spice/ldo_core.spice once")
    text = core.sub(lambda _: f".include {corner['header']}\n.include {corner['netlist']}", text)
    text = re.sub(r"^\.include (?!/)(\S+)$", lambda m: f".include {os.path.join(root, m.group(1))}", text, flags=re.M)

    # set the load
    iload = re.compile(r"^\.param iload=\S+$", re.M)
    if len(iload.findall(text)) != 1:
        raise model.ModelError(f"{DC_DECK} does not set iload once")
    return iload.sub(f".param iload={load}", text)


def transistor_loop(folder, corner, load, root, name):
    return echoed(run_deck(folder, name, loop_deck(root, corner, load)), "vout")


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC output error model against the transistor loop")
    parser.add_argument("--blocks-only", action="store_true", help="block simulations and the model, no loop")
    args = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        folder = corner.pop("folder")
        load = corner.pop("load")
        root = os.getcwd()

        divider, stage = pass_stage(folder, corner)
        gates = [VOUT_REF + stage.vgs(LOAD_REF, corner["vin"] - VOUT_REF),
                 VOUT_REF + stage.vgs(10e-3, corner["vin"] - VOUT_REF)]
        amp = amplifier(folder, corner, gates)
        terms = model.output(VREF, load, corner["vin"], divider, amp, stage, LOAD_REF)

        # load and line regulation from the model alone
        def vout(load_a, vin_v):
            return model.output(VREF, load_a, vin_v, divider, amp, stage, LOAD_REF).vout_v

        load_regulation = vout(10e-3, corner["vin"]) - vout(LOAD_REF, corner["vin"])
        line_regulation = (vout(load, VIN_RANGE[1]) - vout(load, VIN_RANGE[0])) / (VIN_RANGE[1] - VIN_RANGE[0])
        figures = {
            "vout_model_v": terms.vout_v,
            "beta": divider.beta,
            "offset_mv": amp.offset_v * 1e3,
            "gain_db": 20 * np.log10(amp.gain),
            "gm_us": amp.gm_s * 1e6,
            "vgs_v": stage.vgs(load, corner["vin"] - VOUT_REF),
            "offset_term_mv": terms.offset_v * 1e3,
            "gain_term_mv": terms.gain_v * 1e3,
            "load_term_mv": terms.load_v * 1e3,
            "line_term_mv": terms.line_v * 1e3,
            "leak_term_mv": terms.leak_v * 1e3,
            "load_regulation_mv": load_regulation * 1e3,
            "line_regulation_mv_per_v": line_regulation * 1e3,
        }
        # whole circuit at the run's load; the row's at runs both ends of the range
        if not args.blocks_only:
            measured = transistor_loop(folder, corner, load, root, "loop")
            figures["vout_transistor_v"] = measured
            figures["error_mv"] = abs(terms.vout_v - measured) * 1e3
    except (model.ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
