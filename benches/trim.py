#!/usr/bin/env python3
# Gain trim of one mismatch sample

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ideal  # noqa: E402

IREF = 50e-9
PACKET = 10e-6
TEST_INPUT = 40e-9
TEST_PERIODS = 64
TRIM_STEPS = 4096
TRIM_MIN = -256
TRIM_MAX = 255
TESTER_PCT = 0.05
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
FAILED = 1e30

RANGES = {"50": False, "12": True}
SOURCES = ["idle", "up", "dn"]

# Packets of the nominal transient, each one clock long
UP_START = 2e-6
DN_START = 16e-6
WINDOW_MARGIN = 1e-6
TRAN_STOP = 28e-6
TRAN_STEP = 100e-9
TRAN_MAX_STEP = 1e-6

# Relax the transient against the operating points
# reltol 1e-4 and chgtol 1e-17 move the switching error by 0.001% from the ref bench's settings
# at a third of the CPU time; chgtol 1e-16 would be 0.006% off.
TRAN_RELTOL = 1e-4
TRAN_CHGTOL = 1e-17

BENCH = """\
trim: average packet of refsrc against IREF
.include {header}
.include {netlist}
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18 vntol=1e-7

* supply the cell and hold sum and dump at VCM
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vlogic vlogic 0 {{vdd}}
Vref vref 0 {{vdd}}
Iref vref iref 50n
Vsum vsum 0 {{vcm}}
Rsum vsum sum 100
Csum sum 0 1p
Vdump vdump 0 {{vcm}}
Rdump vdump dump 100
Cdump dump 0 1p

* drive logic pins through kit inverters
.subckt benchinv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends benchinv

* step the inputs, each source the inverse of its pin
* The pulses are 1 ns short of a clock, so that each packet is 10 us between the 50% points.
Vupb upb 0 dc {{vdd}} pulse({{vdd}} 0 {up_start} 1n 1n {width} 1)
Vdnb dnb 0 dc {{vdd}} pulse({{vdd}} 0 {dn_start} 1n 1n {width} 1)
Vrngb rngb 0 dc {{vdd}}
Vpdb pdb 0 dc {{vdd}}
Xbup upb up vlogic 0 benchinv
Xbdn dnb dn vlogic 0 benchinv
Xbrng rngb rng vlogic 0 benchinv
Xbpd pdb pd vlogic 0 benchinv

Xdut iref sum dump up dn rng pd vdd vss refsrc

.control
set numdgt=12
{control}
.endc
.end
"""


def conditions(corner_temp, corner_vdd):
    """Trim point and corner, or the trim point alone where they coincide."""
    points = {"trim": (TRIM_TEMP, TRIM_VDD)}
    if (corner_temp, corner_vdd) != (TRIM_TEMP, TRIM_VDD):
        points["corner"] = (corner_temp, corner_vdd)
    return points


def last_point(points):
    return "corner" if "corner" in points else "trim"


def operating_points(prefix, vdd):
    lines = []
    for source in SOURCES:
        # Drive each pin through its inverter
        upb = 0 if source == "up" else vdd
        dnb = 0 if source == "dn" else vdd
        name = f"{prefix}_{source}"
        lines += [
            f"alter vupb dc={upb:g}",
            f"alter vdnb dc={dnb:g}",
            "destroy all",
            "op",
            f"let {name} = i(vsum)",
            f"print {name}",
        ]
    return lines + [f"alter vupb dc={vdd:g}", f"alter vdnb dc={vdd:g}"]


def point_currents(kind, points):
    lines = []
    for point, (temp, vdd) in points.items():
        lines.append(f"option temp={temp:g}")
        lines += [f"alter {source} dc={vdd:g}" for source in ("vdd", "vlogic", "vref", "vpdb")]
        for range_name, low in RANGES.items():
            lines.append(f"alter vrngb dc={0 if low else vdd:g}")
            lines += operating_points(f"{kind}_{point}_{range_name}", vdd)
    return lines


def control(points):
    # Take the sample's DC currents at the trim point and the corner
    lines = point_currents("mm", points)

    # Switch mismatch off for the corner's switching error
    # A run keeps its draw across reset, so MC_MM_SWITCH=0 gives the nominal cell without a
    # second parse. Samples share nothing, so every sample runs these two transients. Their
    # switching error is applied at the trim point too, because its drift to the corner was
    # 0.002 to 0.012% a source at ss_cold, and a second pair would double a sample's CPU time.
    corner = last_point(points)
    lines += ["alterparam MC_MM_SWITCH=0", "reset"]
    lines += point_currents("nom", {corner: points[corner]})

    # Run the nominal transients at the corner
    vdd = points[corner][1]
    lines.append(f"option reltol={TRAN_RELTOL:g} chgtol={TRAN_CHGTOL:g}")
    for range_name, low in RANGES.items():
        up_name = f"nom_{range_name}_qup"
        dn_name = f"nom_{range_name}_qdn"
        lines += [
            f"alter vrngb dc={0 if low else vdd:g}",
            "destroy all",
            f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_MAX_STEP:g}",
            f"let {up_name} = {FAILED:g}",
            f"let {dn_name} = {FAILED:g}",
            f"meas tran {up_name} integ i(vsum) from={UP_START - WINDOW_MARGIN:g} "
            f"to={UP_START + PACKET + WINDOW_MARGIN:g}",
            f"meas tran {dn_name} integ i(vsum) from={DN_START - WINDOW_MARGIN:g} "
            f"to={DN_START + PACKET + WINDOW_MARGIN:g}",
            f"print {up_name} {dn_name}",
        ]
    return "\n".join(lines)


