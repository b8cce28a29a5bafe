#!/usr/bin/env python3
# Convert one electrode from the model or the transistors

import argparse
import cmath
import math
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ideal  # noqa: E402

CONFIG = "sweeps/convert.toml"
BENCH = "conv_load"
BLOCKS = ROOT / "model" / "blocks" / "tt.json"
RUNS = ROOT / "build" / "convert"
IREF = 50e-9
FULL_SCALE = {0: 60e-9, 1: 15e-9}
RANGE_NAMES = {0: "50 nA", 1: "12.5 nA"}
MODE_NAMES = {0: "real", 1: "imaginary"}
PERIODS = (1, 4, 16, 64)
TRIM_MIN = -256
TRIM_MAX = 255

# Stand-ins for an open or a short in the deck, which takes no zero or infinite element
DECK_OPEN = 1e15
DECK_SHORT = 1e-3

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
            "k": 1e3, "meg": 1e6, "M": 1e6, "G": 1e9}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkMG]?)(ohm|Ohm|F)?$")


@dataclass(frozen=True)
class Load:
    """rs in series with (rp || cp), where rp = inf leaves cp alone and cp = 0 leaves rp alone."""
    rs: float
    rp: float = 0.0
    cp: float = 0.0

    def impedance(self, f=ideal.F_EXC):
        w = 2 * math.pi * f
        if self.cp == 0:
            return complex(self.rs + self.rp)
        if math.isinf(self.rp):
            return self.rs + 1 / (1j * w * self.cp)
        return ideal.series_parallel(self.rs, self.rp, self.cp, f)

    def describe(self):
        parts = []
        if self.rs:
            parts.append(ohms(self.rs))
        if self.cp and math.isinf(self.rp):
            parts.append(farads(self.cp))
        elif self.cp:
            parts.append(f"({ohms(self.rp)} || {farads(self.cp)})")
        elif self.rp:
            parts.append(ohms(self.rp))
        return " + ".join(parts)


def ohms(value):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Ohm"


def farads(value):
    for scale, unit in ((1e-6, "uF"), (1e-9, "nF"), (1e-12, "pF")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value / 1e-15:g} fF"


def parse_value(text):
    """A positive number with an optional SI prefix (m is milli, M and meg are mega) and unit."""
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a value (write for example 200k, 47p, 10M or 12m)")
    value = float(match.group(1)) * PREFIXES[match.group(2)]
    if value <= 0:
        raise ValueError(f"{text!r} must be positive")
    return value


def parse_element(text):
    """A resistance or a capacitance: values below 1 are farads, from 1 up ohms, unless a unit says."""
    if text.strip().startswith("-"):
        raise ValueError(f"{text!r} is negative")
    value = parse_value(text)
    if text.strip().endswith("F"):
        return "C", value
    if text.strip().lower().endswith("ohm"):
        return "R", value
    return ("C", value) if value < 1 else ("R", value)


def parse_load(text):
    """R, C, Rs+C, Rp||Cp or Rs+Rp||Cp, with or without parentheses and spaces."""
    compact = text.replace(" ", "").replace("(", "").replace(")", "")
    if not compact:
        raise ValueError("the load is empty")
    terms = compact.split("+")
    if len(terms) > 2 or any(not term for term in terms):
        raise ValueError(f"unknown load form {text!r}: use R, C, Rs+C or Rs+Rp||Cp")
    if "||" in terms[0] and len(terms) == 2:
        raise ValueError(f"unknown load form {text!r}: the parallel pair comes last")

    def parallel(term):
        pair = [parse_element(part) for part in term.split("||")]
        kinds = sorted(kind for kind, _ in pair)
        if len(pair) != 2 or kinds != ["C", "R"]:
            raise ValueError(f"unknown load form {text!r}: a parallel pair is one resistor and one capacitor")
        values = dict(pair)
        return values["R"], values["C"]

    if len(terms) == 1:
        if "||" in terms[0]:
            rp, cp = parallel(terms[0])
            return Load(0.0, rp, cp)
        kind, value = parse_element(terms[0])
        return Load(value) if kind == "R" else Load(0.0, math.inf, value)

    kind, rs = parse_element(terms[0])
    if kind != "R":
        raise ValueError(f"unknown load form {text!r}: the series element must be a resistor")
    if "||" in terms[1]:
        rp, cp = parallel(terms[1])
        return Load(rs, rp, cp)
    kind, value = parse_element(terms[1])
    if kind != "C":
        raise ValueError(f"unknown load form {text!r}: two resistors in series are one resistor")
    return Load(rs, math.inf, value)


