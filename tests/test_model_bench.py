# Model bench measurement code

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
trim = bench.trim

POINTS = {"trim": (27.0, 1.8), "corner": (0.0, 1.7)}


def printed(values):
    return "\n".join(f"{name} = {value:.12e}" for name, value in values.items())


def reference_values(up=1.0, dn=1.0, idle=0.0, switching=0.0, corner_scale=1.0):
    """Currents and transient charges of a cell whose packets are the given gains against IREF."""
    values = {}
    for range_name, low in trim.RANGES.items():
        reference = trim.IREF / 4 if low else trim.IREF
        for kind, point in (("mm", "trim"), ("mm", "corner"), ("nom", "corner")):
            scale = corner_scale if point == "corner" else 1.0
            values[f"{kind}_{point}_{range_name}_idle"] = idle
            values[f"{kind}_{point}_{range_name}_up"] = idle + up * scale * reference
            values[f"{kind}_{point}_{range_name}_dn"] = idle - dn * scale * reference
        window = trim.PACKET + 2 * trim.WINDOW_MARGIN
        nominal_up = up * corner_scale * reference * trim.PACKET
        nominal_dn = dn * corner_scale * reference * trim.PACKET
        values[f"nom_{range_name}_qup"] = idle * window + nominal_up * (1 + switching)
        values[f"nom_{range_name}_qdn"] = idle * window - nominal_dn * (1 + switching)
    return values


# ---- printed values ----

def test_values_are_read_with_trailing_fields():
    print("checking the value reader")
    text = "out_min             =  3.512000e-01 at=  1.230000e-03\nreal_count = 196\nnoise line"
    values = bench.read_values(text, ["out_min", "real_count"])
    assert values == {"out_min": pytest.approx(0.3512), "real_count": 196.0}


@pytest.mark.parametrize("text, message", [
    ("real_count = 196", "count was not printed"),
    ("real_count = 196\ncount = failed", "printed 'failed'"),
    ("real_count = 196\ncount = 1e30", "failed"),
    ("real_count = 196\ncount = nan", "failed"),
])
def test_missing_or_failed_values_fail(text, message):
    print(f"checking that {message!r} fails")
    with pytest.raises(ValueError, match=message):
        bench.read_values(text, ["real_count", "count"])


def test_rows_are_read_and_checked():
    print("checking the row reader")
    text = "gain_point 0.2 0.200001 1415.5\nother 1 2\ngain_point 0.3 0.3 39106.5\n"
    assert bench.read_rows(text, "gain_point", 3) == [[0.2, 0.200001, 1415.5], [0.3, 0.3, 39106.5]]
    for garbled in ("gain_point 0.2 0.2", "gain_point 0.2 x 3", "gain_point 0.2 0.2 1e30"):
        with pytest.raises(ValueError):
            bench.read_rows(garbled, "gain_point", 3)


# ---- packets ----

def test_packet_charges_of_known_currents():
    print("checking the packet charges")
    values = reference_values(up=1.01, dn=0.98, idle=-2e-12, switching=0.001, corner_scale=1.02)
    charges = bench.packet_charges(trim.read_values(printed(values), trim.expected_names(POINTS)), POINTS)
    for range_name, reference in (("50", 50e-9), ("12", 12.5e-9)):
        assert charges["q_up"][range_name] == pytest.approx(1.01 * 1.02 * reference * 10e-6 * 1.001, rel=1e-6)
        assert charges["q_dn"][range_name] == pytest.approx(0.98 * 1.02 * reference * 10e-6 * 1.001, rel=1e-6)
        assert charges["q_up_trim"][range_name] == pytest.approx(1.01 * reference * 10e-6 * 1.001, rel=1e-6)
        assert charges["q_dn_trim"][range_name] == pytest.approx(0.98 * reference * 10e-6 * 1.001, rel=1e-6)


def test_packet_of_the_wrong_sign_fails():
    print("checking a reversed packet")
    with pytest.raises(ValueError, match="wrong sign"):
        bench.packet_charges(reference_values(up=-1.0), POINTS)
    with pytest.raises(ValueError, match="wrong sign"):
        bench.packet_charges(reference_values(dn=-1.0), POINTS)


