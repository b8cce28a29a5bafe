#!/usr/bin/env python3
# Integrator loop gain in the top cell

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "noniq.spice"
OPEN_CELL = "noniq_open"
TIE = "1e9"
DC_LIMIT = 0.05
FAILED = 1e30

# AC sweep over the crossings, 0.4 to 10 MHz at every corner
POINTS = 100
START = "100k"
STOP = "100meg"

# Channel states, as the top cell's control pins set them
# The sampling states come first, because each later state holds what an earlier one samples.
STATES = {
    "az_sampling": {"az": 1, "bz": 1, "ba": 1, "flip": 0, "up": 0, "dn": 0},
    "az_copier": {"az": 1, "bz": 1, "ba": 0, "flip": 0, "up": 0, "dn": 0},
    "az": {"az": 1, "bz": 0, "ba": 0, "flip": 0, "up": 0, "dn": 0},
    "quiet_p0": {"az": 0, "bz": 0, "ba": 0, "flip": 0, "up": 0, "dn": 0},
    "quiet_p1": {"az": 0, "bz": 0, "ba": 0, "flip": 1, "up": 0, "dn": 0},
    "up_p0": {"az": 0, "bz": 0, "ba": 0, "flip": 0, "up": 1, "dn": 0},
    "dn_p0": {"az": 0, "bz": 0, "ba": 0, "flip": 0, "up": 0, "dn": 1},
    "up_p1": {"az": 0, "bz": 0, "ba": 0, "flip": 1, "up": 1, "dn": 0},
    "dn_p1": {"az": 0, "bz": 0, "ba": 0, "flip": 1, "up": 0, "dn": 1},
}
SAMPLING = ["az_sampling", "az_copier"]
GROUPS = {
    "pm_sampling_deg": ["az_sampling", "az_copier", "az"],
    "pm_quiet_deg": ["quiet_p0", "quiet_p1"],
    "pm_packet_deg": ["up_p0", "dn_p0", "up_p1", "dn_p1"],
}

# Buffer's held nodes: the control that samples each one, and the state whose level it keeps
BUFFER_HELD = {"nbh": ("ba", "az_sampling"), "pbh": ("ba", "az_sampling"), "nrh": ("ba", "az_sampling"),
               "xa": ("ba", "az_sampling"), "h": ("bz", "az_copier")}


def open_top_cell(text):
    """The top cell with the integrator's amplifier output parted from OUT, both as ports."""
    header = re.compile(r"^\.subckt noniq (.*)$", re.MULTILINE)
    text, found = header.subn(rf".subckt {OPEN_CELL} \1 out oa", text)
    if found != 1:
        raise RuntimeError(f"{TOP} has no single .subckt noniq line")
    text, found = re.subn(r"^\.ends noniq[ \t]*$", f".ends {OPEN_CELL}", text, flags=re.MULTILINE)
    if found != 1:
        raise RuntimeError(f"{TOP} has no single .ends noniq line")
    text, found = re.subn(r"^(XINT sum out) out ", r"\1 oa ", text, flags=re.MULTILINE)
    if found != 1:
        raise RuntimeError(f"{TOP} has no single XINT line with its amplifier output on out")
    return text


def holds(state):
    """Nodes that a state leaves open, each with the state whose level it keeps (None: VCM)."""
    levels = STATES[state]
    ties = {}
    if not levels["az"]:
        ties["xint.pos"] = None
    for node, (control, source) in BUFFER_HELD.items():
        if not levels[control]:
            ties[f"xbuf.{node}"] = source
    return ties


def state_lines(state, held):
    """One top cell in one state, its loop opened between oa and OUT.

    A held node whose sampling state is in the same deck follows it; otherwise it is tied
    to the level in held.
    """
    levels = STATES[state]
    pins = {pin: "vdd" if level else "0" for pin, level in levels.items()}
    lines = [f"* {state}",
             f"XI{state} ibias_{state} vdd bench_ibias",
             f"IREF{state} vdd iref_{state} 50n",
             f"RCM{state} vcm vcm_{state} 100",
             f"RE{state} in_{state} vcm_{state} 200k",
             f"X{state} vdd 0 vcm_{state} in_{state} ibias_{state} iref_{state} vdd 0 {pins['az']} {pins['bz']} "
             f"{pins['ba']} {pins['flip']} {pins['up']} {pins['dn']} 0 cmp_{state} out_{state} oa_{state} "
             f"{OPEN_CELL}",
             f"V{state} out_{state} oa_{state} dc 0 ac 0",
             f"I{state} 0 oa_{state} dc 0 ac 0"]
    if not levels["az"]:
        lines.append(f"LF{state} out_{state} x{state}.sum {TIE}")
    for node, source in holds(state).items():
        tie = f"t{state}_{node.replace('.', '_')}"
        if source is None:
            lines.append(f"L{tie} vcm_{state} x{state}.{node} {TIE}")
        elif (source, node) in held:
            lines.append(f"V{tie} {tie} 0 {held[(source, node)]:.6f}")
            lines.append(f"L{tie} {tie} x{state}.{node} {TIE}")
        else:
            lines.append(f"E{tie} {tie} 0 x{source}.{node} 0 1")
            lines.append(f"L{tie} {tie} x{state}.{node} {TIE}")
    return lines


