"""Conversion logic rules"""

import numpy as np

from model.blocks import check_range

CLOCKS_PER_PERIOD = 256
TRIM_ONE = 4096
TRIM_MIN = -256
TRIM_MAX = 255
COUNT_MIN = -(1 << 15)
COUNT_MAX = (1 << 15) - 1
OVR_RUN = 112
AZ_CLOCKS = 8
# After wake-up the reset's 4 clocks hold the OTA in unity feedback too
WAKE_AZ_CLOCKS = 12
NPERS = (1, 4, 16, 64)

# Residue extension after the window
EXTENSION_CLOCKS = 25
FULL_PACKETS = 6
SIXTEENTHS = 16
SMALL_SIXTEENTHS = {0: 4, 1: 16}
ROUND_HALF = 1 << 15
SCALE_SHIFT = 16

QUIET = 0
FULL = 1
SMALL = 2


def check_nper(nper):
    if nper not in NPERS:
        raise ValueError(f"nper must be 1, 4, 16 or 64, got {nper!r}")
    return nper


def check_trim(trim):
    trim = np.asarray(trim)
    if not np.issubdtype(trim.dtype, np.integer) or np.any(trim < TRIM_MIN) or np.any(trim > TRIM_MAX):
        raise ValueError(f"trim must be an integer from {TRIM_MIN} to {TRIM_MAX}, got {trim!r}")
    return trim


def check_signs(values, name):
    values = np.asarray(values)
    if not np.issubdtype(values.dtype, np.integer) or np.any(np.abs(values) != 1):
        raise ValueError(f"{name} must be +1 or -1, got {values!r}")
    return values.astype(np.int64)


def phi(phase, mode):
    """Multiplying wave of a phase: phi_I (mode 0) or phi_Q (mode 1), +1 or -1."""
    phase = np.asarray(phase) % CLOCKS_PER_PERIOD
    if mode == 0:
        return np.where(phase < 128, 1, -1)
    if mode == 1:
        return np.where((phase >= 192) | (phase < 64), 1, -1)
    raise ValueError(f"mode must be 0 (real) or 1 (imaginary), got {mode!r}")


def extension_phi(last_weight, clock):
    """Flip of extension clock n: the window's last one at the tail, then toggled every clock."""
    return last_weight * (1 - 2 * (clock % 2))


def residue_sign(decision, weight):
    """+1 where the decision asks for weight +1 (cmp ^ flip_q low), -1 otherwise."""
    return np.where(decision, -weight, weight).astype(np.int64)


def packet_is_up(steer, weight):
    """UP packet (dn low) for a steering sign in a clock of the given flip: w = (dn ^ flip) ? +1 : -1."""
    return np.asarray(steer) != weight


class DecisionRun:
    """The logic's run of equal decisions over lanes, from the window's start.

    The AZ decision, which steers the window's first packet, seeds the run at
    1. Each later edge compares the decision with the packet it follows. The
    window's last decision is never counted, because the run only steps on
    edges that start a window clock.
    """

    def __init__(self, lanes):
        self.run = np.ones(lanes, dtype=np.int64)
        self.overrange = np.zeros(lanes, dtype=bool)

    def edge(self, decision, packet_up):
        same = np.asarray(decision) == np.asarray(packet_up)
        self.run = np.where(same, np.minimum(self.run + 1, OVR_RUN), 1)
        self.overrange |= self.run == OVR_RUN


