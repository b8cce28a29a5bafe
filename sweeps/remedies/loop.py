"""Behavioural loop of the capacitive-electrode remedies"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# keep the run on one core
# Many small batched products gain nothing from threads and use more CPU with them.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.linalg import expm  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks as model_blocks  # noqa: E402
from model import ideal, logic  # noqa: E402
from model.loads import Load  # noqa: E402

AMPLITUDE = 12e-3
IREF = 50e-9
SMALL_IREF = IREF / 4
TCLK = 10e-6
OMEGA = 2 * math.pi * ideal.F_EXC
AZ_CLOCKS = 8
R_AZ = 15e3
OUT_SWING = (0.27, 1.43)
MIN_SUBSTEPS = 200

# node order of the state and of the inputs
SUM, OUT, CAP = 0, 1, 2
STATES = 3
U, DU, I_IN, STORED = 0, 1, 2, 3
INPUTS = 4

# configurations of the linear network
NORMAL, BOOSTED, AZ, AZ_BOOSTED, CLAMPED = range(5)


@dataclass(frozen=True)
class Remedy:
    name: str
    gm: float
    boost: float = 1.0
    boost_time: float = 0.0
    quiet_before_flip: bool = False
    buffered: bool = False
    zin: complex = 0j
    dc: float = 0.0
    c_extra: float = 0.0
    parked_in_az: bool = False


@dataclass(frozen=True)
class Circuit:
    cf: float
    c_sum: float
    c_out: float
    gm: float


def tt_circuit():
    figures = model_blocks.load(model_blocks.FOLDER / "tt.json")
    return Circuit(cf=figures.cf, c_sum=figures.c_sum, c_out=figures.c_out, gm=figures.gm)


def electrodes():
    return {
        "2.037 nF": Load.capacitor(2.037e-9),
        "1 nF": Load.capacitor(1e-9),
        "470 pF": Load.capacitor(470e-12),
        "10 kOhm + 2.037 nF": Load.capacitor(2.037e-9, rs=10e3),
        "100 kOhm + 2.037 nF": Load.capacitor(2.037e-9, rs=100e3),
        "200 kOhm": Load.resistor(200e3),
    }


def remedies(circuit):
    buffer_zin = complex(100.0, 800.0)
    gm = circuit.gm
    return {
        "today": Remedy("today", gm),
        "gm 71 uS": Remedy("gm 71 uS", 71e-6),
        "gm 250 uS": Remedy("gm 250 uS", 250e-6),
        "10x gm 1 us": Remedy("10x gm 1 us", gm, boost=10.0, boost_time=1e-6),
        "10x gm 3 us": Remedy("10x gm 3 us", gm, boost=10.0, boost_time=3e-6),
        "quiet clock": Remedy("quiet clock", gm, quiet_before_flip=True),
        "buffer": Remedy("buffer", gm, buffered=True, zin=buffer_zin, c_extra=5e-12),
        "buffer 0.5 nA": Remedy("buffer 0.5 nA", gm, buffered=True, zin=buffer_zin, dc=0.5e-9,
                                c_extra=5e-12),
        "parked in AZ": Remedy("parked in AZ", gm, parked_in_az=True),
        "parked, 250 uS": Remedy("parked, 250 uS", 250e-6, parked_in_az=True),
    }


def ideal_count(load, mode):
    count = ideal.ideal_count(ideal.load_current(AMPLITUDE, load.impedance()), IREF, 1)
    return count.real if mode == 0 else count.imag


def on_sum(load, remedy, connected):
    """Whether the electrode's capacitance sits straight on SUM."""
    return connected and not remedy.buffered and load.rs == 0 and load.cp > 0


