#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks as model_blocks  # noqa: E402
from model import sweep  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 110
TCLK = 10e-6
PLOTS = ("ota_gain", "count_noise", "count_error", "conversion", "capacitive")
CAPACITIVE_CORNER = "tt"
EXCITATION = 12e-3
TRANSISTOR_CAPS = {"cap2n": 2.037e-9, "cap1n": 1e-9}


def say(text):
    print(f"plots: {text}", flush=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"wrote {path}")


def count_error_plot(blocks, path):
    """Count error against the input current, 12 mV across 12 mV / I, 64 periods, 50 nA range, every adverse sign."""
    ratio, worst_current, table = sweep.count_error(blocks, progress=say)
    quiet, _, quiet_table = sweep.count_error(blocks, seed=None, progress=say)
    currents = np.array([row["current"] for row in table])

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(currents * 1e9, [row["ratio"] for row in table], ".", markersize=2,
                  label="with the noise estimate (seed 1)")
    axis.semilogx(currents * 1e9, [row["ratio"] for row in quiet_table], ".", markersize=2,
                  label="without noise")
    axis.axhline(1, color="k", linestyle="--", linewidth=1, label="limit")
    axis.set_xlabel("input current amplitude (12 mV across 12 mV / I), nA")
    axis.set_ylabel("|count - ideal| / max(2, 1% of ideal)")
    axis.set_title(f"Count error, 64 periods, {blocks.corner} (model): {ratio:.2f}, {quiet:.2f} without noise")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    save(figure, path)
    return ratio, worst_current


