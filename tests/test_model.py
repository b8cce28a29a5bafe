# Channel model

import itertools
import json
import math
import warnings

import numpy as np
import pytest

from model import blocks, channel, frontend, ideal, logic, noise, sweep
from model.loads import Load

RESISTOR = Load.resistor(200e3)
RC = Load.series_parallel(500e3, 10e6, 2e-9)
ELECTRODE_C = Load.capacitor(47e-12, rs=4.7e3)

# The extension resolves an ideal loop's residue to 1/16 count on the 50 nA
# range and 1/4 count on the 12.5 nA range, and COUNT rounds to the nearest
# count. A load whose current is not zero at the window's end adds half a
# clock of it, up to 0.6 count at 60 nA.
RESOLUTION = 1 / 16
RESOLUTION_LOW = 1 / 4
RESIDUE = 0.5 + RESOLUTION
LEAD_RESIDUE = 0.5 + RESOLUTION + 0.65


def ideal_convert(load, amplitude, **options):
    options.setdefault("rvcm", 0.0)
    return channel.convert(blocks.ideal(), load, amplitude, **options)


# ideal loop, known answers

def test_ideal_loop_on_a_resistor():
    print("converting 200 kOhm at 12 mV with ideal blocks")
    result = ideal_convert(RESISTOR, 12e-3)
    assert result.ideal.real == pytest.approx(195.57, abs=0.01)
    assert result.count == 196
    assert abs(result.value / 16 - 195.57) <= RESOLUTION
    assert result.charge == pytest.approx(195.57, abs=0.01)
    assert not result.ovr and not result.unresolved


@pytest.mark.parametrize("range_, top, resolution", [(0, 12e-3, RESOLUTION), (1, 3e-3, RESOLUTION_LOW)])
def test_extension_resolves_every_residue_of_an_ideal_loop(range_, top, resolution):
    # The excitation keeps running through the extension, and the flips every clock cancel
    # its charge in pairs but for a few thousandths of a count.
    print(f"converting 400 amplitudes up to {1e3 * top:g} mV on range {range_}")
    amplitudes = np.linspace(1e-5, top, 400)
    result = ideal_convert(RESISTOR, amplitudes, range_=range_)
    residues = result.charge - result.counter
    assert residues.min() < -1.2 and residues.max() > 1.2
    error = result.value / 16 - result.charge
    assert np.abs(error).max() <= resolution + 0.005
    assert abs(error.mean()) < 0.02
    assert not np.any(result.ovr)


@pytest.mark.parametrize("amplitude", [0.5e-3, 3e-3, 7e-3, 12e-3])
def test_imaginary_count_of_a_resistor_reads_zero(amplitude):
    print(f"converting 200 kOhm in quadrature at {1e3 * amplitude:g} mV")
    assert ideal_convert(RESISTOR, amplitude, mode=1).count == 0
    assert ideal_convert(RESISTOR, amplitude / 4, mode=1, range_=1).count == 0


def test_small_range_carries_no_bias():
    print("converting 300 small currents on the 12.5 nA range")
    amplitudes = np.linspace(0.02e-3, 2e-3, 300)
    result = ideal_convert(RESISTOR, amplitudes, range_=1, nper=4)
    error = result.count - result.ideal.real
    assert abs(error.mean()) < 0.05
    assert np.abs(error).max() <= 0.5 + RESOLUTION_LOW


def test_half_clock_of_a_capacitive_current():
    # 60 nA peaks at the window's end in quadrature, and every strobe of the extension
    # sees its first half clock: 60 nA x 5 us is 0.6 count.
    print("converting a pure 2.037 nF in steady state, both modes")
    capacitor = Load.capacitor(2.037e-9)
    imaginary = ideal_convert(capacitor, 12e-3, mode=1, excitation="steady")
    assert imaginary.value / 16 - imaginary.charge == pytest.approx(0.6, abs=0.1)
    real = ideal_convert(capacitor, 12e-3, mode=0, excitation="steady")
    assert real.value / 16 - real.charge == pytest.approx(-0.6, abs=0.1)


def test_negative_current_gives_a_negative_count():
    print("converting 200 kOhm with the excitation inverted")
    result = ideal_convert(RESISTOR, 12e-3, phase=math.pi)
    assert abs(result.count + 195.57) <= RESIDUE


def test_quadrature_of_a_resistor_is_about_zero():
    print("converting 200 kOhm in quadrature")
    result = ideal_convert(RESISTOR, 12e-3, mode=1)
    assert result.count == 0
    assert abs(result.charge) < 0.01


@pytest.mark.parametrize("mode, expected", [(0, 66.70), (1, 26.94)])
def test_ideal_loop_on_the_series_parallel_load(mode, expected):
    print(f"converting 500 kOhm + (10 MOhm || 2 nF) in steady state, mode {mode}")
    result = ideal_convert(RC, 12e-3, mode=mode, excitation="steady")
    assert abs(result.count - expected) <= LEAD_RESIDUE
    assert result.charge == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("mode, expected", [(0, 0.08), (1, 150.40)])
def test_ideal_loop_on_a_capacitive_electrode(mode, expected):
    print(f"converting 4.7 kOhm + 47 pF at 0.4 V, mode {mode}")
    result = ideal_convert(ELECTRODE_C, 0.4, mode=mode, excitation="steady")
    assert abs(result.count - expected) <= LEAD_RESIDUE
    assert result.charge == pytest.approx(expected, abs=0.1)


