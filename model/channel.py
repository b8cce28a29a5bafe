"""Channel model, clock by clock"""

import math
from dataclasses import dataclass

import numpy as np

from model import frontend, ideal, logic, noise
from model.blocks import check_range
from model.loads import Load

EXCITATIONS = ("sync", "steady")
ADVERSE = ("trim_residual", "drift", "cmp_offset", "vos_residual", "buffer_dc")
DRIFT_PERIODS = 64
TRIM_AMPLITUDE = 40e-9
TRIM_RESISTOR = 200e3
NOISE_REALIZATIONS = 8
# Electrode of the model bench's flip deck, on which flip_area is measured
FLIP_RESISTOR = 200e3


@dataclass
class Conversion:
    count: object
    counter: object
    value: object
    ideal: object
    ovr: object
    unresolved: object
    out_min: object
    out_max: object
    charge: object
    trace: dict = None


class OutToSum:
    """SUM - VCM that OUT leaves, looked up on a 0.5 mV grid of OUT for speed."""

    GRID = 0.5e-3

    def __init__(self, blocks):
        self.low = -blocks.vcm
        levels = np.arange(0.0, blocks.vdd + self.GRID, self.GRID) + self.low
        self.last = levels.size - 1
        self.table = {weight: blocks.sum_from_out(levels, weight) for weight in (1, -1)}

    def __call__(self, out, weight):
        index = ((out - self.low) * (1 / self.GRID) + 0.5).astype(np.int64)
        np.clip(index, 0, self.last, out=index)
        return self.table[weight][index]


def excitation_frequency(blocks):
    return 1 / (logic.CLOCKS_PER_PERIOD * blocks.tclk)


def lanes_of(load, amplitude):
    """Per-lane load values and amplitudes, broadcast to one length."""
    loads = [load] if isinstance(load, Load) else list(load)
    if not loads or not all(isinstance(item, Load) for item in loads):
        raise ValueError("load must be a model.loads.Load or a sequence of them")
    if len({item.form for item in loads}) != 1:
        raise ValueError("the loads of one conversion must share one form")
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.ndim > 1 or not np.all(np.isfinite(amplitude)):
        raise ValueError("amplitude must be a finite number or a 1-D array")
    if np.any(amplitude < 0):
        raise ValueError("amplitude is the excitation's peak and must not be negative")
    count = np.broadcast_shapes((len(loads),), np.atleast_1d(amplitude).shape)[0]
    if len(loads) == 1:
        loads = loads * count
    if len(loads) != count:
        raise ValueError("loads and amplitudes must be of equal length or single")
    return loads, np.broadcast_to(np.atleast_1d(amplitude), (count,)).copy()


def adverse_terms(blocks, adverse, lanes):
    """Error terms per lane: the block figures, with the named ones put at the given values."""
    adverse = {} if adverse is None else dict(adverse)
    unknown = set(adverse) - set(ADVERSE)
    if unknown:
        raise ValueError(f"unknown adverse terms {sorted(unknown)}; known: {', '.join(ADVERSE)}")
    terms = {"trim_residual": 0.0, "drift": blocks.drift, "cmp_offset": blocks.cmp_offset,
             "vos_residual": blocks.vos_residual, "buffer_dc": 0.0}
    terms.update(adverse)
    result = {}
    for name, value in terms.items():
        value = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(value)):
            raise ValueError(f"adverse term {name} must be finite")
        result[name] = np.broadcast_to(value, (lanes,)).copy()
    return result


