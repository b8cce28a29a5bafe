# Behavioural loop of the capacitive-electrode remedies

import importlib.util
from pathlib import Path

import pytest

from model import ideal
from model.loads import Load

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("remedies_loop", ROOT / "sweeps" / "remedies" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

CIRCUIT = loop.tt_circuit()
REMEDIES = loop.remedies(CIRCUIT)
ELECTRODES = loop.electrodes()


def convert(remedy, electrode, trace=None):
    print(f"converting {electrode} with {remedy}, both modes")
    lanes = [loop.Lane(REMEDIES[remedy], electrode, ELECTRODES[electrode], mode) for mode in (0, 1)]
    return loop.run(lanes, CIRCUIT, progress=lambda text: None, trace=trace)


def test_resistor_reads_its_ideal_count():
    real, imaginary = convert("today", "200 kOhm")
    print(f"200 kOhm reads {real.count} and {imaginary.count}")
    assert real.count == pytest.approx(195.57, abs=1.0)
    assert imaginary.count == pytest.approx(0.0, abs=1.0)
    assert not real.ovr and not imaginary.ovr


def test_az_stores_the_electrode_current_on_2nf():
    trace = []
    convert("today", "2.037 nF", trace)
    last_az = [sum_v for clock, sum_v, out, packet in trace if clock == -1][0]
    print(f"SUM at the last AZ strobe: {last_az[0] * 1e3:.3f} mV")
    assert 1.0e-3 < last_az[0] < 1.4e-3


def test_buffer_reads_2nf_where_today_does_not():
    today = convert("today", "2.037 nF")
    buffered = convert("buffer", "2.037 nF")
    for before, after in zip(today, buffered):
        print(f"mode {before.lane.mode}: today {before.count}, buffer {after.count}, ideal {after.ideal:.2f}")
        assert abs(after.count - after.ideal) <= 2 and not after.ovr
        assert abs(before.count - before.ideal) > 5 and before.ovr


@pytest.mark.parametrize("name, real, imaginary", [
    ("200 kOhm", 195.57, 0.0),
    ("2.037 nF", 0.0, 195.55),
    ("10 kOhm + 2.037 nF", 9.75, 195.06),
    ("100 kOhm + 2.037 nF", 78.22, 156.45),
    ("1 nF", 0.0, 96.00),
    ("470 pF", 0.0, 45.12),
])
def test_ideal_counts_follow_the_model(name, real, imaginary):
    print(f"ideal counts of {name}")
    load = ELECTRODES[name]
    exact = ideal.ideal_count(ideal.load_current(12e-3, load.impedance()))
    assert loop.ideal_count(load, 0) == pytest.approx(exact.real, abs=1e-9)
    assert loop.ideal_count(load, 1) == pytest.approx(exact.imag, abs=1e-9)
    assert loop.ideal_count(load, 0) == pytest.approx(real, abs=0.01)
    assert loop.ideal_count(load, 1) == pytest.approx(imaginary, abs=0.01)


@pytest.mark.parametrize("argv", [
    ["--substeps"], ["--substeps", "abc"], ["--substeps", "100"], ["--substeps", "201"],
    ["--remedy", "nothing"], ["--electrode", "2 nF"], ["--mode", "2"], ["--unknown"],
])
def test_missing_or_garbled_arguments_fail(argv):
    print(f"checking that {argv} fails")
    with pytest.raises(SystemExit) as stop:
        loop.main(argv)
    assert stop.value.code != 0


def test_run_refuses_bad_settings():
    print("checking run's own checks")
    lane = loop.Lane(REMEDIES["today"], "200 kOhm", ELECTRODES["200 kOhm"], 0)
    with pytest.raises(ValueError):
        loop.run([], CIRCUIT)
    with pytest.raises(ValueError):
        loop.run([lane], CIRCUIT, substeps=100)


def test_passing_needs_every_lane_in_either_order():
    print("checking the pass rule with a failing lane first and last")
    load = Load.resistor(200e3)
    good = loop.Result(loop.Lane(REMEDIES["buffer"], "200 kOhm", load, 0), 196, 195.57, False)
    far = loop.Result(loop.Lane(REMEDIES["buffer"], "200 kOhm", load, 1), 3, 0.0, False)
    flagged = loop.Result(loop.Lane(REMEDIES["today"], "200 kOhm", load, 1), 0, 0.0, True)
    fine = loop.Result(loop.Lane(REMEDIES["today"], "200 kOhm", load, 0), 196, 195.57, False)
    assert loop.passing([good, far, fine, flagged]) == []
    assert loop.passing([far, good, flagged, fine]) == []
    assert loop.passing([good, fine]) == ["buffer", "today"]
    assert loop.passing([fine, good]) == ["today", "buffer"]