def test_count_scales_with_periods_and_range():
    print("converting over 4 periods, and on the 12.5 nA range")
    four = ideal_convert(RESISTOR, 12e-3, nper=4)
    assert abs(four.count - 4 * 195.57) <= RESIDUE
    low = ideal_convert(RESISTOR, 2e-3, range_=1)
    assert low.ideal.real == pytest.approx(4 * 195.57 / 6, abs=0.01)
    assert abs(low.count - low.ideal.real) <= RESIDUE


def test_gross_overrange_sets_ovr():
    print("converting 60 nA on the 12.5 nA range")
    assert ideal_convert(RESISTOR, 12e-3, range_=1).ovr


# error terms, each with its own known answer

def test_packet_step_above_the_input_step_raises_the_charge():
    print("r_packet 2 kOhm above r_input on 200 kOhm")
    figures = blocks.ideal(r_packet=27e3, r_input=25e3)
    result = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0)
    assert result.charge / 195.57 - 1 == pytest.approx(2e3 / 200e3, rel=0.1)

    figures = blocks.ideal(r_packet=25e3, r_input=27e3)
    result = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0)
    assert result.charge / 195.57 - 1 == pytest.approx(-2e3 / 200e3, rel=0.1)


def test_vcm_source_resistance_lowers_the_charge():
    print("VCM through 2 kOhm on 200 kOhm")
    result = ideal_convert(RESISTOR, 12e-3, rvcm=2e3)
    assert result.charge / 195.57 - 1 == pytest.approx(-2e3 / 202e3, rel=0.1)


def test_out_coupling_on_sum_raises_the_count():
    # SUM following OUT, against the OTA's own -1/A, adds electrode current in both halves
    print("SUM following OUT by 1e-3")
    plain = channel.convert(blocks.ideal(), RESISTOR, 12e-3, rvcm=0.0)
    coupled = channel.convert(blocks.ideal(sum_per_out={"p0": 1e-3, "p1": 1e-3}), RESISTOR, 12e-3, rvcm=0.0)
    assert coupled.charge > plain.charge + 1.0


def test_finite_gain_lowers_the_count():
    print("OTA gain of 60 dB")
    figures = blocks.ideal(gain_out={"out": [0.0, 1.8], "gain": [1000.0, 1000.0]})
    result = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0)
    loss = 1 - result.charge / 195.57
    assert 0.01 < loss < 0.04


def test_drift_over_the_window_moves_the_count_by_its_budget():
    # A ramp of D over 64 periods on SUM gives T D / (4 R) of weighted charge over
    # 64 periods, and a sixteenth of that over 4.
    print("offset drift of 0.48 mV over 64 periods, 4-period window")
    figures = blocks.ideal()
    result = channel.convert(figures, RESISTOR, 1e-3, nper=4, rvcm=0.0, adverse={"drift": [0.0, 0.48e-3]})
    expected = 256 * 10e-6 * 0.48e-3 / (4 * 200e3) / (50e-9 * 10e-6) / 16
    assert result.charge[1] - result.charge[0] == pytest.approx(expected, rel=0.05)


def test_simulator_gmin_drifts_the_held_node():
    # 1 pS across junctions at 0.95 V and 0.85 V leaks 0.1 pA into 2.15 pF
    print("held node with the simulator's default gmin")
    figures = blocks.ideal(vdd=1.8, vcm=0.85)
    leaky = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0, gmin=1e-12)
    drift = 0.1e-12 / 2.15e-12 * 64 * 256 * 10e-6
    ramp = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0, adverse={"drift": drift})
    assert leaky.charge == pytest.approx(ramp.charge, abs=1e-6)
    assert leaky.charge - 195.57 == pytest.approx(0.78, abs=0.05)
    balanced = channel.convert(blocks.ideal(vdd=1.7, vcm=0.85), RESISTOR, 12e-3, rvcm=0.0, gmin=1e-12)
    assert balanced.charge == pytest.approx(195.57, abs=0.01)


# published count

@pytest.mark.parametrize("counter, full, small, last, end, range_, value", [
    (100, 0, 2, 1, 1, 0, 1607),
    (100, 0, 3, 1, 1, 0, 1611),
    (-100, 0, -2, -1, -1, 0, -1607),
    (-100, 0, -3, -1, -1, 0, -1611),
    (48, 1, 0, 1, -1, 0, 781),
    (50, 1, -1, -1, 1, 1, 812),
    (50, 0, 1, 1, -1, 1, 804),
    (16384, 5, 6, 1, 1, 0, 262247),
    (-16384, -5, -6, -1, -1, 0, -262247),
])
def test_value_in_sixteenths(counter, full, small, last, end, range_, value):
    assert logic.sixteenths(counter, full, small, last, end, range_) == value


@pytest.mark.parametrize("value, trim, expected", [
    (1607, 0, 100),
    (1611, 0, 101),
    (-1607, 0, -100),
    (-1611, 0, -101),
    (781, 41, 49),
    (1607, -41, 99),
    (812, 0, 51),
    (804, 0, 50),
    (262247, 255, 17411),
    (-262247, 255, -17411),
    (262247, -256, 15366),
    (-1, 0, 0),
    (-9, 0, -1),
    (7, 0, 0),
    (9, 0, 1),
])
def test_publish_rounds_half_up(value, trim, expected):
    count, saturated = logic.publish(value, trim)
    assert count == expected
    assert not saturated