def check_settings(load, amplitude, nper, range_, trim):
    if nper not in PERIODS:
        raise ValueError(f"NPER must be 1, 4, 16 or 64, not {nper}")
    if range_ not in FULL_SCALE:
        raise ValueError(f"RANGE must be 0 (50 nA) or 1 (12.5 nA), not {range_}")
    if not TRIM_MIN <= trim <= TRIM_MAX:
        raise ValueError(f"TRIM must lie between {TRIM_MIN} and {TRIM_MAX}, not {trim}")
    if amplitude <= 0:
        raise ValueError("the amplitude must be positive")
    current = amplitude / abs(load.impedance())
    if current > FULL_SCALE[range_] * (1 + 1e-9):
        advice = "lower the amplitude" + (" or use RANGE 0" if range_ else "")
        raise ValueError(f"{1e9 * current:.3g} nA is beyond the {RANGE_NAMES[range_]} range "
                         f"({1e9 * FULL_SCALE[range_]:g} nA at most); {advice}")
    return current


def ideal_counts(load, amplitude, nper, range_):
    reference = IREF / 4 if range_ else IREF
    return ideal.ideal_count(ideal.load_current(amplitude, load.impedance()), reference, nper)


def impedance_from_counts(real, imaginary, amplitude, nper, range_):
    """Impedance that a real and an imaginary count give, from the count's definition."""
    reference = IREF / 4 if range_ else IREF
    current = complex(real, imaginary) * math.pi / 2 / (ideal.CLOCKS_PER_PERIOD * nper) * reference
    if current == 0:
        raise ValueError("both counts are zero, so the impedance is unbounded")
    return amplitude / current


# ---- model ----

def model_load(load):
    from model import loads
    if load.cp == 0:
        return loads.Load.resistor(load.rs + load.rp)
    if math.isinf(load.rp):
        return loads.Load.capacitor(load.cp, rs=load.rs)
    return loads.Load.series_parallel(load.rs, load.rp, load.cp)


def model_blocks(path=None):
    from model import blocks
    if path:
        return blocks.load(path)
    return blocks.load(BLOCKS) if BLOCKS.exists() else blocks.nominal()


def model_count(figures, load, amplitude, nper, mode, range_, trim, excitation):
    from model import channel
    result = channel.convert(figures, model_load(load), amplitude, nper=nper, mode=mode, range_=range_,
                             trim=trim, excitation=excitation)
    return result.count, bool(result.ovr)


# ---- transistors ----

def deck_parameters(load, amplitude, nper, mode, range_, steady, trim=0):
    rp = load.rp
    if load.cp == 0:
        rp = max(rp, DECK_SHORT)
    elif math.isinf(rp):
        rp = DECK_OPEN
    return {
        "rs": max(load.rs, DECK_SHORT), "rp": rp, "cp": load.cp, "amp": amplitude,
        "nper": PERIODS.index(nper), "mode": mode, "range": range_, "steady": int(steady), "trim": trim,
    }


def signoff_command(parameters, corner, folder):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(folder)]
    for name, value in parameters.items():
        command += ["--at", f"{name}={value:.9g}"]
    return command


def read_figure(output, corner, name):
    """A figure of the run's summary line, `conv_load CORNER ...: name=value, ...`."""
    for line in output.splitlines():
        if line.startswith(f"{BENCH} {corner}") and ":" in line:
            match = re.search(rf"(?:^|[ ,:]){name}=([-+0-9.eE]+)(?:[ ,]|$)", line)
            if match:
                return float(match.group(1))
    raise ValueError(f"{BENCH} at {corner} printed no {name}")


