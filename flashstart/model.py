# DC output error model

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


class ModelError(ValueError):
    pass


@dataclass
class Divider:
    beta: float


@dataclass
class Amplifier:
    offset_v: float
    gain: float
    gm_s: float
    gate_ref_v: float


@dataclass
class PassStage:
    load_a: np.ndarray
    vgs_v: np.ndarray
    gate_leak_a: np.ndarray
    vgs_per_vds: np.ndarray
    vin_ref_v: float
    vout_ref_v: float

    def vgs(self, load_a, vds_v):
        if not self.load_a[0] <= load_a <= self.load_a[-1]:
            raise ModelError(f"load {load_a:g} A outside the characterised {self.load_a[0]:g} to {self.load_a[-1]:g} A")
        vds_ref = self.vin_ref_v - self.vout_ref_v
        vgs = np.interp(load_a, self.load_a, self.vgs_v)
        slope = np.interp(load_a, self.load_a, self.vgs_per_vds)
        return float(vgs + slope * (vds_v - vds_ref))

    def gate_leak(self, load_a):
        return float(np.interp(load_a, self.load_a, self.gate_leak_a))


@dataclass
class Terms:
    vout_v: float
    ideal_v: float
    offset_v: float
    gain_v: float
    load_v: float
    line_v: float
    leak_v: float


def check_parameters(divider, amplifier, stage):
    if not 0.3 < divider.beta < 0.7:
        raise ModelError(f"divider ratio {divider.beta:g} is not near one half")
    if not amplifier.gain > 10:
        raise ModelError(f"amplifier gain {amplifier.gain:g} is not a regulating gain")
    if not amplifier.gm_s > 0:
        raise ModelError(f"amplifier transconductance {amplifier.gm_s:g} S has the wrong sign")
    if stage.load_a.size < 2 or np.any(np.diff(stage.load_a) <= 0):
        raise ModelError("pass-stage table must rise in load current")
    for name in ("vgs_v", "gate_leak_a", "vgs_per_vds"):
        if not np.all(np.isfinite(getattr(stage, name))):
            raise ModelError(f"pass-stage table {name} holds a non-finite value")


def output(vref_v, load_a, vin_v, divider, amplifier, stage, load_ref_a=0.5e-3):
    """Solve fb = beta VOUT with the amplifier and the pass stage in the loop."""
    check_parameters(divider, amplifier, stage)
    beta, gain = divider.beta, amplifier.gain
    vds_ref = stage.vin_ref_v - stage.vout_ref_v
    vgs_ref = stage.vgs(load_ref_a, vds_ref)

    # gate swing from the reference point, split by cause
    def swing(vout):
        finite = vout - stage.vout_ref_v
        load = stage.vgs(load_a, vds_ref) - vgs_ref
        line = stage.vgs(load_a, vin_v - vout) - stage.vgs(load_a, vds_ref)
        return finite, load, line

    # loop equation: vref - fb = offset + swing / gain + leak / gm
    def residual(vout):
        finite, load, line = swing(vout)
        leak = stage.gate_leak(load_a) / amplifier.gm_s
        return vref_v - beta * vout - amplifier.offset_v - (finite + load + line) / gain - leak

    low, high = 0.5 * vref_v / beta, 1.5 * vref_v / beta
    if residual(low) * residual(high) > 0:
        raise ModelError("loop equation has no root near the target")
    vout = brentq(residual, low, high, xtol=1e-9)

    finite, load, line = swing(vout)
    return Terms(
        vout_v=vout,
        ideal_v=vref_v / beta,
        offset_v=-amplifier.offset_v / beta,
        gain_v=-finite / (gain * beta),
        load_v=-load / (gain * beta),
        line_v=-line / (gain * beta),
        leak_v=-stage.gate_leak(load_a) / (amplifier.gm_s * beta),
    )
