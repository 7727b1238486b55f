import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "cosim_map.sp"
RUN = ROOT / "build" / "cosim_map"
WAVES = RUN / "cosim_map.vcd"

CLOCK_PS = 40_000
SLACK_PS = 3_000
PERIOD = 625
CODE = 177           # decisions before comp rises in the deck
OUTPUTS = ["mod", "clamp", "hold", "ramp_rst", "ramp_dn", "ramp_run", "comp_clk", "test_zero",
           "test_sel", "valid"] + [f"code{bit}" for bit in range(7, -1, -1)] + ["code_mode1", "code_mode0"]


def read_vcd(path):
    """Value changes of every scalar in a VCD, as {name: [(time_ps, '0' or '1' or 'x'), ...]}."""
    names = {}
    changes = {}
    time = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$var":
            names[words[3]] = words[4]
            changes[words[4]] = []
        elif line.startswith("#"):
            time = int(line[1:])
        elif line[0] in "01xXzZuU" and line[1:] in names:
            if time is None:
                time = 0
            changes[names[line[1:]]].append((time, line[0].lower()))
        elif words[0] not in ("$date", "$version", "$timescale", "$scope", "$upscope",
                              "$enddefinitions", "$dumpvars", "$end"):
            raise ValueError(f"unreadable VCD line: {line!r}")
    return changes


class Waves:
    def __init__(self, changes):
        self.changes = changes

    def value(self, name, time):
        level = None
        for when, value in self.changes[name]:
            if when > time:
                break
            level = value
        return level

    def edges(self, name, value):
        """Times at which the signal turns to value."""
        result = []
        previous = None
        for when, level in self.changes[name]:
            if level == value and previous is not None and previous != value:
                result.append(when)
            previous = level
        return result

    def word(self, names, time):
        return int("".join(self.value(name, time) for name in names), 2)


@pytest.fixture(scope="module")
def waves():
    for tool in ("ngspice", "iverilog", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    subprocess.run(["make", "-s", "-f", "rtl/Makefile.inc", "rtl"], cwd=ROOT, check=True)

    RUN.mkdir(parents=True, exist_ok=True)
    WAVES.unlink(missing_ok=True)
    log = RUN / "ngspice.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(DECK.relative_to(ROOT))], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    assert result.returncode == 0, f"ngspice exited with {result.returncode}, see {log}"
    assert "error" not in text.lower(), f"ngspice reported an error, see {log}"
    assert WAVES.is_file(), f"ngspice wrote no {WAVES}"
    return Waves(read_vcd(WAVES))


@pytest.fixture(scope="module")
def marks(waves):
    """First clock edge after release (count 580) and the first rising edge of mod (count 0)."""
    release = waves.edges("rst_n", "1")
    assert len(release) == 1
    start = next(time for time in waves.edges("clk", "1") if time > release[0])
    rises = waves.edges("mod", "1")
    assert rises, "mod never rose"
    return start, rises[0]


def at(origin, count):
    return origin + count * CLOCK_PS


def near(time, expected):
    return abs(time - expected) <= SLACK_PS


def test_reset_holds_mod_low_and_the_clamp_hold_and_ramp_reset_closed(waves, marks):
    start, _ = marks
    time = start - CLOCK_PS
    expected = {name: "0" for name in OUTPUTS}
    expected.update(clamp="1", hold="1", ramp_rst="1")
    assert {name: waves.value(name, time) for name in OUTPUTS} == expected


def test_no_unknown_output_after_reset(waves):
    for name in OUTPUTS:
        late = [value for when, value in waves.changes[name] if when > 2 * CLOCK_PS]
        assert set(late) <= {"0", "1"}, name


def test_release_enters_count_580(waves, marks):
    start, mod_rise = marks
    assert near(mod_rise, at(start, PERIOD - 580))
    assert near(waves.edges("clamp", "0")[0], at(start, 621 - 580))
    assert near(waves.edges("valid", "1")[0], at(start, PERIOD + 579 - 580))


def test_mod_period_is_625_clocks(waves, marks):
    rises = waves.edges("mod", "1")
    assert len(rises) == 2
    assert near(rises[1] - rises[0], PERIOD * CLOCK_PS)


@pytest.mark.parametrize("name, rise, fall", [
    ("ramp_rst", 580, 290),
    ("ramp_dn", 291, 323),
    ("mod", 625, 312),
    ("hold", 580, 289),
    ("clamp", 312, 621),
    ("ramp_run", 323, 579),
    ("valid", 579, 580),
])
def test_phase_edges_against_mod(waves, marks, name, rise, fall):
    _, origin = marks
    begin, end = origin + CLOCK_PS // 2, at(origin, PERIOD) + CLOCK_PS // 2
    rises = [time for time in waves.edges(name, "1") if begin <= time < end]
    falls = [time for time in waves.edges(name, "0") if begin <= time < end]
    assert len(rises) == 1 and near(rises[0], at(origin, rise)), rises
    assert len(falls) == 1 and near(falls[0], at(origin, fall)), falls


def test_comp_clk_has_256_high_phases_inside_ramp_run(waves, marks):
    _, origin = marks
    rises = [time for time in waves.edges("comp_clk", "1") if origin <= time < at(origin, PERIOD)]
    falls = [time for time in waves.edges("comp_clk", "0") if origin <= time < at(origin, PERIOD)]
    assert len(rises) == 256 and len(falls) == 256
    assert near(rises[0], at(origin, 323)) and near(rises[-1], at(origin, 578))
    assert all(near(fall - rise, CLOCK_PS // 2) for rise, fall in zip(rises, falls))
    clock = waves.edges("clk", "1")
    assert all(any(near(rise, edge) for edge in clock) for rise in rises)


def test_valid_pulses_once_with_code_and_mode(waves):
    pulses = waves.edges("valid", "1")
    assert len(pulses) == 1
    middle = pulses[0] + CLOCK_PS // 2
    assert waves.word([f"code{bit}" for bit in range(7, -1, -1)], middle) == CODE
    assert waves.word(["code_mode1", "code_mode0"], middle) == 0b01


def test_test_mode_bits(waves, marks):
    start, origin = marks
    zero_rises = waves.edges("test_zero", "1")
    zero_falls = waves.edges("test_zero", "0")
    assert len(zero_rises) == 1 and near(zero_rises[0], start)
    assert len(zero_falls) == 1 and near(zero_falls[0], at(origin, 312))
    select_rises = waves.edges("test_sel", "1")
    assert len(select_rises) == 1 and near(select_rises[0], at(origin, PERIOD))


def test_read_vcd_refuses_garbage(tmp_path):
    broken = tmp_path / "broken.vcd"
    broken.write_text("$var wire 1 ! clk $end\n$enddefinitions $end\n#10\n1!\nnonsense\n")
    with pytest.raises(ValueError):
        read_vcd(broken)