def convert(blocks, load, amplitude, nper=1, mode=0, range_=0, trim=0, excitation="sync",
            seed=None, adverse=None, rvcm=100.0, phase=0.0, substeps=None, trace=False, gmin=0.0,
            realization=None, az_clocks=logic.WAKE_AZ_CLOCKS):
    """One window of the channel and its residue extension: the published COUNT and what led to it.

    The integrator holds the charge q on the Cf plate that FLIP = 0 puts on
    SUM, so dq/dt = phi (I_in + I_packet) and OUT = SUM - phi q / Cf. SUM
    leaves VCM by the VCM source's drop, the stored offset and its drift, the
    noise, what OUT leaves through the OTA, and the steps r_packet I_packet and
    r_input I_in. The electrode current is the excitation less SUM across the
    load. At every flip edge SUM recovers from a kick in proportion to q, which
    drives the electrode through its whole impedance, and the plates share q
    with their own capacitance. amplitude is the excitation's peak (V) about VCM, phase its
    phase (rad) at the window start. "sync" starts the excitation with the
    window and the load from rest; "steady" has the load in steady state. load
    and amplitude may be sequences, converted side by side. gmin emulates the
    simulator's conductance across every junction, which leaks into the held
    node. realization picks the noise draw of each lane (one of eight), so
    that lanes can share one draw.
    """
    # check the settings
    logic.check_nper(nper)
    check_range(range_)
    logic.phi(0, mode)
    trim = logic.check_trim(trim)
    if excitation not in EXCITATIONS:
        raise ValueError(f"excitation must be 'sync' or 'steady', got {excitation!r}")
    if not (isinstance(rvcm, (int, float)) and rvcm >= 0):
        raise ValueError(f"rvcm must be a resistance of 0 or more, got {rvcm!r}")
    if not (isinstance(gmin, (int, float)) and gmin >= 0):
        raise ValueError(f"gmin must be a conductance of 0 or more, got {gmin!r}")
    spread = max([np.size(value) for value in (adverse or {}).values()] + [1])
    scalar = isinstance(load, Load) and np.ndim(amplitude) == 0 and spread == 1
    if spread > 1 and np.ndim(amplitude) == 0:
        amplitude = np.full(spread, float(amplitude))
    loads, amplitude = lanes_of(load, amplitude)
    lanes = amplitude.size
    terms = adverse_terms(blocks, adverse, lanes)
    reactive = loads[0].reactive
    if substeps is None:
        substeps = 20 if reactive else 2
    if substeps < 2 or substeps % 2:
        raise ValueError("substeps must be even and 2 or more")

    # timing
    period = blocks.tclk
    step = period / substeps
    clocks = logic.CLOCKS_PER_PERIOD * nper
    total = clocks + logic.EXTENSION_CLOCKS
    omega = 2 * math.pi * excitation_frequency(blocks)
    drift_rate = terms["drift"] / (DRIFT_PERIODS * logic.CLOCKS_PER_PERIOD * period)

    # gmin across the held node's two switch junctions, one to VDD and one to ground
    drift_rate = drift_rate + gmin * (blocks.vdd - 2 * blocks.vcm) / blocks.c_pos

    # packets of the window's range and of the 12.5 nA unit, with the trim residual as a common gain error
    gain_error = 1 + terms["trim_residual"]
    sources = {}
    for key, which in (("window", range_), ("small", 1)):
        q_up, q_dn = blocks.packets(which)
        sources[key] = (q_up * gain_error / period, q_dn * gain_error / period)
    i_up, i_dn = sources["window"]

    # load in series with r_input
    own_rs = np.array([item.rs for item in loads])
    rs = own_rs + blocks.r_input_real
    rp = np.array([item.rp for item in loads])
    cp = np.array([item.cp for item in loads])
    if reactive:
        finite = np.where(np.isinf(rp), 1.0, rp)
        ratio = np.where(np.isinf(rp), 1.0, finite / (rs + finite))
        tau = cp * rs * ratio
        with np.errstate(divide="ignore", invalid="ignore"):
            decay = np.where(tau > 0, np.exp(-step / np.where(tau > 0, tau, 1.0)), 0.0)
            settle = np.where(tau > 0, tau * (1 - decay), 0.0)
        leak = np.where(np.isinf(rp), 0.0, 1 / np.where(np.isinf(rp), 1.0, rp))
        exponential = bool(np.all(tau > 0))
        if not exponential and np.any(tau > 0):
            raise ValueError("loads of one conversion must all have a time constant, or none")
    r_input_step = blocks.r_input_real / step

    # Behind the buffer the electrode sees IN held at VCM, and SUM only the buffer's output and c_out
    buffer = blocks.front_end
    if buffer is not None:
        electrode = frontend.Electrode(buffer, loads, amplitude, phase, omega, step, excitation == "steady")
        sum_decay = math.exp(-step / (buffer.c_out * blocks.r_input_real)) if buffer.c_out * blocks.r_input_real > 0 else 0.0

    # noise and the resets' kT/C
    draws = None
    cos_ktc = np.zeros(lanes)
    cf_ktc = np.zeros(lanes)
    if seed is not None:
        rng = np.random.default_rng(seed)
        if realization is None:
            pick = np.arange(lanes) % min(lanes, NOISE_REALIZATIONS)
        else:
            pick = np.broadcast_to(np.asarray(realization, dtype=np.int64), (lanes,))
            if np.any(pick < 0) or np.any(pick >= NOISE_REALIZATIONS):
                raise ValueError(f"realization must lie from 0 to {NOISE_REALIZATIONS - 1}")
        draws = noise.draw(blocks, total * substeps, step, rng, int(pick.max()) + 1)
        cos_ktc, cf_ktc = noise.ktc_draw(blocks, rng, lanes)
        if buffer is not None:
            out_draws = noise.shaped(lambda f: frontend.density(buffer.noise_out, "in", f), total * substeps, step,
                                     rng, int(pick.max()) + 1)
            in_draws = noise.shaped(lambda f: frontend.density(buffer.noise_in, "vn", f), total * substeps, step,
                                    rng, int(pick.max()) + 1)

    # state at the end of AZ: Cf reset, the load at rest, or through AZ from steady state
    q = blocks.cf * cf_ktc.copy()
    if excitation == "steady" and buffer is None:
        cap, sum_v = auto_zero(blocks, loads, amplitude, phase, substeps, az_clocks)
    else:
        cap, sum_v = np.zeros(lanes), np.zeros(lanes)

    # Cos stores what the electrode's current left on SUM in AZ, so SUM then sits that far below VCM
    offset = terms["vos_residual"] + cos_ktc - sum_v
    node = sum_v.copy()
    decision = 0.0 > terms["cmp_offset"]
    up = decision.copy()

    counter = np.zeros(lanes, dtype=np.int64)
    run = logic.DecisionRun(lanes)
    out_min = np.full(lanes, np.inf)
    out_max = np.full(lanes, -np.inf)
    weighted = np.zeros(lanes)
    record = {"out": [], "q": [], "up": [], "phi": [], "sum": [], "kind": []} if trace else None
    follow = OutToSum(blocks)
    both = i_up + i_dn
    last_weight = int(logic.phi(clocks - 1, mode))
    extension = logic.Extension(lanes, range_)
    previous = None

    for k in range(total):
        window = k < clocks
        clock = k - clocks
        weight = int(logic.phi(k, mode)) if window else int(logic.extension_phi(last_weight, clock))

        # flip edge: the plates share q, and SUM's excursion waits for the first sub-step
        excursion = None
        if previous is not None and weight != previous:
            q, excursion = flip_edge(blocks, q, weight)
        previous = weight
        out = sum_v - weight * q / blocks.cf

        # packet of this clock, and where the other source dumps
        if window:
            rising = up.astype(float)
            packet = rising * both - i_dn
            dump = i_up - rising * both
            counter += weight - 2 * weight * up
            kinds = "window"
        else:
            small = extension.small_range
            source_up = np.where(small, sources["small"][0], i_up)
            source_dn = np.where(small, sources["small"][1], i_dn)
            flowing = extension.kind != logic.QUIET
            up = logic.packet_is_up(extension.steer, weight)
            packet = np.where(flowing, np.where(up, source_up, -source_dn), 0.0)
            dump = np.where(flowing, np.where(up, -source_dn, source_up), source_up - source_dn)
            kinds = np.array(["quiet", "full", "small"])[extension.kind]
        vcm_node = rvcm * dump
        steady_part = vcm_node + offset + blocks.r_packet * packet

        for j in range(substeps):
            start = (k * substeps + j) * step

            # SUM less the input's own step: Rvcm I_dump + vos + drift t + r_packet I_packet + f(OUT) + noise
            others = steady_part + drift_rate * start + follow(out, weight)
            if draws is not None:
                others += draws[pick, k * substeps + j]

            # The flip's excursion is over within the first sub-step, so only its area reaches
            # the load, through the load's own R and C and the OTA's r_input behind SUM.
            kick = excursion / step if excursion is not None and j == 0 else 0.0

            # charge from the electrode over the sub-step
            if buffer is not None:
                index = k * substeps + j
                through = electrode.charge(start, in_draws[pick, index] if draws is not None else 0.0)
                output = buffer.gain * through + terms["buffer_dc"] * step
                if draws is not None:
                    output = output + out_draws[pick, index] * step

                # SUM settles through r_input onto c_out, which takes its own charge
                target = others + kick + r_input_step * output
                settled = target + (node - target) * sum_decay
                charge = output - buffer.c_out * (settled - node)
                node = settled
                sum_v = settled - kick
            else:
                if reactive:
                    drive = amplitude * math.sin(omega * (start + step / 2) + phase) - others - kick
                    target = drive * ratio
                    if exponential:
                        charge = (drive * step - target * step - (cap - target) * settle) / rs
                        cap = target + (cap - target) * decay
                    else:
                        end = amplitude * math.sin(omega * (start + step) + phase) - others
                        charge = cp * (end - cap) + leak * drive * step
                        cap = end
                else:
                    swing = (math.cos(omega * start + phase) - math.cos(omega * (start + step) + phase)) / omega
                    charge = (amplitude * swing - others * step) / rs

                # Keep the excursion's own charge off SUM, so that OUT holds the level the flip settles to
                if reactive:
                    flip_charge = -kick * ((step * (1 - ratio) + ratio * settle) / rs if exponential else leak * step)
                else:
                    flip_charge = -kick * step / rs
                    charge = charge + flip_charge

                # SUM - VCM = others + r_input I_in
                sum_v = others + r_input_step * (charge - flip_charge)
                through = charge

            # dq = phi (I_in + I_packet) dt, OUT = SUM - phi q / Cf
            q += weight * (charge + packet * step)
            out = sum_v - weight * q / blocks.cf
            if window:
                weighted += weight * through
                np.minimum(out_min, out, out=out_min)
                np.maximum(out_max, out, out=out_max)

            # comparator strobe on the rising edge
            if j == substeps // 2 - 1:
                decision = (out - vcm_node) > terms["cmp_offset"]
                if trace:
                    record["out"].append(blocks.vcm + out[0])
                    record["q"].append(q[0])
                    record["up"].append(bool(up[0]) if window or kinds[0] != "quiet" else None)
                    record["phi"].append(weight)
                    record["sum"].append(sum_v[0])
                    record["kind"].append(kinds if window else str(kinds[0]))

        # run of equal decisions, counted as the logic does up to the window's last clock
        if window:
            if k < clocks - 1:
                run.edge(decision, up)
            up = decision
        elif clock < logic.EXTENSION_CLOCKS - 1:
            extension.edge(logic.residue_sign(decision, weight))

    # publish the window with its residue in sixteenths
    value, unresolved = extension.finish(counter, logic.residue_sign(decision, weight))
    count, saturated = logic.publish(value, np.broadcast_to(trim, (lanes,)))
    charge_unit = blocks.iref_of(range_) * period
    exact = np.array([ideal.ideal_count(ideal.load_current(a * np.exp(1j * phase), item.impedance(excitation_frequency(blocks))),
                                        blocks.iref_of(range_), nper)
                      for item, a in zip(loads, amplitude)])
    result = Conversion(
        count=count, counter=counter, value=value, ideal=exact,
        ovr=run.overrange | unresolved | saturated, unresolved=unresolved,
        out_min=blocks.vcm + out_min, out_max=blocks.vcm + out_max,
        charge=weighted / charge_unit,
        trace={name: np.array(values, dtype=object if name in ("up", "kind") else None)
               for name, values in record.items()} if trace else None,
    )
    if scalar:
        for name in ("count", "counter", "value", "ovr", "unresolved", "out_min", "out_max", "charge", "ideal"):
            value = getattr(result, name)[0]
            setattr(result, name, value.item() if hasattr(value, "item") else value)
    return result