def test_no_value_is_an_exact_half_at_trim_zero():
    print("checking every end correction of both ranges for an exact half")
    for range_ in (0, 1):
        for last, end, small in itertools.product((1, -1), (1, -1), range(-6, 7)):
            value = logic.sixteenths(37, 2, small, last, end, range_)
            assert value % 16 != 8


def test_publish_saturates_with_ovr():
    assert logic.publish(16 * 20000, 0) == (20000, False)
    assert logic.publish(16 * 32767 + 7, 255) == (32767, True)
    assert logic.publish(-16 * 32767, 255) == (-32768, True)


@pytest.mark.parametrize("arguments", [
    (10, 0, 0, 0, 1, 0), (10, 0, 0, 1, 2, 0), (10, 0, 0, 1, 1, 2), (10.5, 0, 0, 1, 1, 0), (10, 0, 0.5, 1, 1, 0),
])
def test_sixteenths_refuse_bad_inputs(arguments):
    with pytest.raises(ValueError):
        logic.sixteenths(*arguments)


@pytest.mark.parametrize("value, trim", [(160, 256), (160, -257), (160, 1.5), (160.5, 0)])
def test_publish_refuses_bad_inputs(value, trim):
    with pytest.raises(ValueError):
        logic.publish(value, trim)


# residue extension, behavioural loop

def extension_loop(residue, range_=0, offset=0.0, last_weight=-1):
    """Ideal loop through the extension: returns the estimate in counts, the flag and the kinds."""
    schedule = logic.Extension(1, range_)
    small = 0.25 if range_ == 0 else 1.0
    kinds = []
    switched = False
    for clock in range(logic.EXTENSION_CLOCKS):
        weight = logic.extension_phi(last_weight, clock)
        kind = int(schedule.kind[0])
        switching = bool(schedule.small_range[0]) and not switched and range_ == 0
        switched |= switching
        kinds.append("S" if switching else "qFQ"[kind])
        packet = 0.0 if kind == logic.QUIET else int(schedule.steer[0]) * (1.0 if kind == logic.FULL else small)

        # half the packet flows before the strobe
        residue -= packet / 2
        decision = np.array([(residue + weight * offset) * -weight > 0])
        residue -= packet / 2
        sign = logic.residue_sign(decision, weight)
        if clock < logic.EXTENSION_CLOCKS - 1:
            schedule.edge(sign)
    value, unresolved = schedule.finish(np.array([0]), sign)
    return value[0] / 16, bool(unresolved[0]), "".join(kinds)


@pytest.mark.parametrize("range_, resolution", [(0, RESOLUTION), (1, RESOLUTION_LOW)])
def test_extension_reaches_seven_counts(range_, resolution):
    print(f"resolving residues up to 7 counts on range {range_}")
    for residue in np.linspace(-7, 7, 1121):
        estimate, unresolved, _ = extension_loop(residue, range_)
        assert not unresolved
        assert abs(estimate - residue) <= resolution + 1e-9


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_comparator_offset_adds_its_own_size(offset):
    print(f"resolving residues with a comparator offset of {offset:+g} count")
    for residue in np.linspace(-6, 6, 241):
        estimate, _, _ = extension_loop(residue, offset=offset)
        assert abs(estimate - residue) <= RESOLUTION + abs(offset) + 1e-9


@pytest.mark.parametrize("residue, expected", [
    (2.4, "qFqFqFqSQqQqQqQqQqQqQqQqQ"),
    (0.3, "qFqSQqQqQqQqQqQqQqQqQqQqQ"),
    (-0.3, "qFqSQqQqQqQqQqQqQqQqQqQqQ"),
    (5.8, "qFqFqFqFqFqFqSQqQqQqQqQqQ"),
])
def test_extension_schedule(residue, expected):
    assert extension_loop(residue)[2] == expected


def test_residue_beyond_reach_is_unresolved():
    print("resolving 8 counts")
    estimate, unresolved, _ = extension_loop(8.0)
    assert unresolved
    assert estimate < 7.5


def test_extension_refuses_a_wrong_clock():
    schedule = logic.Extension(1, 0)
    with pytest.raises(ValueError):
        schedule.finish(np.array([0]), np.array([1]))
    with pytest.raises(ValueError):
        schedule.edge(np.array([0]))


# flip recovery

def test_flip_edge_of_known_figures():
    print("checking one flip edge into each phase, with r_input 0 and 29 kOhm")
    figures = blocks.ideal(flip_area={"p0": 2000.0, "p1": -2000.0}, flip_gain={"p0": 0.005, "p1": 0.015})
    q, area = channel.flip_edge(figures, np.array([1e-12]), 1)
    assert area[0] == pytest.approx(2e-9)
    assert q[0] == pytest.approx(1e-12 * 1.005)
    q, area = channel.flip_edge(figures.replace(r_input=29e3), np.array([1e-12]), -1)
    assert area[0] == pytest.approx(-2e-9 * (1 + 29e3 / 200e3))
    assert q[0] == pytest.approx(1e-12 * 1.015)