def network(circuit, load, remedy, configuration):
    """Capacitance matrix M, conductances K and input matrix N of M dx/dt = K x + N w."""
    az = configuration in (AZ, AZ_BOOSTED)
    clamped = configuration == CLAMPED
    boosted = configuration in (BOOSTED, AZ_BOOSTED)
    connected = not (az and remedy.parked_in_az)
    coupled = connected and not remedy.buffered
    gm = remedy.gm * (remedy.boost if boosted else 1.0)
    has_cap_state = load.rs > 0 and load.cp > 0 and not remedy.buffered
    leak = 0.0 if math.isinf(load.rp) else 1 / load.rp

    c_sum = circuit.c_sum + remedy.c_extra + (load.cp if on_sum(load, remedy, connected) else 0.0)
    m = np.zeros((STATES, STATES))
    k = np.zeros((STATES, STATES))
    n = np.zeros((STATES, INPUTS))

    # SUM node
    m[SUM, SUM] = c_sum + circuit.cf
    m[SUM, OUT] = -circuit.cf
    n[SUM, I_IN] = 1.0
    if coupled and load.rs == 0:
        n[SUM, DU] = load.cp
        n[SUM, U] = leak
        k[SUM, SUM] -= leak
    elif coupled:
        n[SUM, U] = 1 / load.rs
        k[SUM, SUM] -= 1 / load.rs
        if has_cap_state:
            k[SUM, CAP] -= 1 / load.rs
    if az:
        k[SUM, SUM] -= 1 / R_AZ
        k[SUM, OUT] += 1 / R_AZ

    # OUT node, held at its rail when clamped
    if clamped:
        m[SUM, OUT] = 0.0
        m[OUT, OUT] = 1.0
    else:
        m[OUT, SUM] = -circuit.cf
        m[OUT, OUT] = circuit.c_out + circuit.cf
        k[OUT, SUM] -= gm
        if az:
            k[OUT, OUT] -= 1 / R_AZ
            k[OUT, SUM] += 1 / R_AZ
        else:
            n[OUT, STORED] = gm

    # electrode capacitor behind its series resistance, tied to VCM when parked
    if has_cap_state:
        m[CAP, CAP] = load.cp
        n[CAP, U] = 1 / load.rs
        k[CAP, CAP] = -1 / load.rs - leak
        if connected:
            k[CAP, SUM] = -1 / load.rs
    else:
        m[CAP, CAP] = 1.0
    return m, k, n


def discrete(m, k, n, step):
    """Exact update over one sub-step with the inputs held: x' = Phi x + Gamma w."""
    a = np.linalg.solve(m, k)
    b = np.linalg.solve(m, n)
    augmented = np.zeros((STATES + INPUTS, STATES + INPUTS))
    augmented[:STATES, :STATES] = a
    augmented[:STATES, STATES:] = b
    return expm(augmented * step)[:STATES, :]


def flip(circuit, c_sum, state):
    """Swap Cf's plates: each node keeps its own charge and takes the other plate's."""
    s, o = state[:, SUM], state[:, OUT]
    plate = circuit.cf * (s - o)
    rhs_sum = c_sum * s - plate
    rhs_out = circuit.c_out * o + plate
    a, b, d = c_sum + circuit.cf, -circuit.cf, circuit.c_out + circuit.cf
    det = a * d - b * b
    state[:, SUM] = (d * rhs_sum - b * rhs_out) / det
    state[:, OUT] = (a * rhs_out - b * rhs_sum) / det


@dataclass
class Lane:
    remedy: Remedy
    electrode: str
    load: Load
    mode: int


@dataclass
class Result:
    lane: Lane
    count: int
    ideal: float
    ovr: bool


