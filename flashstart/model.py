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
    vin_v: np.ndarray
    vgs_v: np.ndarray
    gate_leak_a: np.ndarray
    vout_ref_v: float

    def _lookup(self, table, load_a, vin_v):
        if not self.load_a[0] <= load_a <= self.load_a[-1]:
            raise ModelError(f"load {load_a:g} A outside the characterised {self.load_a[0]:g} to {self.load_a[-1]:g} A")
        if not self.vin_v[0] - 1e-9 <= vin_v <= self.vin_v[-1] + 1e-9:
            raise ModelError(f"VIN {vin_v:g} V outside the characterised {self.vin_v[0]:g} to {self.vin_v[-1]:g} V")
        by_vin = [np.interp(load_a, self.load_a, row) for row in table]
        return float(np.interp(vin_v, self.vin_v, by_vin))

    def vgs(self, load_a, vin_v):
        return self._lookup(self.vgs_v, load_a, vin_v)

    def gate_leak(self, load_a, vin_v):
        return self._lookup(self.gate_leak_a, load_a, vin_v)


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
    if stage.vin_v.size < 1 or np.any(np.diff(stage.vin_v) <= 0):
        raise ModelError("pass-stage table must rise in VIN")
    for name in ("vgs_v", "gate_leak_a"):
        table = getattr(stage, name)
        if table.shape != (stage.vin_v.size, stage.load_a.size):
            raise ModelError(f"pass-stage table {name} is not one row for each VIN")
        if not np.all(np.isfinite(table)):
            raise ModelError(f"pass-stage table {name} holds a non-finite value")


def output(vref_v, load_a, vin_v, divider, amplifier, stage, load_ref_a, vin_ref_v):
    """Solve fb = beta VOUT with the amplifier and the pass stage in the loop.

    The amplifier's offset and gain are referred to the gate voltage of
    load_ref_a at vin_ref_v, where they were measured.
    """
    check_parameters(divider, amplifier, stage)
    beta, gain = divider.beta, amplifier.gain
    vgs_ref = stage.vgs(load_ref_a, vin_ref_v)
    load = stage.vgs(load_a, vin_ref_v) - vgs_ref
    line = stage.vgs(load_a, vin_v) - stage.vgs(load_a, vin_ref_v)
    leak = stage.gate_leak(load_a, vin_v) / amplifier.gm_s

    # loop equation: vref - fb = offset + gate swing / gain + leak / gm
    def residual(vout):
        finite = vout - stage.vout_ref_v
        return vref_v - beta * vout - amplifier.offset_v - (finite + load + line) / gain - leak

    low, high = 0.5 * vref_v / beta, 1.5 * vref_v / beta
    if residual(low) * residual(high) > 0:
        raise ModelError("loop equation has no root near the target")
    vout = brentq(residual, low, high, xtol=1e-9)

    return Terms(
        vout_v=vout,
        ideal_v=vref_v / beta,
        offset_v=-amplifier.offset_v / beta,
        gain_v=-(vout - stage.vout_ref_v) / (gain * beta),
        load_v=-load / (gain * beta),
        line_v=-line / (gain * beta),
        leak_v=-leak / beta,
    )