def test_flip_excursion_drains_its_area_through_the_bench_resistor():
    # The window's one flip edge in phase; the excursion drains flip_area q / R from the
    # 200 kOhm on which it was measured, whatever r_input lies behind SUM.
    print("the window's flip edge on 200 kOhm behind r_input 29 kOhm")
    figures = blocks.ideal(r_input=29e3, flip_area={"p0": 2000.0, "p1": -2000.0})
    plain = channel.convert(figures.replace(flip_area=dict(blocks.NO_FLIP)), RESISTOR, 12e-3, rvcm=0.0, trace=True)
    drained = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0, trace=True)
    edge = 128
    q = plain.trace["q"]
    assert plain.trace["up"][edge - 1] == plain.trace["up"][edge - 2]
    q_edge = q[edge - 1] + (q[edge - 1] - q[edge - 2]) / 2
    loss = (drained.trace["q"][edge] - q[edge]) / q_edge
    assert loss == pytest.approx(-2000 / 200e3, rel=0.05)


def test_flip_recovery_drains_the_residue_on_a_low_resistance():
    # 10% of q lost at every edge on 200 kOhm, uncounted, while the packets walk q through zero
    print("converting with a flip loss of 10% on 200 kOhm and on 300 MOhm")
    figures = blocks.ideal(flip_area={"p0": 20e3, "p1": -20e3})
    amplitudes = np.linspace(1e-3, 12e-3, 60)
    drained = channel.convert(figures, RESISTOR, amplitudes, rvcm=0.0)
    plain = ideal_convert(RESISTOR, amplitudes)
    error = np.abs(drained.value / 16 - drained.charge)
    assert error.mean() > 2 * np.abs(plain.value / 16 - plain.charge).mean()
    assert error.max() < 0.5
    far = channel.convert(figures, Load.resistor(300e6), 12e-3, rvcm=0.0, nper=4)
    near = ideal_convert(Load.resistor(300e6), 12e-3, nper=4)
    assert far.value == near.value


# series resistance from zero, and the store of AZ

SERIES = (0.0, 1.0, 10.0, 100.0, 1e3)


def window_decisions(result):
    return tuple(result.trace["up"][: logic.CLOCKS_PER_PERIOD])


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("electrode", ["2.037 nF", "10 MOhm || 2 nF"])
def test_counts_are_continuous_in_the_series_resistance(electrode, mode):
    # A change of the loop's decisions near a flip edge moves the electrode's charge by a few
    # counts on 2 nF, as on the chip, so neighbours may differ only where the decisions do.
    print(f"converting Rs of 0 to 1 kOhm before {electrode}, mode {mode}, warnings as errors")
    figures = blocks.nominal()
    rows = []
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        for rs in SERIES:
            load = Load.capacitor(2.037e-9, rs=rs) if electrode == "2.037 nF" else Load.series_parallel(rs, 10e6, 2e-9)
            rows.append(channel.convert(figures, load, 12e-3, mode=mode, excitation="steady", trace=True))
    hops = 0
    for low, high in zip(rows, rows[1:]):
        assert math.isfinite(high.out_min) and math.isfinite(high.out_max)
        same = window_decisions(low) == window_decisions(high)
        if same:
            assert abs(high.charge - low.charge) < 1
        if abs(high.count - low.count) > 1:
            assert not same
            hops += 1
    assert hops <= 1
    assert abs(rows[0].count - rows[-2].count) <= 1


def series_counts(figures, electrode, mode):
    counts = []
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        for rs in SERIES:
            load = Load.capacitor(2.037e-9, rs=rs) if electrode == "2.037 nF" else Load.series_parallel(rs, 10e6, 2e-9)
            counts.append(channel.convert(figures, load, 12e-3, mode=mode, excitation="steady").count)
    return counts


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("electrode", ["2.037 nF", "10 MOhm || 2 nF"])
def test_each_count_within_one_of_its_neighbour_behind_the_buffer(electrode, mode):
    print(f"converting Rs of 0 to 1 kOhm before {electrode}, mode {mode}, with the input buffer")
    counts = series_counts(blocks.nominal(), electrode, mode)
    print(f"  counts {counts}")
    assert all(abs(high - low) <= 1 for low, high in zip(counts, counts[1:]))


# A listed miss: without the buffer the capacitance sits on SUM, and a decision that changes near a
# flip edge moves the 2.037 nF electrode's count by 2 at 100 Ohm (16, 16, 16, 14, 16 in phase).
@pytest.mark.xfail(strict=True, reason="listed miss: the channel before the buffer hops by 2 counts on 2.037 nF in phase at 100 Ohm")
def test_each_count_within_one_of_its_neighbour_without_the_buffer():
    print("converting Rs of 0 to 1 kOhm before 2.037 nF in phase, without the input buffer")
    counts = series_counts(blocks.nominal().replace(front_end=None), "2.037 nF", 0)
    print(f"  counts {counts}")
    assert all(abs(high - low) <= 1 for low, high in zip(counts, counts[1:]))


def test_auto_zero_stores_the_current_of_a_capacitive_electrode():
    # 60 nA at its peak through 1/gm = 26.6 kOhm, settling with 2.037 nF x 26.6 kOhm = 54 us over AZ's 80 us
    print("AZ on 2.037 nF and on 200 kOhm")
    figures = blocks.nominal()
    cap, stored = channel.auto_zero(figures, [Load.capacitor(2.037e-9)], np.array([12e-3]), 0.0, 20)
    assert 1.2e-3 < stored[0] < 1.6e-3
    cap, stored = channel.auto_zero(figures, [Load.resistor(200e3)], np.array([12e-3]), 0.0, 20)
    assert stored[0] == 0.0
    cap, stored = channel.auto_zero(figures, [Load.resistor(200e3)], np.array([12e-3]), math.pi / 2, 20)
    assert stored[0] == pytest.approx(12e-3 / (200e3 + 1 / figures.gm) / figures.gm)