def write_deck(folder, header, netlist, points):
    deck = folder / "trim.sp"
    deck.write_text(BENCH.format(
        header=header, netlist=netlist, up_start=f"{UP_START:g}", dn_start=f"{DN_START:g}",
        width=f"{PACKET - 1e-9:g}", control=control(points),
    ))
    return deck


def expected_names(points):
    names = []
    for range_name in RANGES:
        for point in points:
            names += [f"mm_{point}_{range_name}_{source}" for source in SOURCES]
        names += [f"nom_{last_point(points)}_{range_name}_{source}" for source in SOURCES]
        names += [f"nom_{range_name}_qup", f"nom_{range_name}_qdn"]
    return names


def read_values(text, names):
    """Values printed as `name = number`, each one present, finite and measured."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    for name in names:
        value = values[name]
        if not math.isfinite(value) or abs(value) >= FAILED / 10:
            raise ValueError(f"{name} failed ({value:g})")
    return {name: values[name] for name in names}


def switching_error(charge, current, idle):
    """Packet charge against its DC current over one clock, less the idle current in the window."""
    window = PACKET + 2 * WINDOW_MARGIN
    steady = (current - idle) * PACKET
    if steady == 0:
        raise ValueError("source carries no current")
    return (charge - idle * window) / steady - 1


def average_gain(up, dn, idle, reference, switching_up, switching_dn):
    """Average of the UP and DN packets against the reference, switching errors included."""
    if reference <= 0:
        raise ValueError(f"reference must be positive, got {reference:g}")
    gain_up = (up - idle) / reference * (1 + switching_up)
    gain_dn = (idle - dn) / reference * (1 + switching_dn)
    if gain_up <= 0 or gain_dn <= 0:
        raise ValueError("a packet has the wrong sign")
    return (gain_up + gain_dn) / 2


def trim_code(gain):
    """Code found at test from a 40 nA input over 64 periods converted with TRIM = 0.

    The 12.5 nA range takes a quarter of that input (10 nA), because 40 nA would overload it,
    so both ranges convert to the same ideal count.
    """
    target = ideal.ideal_count(TEST_INPUT, nper=TEST_PERIODS)
    count = target / gain
    error = target / count - 1
    code = math.floor(TRIM_STEPS * error + 0.5)
    return min(max(code, TRIM_MIN), TRIM_MAX)


def count_errors(gain_trim, gain_corner):
    """Trim code, and the count errors at the corner in % without and with the trim."""
    if gain_trim <= 0 or gain_corner <= 0:
        raise ValueError("gains must be positive")
    code = trim_code(gain_trim)
    target = ideal.ideal_count(TEST_INPUT, nper=TEST_PERIODS)
    count = target / gain_corner
    published = count * (1 + code / TRIM_STEPS)
    return code, 100 * (count / target - 1), 100 * (published / target - 1)


def gains(values, points):
    """Average gain of each range at each point, with the nominal switching error."""
    result = {}
    corner = last_point(points)
    for range_name, low in RANGES.items():
        reference = IREF / 4 if low else IREF
        nominal = {source: values[f"nom_{corner}_{range_name}_{source}"] for source in SOURCES}
        switching_up = switching_error(values[f"nom_{range_name}_qup"], nominal["up"], nominal["idle"])
        switching_dn = switching_error(values[f"nom_{range_name}_qdn"], nominal["dn"], nominal["idle"])
        for point in points:
            currents = {source: values[f"mm_{point}_{range_name}_{source}"] for source in SOURCES}
            result[point, range_name] = average_gain(
                currents["up"], currents["dn"], currents["idle"], reference, switching_up, switching_dn)
        result["switching", range_name] = (switching_up, switching_dn)
    return result


def report(values, points):
    """Print the figures of both ranges as `name = number` lines."""
    # Print the residual with the tester's error of either sign
    # The tester's error is common to the parts it trims, so it shifts the whole spread. Both
    # signs are printed, so that a 3-sigma row on each holds the adverse one on either side.
    result = gains(values, points)
    corner = last_point(points)
    for range_name in RANGES:
        switching_up, switching_dn = result["switching", range_name]
        code, untrimmed, residual = count_errors(result["trim", range_name], result[corner, range_name])
        print(f"switching_up{range_name}_pct = {100 * switching_up:.5g}")
        print(f"switching_dn{range_name}_pct = {100 * switching_dn:.5g}")
        print(f"trim_code{range_name} = {code}")
        print(f"untrimmed{range_name}_pct = {untrimmed:.5g}")
        print(f"residual{range_name}_plus_pct = {residual + TESTER_PCT:.5g}")
        print(f"residual{range_name}_minus_pct = {residual - TESTER_PCT:.5g}")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff environment incomplete ({error})", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "none")

    # Write and run the deck
    points = conditions(corner_temp, corner_vdd)
    deck = write_deck(folder, header, netlist, points)
    print(f"trim at {corner}, seed {seed}: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "trim.log").write_text(log)
    failed = result.returncode != 0 or any(
        line.strip().lower().startswith("error") for line in log.splitlines())
    if failed:
        print(f"error: ngspice failed, see {folder / 'trim.log'}", file=sys.stderr)
        return 1

    # Emulate the trim on both ranges
    try:
        report(read_values(result.stdout, expected_names(points)), points)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
