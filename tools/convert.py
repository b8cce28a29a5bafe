#!/usr/bin/env python3
"""Convert at the typical corner and print the counts against ideal"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ideal  # noqa: E402

CONFIG = "signoff/noniq.toml"
BENCHES = {"conv_i": "real_count", "conv_q": "imag_count"}


def run_bench(bench, corner):
    print(f"simulating {bench} at {corner} (a few minutes)", flush=True)
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner],
        cwd=ROOT, capture_output=True, text=True,
    )
    return bench, result


def figure(output, bench, corner, name):
    for line in output.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            match = re.search(rf"(?:^|[ ,]){name}=([-+0-9.eE]+)", line)
            if match:
                return float(match.group(1))
    raise RuntimeError(f"{bench} at {corner} printed no {name}")


def main():
    corner = "tt"
    expected = ideal.ideal_count(ideal.load_current(12e-3, 200e3))
    targets = {"real_count": expected.real, "imag_count": expected.imag}

    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        runs = list(pool.map(lambda bench: run_bench(bench, corner), BENCHES))

    failed = False
    print(f"\n200 kOhm at 12 mV, 50 nA range, one period, transistors at {corner}")
    print(f"{'figure':<12} {'count':>8} {'ideal':>8} {'error':>8}")
    for bench, result in runs:
        name = BENCHES[bench]
        try:
            value = figure(result.stdout, bench, corner, name)
        except RuntimeError as error:
            print(f"{name:<12} failed: {error}")
            print(result.stdout[-2000:], result.stderr[-2000:], sep="\n")
            failed = True
            continue
        print(f"{name:<12} {value:>8.0f} {targets[name]:>8.2f} {value - targets[name]:>+8.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