def run(lanes, circuit, substeps=MIN_SUBSTEPS, progress=print, trace=None):
    """Convert every lane over one window and its extension, side by side."""
    if not isinstance(substeps, int) or substeps < MIN_SUBSTEPS or substeps % 2:
        raise ValueError(f"substeps must be an even integer of {MIN_SUBSTEPS} or more, got {substeps!r}")
    if not lanes:
        raise ValueError("no lanes to run")
    count = len(lanes)
    step = TCLK / substeps
    clocks = logic.CLOCKS_PER_PERIOD
    modes = np.array([lane.mode for lane in lanes])
    index = np.arange(count)

    # discrete networks of every lane and configuration
    updates = np.zeros((count, 5, STATES, STATES + INPUTS))
    c_flip = np.zeros(count)
    for i, lane in enumerate(lanes):
        for configuration in range(5):
            updates[i, configuration] = discrete(*network(circuit, lane.load, lane.remedy, configuration), step)
        c_flip[i] = circuit.c_sum + lane.remedy.c_extra + (lane.load.cp if on_sum(lane.load, lane.remedy, True) else 0.0)

    # lane settings
    boost_time = np.array([lane.remedy.boost_time for lane in lanes])
    quiet = np.array([lane.remedy.quiet_before_flip for lane in lanes])
    buffered = np.array([lane.remedy.buffered for lane in lanes])
    dc = np.array([lane.remedy.dc for lane in lanes])
    buffer_current = np.array([AMPLITUDE / (lane.load.impedance() + lane.remedy.zin) if lane.remedy.buffered else 0j
                               for lane in lanes])
    low, high = OUT_SWING[0] - 0.85, OUT_SWING[1] - 0.85

    # steady electrode with SUM at VCM when AZ starts
    start = -AZ_CLOCKS * TCLK
    state = np.zeros((count, STATES))
    state[:, CAP] = [lane.load.cap_voltage(AMPLITUDE, start) if lane.load.rs > 0 and lane.load.cp > 0 else 0.0
                     for lane in lanes]
    last_flip = np.full(count, -np.inf)

    counter = np.zeros(count, dtype=np.int64)
    run_length = np.zeros(count, dtype=np.int64)
    ovr = np.zeros(count, dtype=bool)
    decision = np.zeros(count, dtype=bool)
    up = decision.copy()
    last_weight = np.where(modes == 0, logic.phi(clocks - 1, 0), logic.phi(clocks - 1, 1)).astype(np.int64)
    extension = logic.Extension(count, 0)
    previous = None
    inputs = np.zeros((count, INPUTS))

    for k in range(-AZ_CLOCKS, clocks + logic.EXTENSION_CLOCKS):
        az = k < 0
        window = 0 <= k < clocks
        clock = k - clocks
        if k % 32 == 0 or k == -AZ_CLOCKS:
            progress(f"  clock {k} of {clocks + logic.EXTENSION_CLOCKS}, {count} lanes")

        # hold Cos as AZ ends
        # Cos holds VCM - SUM, and its bottom plate then goes from SUM to VCM, so the amplifier's
        # positive input stands at VCM - (SUM - VCM): SUM's own offset is cancelled only when SUM
        # carried nothing but the amplifier's offset.
        if k == 0:
            inputs[:, STORED] = -state[:, SUM]

        # flip edge
        if az:
            weight = np.ones(count, dtype=np.int64)
        elif window:
            weight = np.where(modes == 0, logic.phi(k, 0), logic.phi(k, 1)).astype(np.int64)
        else:
            weight = logic.extension_phi(last_weight, clock)
        if previous is not None:
            edge = weight != previous
            if np.any(edge):
                flipped = state[edge]
                flip(circuit, c_flip[edge], flipped)
                flipped[:, OUT] = np.clip(flipped[:, OUT], low, high)
                state[edge] = flipped
                last_flip[edge] = k * TCLK
        previous = weight

        # packet of this clock
        if az:
            packet = np.zeros(count)
        elif window:
            next_weight = np.where(modes == 0, logic.phi(k + 1, 0), logic.phi(k + 1, 1)) if k + 1 < clocks else weight
            silent = quiet & (next_weight != weight)
            packet = np.where(silent, 0.0, np.where(up, IREF, -IREF))
            counter += np.where(silent, 0, weight - 2 * weight * up)
        else:
            unit = np.where(extension.small_range, SMALL_IREF, IREF)
            flowing = extension.kind != logic.QUIET
            going_up = logic.packet_is_up(extension.steer, weight)
            packet = np.where(flowing, np.where(going_up, unit, -unit), 0.0)

        for j in range(substeps):
            t = k * TCLK + (j + 0.5) * step

            # excitation and the currents handed to SUM
            sine, cosine = math.sin(OMEGA * t), math.cos(OMEGA * t)
            inputs[:, U] = AMPLITUDE * sine
            inputs[:, DU] = AMPLITUDE * OMEGA * cosine
            handed = (buffer_current.real * sine + buffer_current.imag * cosine + dc) * buffered
            inputs[:, I_IN] = packet + (0.0 if az else handed)

            # configuration of each lane
            if az:
                boosted = (t > -boost_time)
                configuration = np.where(boosted, AZ_BOOSTED, AZ)
            else:
                configuration = np.where(t - last_flip < boost_time, BOOSTED, NORMAL)

            # exact linear update, then OUT held at its rail where it would pass it
            joined = np.concatenate([state, inputs], axis=1)
            moved = np.matmul(updates[index, configuration], joined[:, :, None])[:, :, 0]
            outside = (moved[:, OUT] < low) | (moved[:, OUT] > high)
            if np.any(outside):
                held = joined[outside]
                held[:, OUT] = np.clip(held[:, OUT], low, high)
                moved[outside] = np.matmul(updates[outside, CLAMPED], held[:, :, None])[:, :, 0]
                moved[outside, OUT] = held[:, OUT]
            state = moved

            # comparator strobe half a clock in
            if j == substeps // 2 - 1:
                decision = state[:, OUT] > 0.0
                if trace is not None:
                    trace.append((k, state[:, SUM].copy(), state[:, OUT].copy(), packet.copy()))

        # run of equal decisions, then the next packet
        if az:
            up = decision.copy()
        elif window:
            same = decision == up
            run_length = (run_length + 1) * same + ~same if k > 0 else np.ones(count, dtype=np.int64)
            ovr |= run_length >= logic.OVR_RUN
            up = decision.copy()
        elif clock < logic.EXTENSION_CLOCKS - 1:
            extension.edge(logic.residue_sign(decision, weight))

    # publish
    value, unresolved = extension.finish(counter, logic.residue_sign(decision, weight))
    counts, saturated = logic.publish(value, np.zeros(count, dtype=np.int64))
    flags = ovr | unresolved | saturated
    return [Result(lane, int(counts[i]), ideal_count(lane.load, lane.mode), bool(flags[i]))
            for i, lane in enumerate(lanes)]