def test_transient_charge_far_from_the_dc_current_fails():
    print("checking a transient that disagrees with the operating point")
    values = reference_values()
    values["nom_12_qup"] = -values["nom_12_qup"]
    with pytest.raises(ValueError, match="off its DC current"):
        bench.packet_charges(values, POINTS)


# ---- integrating connection ----

def integrate_values(step_up, step_dn, drop, rise):
    return {
        "offset_integrating": -60e-6,
        "sum_before_up": 10e-6, "sum_up": 10e-6 + step_up,
        "out_before_up": 0.85, "out_after_up": 0.85 - drop,
        "sum_before_dn": 10e-6, "sum_dn": 10e-6 - step_dn,
        "out_after_dn": 0.85 - drop + rise,
    }


def test_feedback_capacitance_and_packet_step():
    print("checking Cf and the packet step")
    figures = bench.integrate_figures(integrate_values(1.45e-3, 1.45e-3, 0.0625, 0.0625), 50e-9)
    assert figures["cf_step"] == pytest.approx(8e-12, rel=1e-9)
    assert figures["r_packet"] == pytest.approx(29e3, rel=1e-9)
    assert figures["vos_residual"] == pytest.approx(-60e-6)


def test_unequal_steps_average_in_either_order():
    print("checking unequal UP and DN steps in both orders")
    first = bench.integrate_figures(integrate_values(1.4e-3, 1.5e-3, 0.060, 0.065), 50e-9)
    second = bench.integrate_figures(integrate_values(1.5e-3, 1.4e-3, 0.065, 0.060), 50e-9)
    assert first["r_packet"] == pytest.approx(29e3) and second["r_packet"] == pytest.approx(29e3)
    assert first["cf_step"] == pytest.approx(second["cf_step"])
    assert first["cf_step"] == pytest.approx(0.5e-12 / 0.0625)


@pytest.mark.parametrize("step_up, step_dn, drop, rise", [
    (-1.45e-3, 1.45e-3, 0.0625, 0.0625),
    (1.45e-3, -1.45e-3, 0.0625, 0.0625),
    (1.45e-3, 1.45e-3, -0.0625, 0.0625),
    (1.45e-3, 1.45e-3, 0.0625, -0.0625),
])
def test_a_step_of_the_wrong_sign_fails(step_up, step_dn, drop, rise):
    print("checking a reversed step")
    with pytest.raises(ValueError, match="wrong way"):
        bench.integrate_figures(integrate_values(step_up, step_dn, drop, rise), 50e-9)


def test_capacitances_from_the_admittances():
    print("checking the node capacitances")
    values = {"cap_feedback": 8.4e-12, "cap_sum_total": 8.65e-12, "cap_out_total": 8.77e-12,
              "cap_pos_total": 2.2e-12, "ota_gm": -37.5e-6}
    figures = bench.capacitances(values)
    assert figures["cf"] == pytest.approx(8.4e-12)
    assert figures["c_sum"] == pytest.approx(0.25e-12)
    assert figures["c_out"] == pytest.approx(0.37e-12)
    assert figures["gm"] == pytest.approx(37.5e-6)
    with pytest.raises(ValueError):
        bench.capacitances(dict(values, cap_feedback=-8.4e-12))
    with pytest.raises(ValueError):
        bench.capacitances(dict(values, cap_sum_total=8.0e-12))


# ---- flip recovery ----

def flip_values(area_per_charge, shared_per_charge, charges, cf=8.4e-12, settled=-40e-6, before=30e-9):
    """Printed values of the flip deck for a known excursion and a known share at each edge."""
    values = {}
    weight = 1
    settled_start, settled_end = bench.FLIP_SETTLED
    for index, charge in enumerate(charges):
        landing = -weight
        phase = "p0" if landing > 0 else "p1"
        kick = area_per_charge[phase] * charge + settled * settled_start
        after = kick + settled * ((settled_start + settled_end) / 2 - settled_start)
        electrode = -(weight * before + landing * after) / bench.FLIP_RESISTOR
        charge_after = charge * (1 + shared_per_charge[phase]) + electrode
        values.update({
            f"out_before_{index}": -weight * charge / cf, f"out_after_{index}": -landing * charge_after / cf,
            f"sum_before_{index}": before, f"sum_kick_{index}": kick, f"sum_settled_{index}": settled,
        })
        weight = landing
    return values


