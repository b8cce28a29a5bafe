"""Block figures"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import frontend

FOLDER = Path(__file__).resolve().parent / "blocks"
RANGES = ("50", "12")

SCALARS = (
    "iref", "tclk", "cf", "c_out", "c_sum", "gm", "r_packet", "r_input",
    "vos_residual", "drift", "cmp_offset",
)
POSITIVE = ("iref", "tclk", "cf", "gm")
NOT_NEGATIVE = ("c_out", "c_sum", "r_packet", "r_input")
PACKETS = ("q_up", "q_dn", "q_up_trim", "q_dn_trim")
CORNER = ("corner", "process", "temp", "vdd", "vcm")
FLIP_PHASES = ("p0", "p1")
NO_FLIP = {"p0": 0.0, "p1": 0.0}


@dataclass(frozen=True)
class Blocks:
    corner: str
    process: str
    temp: float
    vdd: float
    vcm: float
    generated_by: str
    iref: float
    tclk: float
    cf: float
    c_out: float
    c_sum: float
    q_up: dict
    q_dn: dict
    q_up_trim: dict
    q_dn_trim: dict
    gm: float
    r_packet: float
    r_input: float
    gain_out: dict
    vos_residual: float
    drift: float
    cmp_offset: float
    noise: dict
    ktc: dict
    conv_i: dict = None
    sum_per_out: dict = None
    c_pos: float = 2.15e-12
    flip_area: dict = field(default_factory=lambda: dict(NO_FLIP))
    flip_gain: dict = field(default_factory=lambda: dict(NO_FLIP))
    front_end: frontend.FrontEnd = None
    extra: dict = field(default_factory=dict)

    def iref_of(self, range_):
        return self.iref if range_ == 0 else self.iref / 4

    def packets(self, range_, trim=False):
        key = RANGES[check_range(range_)]
        if trim:
            return self.q_up_trim[key], self.q_dn_trim[key]
        return self.q_up[key], self.q_dn[key]

    def gain(self, out):
        """OTA DC gain at the output voltage out, held at the ends of the table."""
        return np.interp(out, self.gain_out["out"], self.gain_out["gain"])

    @property
    def r_input_real(self):
        """In-phase part of r_input. Its quadrature part is the finite gain, which sum_from_out carries."""
        phase = self.extra.get("r_input_phase_deg", 0.0)
        return self.r_input * math.cos(math.radians(phase))

    def sum_from_out(self, out, weight):
        """SUM - VCM that OUT - VCM leaves in the integrating connection, FLIP = 0 for weight +1.

        Without a measured sum_per_out this is the OTA's own -1/A(OUT). With
        it, the measured ratio of its flip phase stands at mid-range and the
        gain's fall towards the rails is added.
        """
        own = -out / self.gain(self.vcm + out)
        if self.sum_per_out is None:
            return own
        ratio = self.sum_per_out["p0" if weight > 0 else "p1"]
        return own + out * (ratio + 1 / self.gain(self.vcm))

    def replace(self, **changes):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(changes)
        return Blocks(**values)


def check_range(range_):
    if range_ not in (0, 1):
        raise ValueError(f"range must be 0 (50 nA) or 1 (12.5 nA), got {range_!r}")
    return range_


def number(data, name, where="blocks"):
    if name not in data:
        raise ValueError(f"{where}: field {name} is missing")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: field {name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{where}: field {name} must be finite, got {value!r}")
    return float(value)


def numbers(data, name, where="blocks"):
    if name not in data:
        raise ValueError(f"{where}: field {name} is missing")
    values = data[name]
    if not isinstance(values, list) or len(values) < 2:
        raise ValueError(f"{where}: field {name} must be a list of two or more numbers")
    return [number({name: value}, name, where) for value in values]


def per_range(data, name):
    if name not in data or not isinstance(data[name], dict):
        raise ValueError(f"blocks: field {name} must be an object with keys 50 and 12")
    charges = {key: number(data[name], key, f"blocks {name}") for key in RANGES}
    for key, charge in charges.items():
        if charge <= 0:
            raise ValueError(f"blocks: {name}[{key}] must be positive, got {charge}")
    return charges


def parse(data):
    """Blocks from the decoded JSON object, refusing a missing or garbled field."""
    if not isinstance(data, dict):
        raise ValueError("blocks: the file must hold one JSON object")

    # corner and source
    for name in ("corner", "process", "generated_by"):
        if not isinstance(data.get(name), str) or not data[name]:
            raise ValueError(f"blocks: field {name} must be a non-empty string")
    values = {name: data[name] for name in ("corner", "process", "generated_by")}
    for name in ("temp", "vdd", "vcm"):
        values[name] = number(data, name)

    # scalar figures
    for name in SCALARS:
        values[name] = number(data, name)
    for name in POSITIVE:
        if values[name] <= 0:
            raise ValueError(f"blocks: field {name} must be positive, got {values[name]}")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise ValueError(f"blocks: field {name} must not be negative, got {values[name]}")
    for name in PACKETS:
        values[name] = per_range(data, name)

    # gain against OUT
    table = data.get("gain_out")
    if not isinstance(table, dict):
        raise ValueError("blocks: field gain_out must be an object with lists out and gain")
    out = numbers(table, "out", "blocks gain_out")
    gain = numbers(table, "gain", "blocks gain_out")
    if len(out) != len(gain) or np.any(np.diff(out) <= 0) or min(gain) <= 1:
        raise ValueError("blocks: gain_out needs increasing out levels and one gain above 1 each")
    values["gain_out"] = {"out": out, "gain": gain}

    # noise density and kT/C
    table = data.get("noise")
    if not isinstance(table, dict):
        raise ValueError("blocks: field noise must be an object with lists f and vn")
    frequency = numbers(table, "f", "blocks noise")
    density = numbers(table, "vn", "blocks noise")
    if len(frequency) != len(density) or np.any(np.diff(frequency) <= 0) or min(frequency) <= 0:
        raise ValueError("blocks: noise needs increasing positive frequencies and one density each")
    if min(density) < 0:
        raise ValueError("blocks: noise densities must not be negative")
    values["noise"] = {"f": frequency, "vn": density}
    ktc = data.get("ktc")
    if not isinstance(ktc, dict):
        raise ValueError("blocks: field ktc must be an object with cos and cf_reset")
    values["ktc"] = {name: number(ktc, name, "blocks ktc") for name in ("cos", "cf_reset")}

    # optional fields
    if "conv_i" in data and data["conv_i"] is not None:
        if not isinstance(data["conv_i"], dict):
            raise ValueError("blocks: field conv_i must be an object")
        values["conv_i"] = dict(data["conv_i"])
        for name in ("real_count", "wake_us", "out_min", "out_max", "charge_counts"):
            if name in data["conv_i"]:
                values["conv_i"][name] = number(data["conv_i"], name, "blocks conv_i")
    if "sum_per_out" in data and data["sum_per_out"] is not None:
        if not isinstance(data["sum_per_out"], dict):
            raise ValueError("blocks: field sum_per_out must be an object with keys p0 and p1")
        values["sum_per_out"] = {name: number(data["sum_per_out"], name, "blocks sum_per_out")
                                 for name in ("p0", "p1")}
    if "c_pos" in data:
        values["c_pos"] = number(data, "c_pos")
        if values["c_pos"] <= 0:
            raise ValueError(f"blocks: field c_pos must be positive, got {values['c_pos']}")
    for name in ("flip_area", "flip_gain"):
        if name in data:
            if not isinstance(data[name], dict):
                raise ValueError(f"blocks: field {name} must be an object with keys p0 and p1")
            values[name] = {phase: number(data[name], phase, f"blocks {name}") for phase in FLIP_PHASES}
    for phase, share in values.get("flip_gain", NO_FLIP).items():
        if not -0.5 < share < 0.5:
            raise ValueError(f"blocks: flip_gain[{phase}] must lie between -0.5 and 0.5, got {share}")
    if data.get("front_end") is not None:
        values["front_end"] = frontend.parse(data["front_end"])
    if "r_input_phase_deg" in data:
        phase = number(data, "r_input_phase_deg")
        if not -90 < phase < 90:
            raise ValueError(f"blocks: r_input_phase_deg must lie between -90 and 90, got {phase}")
    known = set(values) | {"source", "sources", "note", "front_end"}
    values["extra"] = {name: value for name, value in data.items() if name not in known}
    return Blocks(**values)


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    return parse(data)


def nominal():
    """The figures at tt: the model bench's tt.json, or the committed nominal file until it exists."""
    generated = FOLDER / "tt.json"
    return load(generated if generated.exists() else FOLDER / "nominal.json")


def ideal(**changes):
    """Ideal blocks: exact packets, infinite gain, no steps, offsets or noise."""
    charge = 50e-9 * 10e-6
    packets = {"50": charge, "12": charge / 4}
    figures = Blocks(
        corner="ideal", process="ideal", temp=27.0, vdd=1.8, vcm=0.85,
        generated_by="model.blocks.ideal", iref=50e-9, tclk=10e-6, cf=8e-12,
        c_out=0.0, c_sum=0.0, q_up=packets, q_dn=packets, q_up_trim=packets,
        q_dn_trim=packets, gm=1.0, r_packet=0.0, r_input=0.0,
        gain_out={"out": [0.0, 1.8], "gain": [1e15, 1e15]}, vos_residual=0.0,
        drift=0.0, cmp_offset=0.0, noise={"f": [1.0, 1e6], "vn": [0.0, 0.0]},
        ktc={"cos": 0.0, "cf_reset": 0.0},
    )
    return figures.replace(**changes)
