"""OTA noise in the integrating connection"""

import argparse
import copy
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import blocks as block_figures  # noqa: E402
from model import noise, sweep  # noqa: E402
from model.loads import Load  # noqa: E402

F_EXC = 390.625
KIT = "/opt/pdk/sky130A/libs.tech/combined"

CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "ss_cold": ("ss", "high", "high", "high", "high", 1.7, 0),
    "ff_hot": ("ff", "low", "low", "low", "low", 1.9, 70),
}

CELLS = """\
.include {root}/cells/bias.spice
.include {root}/cells/comparator.spice
.include {root}/cells/integrator.spice
.include {ota}
.option num_threads=1
"""

SUPPLIES = """\
VDDA vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g
VPD pd 0 0
XBIAS ibias icmp ptail nbias ncas pcas pd vdd 0 bias
"""

# The inductors hold the operating point that the switching would set and open above a few hertz.
NOISE_DECK = """\
OTA noise while integrating
{header}{cells}* Sparse in place of KLU, because KLU breaks .noise
.option sparse
{supplies}
* integrator integrating, p0 on, IN open with 0.5 pF of switches and pad
XI sum out out vcm vdd 0 0 vdd 0 vdd 0 vdd vdd 0 pd pd ptail nbias ncas pcas vdd 0 integrator
XCMP out vcm 0 pd icmp cmp vdd 0 comparator
CSUM sum 0 0.5p
LDC out sum 1e9
LPOS vcm xi.pos 1e9
IIN 0 sum dc 0 ac 1

.control
set filetype=ascii

* contributions at the excitation and its third harmonic
noise v(sum, vcm) iin lin 2 {fexc} {fthird} 1
setplot noise1
write {parts} all
destroy all

* spectrum for the model
noise v(sum, vcm) iin dec 5 10 10meg
setplot noise1
wrdata {spectrum} onoise_spectrum
destroy all

echo "noise_done = 1"
.endc
.end
"""

GM_DECK = """\
OTA transconductance in the integrator
{header}{cells}{supplies}
* SUM, OUT and the held node on sources at VCM
XI sum out out vcm vdd 0 0 vdd 0 vdd 0 vdd vdd 0 pd pd ptail nbias ncas pcas vdd 0 integrator
XCMP out vcm 0 pd icmp cmp vdd 0 comparator
VSUMD sum vcm dc 0 ac 1
VOUTD out vcm dc 0 ac 0
VPOSD xi.pos vcm dc 0 ac 0

.control
let gm = -1
ac lin 1 {fexc} {fexc}
let const.gm = abs(real(i(voutd)))
destroy all
echo "ota_gm = $&gm"
.endc
.end
"""


