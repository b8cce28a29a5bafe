# Ideal counts and phasors

import math
from pathlib import Path

import numpy as np
import pytest

from model import ideal


def sampled(amplitude, phase_deg, periods=2, offset=0.0, n=4096):
    t = np.linspace(0.0, periods / ideal.F_EXC, n)
    w = 2 * math.pi * ideal.F_EXC
    return t, amplitude * np.sin(w * t + math.radians(phase_deg)) + offset


def test_resistor_count_is_the_specification_figure():
    count = ideal.ideal_count(ideal.load_current(12e-3, 200e3))
    assert count.real == pytest.approx(195.57, abs=0.01)
    assert count.imag == pytest.approx(0.0, abs=1e-9)


def test_series_parallel_counts_and_sign():
    z = ideal.series_parallel(500e3, 10e6, 2e-9)
    count = ideal.ideal_count(ideal.load_current(12e-3, z))
    assert count.real == pytest.approx(66.70, abs=0.01)
    assert count.imag == pytest.approx(26.94, abs=0.01)


def test_capacitive_electrode_counts():
    z = ideal.series_capacitor(4.7e3, 47e-12)
    count = ideal.ideal_count(ideal.load_current(0.4, z))
    assert count.real == pytest.approx(0.08, abs=0.01)
    assert count.imag == pytest.approx(150.40, abs=0.01)


def test_count_scales_with_periods_and_range():
    current = 60e-9
    assert ideal.ideal_count(current, nper=4).real == pytest.approx(4 * 195.57, abs=0.05)
    assert ideal.ideal_count(current, iref=12.5e-9).real == pytest.approx(4 * 195.57, abs=0.05)


def test_phasor_of_known_sinusoids():
    t, x = sampled(60e-9, 0.0)
    assert ideal.phasor(t, x) == pytest.approx(complex(60e-9, 0), abs=1e-12)
    t, x = sampled(60e-9, 30.0, offset=5e-9)
    expected = 60e-9 * complex(math.cos(math.radians(30)), math.sin(math.radians(30)))
    assert ideal.phasor(t, x) == pytest.approx(expected, abs=1e-12)


def test_phasor_leading_current_has_positive_imaginary_part():
    t, x = sampled(1.0, 90.0)
    result = ideal.phasor(t, x)
    assert result.imag == pytest.approx(1.0, abs=1e-9)
    assert result.real == pytest.approx(0.0, abs=1e-9)
    t, x = sampled(1.0, -90.0)
    assert ideal.phasor(t, x).imag == pytest.approx(-1.0, abs=1e-9)


def test_phasor_of_double_frequency_is_zero():
    t = np.linspace(0.0, 1 / ideal.F_EXC, 2048)
    x = np.sin(2 * 2 * math.pi * ideal.F_EXC * t)
    assert abs(ideal.phasor(t, x)) < 1e-9


def test_steady_state_voltage_follows_the_phasor():
    # one quarter period after phase 0 the sine part is at its peak
    w = 2 * math.pi * ideal.F_EXC
    zp = 10e6 / (1 + 1j * w * 10e6 * 2e-9)
    vc = 12e-3 * zp / (500e3 + zp)
    t0 = 1e-4
    at_zero = ideal.steady_state_cap_voltage(12e-3, 500e3, 10e6, 2e-9, t0, t0)
    at_quarter = ideal.steady_state_cap_voltage(12e-3, 500e3, 10e6, 2e-9, t0 + 0.25 / ideal.F_EXC, t0)
    assert at_zero == pytest.approx(vc.imag, rel=1e-9)
    assert at_quarter == pytest.approx(vc.real, rel=1e-9)
    assert at_zero < 0


@pytest.mark.parametrize(
    "t, x",
    [
        (np.linspace(0, 1 / ideal.F_EXC, 100), np.zeros(99)),
        (np.linspace(0, 1 / ideal.F_EXC, 4), np.zeros(4)),
        (np.linspace(0, 1.5 / ideal.F_EXC, 100), np.zeros(100)),
        (np.linspace(0, 1 / ideal.F_EXC, 100), np.full(100, np.nan)),
        (np.linspace(1 / ideal.F_EXC, 0, 100), np.zeros(100)),
    ],
)
def test_phasor_rejects_garbled_input(t, x):
    with pytest.raises(ValueError):
        ideal.phasor(t, x)


def test_bad_settings_are_refused():
    with pytest.raises(ValueError):
        ideal.ideal_count(60e-9, nper=2)
    with pytest.raises(ValueError):
        ideal.ideal_count(60e-9, iref=0)
    with pytest.raises(ValueError):
        ideal.load_current(12e-3, 0)


def test_committed_initial_conditions_match_the_generator(tmp_path):
    # the channel benches put phase 0 of the first window at 155 us
    out = tmp_path / "rc_ic.inc"
    ideal.write_rc_ic(str(out), 12e-3, 500e3, 10e6, 2e-9, 155e-6, "xe", "in")
    committed = (Path(__file__).resolve().parent.parent / "benches" / "rc_ic.inc").read_text()
    assert out.read_text() == committed
