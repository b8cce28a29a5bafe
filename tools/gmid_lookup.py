#!/usr/bin/env python3
# gm/ID table lookup

import argparse
import sys
from pathlib import Path

import numpy as np


def load(folder, device, length):
    path = Path(folder) / f"{device}_L{length:g}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} not found, run tools/gmid.py first")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size == 0:
        raise ValueError(f"{path} is empty")
    return table


def lookup(table, vds, key, value):
    # Pick the sweep at the nearest drain voltage, then interpolate along it
    drain_voltages = np.unique(table["vds"])
    nearest = drain_voltages[np.argmin(np.abs(drain_voltages - vds))]
    rows = table[table["vds"] == nearest]
    rows = rows[np.argsort(rows["vgs"])]
    if key == "gm_id":
        # Use the sweep above the gm/ID peak, where gm/ID falls as the gate voltage rises
        rows = rows[np.argmax(rows["gm_id"]):]
        order = np.argsort(rows["gm_id"])
    else:
        order = np.argsort(rows[key])
    x = rows[key][order]
    if not x[0] <= value <= x[-1]:
        raise ValueError(f"{key} = {value:g} lies outside the table ({x[0]:.3g} to {x[-1]:.3g})")
    result = {"vds": nearest}
    for name in rows.dtype.names:
        if name != "vds":
            result[name] = float(np.interp(value, x, rows[name][order]))
    return result


def main():
    parser = argparse.ArgumentParser(description="Read a device's operating point from the gm/ID tables")
    parser.add_argument("device", help="nfet_01v8, pfet_01v8 or pfet_01v8_lvt")
    parser.add_argument("length", type=float, help="channel length in um")
    parser.add_argument("--vds", type=float, default=0.9, help="drain voltage magnitude (V)")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    group.add_argument("--id-w", type=float, help="current density in uA/um")
    parser.add_argument("--tables", default="build/gmid", help="folder of the CSV tables")
    arguments = parser.parse_args()

    try:
        table = load(arguments.tables, arguments.device, arguments.length)
        if arguments.gm_id is not None:
            point = lookup(table, arguments.vds, "gm_id", arguments.gm_id)
        else:
            point = lookup(table, arguments.vds, "id_w_a_per_um", arguments.id_w * 1e-6)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.device} L={arguments.length:g} at |Vds| = {point['vds']:g} V")
    print(f"  gm/ID  {point['gm_id']:.1f} 1/V")
    print(f"  ID/W   {point['id_w_a_per_um'] * 1e6:.3g} uA/um")
    print(f"  |Vgs|  {point['vgs']:.3f} V")
    print(f"  gm*ro  {point['gm_ro']:.0f}")
    print(f"  Vdsat  {point['vdsat_v']:.3f} V")
    print(f"  fT     {point['ft_hz'] / 1e6:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