def table(results):
    lines = [f"{'remedy':<16} {'electrode':<21} {'mode':<5} {'count':>6} {'ideal':>8} {'error':>7} {'OVR':>4}"]
    for result in results:
        lane = result.lane
        error = result.count - result.ideal
        lines.append(f"{lane.remedy.name:<16} {lane.electrode:<21} {'I' if lane.mode == 0 else 'Q':<5} "
                     f"{result.count:>6d} {result.ideal:>8.2f} {error:>+7.2f} {'high' if result.ovr else 'low':>4}")
    return "\n".join(lines)


def passing(results, limit=2.0):
    """Remedies whose every electrode and mode reads within limit counts with OVR low."""
    names = []
    for name in dict.fromkeys(result.lane.remedy.name for result in results):
        own = [result for result in results if result.lane.remedy.name == name]
        if all(abs(result.count - result.ideal) <= limit and not result.ovr for result in own):
            names.append(name)
    return names


def main(argv=None):
    circuit = tt_circuit()
    known_remedies = remedies(circuit)
    known_electrodes = electrodes()
    parser = argparse.ArgumentParser(description="behavioural loop of the capacitive-electrode remedies")
    parser.add_argument("--remedy", action="append", choices=list(known_remedies),
                        help="remedy to run (repeat for more; all by default)")
    parser.add_argument("--electrode", action="append", choices=list(known_electrodes),
                        help="electrode to run (repeat for more; all by default)")
    parser.add_argument("--mode", type=int, choices=(0, 1), action="append", help="0 real, 1 imaginary (both by default)")
    parser.add_argument("--substeps", type=int, default=MIN_SUBSTEPS, help=f"sub-steps a clock, even, {MIN_SUBSTEPS} or more")
    args = parser.parse_args(argv)
    if args.substeps < MIN_SUBSTEPS or args.substeps % 2:
        parser.error(f"--substeps must be even and {MIN_SUBSTEPS} or more")

    # lanes in table order
    lanes = [Lane(known_remedies[name], electrode, known_electrodes[electrode], mode)
             for name in (args.remedy or known_remedies)
             for electrode in (args.electrode or known_electrodes)
             for mode in (args.mode or (0, 1))]
    print(f"behavioural loop: {len(lanes)} lanes, {args.substeps} sub-steps a clock, tt block figures "
          f"(Cf {circuit.cf * 1e12:.2f} pF, C_sum {circuit.c_sum * 1e12:.3f} pF, C_out {circuit.c_out * 1e12:.3f} pF, "
          f"Gm {circuit.gm * 1e6:.2f} uS), 12 mV at 390.625 Hz in steady state, one period")
    began = time.process_time()
    results = run(lanes, circuit, args.substeps, progress=lambda text: print(text, flush=True))
    print(table(results))
    met = passing(results)
    print(f"within 2 counts with OVR low on every electrode and mode: {', '.join(met) if met else 'none'}")
    print(f"CPU time {time.process_time() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
