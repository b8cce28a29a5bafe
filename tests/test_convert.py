# Convert tool arguments and arithmetic

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("convert", ROOT / "tools" / "convert.py")
convert = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(convert)


@pytest.mark.parametrize("text, value", [
    ("200k", 200e3), ("47p", 47e-12), ("10M", 10e6), ("10meg", 10e6), ("12m", 12e-3),
    ("0.4", 0.4), ("2n", 2e-9), ("1.5e3", 1.5e3), ("2nF", 2e-9), ("4.7kOhm", 4.7e3),
])
def test_values_with_prefixes(text, value):
    print(f"checking {text}")
    assert convert.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k", "5x", "-200k", "0", "1..2", "2 k"])
def test_bad_values_fail(text):
    print(f"checking that {text!r} fails")
    with pytest.raises(ValueError):
        convert.parse_value(text)


@pytest.mark.parametrize("text, load", [
    ("200k", convert.Load(200e3)),
    ("47p", convert.Load(0.0, math.inf, 47e-12)),
    ("4.7k+47p", convert.Load(4.7e3, math.inf, 47e-12)),
    ("500k+10M||2n", convert.Load(500e3, 10e6, 2e-9)),
    ("500k + (10M || 2n)", convert.Load(500e3, 10e6, 2e-9)),
    ("500k+2n||10M", convert.Load(500e3, 10e6, 2e-9)),
    ("10M||2n", convert.Load(0.0, 10e6, 2e-9)),
])
def test_load_forms(text, load):
    print(f"checking the load {text}")
    assert convert.parse_load(text) == load


@pytest.mark.parametrize("text", [
    "", "200k+300k", "2n+200k", "500k+10M||20k", "2n||3n", "1k+2k+3n", "10M||2n+500k", "200k+", "-200k",
    "500k+-10M||2n",
])
def test_unknown_load_forms_fail(text):
    print(f"checking that {text!r} fails")
    with pytest.raises(ValueError):
        convert.parse_load(text)


def test_impedances_of_the_forms():
    print("checking the impedances")
    w = 2 * math.pi * 390.625
    assert convert.Load(200e3).impedance() == pytest.approx(200e3)
    assert convert.Load(0.0, math.inf, 47e-12).impedance() == pytest.approx(-1j / (w * 47e-12))
    rc = convert.Load(500e3, 10e6, 2e-9).impedance()
    assert rc == pytest.approx(500e3 + 10e6 / (1 + 1j * w * 10e6 * 2e-9))


def test_settings_are_checked():
    print("checking NPER, RANGE, TRIM and full scale")
    load = convert.Load(200e3)
    assert convert.check_settings(load, 12e-3, 1, 0, 0) == pytest.approx(60e-9)
    for nper in (0, 2, 3, 8, 128):
        with pytest.raises(ValueError, match="NPER"):
            convert.check_settings(load, 12e-3, nper, 0, 0)
    with pytest.raises(ValueError, match="RANGE"):
        convert.check_settings(load, 12e-3, 1, 2, 0)
    for code in (-257, 256):
        with pytest.raises(ValueError, match="TRIM"):
            convert.check_settings(load, 12e-3, 1, 0, code)
    with pytest.raises(ValueError, match="beyond"):
        convert.check_settings(load, 12.1e-3, 1, 0, 0)
    with pytest.raises(ValueError, match="beyond"):
        convert.check_settings(load, 12e-3, 1, 1, 0)
    assert convert.check_settings(load, 3e-3, 1, 1, 0) == pytest.approx(15e-9)
    with pytest.raises(ValueError, match="amplitude"):
        convert.check_settings(load, -12e-3, 1, 0, 0)


def test_command_line_errors_give_no_result(capsys):
    print("checking the command line")
    for argv in (["--load", "5x"], ["--nper", "3"], ["--load", "1M", "--range", "1", "--amplitude", "20m"],
                 ["--load=-200k"], ["--corner", "ss_cold"]):
        with pytest.raises(SystemExit) as stop:
            convert.arguments(argv)
        assert stop.value.code == 2
    assert "error" in capsys.readouterr().err


def test_defaults_are_the_real_count_load():
    print("checking the defaults")
    args = convert.arguments([])
    assert args.load == convert.Load(200e3)
    assert args.amplitude == pytest.approx(12e-3)
    assert (args.nper, args.mode, args.range_, args.trim, args.transistors, args.corner) == (1, None, 0, 0, False, "tt")


def test_ideal_counts_and_the_impedance_they_give():
    print("checking counts and impedance both ways")
    expected = convert.ideal_counts(convert.Load(200e3), 12e-3, 1, 0)
    assert expected.real == pytest.approx(195.57, abs=0.01)
    assert expected.imag == pytest.approx(0.0, abs=1e-9)
    assert convert.impedance_from_counts(195.57, 0.0, 12e-3, 1, 0) == pytest.approx(200e3, rel=1e-4)
    assert convert.impedance_from_counts(-195.57, 0.0, 12e-3, 1, 0) == pytest.approx(-200e3, rel=1e-4)
    assert convert.impedance_from_counts(4 * 195.57, 0.0, 12e-3, 4, 1) == pytest.approx(800e3, rel=1e-4)

    # Capacitor leads, so its imaginary count is positive and its reactance negative
    load = convert.Load(0.0, math.inf, 22e-12)
    counts = convert.ideal_counts(load, 0.2, 1, 1)
    assert counts.imag > 0 and abs(counts.real) < 1e-9
    assert convert.impedance_from_counts(counts.real, counts.imag, 0.2, 1, 1) == pytest.approx(load.impedance())
    with pytest.raises(ValueError):
        convert.impedance_from_counts(0, 0, 12e-3, 1, 0)


def test_deck_parameters_of_each_form():
    print("checking the deck parameters")
    resistor = convert.deck_parameters(convert.Load(400e3), 12e-3, 1, 0, 0, False)
    assert resistor == {"rs": 400e3, "rp": convert.DECK_SHORT, "cp": 0.0, "amp": 12e-3, "nper": 0, "mode": 0,
                        "range": 0, "steady": 0, "trim": 0}
    capacitor = convert.deck_parameters(convert.Load(0.0, math.inf, 22e-12), 0.2, 4, 1, 1, True, -37)
    assert capacitor["rs"] == convert.DECK_SHORT and capacitor["rp"] == convert.DECK_OPEN
    assert (capacitor["cp"], capacitor["nper"], capacitor["mode"], capacitor["range"], capacitor["steady"]) == \
        (22e-12, 1, 1, 1, 1)
    assert capacitor["trim"] == -37
    command = convert.signoff_command(resistor, "tt", Path("/tmp/run"))
    assert command[:8] == ["signoff", "sim", "sweeps/convert.toml", "conv_load", "--corner", "tt", "--out", "/tmp/run"]
    assert "rs=400000" in command and "steady=0" in command


def test_figures_are_read_from_the_summary_line():
    print("checking the summary reader")
    output = ("conv_load tt amp=0.012 rs=400000.0: window_count=98, ovr=0, wake_us=143.2\n"
              "row window_count, measured: 98 counts (no limit) at tt\n")
    assert convert.read_figure(output, "tt", "window_count") == 98
    assert convert.read_figure(output, "tt", "ovr") == 0
    with pytest.raises(ValueError, match="no window_count"):
        convert.read_figure(output, "ss_cold", "window_count")
    with pytest.raises(ValueError, match="no count"):
        convert.read_figure(output, "tt", "count")
    with pytest.raises(ValueError):
        convert.read_figure("conv_load tt: window_count=failed\n", "tt", "window_count")
