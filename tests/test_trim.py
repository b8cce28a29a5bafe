# Gain trim emulation

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)

POINTS = {"trim": (27.0, 1.8), "corner": (70.0, 1.9)}


def printed(values):
    return "\n".join(f"{name} = {value:.12e}" for name, value in values.items())


def sample_values(up_gain=1.01, dn_gain=1.01, corner_gain=1.012):
    """Currents of a cell whose packets are the given gains against IREF, no idle current."""
    values = {}
    for kind in ("mm", "nom"):
        for point in POINTS:
            scale = corner_gain / up_gain if point == "corner" and kind == "mm" else 1.0
            for range_name, low in trim.RANGES.items():
                reference = trim.IREF / 4 if low else trim.IREF
                gains = (up_gain, dn_gain) if kind == "mm" else (1.0, 1.0)
                values[f"{kind}_{point}_{range_name}_idle"] = 0.0
                values[f"{kind}_{point}_{range_name}_up"] = gains[0] * scale * reference
                values[f"{kind}_{point}_{range_name}_dn"] = -gains[1] * scale * reference
    for range_name, low in trim.RANGES.items():
        reference = trim.IREF / 4 if low else trim.IREF
        values[f"nom_{range_name}_qup"] = reference * trim.PACKET
        values[f"nom_{range_name}_qdn"] = -reference * trim.PACKET
    return values


def test_code_of_a_one_percent_gain():
    print("checking the code of +-1% gain")
    assert trim.trim_code(1.01) == 41
    assert trim.trim_code(0.99) == -41


def test_code_is_clipped_to_nine_bits():
    print("checking the clip")
    assert trim.trim_code(1.2) == 255
    assert trim.trim_code(0.8) == -256


def test_untrimmed_and_residual_errors():
    print("checking the count errors")
    code, untrimmed, residual = trim.count_errors(1.01, 1.01)
    assert code == 41
    assert untrimmed == pytest.approx(-0.990099, abs=1e-5)
    assert residual == pytest.approx(100 * ((1 + 41 / 4096) / 1.01 - 1), abs=1e-9)
    assert abs(residual) < 0.012

    # Gain drifts 0.2% after the trim, so the count reads that much low
    code, untrimmed, residual = trim.count_errors(1.01, 1.012)
    assert code == 41
    assert residual == pytest.approx(-0.1967, abs=1e-3)
    code, untrimmed, residual = trim.count_errors(1.012, 1.01)
    assert code == 49
    assert residual == pytest.approx(0.1943, abs=1e-3)


def test_switching_error_of_a_known_charge():
    print("checking the switching error")
    current = 50e-9
    idle = -2e-12
    charge = current * trim.PACKET + idle * 2 * trim.WINDOW_MARGIN + 0.2e-15
    expected = 0.2e-15 / ((current - idle) * trim.PACKET)
    assert trim.switching_error(charge, current, idle) == pytest.approx(expected, rel=1e-6)
    assert trim.switching_error(-charge, -current, -idle) == pytest.approx(expected, rel=1e-6)


def test_average_gain_of_unequal_packets():
    print("checking the average packet")
    gain = trim.average_gain(51e-9, -49e-9, 0.0, 50e-9, 0.0, 0.0)
    assert gain == pytest.approx(1.0)
    gain = trim.average_gain(51e-9, -50e-9, 0.5e-9, 50e-9, 0.0, 0.0)
    assert gain == pytest.approx(1.01)
    gain = trim.average_gain(12.5e-9, -12.5e-9, 0.0, 12.5e-9, 0.002, 0.0)
    assert gain == pytest.approx(1.001)


def test_average_gain_refuses_a_wrong_sign():
    print("checking a swapped packet")
    with pytest.raises(ValueError):
        trim.average_gain(-50e-9, -50e-9, 0.0, 50e-9, 0.0, 0.0)


def test_report_of_a_drifting_sample(capsys):
    print("checking the printed figures")
    values = sample_values()
    read = trim.read_values(printed(values), trim.expected_names(POINTS))
    trim.report(read, POINTS)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(lines["trim_code50"]) == 41
    assert float(lines["untrimmed50_pct"]) == pytest.approx(100 * (1 / 1.012 - 1), abs=1e-3)
    assert float(lines["residual50_plus_pct"]) == pytest.approx(-0.1967 + 0.05, abs=2e-3)
    assert float(lines["residual50_minus_pct"]) == pytest.approx(-0.1967 - 0.05, abs=2e-3)
    assert int(lines["trim_code12"]) == 41


def test_missing_value_fails():
    print("checking a missing value")
    values = sample_values()
    del values["mm_corner_50_up"]
    with pytest.raises(ValueError, match="mm_corner_50_up"):
        trim.read_values(printed(values), trim.expected_names(POINTS))


def test_garbled_and_failed_values_fail():
    print("checking garbled and failed values")
    names = trim.expected_names(POINTS)
    text = printed(sample_values()).replace("nom_12_qup = ", "nom_12_qup = 1.2.3e-9x ")
    with pytest.raises(ValueError):
        trim.read_values(text, names)
    for bad in (trim.FAILED, math.nan):
        values = sample_values()
        values["nom_50_qdn"] = bad
        with pytest.raises(ValueError):
            trim.read_values(printed(values), names)


def test_incomplete_environment_fails(monkeypatch):
    print("checking a run without signoff's settings")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 1