def count_noise_plot(blocks_by_corner, path):
    """Estimated count noise over 64 periods against the electrode's resistance, one line per corner."""
    impedances = np.unique(np.append(np.geomspace(10e3, 1e9, 41), sweep.ELECTRODE))
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, blocks in blocks_by_corner.items():
        noise = sweep.count_noise(blocks, impedances)
        axis.loglog(impedances, noise, ".-", markersize=3, label=corner)
        say(f"count noise at {corner}: {noise[np.argmin(np.abs(impedances - sweep.ELECTRODE))]:.2f} counts rms "
            f"on {sweep.ELECTRODE / 1e3:g} kOhm")
    axis.axhline(sweep.FLOOR_COUNTS, color="k", linestyle="--", linewidth=1, label="2-count floor")
    axis.set_xlabel("electrode resistance, Ohm")
    axis.set_ylabel("count noise, counts rms")
    axis.set_title("Count noise over 64 periods, 50 nA range (model estimate)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def gain_plot(blocks_by_corner, path):
    """OTA DC gain against OUT from the model bench's own OTA runs."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, blocks in blocks_by_corner.items():
        out = np.asarray(blocks.gain_out["out"], dtype=float)
        gain = np.asarray(blocks.gain_out["gain"], dtype=float)
        axis.plot(out, 20 * np.log10(gain), ".-", label=corner)
    axis.axhline(80, color="k", linestyle="--", linewidth=1)
    axis.axhline(70, color="k", linestyle=":", linewidth=1)
    axis.axvspan(0.3, 1.4, color="0.9", zorder=0)
    axis.set_xlabel("OUT, V")
    axis.set_ylabel("gain, dB")
    axis.set_title("OTA gain against OUT (schematic OTA, model bench)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def read_print_table(log):
    """Rows of an ngspice batch .print table: time, OUT, IN - VCM, FLIP."""
    rows = []
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 5 and re.fullmatch(r"\d+", fields[0]):
            rows.append([float(value) for value in fields[1:]])
    if len(rows) < 1000:
        raise RuntimeError(f"{log} holds {len(rows)} rows of the printed table, too few")
    return np.array(rows)


def conversion_plot(log, path):
    """OUT and SUM of the conv_wave run over its window."""
    table = read_print_table(log)
    text = log.read_text()
    match = re.search(r"^t_ready\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{log} has no t_ready")
    start = float(match.group(1))
    time, out, sum_less_vcm, flip = table.T
    window = (time >= start) & (time <= start + 256 * TCLK)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    top.plot((time[window] - start) * 1e3, out[window], linewidth=0.6)
    top.set_ylabel("OUT, V")
    top.set_title("200 kOhm at 12 mV, one real window, tt (extracted core)")
    top.grid(True, linewidth=0.3)
    bottom.plot((time[window] - start) * 1e3, sum_less_vcm[window] * 1e3, linewidth=0.4)
    bottom.set_ylabel("SUM - VCM, mV")
    bottom.set_xlabel("time from the window's start, ms")
    bottom.set_ylim(-6, 6)
    bottom.grid(True, linewidth=0.3)
    save(figure, path)


def read_capacitive_counts(log):
    """Transistor counts of the capacitive windows that the model bench printed, as name = value lines."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(cap\w+_[iq])_count = (-?[0-9.]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    expected = {f"{name}_{mode}" for name in TRANSISTOR_CAPS for mode in "iq"}
    if set(values) != expected:
        raise ValueError(f"{log} lacks the capacitive counts {sorted(expected - set(values))}")
    return values


def capacitive_plot(blocks, log, path):
    """Count error and phase error against a pure electrode capacitance at 12 mV, one period, steady excitation."""
    from model import channel, loads

    capacitances = np.geomspace(100e-12, 2.04e-9, 14)
    rows = []
    for capacitance in capacitances:
        load = loads.Load.capacitor(float(capacitance))
        real = channel.convert(blocks, load, EXCITATION, mode=0, excitation="steady")
        imaginary = channel.convert(blocks, load, EXCITATION, mode=1, excitation="steady")
        rows.append((real.count - real.ideal.real, imaginary.count - imaginary.ideal.imag,
                     np.degrees(np.arctan2(real.count, imaginary.count)), real.ovr or imaginary.ovr))
    say(f"capacitive sweep: {len(rows)} electrodes from {capacitances[0] * 1e12:.0f} pF to "
        f"{capacitances[-1] * 1e9:.2f} nF, OVR on {sum(row[3] for row in rows)}")
    transistors = read_capacitive_counts(log)

    figure, (counts, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.6), sharex=True)
    counts.plot(capacitances * 1e9, [row[0] for row in rows], "o-", markersize=3, label="real count, model")
    counts.plot(capacitances * 1e9, [row[1] for row in rows], "s-", markersize=3, label="imaginary count, model")
    phase.plot(capacitances * 1e9, [row[2] for row in rows], "o-", markersize=3, label="model")
    for name, capacitance in TRANSISTOR_CAPS.items():
        ideal = EXCITATION * 2 * np.pi * 390.625 * capacitance * 2 / np.pi * 256 / 50e-9
        real, imaginary = transistors[f"{name}_i"], transistors[f"{name}_q"]
        counts.plot(capacitance * 1e9, real, "k^", label="real count, transistors" if name == "cap2n" else None)
        counts.plot(capacitance * 1e9, imaginary - ideal, "kv",
                    label="imaginary count, transistors" if name == "cap2n" else None)
        phase.plot(capacitance * 1e9, np.degrees(np.arctan2(real, imaginary)), "k^",
                   label="transistors" if name == "cap2n" else None)
    for axis in (counts, phase):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    counts.axhspan(-2, 2, color="0.9", zorder=0)
    counts.set_ylabel("count - ideal")
    phase.set_ylabel("phase error, deg")
    phase.set_xlabel("pure electrode capacitance at 12 mV, nF (60 nA at 2.037 nF)")
    counts.set_title(f"Capacitive electrodes, one period, {blocks.corner}")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's plots")
    parser.add_argument("--blocks", nargs="+", required=True,
                        help="block figures (blocks.json) of the model bench, one per corner")
    parser.add_argument("--error-corner", default="ss_cold",
                        help="corner of the count-error plot, one of the blocks' corners")
    parser.add_argument("--wave-log", type=Path, help="run.log of the conv_wave bench, for the conversion plot")
    parser.add_argument("--cap-log", type=Path,
                        help="command.log of the model bench at tt, for the transistors' capacitive counts")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS),
                        help="plots to draw (default all)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    if "conversion" in args.plots and args.wave_log is None:
        parser.error("the conversion plot needs --wave-log")
    if "capacitive" in args.plots and args.cap_log is None:
        parser.error("the capacitive plot needs --cap-log")

    by_corner = {}
    for path in args.blocks:
        blocks = model_blocks.load(path)
        by_corner[blocks.corner] = blocks
        say(f"read {path} ({blocks.corner})")
    if "count_error" in args.plots and args.error_corner not in by_corner:
        parser.error(f"no blocks at {args.error_corner}; have {', '.join(by_corner)}")

    args.out.mkdir(parents=True, exist_ok=True)
    if "ota_gain" in args.plots:
        gain_plot(by_corner, args.out / "ota_gain.png")
    if "count_noise" in args.plots:
        count_noise_plot(by_corner, args.out / "count_noise.png")
    if "count_error" in args.plots:
        ratio, current = count_error_plot(by_corner[args.error_corner], args.out / "count_error.png")
        say(f"count error ratio {ratio:.3f} at {current * 1e9:.3g} nA")
    if "conversion" in args.plots:
        conversion_plot(args.wave_log, args.out / "conversion.png")
    if "capacitive" in args.plots:
        if CAPACITIVE_CORNER not in by_corner:
            parser.error(f"no blocks at {CAPACITIVE_CORNER} for the capacitive plot")
        capacitive_plot(by_corner[CAPACITIVE_CORNER], args.cap_log, args.out / "capacitive.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