@pytest.mark.parametrize("mode", [0, 1])
def test_stored_current_adds_twice_its_charge_at_the_window_start(mode):
    # With no r_input SUM steps from +I/gm to -I/gm at the window's start, where phi = +1 in
    # both modes, so 2.037 nF takes 2 C I/gm on top of its ideal charge: about 11.5 counts
    print(f"pure 2.037 nF on an ideal loop with gm 37.55 uS, mode {mode}")
    figures = blocks.ideal(gm=37.55e-6)
    _, stored = channel.auto_zero(figures, [Load.capacitor(2.037e-9)], np.array([12e-3]), 0.0, 20,
                                  logic.WAKE_AZ_CLOCKS)
    result = channel.convert(figures, Load.capacitor(2.037e-9), 12e-3, mode=mode, excitation="steady", rvcm=0.0)
    exact = result.ideal.imag if mode else result.ideal.real
    added = 2 * 2.037e-9 * stored[0] / 0.5e-12
    assert 10 < added < 13
    assert result.charge - exact == pytest.approx(added, abs=0.1)


# OVR's run, counted as the logic counts it

def run_of(length, at_start, clocks=logic.CLOCKS_PER_PERIOD, az_joins=False):
    """The AZ decision and a window's decisions, alternating but for one run of equal ones."""
    decisions = np.array([index % 2 == 0 for index in range(clocks + 1)])
    first = 1 if at_start else clocks + 1 - length
    last = first + length - 1
    decisions[first:last + 1] = True
    decisions[first - 1] = az_joins
    if last < clocks:
        decisions[last + 1] = False
    return decisions


@pytest.mark.parametrize("length, at_start, az_joins, expected", [
    (111, True, False, False),
    (112, True, False, True),
    (110, True, True, False),
    (111, True, True, True),
    (112, False, False, False),
    (113, False, False, True),
])
def test_overrange_run_at_the_window_ends(length, at_start, az_joins, expected):
    # The AZ decision seeds the run, and the window's last decision is never counted
    print(f"a run of {length} window decisions at the window's {'start' if at_start else 'end'}, "
          f"AZ decision {'in' if az_joins else 'out of'} the run")
    decisions = run_of(length, at_start, az_joins=az_joins)
    assert logic.overrange(decisions) is expected
    assert logic.overrange(~decisions) is expected


def test_overrange_refuses_bad_decisions():
    with pytest.raises(ValueError):
        logic.overrange(np.array([1, 0, 1]))
    with pytest.raises(ValueError):
        logic.overrange(np.array([True]))


# the electrode's current through the extension

def test_extension_leftover_is_half_a_clock_of_the_end_current():
    # 60 nA for half a clock is 0.6 count, weighted by the window's last flip; a ramp
    # through zero leaves only an eighth of its slope's charge per clock
    print("current through the extension at 60 nA, phases 0 and 90 deg")
    figures = blocks.ideal()
    peak = sweep.extension_leftover(figures, 60e-9, [math.pi / 2], mode=0)[0]
    assert peak == pytest.approx(-0.6, abs=0.005)
    assert sweep.extension_leftover(figures, 60e-9, [math.pi / 2], mode=1)[0] == pytest.approx(0.6, abs=0.005)
    slope = 60e-9 * 2 * math.pi * 390.625 * 10e-6
    zero = sweep.extension_leftover(figures, 60e-9, [0.0], mode=0)[0]
    assert zero == pytest.approx(-slope * 10e-6 / 8 / 0.5e-12, rel=0.25)


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("degrees", [0, 45, 90, 180, 225])
def test_extension_leftover_is_what_the_ideal_loop_publishes(mode, degrees):
    print(f"200 kOhm at 12 mV, excitation at {degrees} deg, mode {mode}")
    phase = math.radians(degrees)
    result = ideal_convert(RESISTOR, 12e-3, mode=mode, phase=phase)
    leftover = sweep.extension_leftover(blocks.ideal(), 60e-9, [phase], mode=mode)[0]
    assert not result.ovr
    assert abs(result.value / 16 - result.charge - leftover) <= RESOLUTION + 0.01


# the input buffer

def buffered(**changes):
    return blocks.ideal(front_end=frontend.ideal(**changes))


@pytest.mark.parametrize("mode", [0, 1])
def test_ideal_front_end_on_a_pure_capacitor(mode):
    # What is left is the extension's half clock of the 60 nA peak, 0.6 count, and its 1/16
    print(f"pure 2.037 nF behind an ideal buffer, mode {mode}")
    result = channel.convert(buffered(), Load.capacitor(2.037e-9), 12e-3, mode=mode, excitation="steady", rvcm=0.0)
    exact = result.ideal.imag if mode else result.ideal.real
    assert not result.ovr
    assert result.charge == pytest.approx(exact, abs=0.01)
    assert abs(result.value / 16 - exact) <= 0.6 + RESOLUTION


