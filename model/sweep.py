"""Sweeps of the model"""

import itertools
import math

import numpy as np

from model import channel, loads, logic, noise

ELECTRODE = 200e3
EXCITATION = 12e-3
LOWEST = 40e-12
HIGHEST = 60e-9
DENSE = (0.1e-9, 3e-9)
DENSE_STEP = 1e-12
TRIM_RESIDUAL = 0.0025
DRIFT_LIMIT = 0.03e-3
# Three sigma of the comparator's preamplifier pair (2 mV sigma by its area).
# A constant comparator offset cancels over whole periods but shifts the end residue.
CMP_OFFSET_ADVERSE = 6e-3
NOISE_SEED = 1
# The buffer's output DC left after its auto-zero, at its row's limit
BUFFER_DC = 0.5e-9
FLOOR_COUNTS = 2.0
READING = 0.01


def sweep_currents(dense_step=DENSE_STEP, points=61):
    """40 pA to 60 nA on a log grid, dense and linear from 0.1 to 3 nA."""
    sparse = np.geomspace(LOWEST, HIGHEST, points)
    dense = np.arange(DENSE[0], DENSE[1] + dense_step / 2, dense_step)
    return np.unique(np.round(np.concatenate([sparse, dense]), 15))


def error_ratio(count, ideal):
    """|count - ideal| / max(2 counts, 1% of ideal)."""
    ideal = np.asarray(ideal, dtype=float)
    return np.abs(np.asarray(count) - ideal) / np.maximum(FLOOR_COUNTS, READING * np.abs(ideal))


def worst(ratios):
    """Index of the largest ratio; the first one on a tie."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError("ratios must be a non-empty set of finite numbers")
    return int(np.argmax(ratios))


def count_error(blocks, currents=None, amplitude=EXCITATION, trim_residual=TRIM_RESIDUAL,
                drift=DRIFT_LIMIT, cmp_offset=CMP_OFFSET_ADVERSE, seed=NOISE_SEED, nper=64,
                rvcm=100.0, trim=None, progress=None):
    """Worst |count - ideal| / max(2 counts, 1% of ideal) over the input currents.

    Each current is the excitation amplitude across a resistor of amplitude /
    current, 200 kOhm at 60 nA to 300 MOhm at 40 pA for 12 mV. Every
    combination of signs of the trim residual, the offset drift, the
    comparator offset and, behind a buffer, its output DC is converted, and
    the worst stands. The noise comes from
    one fixed seed. TRIM is found as at test unless given. Returns (ratio,
    worst current, table).
    """
    currents = sweep_currents() if currents is None else np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size == 0 or np.any(currents <= 0):
        raise ValueError("currents must be a non-empty list of positive amplitudes")
    if not amplitude > 0:
        raise ValueError(f"the excitation amplitude must be positive, got {amplitude!r}")
    if trim is None:
        trim = channel.trim_code(blocks, rvcm=rvcm)

    # every sign of every adverse term, side by side
    sizes = {"trim_residual": trim_residual, "drift": drift, "cmp_offset": cmp_offset}
    if blocks.front_end is not None:
        sizes["buffer_dc"] = BUFFER_DC
    signs = list(itertools.product((1, -1), repeat=len(sizes)))
    electrodes = [loads.Load.resistor(amplitude / current) for current in currents]
    adverse = {name: np.repeat([row[index] for row in signs], currents.size) * size
               for index, (name, size) in enumerate(sizes.items())}
    if progress:
        progress(f"count error: {currents.size} currents x {len(signs)} sign sets at {1e3 * amplitude:g} mV, "
                 f"TRIM = {trim}")

    # Every sign set of one current sees the same noise draw, so that the worst sign is the
    # deterministic terms' and not the luckiest draw.
    realization = np.tile(np.arange(currents.size) % channel.NOISE_REALIZATIONS, len(signs))
    result = channel.convert(blocks, electrodes * len(signs), amplitude, nper=nper, trim=trim, seed=seed,
                             adverse=adverse, rvcm=rvcm, realization=realization)
    ratios = error_ratio(result.count, result.ideal.real).reshape(len(signs), currents.size)
    counts = np.asarray(result.count).reshape(len(signs), currents.size)
    ideals = result.ideal.real[: currents.size]

    # worst sign set at each current
    table = []
    for index, current in enumerate(currents):
        binding = worst(ratios[:, index])
        table.append({
            "current": float(current), "resistance": electrodes[index].rs, "ideal": float(ideals[index]),
            "count": int(counts[binding, index]), "ratio": float(ratios[binding, index]),
            "signs": dict(zip(sizes, signs[binding])),
        })
    top = worst([row["ratio"] for row in table])
    return table[top]["ratio"], table[top]["current"], table


def count_noise(blocks, impedances, nper=64):
    """Estimated count noise over a window against the electrode's resistance, counts rms."""
    return np.array([noise.estimate(blocks, loads.Load.resistor(float(value)), nper=nper)["total"]
                     for value in impedances])