def control_lines(states, sampled):
    """Operating point, the two injections and each state's crossing and margin."""
    lines = [".control", "op"]
    for index, (state, node) in enumerate(sampled):
        lines += [f"let level = v(x{state}.{node})", f"echo held{index} = $&level"]
    for index, state in enumerate(states):
        lines += [f"let offset = v(oa_{state}) - v(vcm)", f"echo offset_{state} = $&offset"]
    lines.append("destroy all")

    # inject a voltage, then a current
    lines += [f"alter v{state} acmag = 1" for state in states]
    lines.append(f"ac dec {POINTS} {START} {STOP}")
    lines.append("setplot const")
    for state in states:
        lines.append(f"let vx_{state} = ac1.v(oa_{state})")
        lines.append(f"let vy_{state} = ac1.v(out_{state})")
    lines.append("setplot ac1")
    lines += [f"alter v{state} acmag = 0" for state in states]
    lines += [f"alter i{state} acmag = 1" for state in states]
    lines.append(f"ac dec {POINTS} {START} {STOP}")

    # combine them (Middlebrook) and read the last unity crossing
    for state in states:
        lines += [
            f"let tv = -const.vx_{state} / const.vy_{state}",
            f"let iy = -i(v{state})",
            "let ti = (1 - iy) / iy",
            "let gain = (tv * ti - 1) / (tv + ti + 2)",
            "let magnitude = mag(gain)",
            "let margin = 180 + cph(gain) * 180 / pi",
            f"meas ac fu_{state} when magnitude=1 fall=last",
            f"meas ac pm_{state} find margin when magnitude=1 fall=last",
        ]
    lines += [".endc", ".end"]
    return lines


def deck_text(header, netlist, states, held):
    sampled = [(source, f"xbuf.{node}") for node, (control, source) in BUFFER_HELD.items() if source in states]
    lines = ["Integrator loop gain in the top cell", ".option num_threads=1",
             f".include {header}", f".include {netlist}", f".include {OPEN_CELL}.spice", "",
             "* supplies",
             "Vdd vdd 0 {vdd}",
             "Vcm vcm 0 {vcm}",
             "",
             "* IBIAS from a pfet mirror",
             ".subckt bench_ibias out vdd",
             "Iref ref 0 1u",
             "XMref ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "XMout out ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             ".ends bench_ibias", ""]
    for state in states:
        lines += state_lines(state, held) + [""]
    lines += control_lines(states, sampled)
    return "\n".join(lines) + "\n", sampled


def read_values(text, names, log):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names
               if name not in values or not math.isfinite(values[name]) or abs(values[name]) >= FAILED]
    if missing:
        raise RuntimeError(f"ngspice gave no value for {', '.join(missing)}, see {log}")
    return values


def simulate(folder, name, header, netlist, states, held):
    text, sampled = deck_text(header, netlist, states, held)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck.name} ({detail}), see {log.name}")
    names = [f"held{index}" for index in range(len(sampled))]
    names += [f"{kind}_{state}" for state in states for kind in ("offset", "fu", "pm")]
    values = read_values(text, names, log.name)
    for index, key in enumerate(sampled):
        held[key] = values[f"held{index}"]
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # open the loop in a copy of the top cell
    # The copy is made afresh from cells/noniq.spice at every run, so that SUM carries exactly
    # the top cell's blocks and wiring, and no stand-in of the bench's own.
    (folder / f"{OPEN_CELL}.spice").write_text(open_top_cell(TOP.read_text()))

    # sample the held nodes, then run each other state alone
    held = {}
    values = {}
    decks = [("sampling", SAMPLING)] + [(state, [state]) for state in STATES if state not in SAMPLING]
    for name, states in decks:
        values.update(simulate(folder, name, header, netlist, states, held))
        for state in states:
            print(f"loop at {corner}: {state}, crossing {values['fu_' + state] / 1e6:.2f} MHz, "
                  f"margin {values['pm_' + state]:.2f} deg, oa {1e3 * values['offset_' + state]:+.1f} mV",
                  flush=True)

    # report the smallest margins
    worst = max(abs(values["offset_" + state]) for state in STATES)
    if worst > DC_LIMIT:
        raise RuntimeError(f"an amplifier output sits {worst:.3f} V from VCM")
    for name, states in GROUPS.items():
        print(f"{name} = {min(values['pm_' + state] for state in states):.3f}")
    print(f"pm_deg = {min(values['pm_' + state] for state in STATES):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