def auto_zero(blocks, loads, amplitude, phase, substeps, clocks=logic.AZ_CLOCKS):
    """Voltage on the load's capacitor and SUM - VCM at the end of AZ, from steady state at its start.

    In AZ the OTA in unity feedback sinks the electrode's current, so SUM
    stands I_in / gm above the OTA's offset, behind the load's own time
    constant. The excitation runs on, so a capacitive electrode carries its
    peak current then.
    """
    omega = 2 * math.pi * excitation_frequency(blocks)
    step = blocks.tclk / substeps
    if clocks not in (logic.AZ_CLOCKS, logic.WAKE_AZ_CLOCKS):
        raise ValueError(f"AZ lasts {logic.AZ_CLOCKS} clocks, or {logic.WAKE_AZ_CLOCKS} after wake-up, not {clocks!r}")
    start = -clocks * blocks.tclk
    r_az = 1 / blocks.gm
    rs = np.array([item.rs for item in loads]) + r_az
    if not loads[0].reactive:
        return np.zeros(len(loads)), r_az * amplitude * math.sin(phase) / rs

    # the load from its steady state at AZ's start, one sub-step at a time
    rp = np.array([item.rp for item in loads])
    cp = np.array([item.cp for item in loads])
    ratio = np.where(np.isinf(rp), 1.0, rp / (rs + np.where(np.isinf(rp), 0.0, rp)))
    decay = np.exp(-step / (cp * rs * ratio))
    cap = np.array([item.cap_voltage(a, start + phase / omega) for item, a in zip(loads, amplitude)])
    for index in range(clocks * substeps):
        drive = amplitude * math.sin(omega * (start + (index + 0.5) * step) + phase)
        target = drive * ratio
        cap = target + (cap - target) * decay
    current = (amplitude * math.sin(phase) - cap) / rs
    return cap, r_az * current


