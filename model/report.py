"""Model figures of one corner"""

import argparse
import sys

from model import blocks as block_figures
from model import channel, noise, sweep
from model.loads import Load

CONV_I = (Load.resistor(200e3), 12e-3)
CONV_RC = (Load.series_parallel(500e3, 10e6, 2e-9), 12e-3)
CONV_C = (Load.capacitor(47e-12, rs=4.7e3), 0.4)
DR6_TAUS = (0.1e-3, 0.3e-3, 0.952e-3, 2e-3, 5e-3)
NOISE_40PA = Load.resistor(300e6)

# The channel benches run with gmin at 1e-18 S, so the held node sees no simulator leakage
BENCH_GMIN = 0.0

def benches(figures, rvcm=100.0, gmin=BENCH_GMIN):
    """Counts of the transistor benches' cases, with TRIM = 0, nominal devices and gmin as there."""
    result = {}
    load, amplitude = CONV_I
    conv_i = channel.convert(figures, load, amplitude, rvcm=rvcm, gmin=gmin)
    result["conv_i"] = conv_i.count
    result["conv_i_charge"] = conv_i.charge
    result["conv_i_out_min"] = conv_i.out_min
    result["conv_i_out_max"] = conv_i.out_max
    result["conv_q"] = channel.convert(figures, load, amplitude, mode=1, rvcm=rvcm, gmin=gmin).count
    for name, (load, amplitude) in (("conv_rc", CONV_RC), ("conv_c", CONV_C)):
        for suffix, mode in (("i", 0), ("q", 1)):
            result[f"{name}_{suffix}"] = channel.convert(
                figures, load, amplitude, mode=mode, excitation="steady", rvcm=rvcm, gmin=gmin).count
    return result

def noise_cases(figures):
    """The figures with their buffer and, when they have one, without it."""
    if figures.front_end is None:
        return [("without a buffer", figures)]
    return [("with the buffer", figures), ("without the buffer", figures.replace(front_end=None))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures for one corner's block figures")
    parser.add_argument("blocks", nargs="?", help="blocks JSON file (default: the nominal figures)")
    parser.add_argument("--rvcm", type=float, default=100.0, help="VCM source resistance, Ohm")
    parser.add_argument("--quick", action="store_true", help="a sparse count-error sweep")
    args = parser.parse_args(argv)
    figures = block_figures.load(args.blocks) if args.blocks else block_figures.nominal()
    print(f"progress: block figures of {figures.corner} ({figures.generated_by})")

    # transistor benches' cases
    print("progress: the transistor benches' cases")
    counts = benches(figures, args.rvcm)
    for name, value in counts.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if figures.conv_i and "real_count" in figures.conv_i:
        print(f"agree_counts = {abs(counts['conv_i'] - figures.conv_i['real_count'])}")

    # trim and the specification's model rows
    print("progress: trim at 27 C and 1.8 V")
    print(f"trim_code = {channel.trim_code(figures, rvcm=args.rvcm)}")
    currents = sweep.sweep_currents(dense_step=10e-12) if args.quick else None
    ratio, current, table = sweep.count_error(figures, currents=currents, rvcm=args.rvcm, progress=print)
    row = table[[entry["current"] for entry in table].index(current)]
    print(f"progress: worst at {current * 1e9:.4f} nA: count {row['count']} against {row['ideal']:.2f}, signs {row['signs']}")
    print(f"count_error_ratio = {ratio:.4f}")
    print(f"rc_mag_err_pct = {sweep.rc_magnitude_error(figures, rvcm=args.rvcm):.3f}")

    # noise estimate on 200 kOhm and at 40 pA, with the buffer and without it
    for load, name in ((CONV_I[0], "noise_200k_counts"), (NOISE_40PA, "noise_40pa_counts")):
        for label, chosen in noise_cases(figures):
            estimate = noise.estimate(chosen, load, nper=64)
            print(f"progress: noise estimate on {load.describe()} over 64 periods {label}: OTA {estimate['ota']:.3f}, "
                  f"buffer output {estimate['buffer_current']:.3f}, buffer input {estimate['buffer_voltage']:.3f}, "
                  f"Cf reset {estimate['cf_reset']:.4f} counts rms, to {estimate['bandwidth_hz'] / 1e3:.0f} kHz")
        print(f"{name} = {noise.estimate(figures, load, nper=64)['total']:.4f}")
        if figures.front_end is not None:
            bare = figures.replace(front_end=None)
            print(f"{name.replace('_counts', '_bare_counts')} = {noise.estimate(bare, load, nper=64)['total']:.4f}")
    for nper in (1, 4):
        for row in sweep.first_window_error(figures, DR6_TAUS, nper=nper, rvcm=args.rvcm):
            print(f"progress: first window, NPER {nper}, tau {row['tau'] * 1e3:.3g} ms: "
                  f"charge {row['charge_error_pct']:+.2f}%, count {row['count']} against {row['ideal']:.2f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