def header(corner):
    """Model includes and parameters of one corner, as the benches get them."""
    process, res, cap, res_corner, cap_corner, vdd, temp = CORNERS[corner]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
        "models_capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{res_corner}__cap_{cap_corner}.spice",
              f".include {KIT}/rescap/res_{res_corner}__cap_{cap_corner}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}", ".param vcm=0.85", ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    """Run one deck and return its output, failing on an ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", output, re.M):
        raise RuntimeError(f"{name}: ngspice failed\n{output[-2000:]}")
    return output


def read_ascii_raw(path):
    """Vectors of the last plot in an ascii raw file, by name."""
    lines = Path(path).read_text().splitlines()
    start = max(index for index, line in enumerate(lines) if line.startswith("Plotname:"))
    lines = lines[start:]
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    at = lines.index("Variables:") + 1
    names = [lines[at + k].split()[1] for k in range(count)]
    at = lines.index("Values:") + 1
    fields = " ".join(lines[at:]).split()
    values = {name: [] for name in names}
    position = 0
    for _ in range(points):
        position += 1
        for name in names:
            values[name].append(float(fields[position].split(",")[0]))
            position += 1
    return values


def device_parts(vectors):
    """Noise power of each device at each frequency, from its total vector."""
    parts = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__\w+", name)
        if match:
            parts[match.group(1)] = [value ** 2 for value in values]
        elif name.startswith("onoise_r") and name.count("_") == 1:
            parts[name[len("onoise_"):]] = [value ** 2 for value in values]
    return parts


def spectrum(path):
    """Frequencies and densities written by wrdata, every one finite and positive."""
    frequencies, densities = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        frequency, density = float(fields[0]), float(fields[1])
        if not density > 0:
            raise ValueError(f"noise density {density} at {frequency} Hz")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 2:
        raise ValueError("the noise spectrum is empty")
    return {"f": frequencies, "vn": densities}


def nominal_with(table):
    """The model's nominal figures with this density at SUM."""
    data = copy.deepcopy(json.loads((ROOT / "model/blocks/nominal.json").read_text()))
    data["noise"] = table
    with tempfile.NamedTemporaryFile("w", suffix=".json", delete=False) as handle:
        json.dump(data, handle)
        name = handle.name
    try:
        return block_figures.load(name)
    finally:
        os.unlink(name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA noise and Gm in the integrating connection")
    parser.add_argument("ota", help="OTA subcircuit file (subcircuit ota)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--top", type=int, default=8, help="contributors to list")
    parser.add_argument("--json", help="write the figures here")
    parser.add_argument("--sweep", action="store_true", help="also the model's count-error sweep, about a minute")
    args = parser.parse_args(argv)
    ota = Path(args.ota).resolve()
    if not ota.exists():
        raise SystemExit(f"error: no file {ota}")

    with tempfile.TemporaryDirectory(prefix="ota_noise_") as scratch:
        folder = Path(scratch)
        fill = {"header": header(args.corner), "cells": CELLS.format(root=ROOT, ota=ota),
                "supplies": SUPPLIES, "fexc": f"{F_EXC:.6f}", "fthird": f"{3 * F_EXC:.6f}",
                "parts": "parts.raw", "spectrum": "spectrum.txt"}

        # run the noise deck
        print(f"progress: noise of {ota.name} at {args.corner}")
        output = simulate(folder, "noise", NOISE_DECK.format(**fill))
        if "noise_done = 1" not in output:
            raise SystemExit("error: the noise deck did not finish")
        vectors = read_ascii_raw(folder / "parts.raw")
        table = spectrum(folder / "spectrum.txt")

        # run the Gm deck
        print("progress: Gm")
        output = simulate(folder, "gm", GM_DECK.format(**fill))
        match = re.search(r"ota_gm = ([-+0-9.eE]+)", output)
        if not match or float(match.group(1)) <= 0:
            raise SystemExit("error: Gm not measured")
        gm = float(match.group(1))

    # sum the parts
    total = [value ** 2 for value in vectors["onoise_spectrum"]]
    parts = device_parts(vectors)
    covered = [sum(part[k] for part in parts.values()) / total[k] for k in range(2)]
    if min(covered) < 0.95 or max(covered) > 1.05:
        raise SystemExit(f"error: device parts cover {covered} of the total power")

    # the model's count noise
    print("progress: model count noise")
    figures_model = nominal_with(table)
    estimate = noise.estimate(figures_model, Load.resistor(200e3), nper=64)

    figures = {"corner": args.corner, "ota": ota.name,
               "vn_390_uv": total[0] ** 0.5 * 1e6, "vn_1172_uv": total[1] ** 0.5 * 1e6,
               "gm_us": gm * 1e6, "step_mv": 50e-9 / gm * 1e3,
               "count_noise_rms": estimate["total"], "count_noise_ota": estimate["ota"],
               "parts_390": {}}
    if args.sweep:
        print("progress: model count-error sweep")
        figures["count_error_ratio"], figures["count_error_at"], _ = sweep.count_error(figures_model)

    ranked = sorted(parts, key=lambda name: parts[name][0], reverse=True)
    for name in ranked[:args.top]:
        figures["parts_390"][name] = parts[name][0] / total[0]

    # report
    print(f"vn_390_uv = {figures['vn_390_uv']:.4f}")
    print(f"vn_1172_uv = {figures['vn_1172_uv']:.4f}")
    print(f"gm_us = {figures['gm_us']:.2f}")
    print(f"step_mv = {figures['step_mv']:.3f}")
    print(f"count_noise_rms = {figures['count_noise_rms']:.3f}")
    if args.sweep:
        print(f"count_error_ratio = {figures['count_error_ratio']:.3f} "
              f"(worst at {figures['count_error_at'] * 1e9:.3f} nA)")
    for name, share in figures["parts_390"].items():
        print(f"part {name}: {100 * share:.1f}% of the power at 390.6 Hz")
    if args.json:
        Path(args.json).write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