def flip_edge(blocks, q, weight):
    """q after a flip edge into the phase of the given weight, and the area (V s) of SUM's open-circuit excursion.

    The plates share flip_gain q. The flip deck measures SUM's excursion
    (flip_area q) with FLIP_RESISTOR on SUM, behind the OTA's r_input, so the
    excursion that drives an electrode of any impedance has the area
    flip_area q (1 + r_input / FLIP_RESISTOR).
    """
    landing = "p0" if weight > 0 else "p1"
    area = blocks.flip_area[landing] * q * (1 + blocks.r_input_real / FLIP_RESISTOR)
    return q * (1 + blocks.flip_gain[landing]), area


def round_half_away(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def trim_code(blocks, range_=0, rvcm=100.0):
    """TRIM as the test finds it: 40 nA (10 nA on the 12.5 nA range) on 200 kOhm,
    64 periods, TRIM = 0, with the packets and the buffer's gain at 27 C and 1.8 V; TRIM = round(4096 e)
    with e = ideal / count - 1, clipped to the code's range."""
    check_range(range_)
    at_test = blocks.replace(q_up=blocks.q_up_trim, q_dn=blocks.q_dn_trim)
    if blocks.front_end is not None:
        at_test = at_test.replace(front_end=blocks.front_end.at_trim())
    current = TRIM_AMPLITUDE if range_ == 0 else TRIM_AMPLITUDE / 4
    result = convert(at_test, Load.resistor(TRIM_RESISTOR), current * TRIM_RESISTOR, nper=64,
                     range_=range_, trim=0, rvcm=rvcm)
    if result.count == 0:
        raise ValueError("the trim conversion read 0")
    error = result.ideal.real / result.count - 1
    return max(logic.TRIM_MIN, min(logic.TRIM_MAX, round_half_away(logic.TRIM_ONE * error)))
