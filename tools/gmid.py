#!/usr/bin/env python3
# gm/ID tables from ngspice

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

DEVICES = ["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"]
LENGTHS = [0.5, 1.0, 2.0, 4.0]
DRAIN_VOLTAGES = [0.15, 0.3, 0.9]
WIDTH = 10.0
QUANTITIES = ["id", "gm", "gds", "vdsat", "vth", "cgg"]
COLUMNS = ["vds", "vgs", "id_a", "gm_id", "id_w_a_per_um", "gm_ro", "vdsat_v", "vov_v", "ft_hz"]


def instance(length):
    return f"xl{int(round(length * 100))}"


def device_vector(device, length, quantity):
    return f"@m.{instance(length)}.msky130_fd_pr__{device}[{quantity}]"


def write_deck(folder, device, pdk_root):
    # Sweep the pfet with negative gate and drain, so the tables share one sign
    sign = -1.0 if device.startswith("pfet") else 1.0
    lines = [
        f"gm/ID sweep of {device}",
        ".option num_threads=1",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        "vd d 0 0",
        "vg g 0 0",
    ]
    # Place one device of each length on the same gate and drain
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    for length in LENGTHS:
        lines.append(
            f"{instance(length)} d g 0 0 sky130_fd_pr__{device} W={WIDTH:g} L={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )
    # Sweep the gate at each drain voltage
    lines.append(".control")
    vectors = " ".join(
        device_vector(device, length, quantity) for length in LENGTHS for quantity in QUANTITIES
    )
    lines.append(f"save {vectors}")
    for index, vds in enumerate(DRAIN_VOLTAGES):
        lines.append(f"alter vd dc={sign * vds:g}")
        stop = sign * 1.8
        step = sign * 0.005
        lines.append(f"dc vg 0 {stop:g} {step:g}")
        lines.append(f"wrdata {folder}/{device}_vds{index}.txt {vectors}")
    lines.append(".endc")
    lines.append(".end")
    deck = folder / f"{device}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_sweep(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 2 * count:
        raise RuntimeError(f"{path}: expected {2 * count} columns, found {data.shape}")
    sweep = np.abs(data[:, 0])
    values = data[:, 1::2]
    return sweep, values


def table(device, length, vds, sweep, values):
    offset = LENGTHS.index(length) * len(QUANTITIES)
    columns = {name: values[:, offset + i] for i, name in enumerate(QUANTITIES)}
    drain_current = np.abs(columns["id"])
    gm = np.abs(columns["gm"])
    gds = np.abs(columns["gds"])
    cgg = np.abs(columns["cgg"])

    # Keep the points that carry current, so the ratios stay finite
    keep = (drain_current > 1e-12) & (gds > 0) & (cgg > 0)
    if not np.any(keep):
        raise RuntimeError(f"{device} L={length}: no point with current")
    drain_current = drain_current[keep]
    gm = gm[keep]
    rows = np.column_stack([
        np.full(keep.sum(), vds),
        sweep[keep],
        drain_current,
        gm / drain_current,
        drain_current / WIDTH,
        gm / gds[keep],
        np.abs(columns["vdsat"][keep]),
        sweep[keep] - np.abs(columns["vth"][keep]),
        gm / (2 * np.pi * cgg[keep]),
    ])
    if not np.all(np.isfinite(rows)):
        raise RuntimeError(f"{device} L={length}: table holds a value that is not finite")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables of the kit's devices at tt, 27 C")
    parser.add_argument("--out", default="build/gmid", help="output folder")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for device in DEVICES:
        print(f"sweeping {device} at L = {', '.join(f'{x:g}' for x in LENGTHS)} um", flush=True)
        deck = write_deck(folder, device, pdk_root)

        # Remove old sweeps, so a failed run cannot leave them behind
        for index in range(len(DRAIN_VOLTAGES)):
            stale = folder / f"{device}_vds{index}.txt"
            stale.unlink(missing_ok=True)

        # Run ngspice and keep its log
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True
        )
        (folder / f"{device}.log").write_text(result.stdout + result.stderr)
        messages = (result.stdout + result.stderr).splitlines()
        failed = result.returncode != 0 or any(line.strip().lower().startswith("error") for line in messages)
        if failed:
            print(f"error: ngspice failed on {deck}, see {device}.log", file=sys.stderr)
            return 1

        # Split the sweeps into one table per length
        blocks = {length: [] for length in LENGTHS}
        for index, vds in enumerate(DRAIN_VOLTAGES):
            path = folder / f"{device}_vds{index}.txt"
            if not path.exists():
                print(f"error: ngspice wrote no {path.name}", file=sys.stderr)
                return 1
            try:
                sweep, values = read_sweep(path, len(LENGTHS) * len(QUANTITIES))
                for length in LENGTHS:
                    blocks[length].append(table(device, length, vds, sweep, values))
            except (RuntimeError, ValueError) as error:
                print(f"error: {error}", file=sys.stderr)
                return 1

        # Write one table per length
        for length in LENGTHS:
            rows = np.vstack(blocks[length])
            if rows.shape[0] < 10:
                print(f"error: {device} L={length:g} table is nearly empty", file=sys.stderr)
                return 1
            path = folder / f"{device}_L{length:g}.csv"
            np.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
            print(f"  wrote {path.name}: {rows.shape[0]} rows", flush=True)

    print(f"done, tables in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
