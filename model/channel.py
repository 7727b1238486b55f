import math
import re
from dataclasses import dataclass

import numpy as np

ZERO_START = 32          # ramp start below the zero level, in ramp steps
FULL_SCALE = 255
DISCHARGE_CLOCKS = 32
CLOCK_S = 40e-9
RESPONSIVITY = 1000.0    # V/W, the channel benches' detector
VCMH_V = 0.75            # hold common level of the channel benches

# Levels of HP above VCMH and distances of HN below HP at which the hold nodes' shares are measured, in mV
SHARE_LEVELS_MV = (0, 50, 100, 150)
SHARE_DISTANCES_MV = (150, 125, 100, 75, 50, 25, 0)
LIFT_NAMES = tuple(f"lift_h{level}_d{distance}" for level in SHARE_LEVELS_MV for distance in SHARE_DISTANCES_MV)
FOLLOW_NAMES = tuple(f"follow_h{level}_d{distance}" for level in SHARE_LEVELS_MV for distance in SHARE_DISTANCES_MV)

# crossing levels of the sense amplifier's two offsets, in V
OFFSET_LEVELS_V = (0.68, 0.94)


class FigureError(ValueError):
    pass


# FIGURES FROM THE BLOCK RUNS
# name: (least, greatest) that a working block can give, in the unit the bench prints
RANGES = {
    "gain_diff": (10.0, 200.0),         # preamplifier, OUTP - OUTN over the differential input
    "compression_4mv_pct": (-5.0, 20.0),    # shortfall of the 4.0 mV step against gain_diff
    "compression_12mv_pct": (-5.0, 40.0),   # the same for 12.0 mV
    "input_nv": (1.0, 1000.0),          # input-referred density at 40 kHz, nV/rtHz
    "preamp_cds_uv": (1.0, 100000.0),   # OUTP - OUTN noise in the difference of the off and on samples
    "ratio": (0.2, 0.8),                # sampler, mean of both sides' Cs/(Cs+Ch+Cp)
    "pedestal_mv": (-20.0, 20.0),       # HP - HN at zero input after the on sample
    "cxh_pf": (0.5, 50.0),              # X and H of one side together, hold closed
    "ch_pf": (0.1, 20.0),               # H alone
    "lsb_mv": (0.1, 10.0),              # ramp step a clock
    "discharge_steps": (0.0, 64.0),     # ramp's fall over the 32-clock discharge, in ramp steps
    "ramp_na": (10.0, 10000.0),         # ramp source current
    "ramp_noise_pa": (0.001, 100.0),    # ramp source current noise at 100 kHz, pA/rtHz
    "offset_low_mv": (-50.0, 50.0),     # sense amplifier, HN above HP at the decision, crossing at 0.68 V
    "offset_high_mv": (-50.0, 50.0),    # the same, crossing at 0.94 V
    "sense_uv": (0.0, 10000.0),         # sense amplifier input stage noise, input-referred rms
    "temp_c": (-60.0, 150.0),
}
LIFT_RANGE = (0.5, 1.0)                # share of the ramp's movement that HN takes
FOLLOW_RANGE = (0.0, 0.5)              # share of HN's movement that HP takes


@dataclass(frozen=True)
class Figures:
    gain_diff: float
    compression_4mv_pct: float
    compression_12mv_pct: float
    input_nv: float
    preamp_cds_uv: float
    ratio: float
    pedestal_mv: float
    cxh_pf: float
    ch_pf: float
    lsb_mv: float
    discharge_steps: float
    ramp_na: float
    ramp_noise_pa: float
    offset_low_mv: float
    offset_high_mv: float
    sense_uv: float
    temp_c: float
    lift: tuple                         # by LIFT_NAMES: rows of SHARE_LEVELS_MV, columns of SHARE_DISTANCES_MV
    follow: tuple                       # by FOLLOW_NAMES, the same grid

    def __post_init__(self):
        for name in RANGES:
            check(name, getattr(self, name))
        for table, names, limits in ((self.lift, LIFT_NAMES, LIFT_RANGE), (self.follow, FOLLOW_NAMES, FOLLOW_RANGE)):
            if not isinstance(table, tuple) or len(table) != len(names):
                raise FigureError(f"the {names[0].split('_')[0]} table needs {len(names)} shares")
            for name, share in zip(names, table):
                check(name, share, limits)
        if self.ch_pf >= self.cxh_pf:
            raise FigureError(f"ch_pf = {self.ch_pf:g} is not below cxh_pf = {self.cxh_pf:g}")

    @classmethod
    def from_values(cls, values):
        names = list(RANGES) + list(LIFT_NAMES) + list(FOLLOW_NAMES)
        missing = [name for name in names if name not in values]
        if missing:
            raise FigureError("missing block figure: " + ", ".join(missing))
        return cls(**{name: values[name] for name in RANGES},
                   lift=tuple(values[name] for name in LIFT_NAMES),
                   follow=tuple(values[name] for name in FOLLOW_NAMES))

    @classmethod
    def from_text(cls, text):
        return cls.from_values(read_values(text, list(RANGES) + list(LIFT_NAMES) + list(FOLLOW_NAMES)))

    def values(self):
        found = {name: getattr(self, name) for name in RANGES}
        found.update(zip(LIFT_NAMES, self.lift))
        found.update(zip(FOLLOW_NAMES, self.follow))
        return found


