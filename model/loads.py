"""Electrode loads"""

import math
from dataclasses import dataclass

from model import ideal

FORMS = ("resistor", "capacitor", "series_parallel")


@dataclass(frozen=True)
class Load:
    """Rs in series with (Rp || Cp), from the excitation to IN.

    A resistor has rs only, a capacitor cp with an optional rs (rp infinite).
    """

    form: str
    rs: float = 0.0
    rp: float = math.inf
    cp: float = 0.0

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"load form must be one of {', '.join(FORMS)}, got {self.form!r}")
        for name in ("rs", "rp", "cp"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise ValueError(f"load {name} must be a number, got {value!r}")
            if value < 0:
                raise ValueError(f"load {name} must not be negative, got {value}")
        if self.form == "resistor" and not (0 < self.rs < math.inf and self.cp == 0):
            raise ValueError("a resistor load needs a finite positive rs and no cp")
        if self.form == "capacitor" and not (0 < self.cp < math.inf and self.rp == math.inf):
            raise ValueError("a capacitor load needs a finite positive cp and no rp")
        if self.form == "series_parallel" and not (
            0 < self.rp < math.inf and 0 < self.cp < math.inf and self.rs < math.inf
        ):
            raise ValueError("a series-parallel load needs finite positive rp and cp")

    @classmethod
    def resistor(cls, r):
        return cls("resistor", rs=r)

    @classmethod
    def capacitor(cls, c, rs=0.0):
        return cls("capacitor", rs=rs, cp=c)

    @classmethod
    def series_parallel(cls, rs, rp, cp):
        return cls("series_parallel", rs=rs, rp=rp, cp=cp)

    @property
    def reactive(self):
        return self.form != "resistor"

    @property
    def tau(self):
        """Time constant of the load driven from a voltage at both ends."""
        if self.form == "resistor":
            return 0.0
        if self.form == "capacitor":
            return self.rs * self.cp
        return self.cp * self.rs * self.rp / (self.rs + self.rp)

    def impedance(self, f=ideal.F_EXC):
        if self.form == "resistor":
            return self.rs + 0j * f
        if self.form == "capacitor":
            return ideal.series_capacitor(self.rs, self.cp, f)
        return ideal.series_parallel(self.rs, self.rp, self.cp, f)

    def cap_voltage(self, amplitude, t=0.0, f=ideal.F_EXC):
        """Steady-state voltage across cp at t for amplitude sin(2 pi f t) across the load."""
        if self.form == "resistor":
            return 0.0
        if self.form == "capacitor":
            zp = 1 / (1j * 2 * math.pi * f * self.cp)
            phasor = amplitude * zp / (self.rs + zp)
            return (phasor * complex(math.cos(2 * math.pi * f * t), math.sin(2 * math.pi * f * t))).imag
        return ideal.steady_state_cap_voltage(amplitude, self.rs, self.rp, self.cp, t, 0.0, f)

    def describe(self):
        if self.form == "resistor":
            return f"{self.rs / 1e3:g} kOhm"
        if self.form == "capacitor":
            return f"{self.rs / 1e3:g} kOhm + {self.cp * 1e12:g} pF"
        return f"{self.rs / 1e3:g} kOhm + ({self.rp / 1e6:g} MOhm || {self.cp * 1e9:g} nF)"


def electrode(current, resistance=200e3):
    """The specification's electrode: a resistor driven to the given current amplitude."""
    return Load.resistor(resistance), current * resistance