def test_flip_figures_of_a_known_excursion():
    print("checking the flip figures")
    area = {"p0": 1960.0, "p1": -1955.0}
    shared = {"p0": 0.0045, "p1": 0.0143}
    values = flip_values(area, shared, [0.44e-12, 0.442e-12, -0.43e-12, -0.432e-12])
    assert set(values) == set(bench.flip_windows())
    figures = bench.flip_figures(values, 8.4e-12)
    for phase in ("p0", "p1"):
        assert figures["flip_area"][phase] == pytest.approx(area[phase], rel=1e-6)
        assert figures["flip_gain"][phase] == pytest.approx(shared[phase], rel=1e-6)
    assert figures["flip_net"]["p0"] == pytest.approx(0.0045 - 1960.0 / 200e3)
    assert figures["flip_net"]["p1"] == pytest.approx(0.0143 - 1955.0 / 200e3)


def test_flip_figures_need_both_signs_of_charge():
    print("checking a flip deck whose charge never changed sign")
    area = {"p0": 1960.0, "p1": -1955.0}
    shared = {"p0": 0.0045, "p1": 0.0143}
    with pytest.raises(ValueError, match="one of each sign"):
        bench.flip_figures(flip_values(area, shared, [0.44e-12, 0.44e-12, 0.43e-12, 0.43e-12]), 8.4e-12)


# ---- gain, comparator, noise ----

def test_gain_curve_checks_every_level():
    print("checking the gain curve")
    rows = [[0.2, 0.2001, 1400.0], [0.3, 0.3, 39000.0]]
    assert bench.gain_curve(rows, [0.2, 0.3]) == {"out": [0.2001, 0.3], "gain": [1400.0, 39000.0]}
    with pytest.raises(ValueError, match="2 of 3"):
        bench.gain_curve(rows, [0.2, 0.3, 0.4])
    with pytest.raises(ValueError, match="not positive"):
        bench.gain_curve([[0.2, 0.2, -5.0], [0.3, 0.3, 39000.0]], [0.2, 0.3])


def ramp_rows(clocks, span, rising_threshold, falling_threshold, vcm=0.85, vdd=1.8):
    """Decisions of an ideal comparator on the bench's ramp, strobe 0 before the ramps."""
    step = 2 * span / clocks
    rows = [[0, vcm - span, 0.0]]
    for k in range(1, 2 * clocks + 1):
        if k <= clocks:
            level = vcm - span + step * (k - 0.5)
            high = level > vcm + rising_threshold
        else:
            level = vcm + span - step * (k - clocks - 0.5)
            high = level > vcm + falling_threshold
        rows.append([k, level, vdd if high else 0.0])
    return rows


def test_comparator_offset_and_hysteresis():
    print("checking the comparator offset in both orders")
    rows = ramp_rows(50, 0.4e-3, 50e-6, -30e-6)
    offset, hysteresis = bench.comparator_offset(rows, 50, 0.85, 1.8)
    assert offset == pytest.approx(10e-6, abs=8e-6)
    assert hysteresis == pytest.approx(80e-6, abs=16e-6)
    rows = ramp_rows(50, 0.4e-3, -30e-6, 50e-6)
    offset, hysteresis = bench.comparator_offset(rows, 50, 0.85, 1.8)
    assert offset == pytest.approx(10e-6, abs=8e-6)
    assert hysteresis == pytest.approx(-80e-6, abs=16e-6)


def test_comparator_that_never_flips_fails():
    print("checking a comparator stuck low")
    rows = ramp_rows(50, 0.4e-3, 1e-3, 1e-3)
    with pytest.raises(ValueError, match="never flipped"):
        bench.comparator_offset(rows, 50, 0.85, 1.8)
    with pytest.raises(ValueError, match="were due"):
        bench.comparator_offset(rows[:-1], 50, 0.85, 1.8)


