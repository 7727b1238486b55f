#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim import procedure  # noqa: E402

MEASURES = ("zero_code", "zero_mode", "gain_code", "gain_mode", "step_code", "step_mode")
VALUE_LINE = r"^\s*{name}\s*=(.*)$"


def whole_number(log, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{log}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value - round(value)) > 0.01:
        raise ValueError(f"{log}: {name} = {text} is not a whole number")
    return int(round(value))


def read_measures(*logs):
    """The codes and modes from the run.logs of one part; a value missing from all of them, printed
    more than once over them, or unreadable raises."""
    found = {name: [] for name in MEASURES}
    for log in logs:
        text = Path(log).read_text()
        for name in MEASURES:
            found[name] += [(log, value) for value in re.findall(VALUE_LINE.format(name=name), text, re.MULTILINE)]
    values = {}
    for name, printed in found.items():
        if not printed:
            raise ValueError(f"{', '.join(map(str, logs))}: no value of {name}")
        if len(printed) > 1:
            raise ValueError(f"{name} is printed {len(printed)} times")
        log, text = printed[0]
        values[name] = whole_number(log, name, text.strip())
    return values


def figures(values):
    words = procedure.trim_words((values["zero_code"], values["zero_mode"]), (values["gain_code"], values["gain_mode"]))
    step = procedure.accepted_code((values["step_code"], values["step_mode"]), procedure.NORMAL_MODES, "detector-step")
    return {"offset_word": words.offset, "gain_word": words.gain, "reading": procedure.apply(step, words)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="trim words and trimmed reading from the zero-test, gain-test and "
                                                 "detector-step codes of one part")
    parser.add_argument("logs", nargs="+", type=Path, help="run.logs that print the codes and their modes")
    args = parser.parse_args(arguments)
    try:
        found = figures(read_measures(*args.logs))
    except (OSError, ValueError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_word = {found['offset_word']}")
    print(f"gain_word = {found['gain_word']}")
    print(f"reading = {found['reading']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