def transistor_count(load, amplitude, nper, mode, range_, corner, steady, label=None, trim=0):
    """COUNT of one transistor run, its OVR, and the run's folder."""
    RUNS.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{BENCH}_{corner}_mode{mode}_", dir=RUNS))
    parameters = deck_parameters(load, amplitude, nper, mode, range_, steady, trim)
    label = label or f"{MODE_NAMES[mode]} window at {corner}"
    process = subprocess.Popen(signoff_command(parameters, corner, folder), cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = []
    reader = threading.Thread(target=lambda: output.extend(process.stdout), daemon=True)
    reader.start()

    # Report progress while the run goes on
    started = time.monotonic()
    while process.poll() is None:
        time.sleep(2)
        elapsed = time.monotonic() - started
        if elapsed // 60 != (elapsed - 2) // 60:
            print(f"  {label}: {elapsed / 60:.0f} min so far", flush=True)
    reader.join()
    text = "".join(output)
    (folder / "convert.log").write_text(text)
    if process.returncode != 0:
        raise RuntimeError(f"the {label} failed; see {folder / 'convert.log'}")
    count = read_figure(text, corner, "window_count")
    if abs(count) >= 1e5:
        raise RuntimeError(f"VALID was low at the end of the {label}; see {folder}")
    ovr = read_figure(text, corner, "ovr") > 0.5
    return count, ovr, folder


# ---- the command ----

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Convert an electrode load and print the counts against ideal, and the impedance they give.")
    parser.add_argument("--load", default="200k",
                        help="R, C, Rs+C or Rs+Rp||Cp, for example 200k, 47p or 500k+10M||2n (default 200k)")
    parser.add_argument("--amplitude", default="12m", help="excitation peak in volts (default 12m)")
    parser.add_argument("--nper", type=int, default=1, help="periods a window: 1, 4, 16 or 64 (default 1)")
    parser.add_argument("--mode", type=int, choices=(0, 1), help="0 real, 1 imaginary (default both)")
    parser.add_argument("--range", dest="range_", type=int, default=0, help="0 for 50 nA, 1 for 12.5 nA (default 0)")
    parser.add_argument("--trim", type=int, default=0, help="gain trim code, -256 to 255 (default 0)")
    parser.add_argument("--steady", action="store_true",
                        help="excitation in steady state from the first window, instead of starting with it")
    parser.add_argument("--transistors", action="store_true", help="simulate the channel instead of the model")
    parser.add_argument("--corner", default="tt", help="corner of sweeps/convert.toml for --transistors (default tt)")
    parser.add_argument("--blocks", help="block figures for the model (default model/blocks/tt.json)")
    args = parser.parse_args(argv)
    try:
        args.load = parse_load(args.load)
        args.amplitude = parse_value(args.amplitude)
        args.current = check_settings(args.load, args.amplitude, args.nper, args.range_, args.trim)
    except ValueError as error:
        parser.error(str(error))
    if not args.transistors and args.corner != "tt" and not args.blocks:
        parser.error(f"the model's default block figures are for tt; pass --blocks with figures for {args.corner}")
    return args


def convert(args):
    modes = [args.mode] if args.mode is not None else [0, 1]
    excitation = "steady" if args.steady else "sync"
    source = f"transistors at {args.corner}" if args.transistors else "model"
    print(f"{args.load.describe()} at {1e3 * args.amplitude:g} mV ({1e9 * args.current:.3g} nA), "
          f"{RANGE_NAMES[args.range_]} range, NPER {args.nper}, TRIM {args.trim}, {excitation} excitation, "
          f"from the {source}", flush=True)

    if args.transistors:
        # Simulate both modes at once, one ngspice run each
        print(f"simulating {len(modes)} window(s) on the extracted core, 5 to 20 minutes for each "
              f"period of a window", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = list(pool.map(lambda mode: transistor_count(
                args.load, args.amplitude, args.nper, mode, args.range_, args.corner, args.steady,
                trim=args.trim), modes))
        results = {mode: (count, ovr) for mode, (count, ovr, _) in zip(modes, runs)}
    else:
        figures = model_blocks(args.blocks)
        results = {mode: model_count(figures, args.load, args.amplitude, args.nper, mode, args.range_,
                                     args.trim, excitation) for mode in modes}

    expected = ideal_counts(args.load, args.amplitude, args.nper, args.range_)
    print(f"\n{'count':<10} {'COUNT':>8} {'ideal':>9} {'error':>8}  OVR")
    for mode, (count, ovr) in results.items():
        target = expected.imag if mode else expected.real
        print(f"{MODE_NAMES[mode]:<10} {count:>8.0f} {target:>9.2f} {count - target:>+8.2f}  {int(ovr)}")

    if len(results) == 2:
        measured = impedance_from_counts(results[0][0], results[1][0], args.amplitude, args.nper, args.range_)
        exact = args.load.impedance()
        print(f"\nimpedance  {measured.real / 1e3:.2f} {measured.imag / 1e3:+.2f}j kOhm, "
              f"{abs(measured) / 1e3:.2f} kOhm at {math.degrees(cmath.phase(measured)):.1f} deg")
        print(f"exact      {exact.real / 1e3:.2f} {exact.imag / 1e3:+.2f}j kOhm, "
              f"{abs(exact) / 1e3:.2f} kOhm at {math.degrees(cmath.phase(exact)):.1f} deg")
        print(f"magnitude error {100 * (abs(measured) / abs(exact) - 1):+.2f}%")
    else:
        print("\nthe impedance needs both modes; leave out --mode to convert both")
    return 0


def main(argv=None):
    args = arguments(argv)
    try:
        return convert(args)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