def test_noise_spectrum_is_read_and_checked(tmp_path):
    print("checking the noise reader")
    path = tmp_path / "noise.txt"
    path.write_text(" 1.0e+01  4.9e-06 \n 1.0e+02  1.8e-06 \n")
    assert bench.noise_spectrum(path) == {"f": [10.0, 100.0], "vn": [4.9e-06, 1.8e-06]}
    for text in (" 1.0e+01  nan\n 1.0e+02 1e-6\n", " 1.0e+01  x\n", " 1.0e+01  1e-6\n", ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            bench.noise_spectrum(path)
    with pytest.raises(ValueError, match="no spectrum"):
        bench.noise_spectrum(tmp_path / "absent.txt")


def test_ktc_of_one_picofarad():
    print("checking kT/C")
    assert bench.ktc(27.0, 1e-12) == pytest.approx(64.36e-6, rel=1e-3)
    assert bench.ktc(27.0, 4e-12) == pytest.approx(bench.ktc(27.0, 1e-12) / 2)


# ---- conv_i ----

def conv_text(count=196, valid=1.8, bits=None, vdd=1.8):
    bits = bits if bits is not None else [vdd * ((count >> bit) & 1) for bit in range(16)]
    lines = [f"real_count = {count + 1e6 * (1 - valid / vdd):g}", f"count = {count}", f"valid = {valid / vdd:g}",
             "ovr = 0", "wake_us = 143.2", "align_ns = 2.7", "out_min = 0.36 at= 1e-3", "out_max = 1.3 at= 2e-3"]
    lines += [f"b{bit} = {level:g}" for bit, level in enumerate(bits)]
    return "\n".join(lines)


def test_conv_i_figures():
    print("checking the conv_i reader")
    values = bench.conv_i_figures(conv_text(), 1.8)
    assert values["real_count"] == 196 and values["wake_us"] == pytest.approx(143.2)


def test_conv_i_without_valid_or_with_a_bit_between_rails_fails():
    print("checking a low VALID and a bit between the rails")
    with pytest.raises(ValueError, match="VALID"):
        bench.conv_i_figures(conv_text(valid=0.0), 1.8)
    bits = [0.0] * 16
    bits[3] = 0.9
    with pytest.raises(ValueError, match="bit 3"):
        bench.conv_i_figures(conv_text(bits=bits), 1.8)
    with pytest.raises(ValueError, match="wake_us"):
        bench.conv_i_figures(conv_text().replace("wake_us = 143.2", ""), 1.8)


def test_includes_are_inlined_and_cells_dropped(tmp_path):
    print("checking the include expansion")
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "integrator.spice").write_text(".subckt integrator\n.ends\n")
    (tmp_path / "cells" / "noniq.spice").write_text(".subckt noniq\n.ends\n")
    (tmp_path / "benches" / "body.inc").write_text('.model logic d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("* title\n.include $ROOT/cells/integrator.spice\n.include $ROOT/cells/noniq.spice\n"
                    ".include $ROOT/benches/body.inc\n.end\n")
    text = bench.expand(deck, tmp_path)
    assert ".subckt integrator" not in text
    assert ".subckt noniq" in text
    assert f'sim_args=["{tmp_path}/build/x.vvp"]' in text
    assert "$ROOT" not in text and ".include" not in text
    with pytest.raises(FileNotFoundError):
        bench.expand(tmp_path / "benches" / "absent.sp", tmp_path)


def test_count_error_row_inputs_are_finite():
    print("checking the hold drift arithmetic")
    assert 19.3e-18 * bench.HOLD_TIME / 2.2e-12 == pytest.approx(1.44e-6, rel=1e-2)
    assert math.isfinite(bench.F_EXC) and bench.F_EXC == pytest.approx(390.625)


def window_text(count=198, valid=1.8, ovr=0.0, bits=None, vdd=1.8):
    bits = bits if bits is not None else [vdd * ((count >> bit) & 1) for bit in range(16)]
    lines = [f"window_count = {count + 1e6 * (1 - valid / vdd):g}", f"count = {count}", f"valid = {valid / vdd:g}",
             f"ovr = {ovr:g}"]
    lines += [f"b{bit} = {level:g}" for bit, level in enumerate(bits)]
    return "\n".join(lines)


def test_window_figures():
    print("checking the capacitive window reader")
    values = bench.window_figures(window_text(), 1.8)
    assert values["window_count"] == 198 and values["ovr"] == 0
    assert bench.window_figures(window_text(ovr=1.0), 1.8)["ovr"] == 1


