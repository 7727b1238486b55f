import math
import re
from dataclasses import dataclass

import numpy as np

ZERO_START = 32          # ramp start below the zero level, in ramp steps
FULL_SCALE = 255
CLOCK_S = 40e-9
RESPONSIVITY = 1000.0    # V/W, the channel benches' detector

# Levels of H above VCMH and distances of the ramp below H at which the share of the ramp that H
# follows is measured, in mV
FOLLOW_LEVELS_MV = (0, 80, 160, 240)
FOLLOW_DISTANCES_MV = (150, 125, 100, 75, 50, 25, 0)
FOLLOW_NAMES = tuple(f"follow_h{level}_d{distance}" for level in FOLLOW_LEVELS_MV for distance in FOLLOW_DISTANCES_MV)


class FigureError(ValueError):
    pass


# FIGURES FROM THE BLOCK RUNS
# name: (least, greatest) that a working block can give, in the unit the bench prints
RANGES = {
    "gain_se": (5.0, 100.0),            # preamplifier, OUTP over the differential input
    "compression_pct": (-5.0, 20.0),    # shortfall of the 4.0 mV step against gain_se
    "input_nv": (1.0, 1000.0),          # input-referred density at 40 kHz, nV/rtHz
    "preamp_cds_uv": (1.0, 100000.0),   # OUTP noise in the difference of the off and on samples
    "ratio": (0.3, 1.0),                # sampler, Cs/(Cs+Ch+Cp)
    "pedestal_mv": (-20.0, 20.0),       # clamp and hold injection on H
    "reset_mv": (-30.0, 30.0),          # ramp reset and pre-discharge coupled onto X and H
    "cxh_pf": (0.5, 50.0),              # X and H together, hold closed
    "ch_pf": (0.1, 20.0),               # H alone
    "lsb_mv": (0.1, 10.0),              # ramp step a clock
    "start_codes": (0.0, 64.0),         # ramp start below VCMH, in ramp steps
    "ramp_na": (10.0, 10000.0),         # ramp source current
    "ramp_noise_pa": (0.001, 100.0),    # ramp source current noise at 100 kHz, pA/rtHz
    "offset_mv": (-50.0, 50.0),         # sense amplifier, ramp above H at the decision
    "sense_uv": (0.0, 10000.0),         # sense amplifier input stage noise, input-referred rms
    "temp_c": (-60.0, 150.0),
}
FOLLOW_RANGE = (0.0, 0.5)              # share of the ramp's rise that H follows


@dataclass(frozen=True)
class Figures:
    gain_se: float
    compression_pct: float
    input_nv: float
    preamp_cds_uv: float
    ratio: float
    pedestal_mv: float
    reset_mv: float
    cxh_pf: float
    ch_pf: float
    lsb_mv: float
    start_codes: float
    ramp_na: float
    ramp_noise_pa: float
    offset_mv: float
    sense_uv: float
    temp_c: float
    follow: tuple                       # by FOLLOW_NAMES: rows of FOLLOW_LEVELS_MV, columns of FOLLOW_DISTANCES_MV

    def __post_init__(self):
        for name in RANGES:
            check(name, getattr(self, name))
        if not isinstance(self.follow, tuple) or len(self.follow) != len(FOLLOW_NAMES):
            raise FigureError(f"the follow table needs {len(FOLLOW_NAMES)} shares")
        for name, share in zip(FOLLOW_NAMES, self.follow):
            check(name, share, FOLLOW_RANGE)
        if self.ch_pf >= self.cxh_pf:
            raise FigureError(f"ch_pf = {self.ch_pf:g} is not below cxh_pf = {self.cxh_pf:g}")

    @classmethod
    def from_values(cls, values):
        names = list(RANGES) + list(FOLLOW_NAMES)
        missing = [name for name in names if name not in values]
        if missing:
            raise FigureError("missing block figure: " + ", ".join(missing))
        follow = tuple(values[name] for name in FOLLOW_NAMES)
        return cls(**{name: values[name] for name in RANGES}, follow=follow)

    @classmethod
    def from_text(cls, text):
        return cls.from_values(read_values(text, list(RANGES) + list(FOLLOW_NAMES)))

    def values(self):
        found = {name: getattr(self, name) for name in RANGES}
        found.update(zip(FOLLOW_NAMES, self.follow))
        return found

    def follow_table(self):
        return np.array(self.follow, dtype=float).reshape(len(FOLLOW_LEVELS_MV), len(FOLLOW_DISTANCES_MV))


