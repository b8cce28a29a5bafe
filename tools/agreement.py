#!/usr/bin/env python3
# Model against transistors on several loads

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import convert  # noqa: E402

RESULTS = ROOT / "build" / "agreement" / "transistors.json"
CORNER = "tt"

# load, amplitude, mode, range, steady excitation
CASES = [
    ("400k", "12m", 0, 0, False),
    ("1M", "12m", 0, 1, False),
    ("500k+10M||2n", "12m", 1, 0, True),
    ("22p", "0.2", 1, 1, True),
    ("500k+10M||2n", "12m", 0, 0, False),
]


def case_name(case):
    load, amplitude, mode, range_, steady = case
    return f"{load} at {amplitude} V, mode {mode}, range {range_}" + (", steady" if steady else "")


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"


def simulate(case):
    load, amplitude, mode, range_, steady = case
    count, ovr, folder = convert.transistor_count(
        convert.parse_load(load), convert.parse_value(amplitude), 1, mode, range_, CORNER, steady,
        label=case_name(case))
    print(f"{case_name(case)}: transistors {count:.0f}", flush=True)
    return {"count": count, "ovr": ovr, "folder": str(folder.relative_to(ROOT))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the model with the transistors, one period each at tt.")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="transistor runs at once (default 2)")
    parser.add_argument("--reuse", action="store_true",
                        help=f"take the transistors' counts from the last runs ({RESULTS.relative_to(ROOT)})")
    parser.add_argument("--case", type=int, choices=range(len(CASES)),
                        help="simulate this case alone, add it to the recorded runs and stop")
    parser.add_argument("--blocks", help="block figures for the model (default model/blocks/tt.json)")
    args = parser.parse_args(argv)

    # Run one case alone
    if args.case is not None:
        case = CASES[args.case]
        print(f"simulating {case_name(case)} at {CORNER}, 5 to 20 minutes", flush=True)
        started_at = commit()
        try:
            run = simulate(case)
        except (RuntimeError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        recorded = json.loads(RESULTS.read_text()) if RESULTS.exists() else {"corner": CORNER, "cases": {}}
        recorded["cases"][case_name(case)] = dict(run, commit=started_at)
        RESULTS.parent.mkdir(parents=True, exist_ok=True)
        RESULTS.write_text(json.dumps(recorded, indent=1) + "\n")
        return 0

    # Run or read the transistors
    if args.reuse:
        recorded = json.loads(RESULTS.read_text())
        transistors = recorded["cases"]
        for case in CASES:
            if case_name(case) in transistors:
                print(f"{case_name(case)}: transistors from commit {transistors[case_name(case)]['commit']}")
        missing = [case_name(case) for case in CASES if case_name(case) not in transistors]
        if missing:
            print(f"error: no recorded run of {', '.join(missing)}", file=sys.stderr)
            return 1
    else:
        print(f"simulating {len(CASES)} loads at {CORNER}, {args.jobs} at a time, 5 to 20 minutes each",
              flush=True)
        started_at = commit()
        try:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                runs = list(pool.map(simulate, CASES))
        except (RuntimeError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        transistors = {case_name(case): dict(run, commit=started_at) for case, run in zip(CASES, runs)}
        RESULTS.parent.mkdir(parents=True, exist_ok=True)
        RESULTS.write_text(json.dumps({"corner": CORNER, "cases": transistors}, indent=1) + "\n")

    # Convert the same loads in the model
    figures = convert.model_blocks(args.blocks)
    print("\n| load | mode | range | ideal | transistors | model | difference |")
    print("|---|---|---|---|---|---|---|")
    worst = 0.0
    for case in CASES:
        load_text, amplitude_text, mode, range_, steady = case
        load = convert.parse_load(load_text)
        amplitude = convert.parse_value(amplitude_text)
        excitation = "steady" if steady else "sync"
        model, _ = convert.model_count(figures, load, amplitude, 1, mode, range_, 0, excitation)
        expected = convert.ideal_counts(load, amplitude, 1, range_)
        target = expected.imag if mode else expected.real
        measured = transistors[case_name(case)]["count"]
        worst = max(worst, abs(model - measured))
        difference = "0" if model == measured else f"{model - measured:+.0f}"
        name = load.describe().replace("|", "\\|")
        print(f"| {name} at {1e3 * amplitude:g} mV, {excitation} | {convert.MODE_NAMES[mode]} | "
              f"{convert.RANGE_NAMES[range_]} | {target:.2f} | {measured:.0f} | {model:.0f} | {difference} |")
    print(f"\nlargest difference {worst:.0f} counts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
