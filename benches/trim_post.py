#!/usr/bin/env python3
import math
import os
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


def read_measures(log):
    """The bench's codes and modes from one run.log; a missing, repeated or unreadable value raises."""
    text = Path(log).read_text()
    values = {}
    for name in MEASURES:
        found = re.findall(VALUE_LINE.format(name=name), text, re.MULTILINE)
        if not found:
            raise ValueError(f"{log}: no value of {name}")
        if len(found) > 1:
            raise ValueError(f"{log}: {name} is printed {len(found)} times")
        values[name] = whole_number(log, name, found[0].strip())
    return values


def figures(values):
    words = procedure.trim_words((values["zero_code"], values["zero_mode"]), (values["gain_code"], values["gain_mode"]))
    step = procedure.accepted_code((values["step_code"], values["step_mode"]), procedure.NORMAL_MODES, "detector-step")
    return {"offset_word": words.offset, "gain_word": words.gain, "reading": procedure.apply(step, words)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("trim_post: SIGNOFF_DIR is not set")
    try:
        found = figures(read_measures(Path(folder) / "run.log"))
    except (OSError, ValueError) as error:
        sys.exit(f"trim_post: {error}")
    print(f"offset_word = {found['offset_word']}")
    print(f"gain_word = {found['gain_word']}")
    print(f"reading = {found['reading']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