def check(name, value, limits=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise FigureError(f"{name} = {value} is not a number")
    least, greatest = limits or RANGES[name]
    if not least <= value <= greatest:
        raise FigureError(f"{name} = {value:g} is outside {least:g} to {greatest:g}")
    return float(value)


FIGURE_LINE = r"^\s*{name}\s*=\s*(\S+)"


def read_values(text, names):
    """The last value printed under each name as "name = number"; a name never printed is left out."""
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
def held_step_mv(figures, detector_mv):
    """Hold node step for a detector step, both in mV."""
    gain = figures.gain_se * (1 - figures.compression_pct / 100)
    return detector_mv * gain * figures.ratio


def held_mv(figures, detector_mv):
    """Held sample against VCMH before the conversion, in mV."""
    return figures.pedestal_mv + figures.reset_mv + held_step_mv(figures, detector_mv)


def follow_share(figures, distance_mv, level_mv):
    """Share of the ramp's rise that H follows, with H level_mv above VCMH and the ramp distance_mv above H.

    The table is interpolated linearly and held at its edges.
    """
    distance_mv, level_mv = np.broadcast_arrays(np.asarray(distance_mv, dtype=float),
                                                np.asarray(level_mv, dtype=float))
    distances = -np.array(FOLLOW_DISTANCES_MV, dtype=float)
    levels = np.array(FOLLOW_LEVELS_MV, dtype=float)
    rows = np.array([np.interp(distance_mv, distances, row) for row in figures.follow_table()])

    place = np.interp(level_mv, levels, np.arange(len(levels)))
    below = np.minimum(place.astype(int), len(levels) - 2)[np.newaxis]
    weight = place - below[0]
    lower = np.take_along_axis(rows, below, axis=0)[0]
    upper = np.take_along_axis(rows, below + 1, axis=0)[0]
    return lower + (upper - lower) * weight


def convert(figures, held, comparator_noise_mv=None):
    """Code for held samples against VCMH in mV (a number or an array).

    comparator_noise_mv, if given, is called with the shape of held once a decision and returns
    noise added to the sense amplifier's input, in mV.
    """
    sample = np.array(held, dtype=float)
    start = -figures.start_codes * figures.lsb_mv
    ramp = np.full(sample.shape, start)
    code = np.full(sample.shape, FULL_SCALE)
    converting = np.ones(sample.shape, dtype=bool)

    # The ramp rises one step before each decision, and H follows part of it.
    for decision in range(FULL_SCALE):
        rising = start + (decision + 1) * figures.lsb_mv
        sample = sample + follow_share(figures, ramp - sample, sample) * (rising - ramp)
        ramp = np.full(sample.shape, rising)
        difference = ramp - sample
        if comparator_noise_mv is not None:
            difference = difference + comparator_noise_mv(sample.shape)
        above = converting & (difference > figures.offset_mv)
        code[above] = decision
        converting &= ~above
        if not converting.any():
            break

    if code.ndim == 0:
        return int(code)
    return code


def channel_code(figures, detector_mv):
    return convert(figures, held_mv(figures, detector_mv))


def step_codes(figures, detector_mv):
    """Zero code, step code and their difference."""
    zero = channel_code(figures, 0.0)
    step = channel_code(figures, detector_mv)
    return zero, step, step - zero


# IDEAL CONVERTER IN RAMP STEPS
def code(held_steps, comparator_offset_steps=0.0):
    """Code for a held level in ramp steps above the zero level, with the comparator's offset in steps."""
    steps = math.floor(held_steps + comparator_offset_steps) + ZERO_START
    return min(max(steps, 0), FULL_SCALE)