def check(name, value, limits=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise FigureError(f"{name} = {value} is not a number")
    least, greatest = limits or RANGES[name]
    if not least <= value <= greatest:
        raise FigureError(f"{name} = {value:g} is outside {least:g} to {greatest:g}")
    return float(value)


# ngspice's print names a vector of another plot with that plot's name first (const.gain, noise2.input_nv)
FIGURE_LINE = r"^\s*(?:[a-z]+\d*\.)?{name}\s*=\s*(\S+)"


def read_values(text, names):
    """The last value printed under each name as "name = number" or "plot.name = number"; a name never
    printed is left out."""
    values = {}
    for name in names:
        found = re.findall(FIGURE_LINE.format(name=re.escape(name)), text, re.MULTILINE)
        if not found:
            continue
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise FigureError(f"{name} = {found[-1]!r} is not a number") from None
    return values


# SIGNAL CHAIN
# detector steps at which the noise bench measures the preamplifier's compression, in mV
COMPRESSION_LEVELS_MV = (4.0, 12.0)


def compression_pct(figures, detector_mv):
    """Shortfall of the preamplifier's differential step against gain_diff, in percent.

    The pairs' transfer is odd, so the shortfall grows with the square of the step: c0 + c2 v^2
    through the two measured levels.
    """
    low, high = COMPRESSION_LEVELS_MV
    square = (figures.compression_12mv_pct - figures.compression_4mv_pct) / (high**2 - low**2)
    return figures.compression_4mv_pct + square * (np.square(detector_mv) - low**2)


def held_step_mv(figures, detector_mv):
    """Step of the held difference HP - HN for a detector step, both in mV."""
    gain = figures.gain_diff * (1 - compression_pct(figures, detector_mv) / 100)
    return detector_mv * gain * figures.ratio


def held_mv(figures, detector_mv):
    """Held difference HP - HN before the discharge, in mV."""
    return figures.pedestal_mv + held_step_mv(figures, detector_mv)


def share(table, distance_mv, level_mv):
    """A hold-node share with HP level_mv above VCMH and HN distance_mv below HP.

    The table (rows of SHARE_LEVELS_MV, columns of SHARE_DISTANCES_MV) is interpolated linearly and
    held at its edges.
    """
    distance_mv, level_mv = np.broadcast_arrays(np.asarray(distance_mv, dtype=float),
                                                np.asarray(level_mv, dtype=float))
    grid = np.array(table, dtype=float).reshape(len(SHARE_LEVELS_MV), len(SHARE_DISTANCES_MV))
    distances = -np.array(SHARE_DISTANCES_MV, dtype=float)
    levels = np.array(SHARE_LEVELS_MV, dtype=float)
    rows = np.array([np.interp(-distance_mv, distances, row) for row in grid])

    place = np.interp(level_mv, levels, np.arange(len(levels)))
    below = np.minimum(place.astype(int), len(levels) - 2)[np.newaxis]
    weight = place - below[0]
    lower = np.take_along_axis(rows, below, axis=0)[0]
    upper = np.take_along_axis(rows, below + 1, axis=0)[0]
    return lower + (upper - lower) * weight


def move(figures, positive, negative, ramp_mv):
    """Hold nodes HP and HN against VCMH, in mV, after the ramp moves by ramp_mv.

    HN takes the lift share of the ramp through its hold capacitor, and HP follows HN through the
    sense amplifier's common source.
    """
    distance = positive - negative
    rise = share(figures.lift, distance, positive) * ramp_mv
    return positive + share(figures.follow, distance, positive) * rise, negative + rise


def offset_mv(figures, positive):
    """Sense amplifier offset at the crossing level VCMH + HP, held beyond its two measured levels."""
    level = VCMH_V + np.asarray(positive, dtype=float) / 1e3
    return np.interp(level, OFFSET_LEVELS_V, (figures.offset_low_mv, figures.offset_high_mv))


def convert(figures, held, comparator_noise_mv=None):
    """Code for held differences HP - HN in mV (a number or an array).

    comparator_noise_mv, if given, is called with the shape of held once a decision and returns
    noise added to the sense amplifier's input, in mV.
    """
    held = np.array(held, dtype=float)
    positive, negative = held / 2, -held / 2

    # The sink takes the ramp down for 32 clocks, then decision n sees it n steps up.
    fall = -figures.discharge_steps * figures.lsb_mv / DISCHARGE_CLOCKS
    for _ in range(DISCHARGE_CLOCKS):
        positive, negative = move(figures, positive, negative, fall)

    code = np.full(held.shape, FULL_SCALE)
    converting = np.ones(held.shape, dtype=bool)
    for decision in range(FULL_SCALE):
        if decision:
            positive, negative = move(figures, positive, negative, figures.lsb_mv)
        difference = negative - positive
        if comparator_noise_mv is not None:
            difference = difference + comparator_noise_mv(held.shape)
        above = converting & (difference > offset_mv(figures, positive))
        code[above] = decision
        converting &= ~above
        if not converting.any():
            break

    if code.ndim == 0:
        return int(code)
    return code


def code_mv(figures):
    """Rise of HN - HP a ramp step at the zero level, in mV."""
    lift = share(figures.lift, 0.0, 0.0)
    return float(figures.lsb_mv * lift * (1 - share(figures.follow, 0.0, 0.0)))


def channel_code(figures, detector_mv):
    return convert(figures, held_mv(figures, detector_mv))


def step_codes(figures, detector_mv):
    """Zero code, step code and their difference."""
    zero = channel_code(figures, 0.0)
    step = channel_code(figures, detector_mv)
    return zero, step, step - zero


# IDEAL CONVERTER IN RAMP STEPS
def code(held_steps, comparator_offset_steps=0.0):
    """Code for a held level in ramp steps above the zero level, with the comparator's offset in steps.

    Decision n sees the ramp n steps above its start, which lies ZERO_START steps below the zero level,
    and the code is the number of low decisions before the first high one.
    """
    steps = math.floor(held_steps + comparator_offset_steps) + ZERO_START + 1
    return min(max(steps, 0), FULL_SCALE)