@pytest.mark.parametrize("mode", [0, 1])
@pytest.mark.parametrize("electrode", [Load.capacitor(470e-12), Load.capacitor(1e-9), RESISTOR])
def test_five_picofarads_on_sum_at_todays_gm(electrode, mode):
    print(f"{electrode.describe()} behind an ideal buffer with 5 pF on SUM, r_input 29 kOhm, mode {mode}")
    figures = blocks.ideal(gm=37.55e-6, r_input=29.15e3, r_packet=29.04e3, front_end=frontend.ideal(c_out=5e-12))
    result = channel.convert(figures, electrode, 12e-3, mode=mode, excitation="steady", rvcm=0.0)
    ending = abs(electrode.impedance())
    leftover = sweep.extension_leftover(figures, 12e-3 / ending, [np.angle(1 / electrode.impedance())], mode=mode)[0]
    assert abs(result.value / 16 - result.charge - leftover) <= 0.1


def test_five_picofarads_on_sum_through_the_extension():
    # Each extension packet steps SUM by r_packet I at one flip edge and back at the next, so
    # 5 pF hands 2 C r I back with the other weight: 0.029 count for each of up to 6 full
    # packets and 0.007 for each of 6 small ones, about 0.22 count with the 1/16
    print("pure 2.037 nF behind an ideal buffer, 5 pF on SUM against none, both modes")
    plain = blocks.ideal(gm=37.55e-6, r_input=29.15e3, r_packet=29.04e3, front_end=frontend.ideal())
    loaded = plain.replace(front_end=frontend.ideal(c_out=5e-12))
    bound = 6 * 2 * 5e-12 * 29.04e3 * 50e-9 / 0.5e-12 + 6 * 2 * 5e-12 * 29.04e3 * 12.5e-9 / 0.5e-12 + RESOLUTION
    for mode in (0, 1):
        options = dict(mode=mode, excitation="steady", rvcm=0.0)
        shift = channel.convert(loaded, Load.capacitor(2.037e-9), 12e-3, **options).value / 16
        shift -= channel.convert(plain, Load.capacitor(2.037e-9), 12e-3, **options).value / 16
        assert abs(shift) <= bound


def test_input_impedance_of_the_buffer_turns_a_resistor():
    # 1 kOhm + j omega 0.3 H in series with 200 kOhm: -0.5% in phase and -0.368% in quadrature
    print("200 kOhm behind 1 kOhm and 0.3 H")
    figures = buffered(zin_r=1e3, zin_l=0.3)
    real = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0)
    imaginary = channel.convert(figures, RESISTOR, 12e-3, mode=1, rvcm=0.0)
    turn = 1 / (1 + complex(1e3, 2 * math.pi * 390.625 * 0.3) / 200e3)
    assert real.charge == pytest.approx(195.57 * turn.real, abs=0.02)
    assert imaginary.charge == pytest.approx(195.57 * turn.imag, abs=0.02)
    assert imaginary.charge < -0.6


def test_buffer_gain_and_dc_reach_the_count():
    print("a buffer gain of 0.99, and 0.5 nA of output DC, on 200 kOhm")
    low = channel.convert(buffered(gain=0.99), RESISTOR, 12e-3, rvcm=0.0)
    assert low.value / 16 == pytest.approx(0.99 * 195.57, abs=0.1)
    plain = channel.convert(buffered(), RESISTOR, 12e-3, rvcm=0.0)
    shifted = channel.convert(buffered(), RESISTOR, 12e-3, rvcm=0.0, adverse={"buffer_dc": 0.5e-9})
    assert abs(shifted.value - plain.value) / 16 < 0.2


def test_trim_takes_the_buffer_gain_at_the_trim_point():
    print("TRIM with the buffer 1% low at the corner, and at the trim point too")
    corner_only = channel.trim_code(blocks.ideal(front_end=frontend.ideal(gain=0.99)), rvcm=0.0)
    both = channel.trim_code(blocks.ideal(front_end=frontend.ideal(gain=0.99, gain_trim=0.99)), rvcm=0.0)
    assert corner_only == channel.trim_code(blocks.ideal(), rvcm=0.0)
    assert both - corner_only == pytest.approx(41, abs=2)


def test_buffer_noise_estimate_of_known_densities():
    # White 1 pA/rtHz into SUM over 64 periods: 1e-12 sqrt(0.16384 s / 2) / 0.5 pC = 0.572 count.
    # White 100 nV/rtHz at IN through 200 kOhm is 0.5 pA/rtHz, half that.
    print("white buffer noise over 64 periods on 200 kOhm")
    current = buffered(noise_out={"f": [1.0, 1e6], "in": [1e-12, 1e-12]})
    estimate = noise.estimate(current, RESISTOR, nper=64)
    assert estimate["buffer_current"] == pytest.approx(0.572, rel=0.03)
    assert estimate["buffer_voltage"] == 0.0
    voltage = buffered(noise_in={"f": [1.0, 1e6], "vn": [1e-7, 1e-7]})
    estimate = noise.estimate(voltage, RESISTOR, nper=64)
    assert estimate["buffer_voltage"] == pytest.approx(0.286, rel=0.03)
    far = noise.estimate(voltage, Load.resistor(300e6), nper=64)
    assert far["buffer_voltage"] == pytest.approx(0.286 * 200e3 / 300e6, rel=0.03)


