from dataclasses import dataclass
from numbers import Integral

# CODE_MODE VALUES
MODE_NORMAL = 0b00
MODE_ZERO = 0b01     # inputs shorted
MODE_GAIN = 0b10     # 1:100 divider from TEST_IN
NORMAL_MODES = (MODE_NORMAL, 0b11)   # 11 is normal too

# CODES
CODE_FULL = 255
ZERO_TARGET = 32     # zero code of an untrimmed channel by design
STEP_TARGET = 64     # trimmed reading of the 4.0 mV gain-test step

# WORDS
OFFSET_BITS = 6
OFFSET_RANGE = (-32, 31)
GAIN_BITS = 11
GAIN_SCALE = 512
GAIN_RANGE = (1, 2047)


class TrimError(ValueError):
    pass


class ModeError(TrimError):
    pass


class RangeError(TrimError):
    pass


def _integer(value, what):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise TrimError(f"{what} {value!r} is not an integer")
    return int(value)


def _check_range(value, what, bounds, cause=""):
    low, high = bounds
    if not low <= value <= high:
        raise RangeError(f"{what} {value}{cause} is outside {low} to {high}")
    return value


@dataclass(frozen=True)
class TrimWords:
    """Offset and gain trim words of one channel.

    ======  =====  ======================  ==========  ==================================  ==================
    word    width  format                  range       value                               rounding
    ======  =====  ======================  ==========  ==================================  ==================
    offset  6      two's complement        -32 to +31  zero code - 32                      none
    gain    11     unsigned, gain = w/512  1 to 2047   64 x 512 / (gain code - zero code)  nearest, halves up
    ======  =====  ======================  ==========  ==================================  ==================

    A word outside its range raises RangeError and is never clamped. Because a saturated zero code
    is refused, the procedure gives offset words of -31 to +31 (zero codes 1 to 63). Gain words
    run from 1928 (a gain-test step of 17 codes) down to 130 (253 codes), and a step of 16 codes
    or less needs a word beyond 2047, which is refused. Over the 32 to 128 codes of a good part the
    gain word's rounding moves the trimmed 64-code reading by at most 0.11 code.
    """

    offset: int
    gain: int

    def __post_init__(self):
        _check_range(_integer(self.offset, "offset word"), "offset word", OFFSET_RANGE)
        _check_range(_integer(self.gain, "gain word"), "gain word", GAIN_RANGE)

    def fields(self):
        """The two words as the unsigned bit fields that the tester stores."""
        return self.offset & ((1 << OFFSET_BITS) - 1), self.gain

    @classmethod
    def from_fields(cls, offset_field, gain_field):
        offset_field = _check_range(_integer(offset_field, "offset field"), "offset field", (0, (1 << OFFSET_BITS) - 1))
        gain_field = _check_range(_integer(gain_field, "gain field"), "gain field", (0, (1 << GAIN_BITS) - 1))
        offset = offset_field - (1 << OFFSET_BITS) if offset_field >> (OFFSET_BITS - 1) else offset_field
        return cls(offset, gain_field)


def _code(code, what):
    code = _integer(code, f"{what} code")
    if not 0 < code < CODE_FULL:
        raise RangeError(f"{what} code {code} is outside 1 to {CODE_FULL - 1} (0 and {CODE_FULL} are saturated)")
    return code


def accepted_code(reading, modes, what):
    """The code of a (code, code_mode) reading whose code_mode is one of modes."""
    if not isinstance(reading, (tuple, list)) or len(reading) != 2:
        raise TrimError(f"{what} reading {reading!r} is not a (code, code_mode) pair")
    code, mode = reading
    mode = _check_range(_integer(mode, f"{what} code_mode"), f"{what} code_mode", (0, 3))
    if mode not in modes:
        wanted = " or ".join(f"{wanted:02b}" for wanted in modes)
        raise ModeError(f"{what} code {code!r} has code_mode {mode:02b}, expected {wanted}")
    return _code(code, what)


def trim_words(zero_reading, gain_reading):
    """Trim words from the zero-test and gain-test readings, each a (code, code_mode) pair."""
    zero = accepted_code(zero_reading, (MODE_ZERO,), "zero-test")
    gain = accepted_code(gain_reading, (MODE_GAIN,), "gain-test")

    offset = zero - ZERO_TARGET
    _check_range(offset, "offset word", OFFSET_RANGE, f" (zero code {zero})")

    step = gain - zero
    if step <= 0:
        raise RangeError(f"gain-test code {gain} is not above the zero code {zero}")
    # integer form of round(64 * 512 / step) with halves up
    word = (2 * STEP_TARGET * GAIN_SCALE + step) // (2 * step)
    _check_range(word, "gain word", GAIN_RANGE, f" (gain-test step of {step} codes)")

    return TrimWords(offset, word)


def apply(code, words):
    """Trimmed reading of a detector code: the code above the trimmed zero times the gain.

    The result is exact and not rounded. It is a multiple of 1/512 code and can be negative.
    """
    if not isinstance(words, TrimWords):
        raise TrimError(f"trim words {words!r} are not a TrimWords")
    code = _code(code, "detector")
    return (code - ZERO_TARGET - words.offset) * words.gain / GAIN_SCALE
