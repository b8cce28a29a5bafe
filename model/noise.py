"""Noise estimate"""

import math

import numpy as np

from model import frontend, logic

BOLTZMANN = 1.380649e-23


def density(blocks, f):
    """Input-referred density at SUM, V/rtHz, log-log between the table's points.

    Below the table the first segment's slope continues (1/f noise), above it
    the last value holds (white).
    """
    return frontend.density(blocks.noise, "vn", f, floor=1e-30)


def draw(blocks, steps, step_time, rng, realizations=1):
    """Seeded noise samples at SUM, shape (realizations, steps), an estimate.

    ngspice has no periodic noise analysis and its devices are silent in a
    transient, so the samples are white Gaussian draws from the seeded
    generator, shaped to the .noise density up to the sub-step's Nyquist
    frequency. trnoise is never used.
    """
    return shaped(lambda f: density(blocks, f), steps, step_time, rng, realizations)


def shaped(spectral, steps, step_time, rng, realizations=1):
    """White Gaussian draws shaped to the density spectral(f), shape (realizations, steps)."""
    size = int(steps)
    white = rng.standard_normal((realizations, size))
    frequency = np.fft.rfftfreq(size, step_time)
    scale = spectral(frequency) * math.sqrt(0.5 / step_time)

    # drop the mean, which whole periods cancel anyway
    scale[0] = 0.0
    return np.fft.irfft(np.fft.rfft(white, axis=1) * scale, n=size, axis=1)


def ktc_draw(blocks, rng, lanes):
    """Offset left on Cos and voltage left on Cf by their resets, one draw a lane."""
    cos = rng.standard_normal(lanes) * blocks.ktc["cos"]
    cf_reset = rng.standard_normal(lanes) * blocks.ktc["cf_reset"]
    return cos, cf_reset


def ktc(capacitance, temp_c):
    """kT/C noise voltage, V rms."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def estimate(blocks, load, nper=64, mode=0, range_=0, substeps=20):
    """Estimated count noise of one window, counts rms, with its parts.

    ngspice has no periodic noise analysis, so this is an estimate from the
    OTA's input-referred density at SUM (.noise in the integrating connection),
    weighted by the flip, plus the kT/C of Cos and of the Cf reset.

    The OTA part is (1/Q) sqrt(integral of S(f) |Y(f)|^2 |PHI(f)|^2 df), where
    PHI is the spectrum of the window's phi and Y the admittance that the noise
    at SUM sees (the load, with r_input in series, or the buffer's c_out). The
    buffer's output current noise enters with Y = 1, and its amplifier's
    voltage noise at IN with Y = gain / (Z + Zin). A constant on SUM gives no
    weighted charge over whole periods, so the kT/C of Cos enters only through
    the decisions; the Cf reset leaves its charge as a start error.
    """
    logic.check_nper(nper)
    charge = blocks.iref_of(range_) * blocks.tclk
    step_time = blocks.tclk / substeps
    clocks = logic.CLOCKS_PER_PERIOD * nper

    # spectrum of phi, zero-padded to resolve the excitation frequency
    weights = np.repeat(logic.phi(np.arange(clocks), mode), substeps).astype(float)
    padded = 4 * weights.size
    spectrum = np.fft.rfft(weights, n=padded) * step_time
    frequency = np.fft.rfftfreq(padded, step_time)
    spacing = frequency[1]

    # admittance that the OTA's noise at SUM drives: the electrode, or c_out behind the buffer
    positive = frequency > 0
    f = frequency[positive]
    weight = np.abs(spectrum[positive]) ** 2
    buffer = blocks.front_end
    if buffer is None:
        admittance = 1 / (load.impedance(f) + blocks.r_input_real)
    else:
        admittance = 2j * math.pi * f * buffer.c_out
    ota = math.sqrt(np.sum(density(blocks, f) ** 2 * np.abs(admittance) ** 2 * weight) * spacing) / charge

    # The buffer's output noise enters SUM undivided, and its amplifier's noise at IN drives the electrode
    parts = {"ota": ota, "buffer_current": 0.0, "buffer_voltage": 0.0}
    if buffer is not None:
        current = frontend.density(buffer.noise_out, "in", f)
        parts["buffer_current"] = math.sqrt(np.sum(current ** 2 * weight) * spacing) / charge
        through = buffer.gain / (load.impedance(f) + buffer.zin(f))
        voltage = frontend.density(buffer.noise_in, "vn", f)
        parts["buffer_voltage"] = math.sqrt(np.sum(voltage ** 2 * np.abs(through) ** 2 * weight) * spacing) / charge
    cf_reset = blocks.cf * blocks.ktc["cf_reset"] / charge
    total = math.sqrt(sum(value ** 2 for value in parts.values()) + cf_reset ** 2)
    return {"total": total, **parts, "cf_reset": cf_reset, "cos": 0.0, "bandwidth_hz": 0.5 / step_time}