def overrange(decisions):
    """OVR of one window from its decisions: the AZ decision first, then one for every window clock."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.dtype != bool or decisions.size < 2:
        raise ValueError("decisions must be the AZ decision and the window's, as booleans")
    run = DecisionRun(1)
    for index in range(1, decisions.size - 1):
        run.edge(decisions[index], decisions[index - 1])
    return bool(run.overrange[0])


class Extension:
    """Schedule of the residue extension over lanes, one falling edge at a time.

    kind holds the kind of the present clock (QUIET, FULL or SMALL), steer the
    residue sign that weights its packet, and small_range whether RNG has gone
    to the 12.5 nA unit.
    """

    def __init__(self, lanes, range_):
        self.range_ = check_range(range_)
        self.clock = 0
        self.kind = np.full(lanes, QUIET, dtype=np.int8)
        self.steer = np.zeros(lanes, dtype=np.int64)
        self.small_range = np.full(lanes, range_ == 1)
        self.full_phase = np.ones(lanes, dtype=bool)
        self.tail = np.zeros(lanes, dtype=np.int64)
        self.full_packets = np.zeros(lanes, dtype=np.int64)
        self.full_sum = np.zeros(lanes, dtype=np.int64)
        self.small_sum = np.zeros(lanes, dtype=np.int64)
        self.seen_positive = np.zeros(lanes, dtype=bool)
        self.seen_negative = np.zeros(lanes, dtype=bool)

    def edge(self, sign):
        """Falling edge that ends the present clock, given the residue sign of its decision."""
        if self.clock >= EXTENSION_CLOCKS - 1:
            raise ValueError("the extension's last clock ends with finish(), not edge()")
        sign = check_signs(sign, "residue sign")
        packet = self.kind != QUIET
        quiet_full = ~packet & self.full_phase
        steering_small = ~packet & ~self.full_phase
        if self.clock == 0:
            self.tail = sign.copy()

        # end the full phase on a sign change or after the sixth full packet
        ending = quiet_full & (self.clock > 0) & ((sign != self.tail) | (self.full_packets == FULL_PACKETS))
        going_on = quiet_full & ~ending
        self.full_phase &= ~ending
        self.small_range |= ending

        # steer the next full or small packet
        kind = np.full(self.kind.shape, QUIET, dtype=np.int8)
        kind[going_on] = FULL
        kind[steering_small] = SMALL
        steering = going_on | steering_small
        self.steer = np.where(steering, sign, self.steer)
        self.full_packets += going_on
        self.full_sum += np.where(going_on, sign, 0)
        self.small_sum += np.where(steering_small, sign, 0)
        self.seen_positive |= steering_small & (sign > 0)
        self.seen_negative |= steering_small & (sign < 0)
        self.kind = kind
        self.clock += 1

    def finish(self, counter, sign):
        """Value in sixteenths of a count and the unresolved flag, at the edge that ends the last clock."""
        if self.clock != EXTENSION_CLOCKS - 1:
            raise ValueError(f"the extension ends after clock {EXTENSION_CLOCKS - 1}, not {self.clock}")
        if np.any(self.kind != SMALL):
            raise ValueError("the extension's last clock must carry a small packet")
        end = check_signs(sign, "residue sign")
        value = sixteenths(counter, self.full_sum, self.small_sum, self.steer, end, self.range_)
        return value, ~(self.seen_positive & self.seen_negative)


def sixteenths(counter, full_sum, small_sum, last, end, range_):
    """V = 16 counter + 16 full + u small + (u / 4)(m - 2 s), u = 4 on the 50 nA range and 16 on 12.5 nA."""
    check_range(range_)
    last = check_signs(last, "last small weight")
    end = check_signs(end, "end sign")
    parts = [np.asarray(value) for value in (counter, full_sum, small_sum)]
    if not all(np.issubdtype(part.dtype, np.integer) for part in parts):
        raise ValueError("the counter and the packet sums must be integers")
    counter, full_sum, small_sum = (part.astype(np.int64) for part in parts)
    unit = SMALL_SIXTEENTHS[range_]
    return SIXTEENTHS * (counter + full_sum) + unit * small_sum + unit // 4 * (end - 2 * last)


def publish(value, trim):
    """COUNT = floor((V g + 2^15) / 2^16) with g = 4096 + TRIM, round half up of V g / 65536.

    Integer arithmetic, as in the logic's accumulator. The logic's largest
    result fits 16 bits; the model saturates and flags anything beyond.
    """
    value = np.asarray(value)
    if not np.issubdtype(value.dtype, np.integer):
        raise ValueError(f"the value in sixteenths must be an integer, got {value!r}")
    gain = TRIM_ONE + check_trim(trim).astype(np.int64)
    count = (value.astype(np.int64) * gain + ROUND_HALF) >> SCALE_SHIFT

    # saturate
    saturated = (count < COUNT_MIN) | (count > COUNT_MAX)
    count = np.clip(count, COUNT_MIN, COUNT_MAX)
    if count.ndim == 0:
        return int(count), bool(saturated)
    return count, saturated