def test_buffer_noise_draws_have_their_density():
    print("seeded buffer noise on 300 MOhm at 40 pA, 64 periods, 64 draws")
    figures = buffered(noise_out={"f": [1.0, 1e6], "in": [1e-12, 1e-12]})
    counts = []
    for seed in range(1, 9):
        result = channel.convert(figures, [Load.resistor(300e6)] * 8, 12e-3, nper=64, seed=seed, rvcm=0.0)
        counts += list(result.value / 16)
    assert np.std(counts) == pytest.approx(0.572, rel=0.3)


def test_blocks_without_a_front_end_run_as_before():
    print("the nominal blocks with their buffer and without it, 200 kOhm at 12 mV")
    figures = blocks.nominal()
    assert figures.front_end is not None
    assert channel.convert(figures, RESISTOR, 12e-3).count == 195
    bare = figures.replace(front_end=None)
    assert bare.front_end is None
    assert channel.convert(bare, RESISTOR, 12e-3).count == 195


def front_end_object():
    return {"zin_r": 300.0, "zin_l": 0.3, "gain": 0.999, "gain_trim": 0.9995, "c_out": 3e-12,
            "noise_out": {"f": [10.0, 1e5], "in": [1e-13, 1e-14]},
            "noise_in": {"f": [10.0, 1e5], "vn": [1e-6, 1e-7]}}


def test_blocks_with_a_front_end_load(tmp_path):
    data = json.loads((blocks.FOLDER / "nominal.json").read_text())
    data["front_end"] = front_end_object()
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    assert blocks.load(path).front_end.zin_l == 0.3


@pytest.mark.parametrize("field, value", [
    ("zin_l", None), ("gain", "1"), ("gain", 2.0), ("c_out", -1e-12), ("zin_r", float("nan")),
    ("noise_out", {"f": [10.0], "in": [1e-13]}), ("noise_in", {"f": [100.0, 10.0], "vn": [1e-6, 1e-7]}),
    ("noise_out", {"f": [10.0, 1e5], "vn": [1e-13, 1e-14]}),
])
def test_blocks_with_a_garbled_front_end_fail(tmp_path, field, value):
    print(f"front_end with {field} = {value!r}")
    data = json.loads((blocks.FOLDER / "nominal.json").read_text())
    data["front_end"] = front_end_object()
    if value is None:
        del data["front_end"][field]
    else:
        data["front_end"][field] = value
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        blocks.load(path)


# trim

@pytest.mark.parametrize("gain, expected", [(1.01, 41), (0.99, -41)])
def test_trim_code_of_a_one_percent_packet_error(gain, expected):
    print(f"trim with packets {gain:g} of IREF")
    charge = 50e-9 * 10e-6 * gain
    packets = {"50": charge, "12": charge / 4}
    figures = blocks.ideal(q_up_trim=packets, q_dn_trim=packets)
    code = channel.trim_code(figures, rvcm=0.0)
    assert abs(code - expected) <= 1


def test_trim_uses_the_trim_packets_only():
    charge = 50e-9 * 10e-6 * 1.01
    packets = {"50": charge, "12": charge / 4}
    figures = blocks.ideal(q_up=packets, q_dn=packets)
    assert abs(channel.trim_code(figures, rvcm=0.0)) <= 1


# picking the worst

@pytest.mark.parametrize("ratios, expected", [([0.2, 0.9, 0.5], 1), ([0.9, 0.2, 0.5], 0), ([0.2, 0.5, 0.9], 2)])
def test_worst_picks_the_largest_ratio_in_any_order(ratios, expected):
    assert sweep.worst(ratios) == expected


def test_error_ratio_uses_the_floor_and_the_reading():
    assert sweep.error_ratio(102, 100) == pytest.approx(1.0)
    assert sweep.error_ratio(1010, 1000) == pytest.approx(1.0)
    assert sweep.error_ratio(1, 0.0) == pytest.approx(0.5)
    assert sweep.error_ratio(3980, 4000) == pytest.approx(0.5)


@pytest.mark.parametrize("currents", [[20e-9, 2e-9], [2e-9, 20e-9]])
def test_count_error_returns_its_worst_row_in_either_order(currents):
    print(f"count error over {currents}")
    figures = blocks.ideal(vos_residual=0.0)
    ratio, worst_current, table = sweep.count_error(figures, currents=currents, nper=1, rvcm=0.0, trim=0)
    assert ratio == max(row["ratio"] for row in table)
    assert worst_current == next(row["current"] for row in table if row["ratio"] == ratio)
    assert len(table) == 2


def test_count_error_sees_a_large_trim_residual():
    # 5% of the ideal 163 counts is 8 counts, four times the 2-count floor
    print("count error with a 5% trim residual")
    ratio, _, table = sweep.count_error(blocks.ideal(), currents=[50e-9], nper=1, rvcm=0.0, trim=0, trim_residual=0.05)
    assert 3.5 < ratio < 4.7
    assert table[0]["resistance"] == pytest.approx(240e3)


def test_count_error_makes_each_current_at_twelve_millivolts():
    print("count error of an ideal loop at 40 pA and 1 nA")
    ratio, _, table = sweep.count_error(blocks.ideal(), currents=[40e-12, 1e-9], nper=64, rvcm=0.0, trim=0,
                                        trim_residual=0.0, drift=0.0, cmp_offset=0.0, seed=None)
    assert [row["resistance"] for row in table] == pytest.approx([300e6, 12e6])
    assert ratio <= (0.5 + RESOLUTION) / 2