def rc_magnitude_error(blocks, rvcm=100.0, trim=None):
    """Error of |Z| from one real and one imaginary window, steady excitation, percent."""
    load = loads.Load.series_parallel(500e3, 10e6, 2e-9)
    trim = channel.trim_code(blocks, rvcm=rvcm) if trim is None else trim
    real = channel.convert(blocks, load, 12e-3, mode=0, trim=trim, excitation="steady", rvcm=rvcm)
    imaginary = channel.convert(blocks, load, 12e-3, mode=1, trim=trim, excitation="steady", rvcm=rvcm)
    measured = abs(complex(real.count, imaginary.count))
    exact = abs(real.ideal)
    return 100 * abs(measured / exact - 1)


def first_window_error(blocks, taus, nper=1, rs=500e3, rp=10e6, amplitude=12e-3, rvcm=100.0):
    """First real window after wake-up with the excitation following SYNC, against
    the load's time constant, for Rs + (Rp || Cp) with Cp set by tau.

    Each row gives the error of the electrode's weighted charge (no residue)
    and of the published count, against the ideal count, in percent.
    """
    logic.check_nper(nper)
    taus = np.asarray(taus, dtype=float)
    if taus.ndim != 1 or taus.size == 0 or np.any(taus <= 0):
        raise ValueError("taus must be a non-empty list of positive time constants")
    parallel = rs * rp / (rs + rp)
    family = [loads.Load.series_parallel(rs, rp, tau / parallel) for tau in taus]
    first = channel.convert(blocks, family, amplitude, nper=nper, excitation="sync", rvcm=rvcm)
    rows = []
    for index, tau in enumerate(taus):
        ideal = first.ideal[index].real
        rows.append({
            "tau": float(tau), "cp": family[index].cp, "ideal": float(ideal),
            "charge_error_pct": 100 * (first.charge[index] / ideal - 1),
            "count": int(first.count[index]),
            "count_error_pct": 100 * (first.count[index] / ideal - 1),
        })
    return rows


def extension_leftover(blocks, current, phases, mode=0, nper=1, range_=0):
    """Phi-weighted charge, in counts, that a current I sin(omega t + phase) puts on Cf from the window's end to the last strobe.

    Clock n of the extension has the flip w (-1)^n, with w that of the
    window's last clock, and the last strobe falls half way through clock 24.
    The estimate of the residue carries this charge into the count.
    """
    logic.check_nper(nper)
    phases = np.asarray(phases, dtype=float)
    period = blocks.tclk
    omega = 2 * math.pi / (logic.CLOCKS_PER_PERIOD * period)
    last = int(logic.phi(logic.CLOCKS_PER_PERIOD * nper - 1, mode))

    # integral of the sine over each clock, the last one to its strobe
    starts = np.arange(logic.EXTENSION_CLOCKS) * period
    ends = starts + period
    ends[-1] = starts[-1] + period / 2
    weights = logic.extension_phi(last, np.arange(logic.EXTENSION_CLOCKS))
    angle = phases[:, None]
    charge = current * (np.cos(omega * starts + angle) - np.cos(omega * ends + angle)) / omega
    return (charge * weights).sum(axis=1) / (blocks.iref_of(range_) * period)
