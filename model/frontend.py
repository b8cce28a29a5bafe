"""Input buffer between IN and SUM"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

NOISE_TABLES = {"noise_out": "in", "noise_in": "vn"}


@dataclass(frozen=True)
class FrontEnd:
    """The buffer's figures at one corner.

    IN sees zin_r + j omega zin_l towards VCM. SUM sees gain times the
    electrode's current, the output current noise noise_out (A/rtHz) and
    c_out. The amplifier's input voltage noise noise_in (V/rtHz) drives the
    electrode from IN. gain_trim is the gain at 27 C and 1.8 V, where the
    channel is trimmed.
    """

    zin_r: float
    zin_l: float
    gain: float
    gain_trim: float
    c_out: float
    noise_out: dict
    noise_in: dict

    def at_trim(self):
        return replace(self, gain=self.gain_trim)

    def zin(self, f):
        return self.zin_r + 2j * math.pi * np.asarray(f, dtype=float) * self.zin_l


def ideal(**changes):
    """A buffer with no input impedance, unit gain, no noise and nothing on SUM."""
    silent = {"f": [1.0, 1e6], "in": [0.0, 0.0]}
    quiet = {"f": [1.0, 1e6], "vn": [0.0, 0.0]}
    return replace(FrontEnd(0.0, 0.0, 1.0, 1.0, 0.0, silent, quiet), **changes)


def _number(data, name):
    if name not in data:
        raise ValueError(f"blocks front_end: field {name} is missing")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"blocks front_end: field {name} must be a finite number, got {value!r}")
    return float(value)


def _table(data, name, column):
    table = data.get(name)
    if not isinstance(table, dict):
        raise ValueError(f"blocks front_end: field {name} must be an object with lists f and {column}")
    values = {}
    for key in ("f", column):
        items = table.get(key)
        if not isinstance(items, list) or len(items) < 2:
            raise ValueError(f"blocks front_end: {name}.{key} must be a list of two or more numbers")
        values[key] = [_number({key: item}, key) for item in items]
    if len(values["f"]) != len(values[column]) or np.any(np.diff(values["f"]) <= 0) or min(values["f"]) <= 0:
        raise ValueError(f"blocks front_end: {name} needs increasing positive frequencies and one density each")
    if min(values[column]) < 0:
        raise ValueError(f"blocks front_end: {name} densities must not be negative")
    return values


def parse(data):
    """FrontEnd from the decoded front_end object, refusing a missing or garbled field."""
    if not isinstance(data, dict):
        raise ValueError("blocks: field front_end must be an object")
    values = {name: _number(data, name) for name in ("zin_r", "zin_l", "gain", "gain_trim", "c_out")}
    for name in ("zin_r", "zin_l", "c_out"):
        if values[name] < 0:
            raise ValueError(f"blocks front_end: field {name} must not be negative, got {values[name]}")
    for name in ("gain", "gain_trim"):
        if not 0.5 < values[name] < 1.5:
            raise ValueError(f"blocks front_end: field {name} must lie between 0.5 and 1.5, got {values[name]}")
    if values["c_out"] > 1e-9:
        raise ValueError(f"blocks front_end: c_out of {values['c_out']:g} F is no buffer's output")
    for name, column in NOISE_TABLES.items():
        values[name] = _table(data, name, column)
    return FrontEnd(**values)


def density(table, column, f, floor=1e-40):
    """Density of a table, log-log between its points, the first slope below it and the last value above.

    Entries below floor are taken at floor, so that the logarithm stays finite.
    """
    table_f = np.log(np.asarray(table["f"]))
    table_v = np.asarray(table[column], dtype=float)
    if not np.any(table_v > 0):
        return np.zeros_like(np.asarray(f, dtype=float))
    table_v = np.log(np.maximum(table_v, floor))
    log_f = np.log(np.maximum(np.asarray(f, dtype=float), 1e-30))
    slope = (table_v[1] - table_v[0]) / (table_f[1] - table_f[0])
    inside = np.interp(log_f, table_f, table_v)
    below = table_v[0] + slope * (log_f - table_f[0])
    return np.exp(np.where(log_f < table_f[0], below, inside))


class Electrode:
    """The electrode driven from the excitation on one side and IN on the other, over lanes.

    The buffer holds IN at VCM behind zin_r and zin_l, so SUM no longer acts
    on the electrode. A resistor takes the steady-state phasor of the
    excitation, because zin_l / R is a microsecond or less, and zin_r and
    zin_l in full for the noise at IN. A reactive load is integrated exactly
    over each sub-step, with the excitation at the sub-step's middle.
    """

    def __init__(self, front_end, loads, amplitude, phase, omega, step, steady):
        self.amplitude = amplitude
        self.phase = phase
        self.omega = omega
        self.step = step
        self.reactive = loads[0].reactive
        rs = np.array([item.rs for item in loads]) + front_end.zin_r
        rp = np.array([item.rp for item in loads])
        cp = np.array([item.cp for item in loads])
        inductance = front_end.zin_l
        self.rs = rs

        # steady-state phasors at the window start, sin(omega t + phase) = Im{exp(j (omega t + phase))}
        leak = np.where(np.isinf(rp), 0.0, 1 / np.where(np.isinf(rp), 1.0, rp))
        parallel = 1 / (leak + 1j * omega * cp) if self.reactive else np.zeros(len(loads))
        total = rs + 1j * omega * inductance + parallel
        current = amplitude * np.exp(1j * phase) / total
        self.phasor = current

        if not self.reactive:
            # the noise's own current in the input inductance
            self.noise_current = np.zeros(len(loads))
            if inductance > 0:
                self.noise_decay = np.exp(-step * rs / inductance)
                self.noise_tau = inductance / rs
            self.inductance = inductance
            return

        # reactive: states cap voltage and loop current, with the charge as a third
        cap = (current * parallel).imag if steady else np.zeros(len(loads))
        loop = current.imag if steady else np.zeros(len(loads))
        self.state = np.stack([cap, loop, np.zeros(len(loads))], axis=1)
        if inductance > 0:
            self.transition, self.input = [], []
            for r_total, g_leak, c in zip(rs, leak, cp):
                system = np.zeros((4, 4))
                system[0, 0] = -g_leak / c
                system[0, 1] = 1 / c
                system[1, 0] = -1 / inductance
                system[1, 1] = -r_total / inductance
                system[2, 1] = 1.0
                system[1, 3] = 1 / inductance
                exact = expm(system * step)
                self.transition.append(exact[:3, :3])
                self.input.append(exact[:3, 3])
            self.transition = np.array(self.transition)
            self.input = np.array(self.input)
            self.mode = "inductive"
        else:
            ratio = np.where(np.isinf(rp), 1.0, rp / (rs + np.where(np.isinf(rp), 0.0, rp)))
            tau = cp * rs * ratio
            if np.any(tau > 0) and not np.all(tau > 0):
                raise ValueError("loads of one conversion must all have a time constant, or none")
            self.ratio = ratio
            self.leak = leak
            self.cp = cp
            if np.all(tau > 0):
                self.decay = np.exp(-step / tau)
                self.settle = tau * (1 - self.decay)
                self.mode = "exponential"
            else:
                self.mode = "direct"

    def charge(self, start, noise):
        """Charge that flows from the electrode into IN over the sub-step from start, with noise (V) at IN."""
        step = self.step
        if not self.reactive:
            turn = np.exp(1j * (self.omega * start + self.phase))
            swing = (self.phasor * turn * (np.exp(1j * self.omega * step) - 1) / (1j * self.omega)).imag
            if self.inductance == 0:
                return swing - noise * step / self.rs
            target = -noise / self.rs
            passed = target * step + (self.noise_current - target) * self.noise_tau * (1 - self.noise_decay)
            self.noise_current = target + (self.noise_current - target) * self.noise_decay
            return swing + passed

        drive = self.amplitude * math.sin(self.omega * (start + step / 2) + self.phase) - noise
        cap, loop, _ = self.state.T
        if self.mode == "inductive":
            before = self.state.copy()
            before[:, 2] = 0.0
            self.state = np.einsum("lij,lj->li", self.transition, before) + self.input * drive[:, None]
            return self.state[:, 2].copy()
        if self.mode == "exponential":
            target = drive * self.ratio
            passed = (drive * step - target * step - (cap - target) * self.settle) / self.rs
            self.state[:, 0] = target + (cap - target) * self.decay
            return passed
        end = self.amplitude * math.sin(self.omega * (start + step) + self.phase) - noise
        passed = self.cp * (end - cap) + self.leak * drive * step
        self.state[:, 0] = end
        return passed