def test_count_noise_falls_with_the_electrode_admittance():
    figures = blocks.ideal(noise={"f": [1.0, 1e7], "vn": [1e-6, 1e-6]})
    low, high = sweep.count_noise(figures, [200e3, 20e6])
    assert low / high == pytest.approx(100, rel=0.01)


# noise estimate

def test_white_noise_estimate_on_a_resistor():
    # White density S on R over a window T_w gives sigma = sqrt(S T_w / 2) / (R Q).
    figures = blocks.ideal(noise={"f": [1.0, 1e7], "vn": [1e-6, 1e-6]})
    estimate = noise.estimate(figures, RESISTOR, nper=1)
    expected = 1e-6 * math.sqrt(2.56e-3 / 2) / (200e3 * 50e-9 * 10e-6)
    assert estimate["ota"] == pytest.approx(expected, rel=0.05)


def test_seeded_noise_repeats_and_has_its_density():
    figures = blocks.ideal(noise={"f": [1.0, 1e7], "vn": [1e-6, 1e-6]})
    first = noise.draw(figures, 4096, 5e-6, np.random.default_rng(7), 2)
    again = noise.draw(figures, 4096, 5e-6, np.random.default_rng(7), 2)
    assert np.array_equal(first, again)
    assert np.std(first) == pytest.approx(1e-6 * math.sqrt(0.5 / 5e-6), rel=0.05)
    one = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0, seed=3)
    two = channel.convert(figures, RESISTOR, 12e-3, rvcm=0.0, seed=3)
    assert one.charge == two.charge
    shared = channel.convert(figures, RESISTOR, [12e-3, 12e-3], rvcm=0.0, seed=3, realization=[0, 0])
    apart = channel.convert(figures, RESISTOR, [12e-3, 12e-3], rvcm=0.0, seed=3, realization=[0, 1])
    assert shared.charge[0] == pytest.approx(shared.charge[1], abs=1e-3)
    assert abs(apart.charge[0] - apart.charge[1]) > 1e-2


# first window (DR-6)

def test_first_window_of_the_series_parallel_load():
    print("first window of 500 kOhm + (10 MOhm || 2 nF), NPER 1 and 4")
    one = sweep.first_window_error(blocks.ideal(), [0.952e-3], nper=1, rvcm=0.0)[0]
    four = sweep.first_window_error(blocks.ideal(), [0.952e-3], nper=4, rvcm=0.0)[0]
    assert one["charge_error_pct"] == pytest.approx(-12.9, abs=0.5)
    assert four["charge_error_pct"] == pytest.approx(-3.5, abs=0.3)


# missing or garbled inputs

def nominal_data():
    return json.loads((blocks.FOLDER / "nominal.json").read_text())


def test_nominal_blocks_load():
    figures = blocks.nominal()
    assert figures.iref == 50e-9
    assert figures.q_up["50"] > 0


@pytest.mark.parametrize("field", ["r_packet", "q_dn", "gain_out", "noise", "ktc", "cf"])
def test_blocks_with_a_field_missing_fail(tmp_path, field):
    data = nominal_data()
    del data[field]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=field):
        blocks.load(path)


@pytest.mark.parametrize("field, value", [
    ("r_input", "25k"), ("cf", None), ("drift", True), ("q_up", {"50": "5e-13", "12": 1.25e-13}),
    ("gain_out", {"out": [0.3, 1.4], "gain": [1e4]}), ("cf", -8e-12), ("noise", {"f": [1.0], "vn": [1e-7]}),
    ("sum_per_out", {"p0": 3e-5}), ("sum_per_out", {"p0": "3e-5", "p1": 3e-5}), ("r_input_phase_deg", 120.0),
])
def test_blocks_with_a_garbled_field_fail(tmp_path, field, value):
    data = nominal_data()
    data[field] = value
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        blocks.load(path)


def test_blocks_that_are_not_json_fail(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{ corner: tt")
    with pytest.raises(ValueError):
        blocks.load(path)


def test_unknown_load_form_fails():
    with pytest.raises(ValueError):
        Load("inductor", rs=1e3)
    with pytest.raises(ValueError):
        Load.resistor(-200e3)
    with pytest.raises(ValueError):
        Load.series_parallel(500e3, 10e6, 0.0)


@pytest.mark.parametrize("options", [
    {"nper": 2}, {"nper": 0}, {"mode": 2}, {"range_": 3}, {"trim": 300}, {"excitation": "free"},
    {"adverse": {"gain": 0.01}}, {"rvcm": -1.0}, {"substeps": 3}, {"gmin": -1e-12},
    {"seed": 1, "realization": 8},
])
def test_bad_conversion_settings_fail(options):
    with pytest.raises(ValueError):
        ideal_convert(RESISTOR, 12e-3, **options)


def test_negative_amplitude_fails():
    with pytest.raises(ValueError):
        ideal_convert(RESISTOR, -12e-3)
    with pytest.raises(ValueError):
        ideal_convert(RESISTOR, [12e-3, -1e-3])


def test_ideal_helpers_still_agree_with_the_load():
    assert RC.impedance() == pytest.approx(ideal.series_parallel(500e3, 10e6, 2e-9))
    assert RC.tau == pytest.approx(2e-9 * 500e3 * 10e6 / 10.5e6)