def test_window_without_valid_or_with_a_level_between_rails_fails():
    print("checking a low VALID, a bit between the rails and an OVR between the rails")
    with pytest.raises(ValueError, match="VALID"):
        bench.window_figures(window_text(valid=0.0), 1.8)
    bits = [0.0] * 16
    bits[5] = 0.8
    with pytest.raises(ValueError, match="bit 5"):
        bench.window_figures(window_text(bits=bits), 1.8)
    with pytest.raises(ValueError, match="OVR"):
        bench.window_figures(window_text(ovr=0.5), 1.8)
    with pytest.raises(ValueError, match="ovr"):
        bench.window_figures(window_text().replace("ovr = 0", ""), 1.8)


def test_capacitive_deck_sets_the_electrode(tmp_path):
    print("checking the capacitive deck")
    deck = bench.capacitive_deck(tmp_path, "/h.spice", "/n.spice", "cap2n_q", 2.037e-9, 1)
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    for line in (".param mode = 1", ".param rs = 1e-3", ".param rp = 1e15", ".param cp = 2.037e-09",
                 ".param amp = 0.012", ".param steady = 1", ".param nper = 0"):
        assert line in lines
    assert ".param rs = 200k" not in text and ".param cp = 0" not in text
    assert ".subckt integrator" not in text


def test_capacitive_deck_without_its_parameter_fails(tmp_path, monkeypatch):
    print("checking that a deck without one of the parameters fails")
    original = bench.expand
    monkeypatch.setattr(bench, "expand", lambda path, root: original(path, root).replace(".param steady = 0\n", ""))
    with pytest.raises(RuntimeError, match="steady"):
        bench.capacitive_deck(tmp_path, "/h.spice", "/n.spice", "cap1n_i", 1e-9, 0)


# ---- input buffer ----

def buffer_values(**changes):
    values = {"buffer_held": 1.16, "buffer_zin_re": 300.0, "buffer_zin_im": 500.0, "buffer_gain_re": 0.9995,
              "buffer_gain_im": -1e-4, "buffer_cap_out": 30e-15, "buffer_gain_trim": 0.9990}
    values.update(changes)
    return values


SPECTRUM = {"f": [10.0, 100.0], "vn": [9e-12, 3e-12]}
VOLTAGE = {"f": [10.0, 100.0], "vn": [2e-6, 7e-7]}


def test_buffer_figures_of_known_values():
    # 500 Ohm of reactance at 390.625 Hz is 0.2037 H
    print("checking the buffer's figures from printed values")
    figures = bench.buffer_figures(buffer_values(), SPECTRUM, VOLTAGE)
    assert figures["zin_r"] == 300.0
    assert figures["zin_l"] == pytest.approx(500 / (2 * math.pi * 390.625), rel=1e-6)
    assert figures["zin_l"] == pytest.approx(0.2037, abs=1e-4)
    assert (figures["gain"], figures["gain_trim"]) == (0.9995, 0.9990)
    assert figures["noise_out"] == {"f": [10.0, 100.0], "in": [9e-12, 3e-12]}
    assert figures["noise_in"] == {"f": [10.0, 100.0], "vn": [2e-6, 7e-7]}
    from model import frontend
    assert frontend.parse(figures).c_out == 30e-15


@pytest.mark.parametrize("changes", [
    {"buffer_zin_im": -100.0}, {"buffer_zin_re": -1.0}, {"buffer_gain_re": 0.1}, {"buffer_gain_trim": 2.0},
    {"buffer_cap_out": -1e-15},
])
def test_buffer_figures_out_of_reason_fail(changes):
    print(f"checking that the buffer's figures refuse {changes}")
    with pytest.raises(ValueError):
        bench.buffer_figures(buffer_values(**changes), SPECTRUM, VOLTAGE)


def test_buffer_deck_prints_every_figure(tmp_path):
    print("checking the buffer deck's names and gates")
    text = bench.BUFFER_DECK.format(title="t", header="/h", netlist="/n", fexc="390.625", cap_freq="10000",
                                    points=10, out_file="o.txt", in_file="i.txt", trim_temp="27", trim_vdd="1.8")
    for name in ("buffer_held", "buffer_zin_re", "buffer_zin_im", "buffer_gain_re", "buffer_gain_im",
                 "buffer_cap_out", "buffer_gain_trim"):
        assert f'echo "{name} = $&' in text
    assert "Xn inn outn vcm ptail bz ba pd vdd 0 inbuf" in text
    assert "VBZ bz 0 0" in text and "VBZS bzs 0 {vdd}" in text
