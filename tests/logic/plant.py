"""A stand-in for the loop model with its interface, for the logic bench until pamring.model exists.

The filter, regulator and oscillator are stepped 100 times a reference period (forward Euler), and the
pump pulses are timed to the edge.
"""

import dataclasses
import json
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np


class Tuning:
    def __init__(self, points):
        self.points = [(int(band), float(vring), float(f_hz)) for band, vring, f_hz in points]
        self.bands = {}
        for band, vring, f_hz in sorted(self.points):
            self.bands.setdefault(band, ([], []))
            self.bands[band][0].append(vring)
            self.bands[band][1].append(f_hz)

    def _curve(self, band):
        if band not in self.bands or len(self.bands[band][0]) < 2:
            raise ValueError(f"no tuning points for band {band}")
        return self.bands[band]

    def frequency(self, band, vring):
        volts, hertz = self._curve(band)
        if vring <= volts[0]:
            return hertz[0] + (vring - volts[0]) * (hertz[1] - hertz[0]) / (volts[1] - volts[0])
        if vring >= volts[-1]:
            return hertz[-1] + (vring - volts[-1]) * (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
        return float(np.interp(vring, volts, hertz))

    def gain(self, band, vring, step=1e-3):
        return (self.frequency(band, vring + step) - self.frequency(band, vring - step)) / (2 * step)


@dataclass(frozen=True)
class Parameters:
    f_ref: float
    ratio: int
    tuning: Tuning
    vmid: float
    icp_up: float
    icp_dn: float
    r: float
    c1: float
    c2: float
    ldo_gain: float
    ldo_offset: float
    ldo_pole_hz: float
    divider_delay_s: float
    pfd_overlap_s: float
    window_s: float
    trim_window: tuple
    noise: object = None

    def to_json(self, path):
        fields = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        fields["tuning"] = [list(point) for point in self.tuning.points]
        fields["trim_window"] = list(self.trim_window)
        with open(path, "w") as handle:
            json.dump(fields, handle, indent=1)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                fields = json.load(handle)
            values = {}
            for field in dataclasses.fields(cls):
                if field.name == "noise":
                    values["noise"] = None
                elif field.name == "tuning":
                    values["tuning"] = Tuning(fields["tuning"])
                elif field.name == "trim_window":
                    low, high = fields["trim_window"]
                    values["trim_window"] = (int(low), int(high))
                else:
                    value = float(fields[field.name])
                    if not math.isfinite(value):
                        raise ValueError(f"{field.name} is not finite")
                    values[field.name] = value
            values["ratio"] = int(values["ratio"])
        except (KeyError, TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: {error}") from error
        return cls(**values)


class Cycle(NamedTuple):
    div_edges: tuple
    phase_error_s: float
    phase_bad: bool


class EdgeModel:
    STEPS = 100

    def __init__(self, parameters, band, vctrl, vc1=None, phase_s=0.0):
        self.p = parameters
        self.vctrl = vctrl
        self.vc1 = vctrl if vc1 is None else vc1
        self.vring = parameters.ldo_gain * vctrl + parameters.ldo_offset
        frequency = max(parameters.tuning.frequency(band, self.vring), 1.0)
        self.div_phase = -phase_s * frequency / parameters.ratio
        self.time = 0.0
        self.up = False
        self.dn = False
        self.dn_time = 0.0
        self.pending = []

    def _advance(self, span, current, preset):
        p = self.p
        through_r = (self.vctrl - self.vc1) / p.r
        self.vctrl += span * (current - through_r) / p.c2
        into_c1 = through_r + ((p.vmid - self.vc1) / 700.0 if preset else 0.0)
        self.vc1 += span * into_c1 / p.c1
        target = p.ldo_gain * self.vctrl + p.ldo_offset
        self.vring += (target - self.vring) * (1 - math.exp(-2 * math.pi * p.ldo_pole_hz * span))

    def reference_cycle(self, band, trim_p, en_cp, preset):
        p = self.p
        period = 1 / p.f_ref
        step = period / self.STEPS
        low, high = p.trim_window
        divides = low <= trim_p <= high
        pumping = en_cp and not preset
        start = self.time
        edges, error, bad = [], None, False

        # reference edge
        if self.dn:
            error = self.dn_time - start
            self.dn = False
        else:
            if self.up:
                bad = True
            self.up = True

        for k in range(self.STEPS):
            t0 = start + k * step
            frequency = max(p.tuning.frequency(band, self.vring), 0.0)
            rate = frequency / p.ratio
            phase = self.div_phase + rate * step
            if divides and math.floor(phase) > math.floor(self.div_phase):
                crossing = t0 + (math.floor(phase) - self.div_phase) / rate
                self.pending.append(crossing + p.divider_delay_s)
            self.div_phase = phase

            # feedback edges inside this step split the pump pulse
            now = t0
            for edge in sorted(e for e in self.pending if e < t0 + step):
                self.pending.remove(edge)
                current = (p.icp_up * self.up - p.icp_dn * self.dn) if pumping else 0.0
                self._advance(edge - now, current, preset)
                now = edge
                edges.append(edge - start)
                if self.up:
                    self.up = False
                    error = edge - start
                    bad = bad or edge - start > p.window_s
                else:
                    self.dn = True
                    self.dn_time = edge
                    bad = bad or start + period - edge > p.window_s
            current = (p.icp_up * self.up - p.icp_dn * self.dn) if pumping else 0.0
            self._advance(t0 + step - now, current, preset)

        if self.up and not bad:
            bad = True
        self.time = start + period
        return Cycle(tuple(edges), error, bad)
