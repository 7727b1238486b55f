#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from benches import trim_post  # noqa: E402
from benches.model import measure  # noqa: E402

BENCHES = ROOT / "benches"
HERE = BENCHES / "model"
CONTROL = ROOT / "build" / "control_cosim"

# The preamplifier bench's circuit, X floating, with a sweep of the output noise that the sampler takes.
SPECTRUM_CONTROL = """.control
set num_threads=1
noise v(OUTP, OUTN) vdet dec 50 10 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata preamp_spectrum.txt onoise_spectrum
.endc
"""

INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def inline(path):
    """A deck's body with its includes read in, so that it runs from any folder."""
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE_LINE.match(line.strip())
        if found:
            target = found.group(1).strip("\"'").replace("$ROOT", str(ROOT))
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            if not target.is_file():
                raise SimulationError(f"{path}: include {found.group(1)} not found")
            lines.extend(inline(target))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, header, netlist, control=None):
    """A runnable deck: the bench's title, the corner's header and cells, then its body.

    The deck's own supply parameter is dropped, because the header sets the corner's. With
    control, the deck's control block is replaced by it.
    """
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such deck")
    title, *body = inline(deck)
    body = [line for line in body if line.strip().lower() != ".end" and not VDD_LINE.match(line.strip())]
    if control is not None:
        starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
        if not starts:
            raise SimulationError(f"{deck}: no control block to replace")
        body = body[:starts[0]] + control.splitlines()
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, ".end", ""])


def launch(name, text, folder):
    """Starts one ngspice run of a deck in the folder, writing NAME.sp and NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with (folder / f"{name}.log").open("w") as output:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def finish(name, process, folder):
    """The log of a launched run once it ends; a failed run raises."""
    code = process.wait()
    log = folder / f"{name}.log"
    output = log.read_text()
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}, see {log}")
    measure.check_log(output, name)
    return output


def simulate(name, text, folder):
    return finish(name, launch(name, text, folder), folder)


def pick(output, names, bench):
    values = model.read_values(output, names)
    missing = [name for name in names if name not in values]
    if missing:
        raise model.FigureError(f"{bench} printed no {', '.join(missing)}")
    return values


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing) + " (the bench runs under signoff)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    if not CONTROL.is_file():
        raise SimulationError(f"{CONTROL} is missing: build the control with make rtl")
    return folder, header, netlist, float(os.environ["SIGNOFF_TEMP"])


def block_figures(folder, header, netlist, temperature):
    values = {"temp_c": temperature}

    # PREAMPLIFIER
    output = simulate("preamp", compose(BENCHES / "noise.sp", header, netlist), folder)
    values.update(pick(output, ["gain_diff", "compression_4mv_pct", "compression_12mv_pct", "input_nv"], "noise bench"))
    simulate("spectrum", compose(BENCHES / "noise.sp", header, netlist, SPECTRUM_CONTROL), folder)
    spectrum = measure.read_table(folder / "preamp_spectrum.txt", ["frequency", "onoise_spectrum"])
    delay = model.noise.CDS_CLOCKS * model.CLOCK_S
    values["preamp_cds_uv"] = 1e6 * model.cds_rms(spectrum["frequency"], spectrum["onoise_spectrum"], delay)
    show(values)

    # SAMPLER, RAMP AND SENSE AMPLIFIER
    for deck, names in ((BENCHES / "sampler.sp", ["ratio", "pedestal_mv"]),
                        (HERE / "discharge.sp", ["lsb_mv", "discharge_steps"]),
                        (BENCHES / "resolve.sp", ["offset_low_mv", "offset_high_mv"])):
        output = simulate(deck.stem, compose(deck, header, netlist), folder)
        found = pick(output, names, deck.stem + " deck")
        show(found)
        values.update(found)

    # SHARES OF THE RAMP ON THE HOLD NODES
    output = simulate("follow", compose(HERE / "follow.sp", header, netlist), folder)
    found = pick(output, ["bias_vbn"] + list(model.LIFT_NAMES) + list(model.FOLLOW_NAMES), "follow deck")
    if not 0.4 < found["bias_vbn"] < 1.2:
        raise model.FigureError(f"bias_vbn = {found['bias_vbn']:g} V: the channel's reference did not start")
    show(found)
    values.update(found)

    # CAPACITANCES AND BACK-END NOISE
    output = simulate("backend", compose(HERE / "backend.sp", header, netlist), folder)
    found = pick(output, ["cxh_pf", "ch_pf", "sense_gain", "sense_noise_uv", "ramp_na", "ramp_noise_pa"],
                 "back-end deck")
    if not found["sense_gain"] > 0:
        raise model.FigureError(f"sense_gain = {found['sense_gain']:g} is not above zero")
    found["sense_uv"] = found["sense_noise_uv"] / found["sense_gain"]
    show(found)
    values.update(found)
    return model.Figures.from_values(values)


def transistor_codes(output, folder):
    """Codes of the zero test, the gain test and the 4.0 mV step from the channel transients, and the trim."""
    found = pick(output, ["detector_mv", "held_mv"], "trim bench")
    codes = trim_post.read_measures(folder / "trim.log", folder / "trim_gain.log")
    trimmed = trim_post.figures(codes)
    found.update(zero_code=codes["zero_code"], step_code=codes["step_code"],
                 codes=codes["step_code"] - codes["zero_code"], offset_word=trimmed["offset_word"],
                 gain_word=trimmed["gain_word"], trim_reading=trimmed["reading"])
    return found


def main():
    try:
        folder, header, netlist, temperature = environment()
        # Each channel transient takes longer than all the block decks together, so both run beside them.
        channels = {name: launch(name, compose(BENCHES / f"{name}.sp", header, netlist), folder)
                    for name in ("trim", "trim_gain")}
        try:
            figures = block_figures(folder, header, netlist, temperature)
            finish("trim_gain", channels["trim_gain"], folder)
            transistors = transistor_codes(finish("trim", channels["trim"], folder), folder)
        finally:
            for process in channels.values():
                if process.poll() is None:
                    process.kill()
                    process.wait()
        detector_mv = transistors["detector_mv"]

        zero, step, codes = model.step_codes(figures, detector_mv)
        noise = model.noise_summary(figures, detector_mv)
        show({
            "detector_mv": detector_mv,
            "model_held_mv": model.held_step_mv(figures, detector_mv),
            "transistor_held_mv": transistors["held_mv"],
            "model_zero_code": zero,
            "model_step_code": step,
            "transistor_zero_code": transistors["zero_code"],
            "transistor_step_code": transistors["step_code"],
            "model_code": codes,
            "transistor_code": transistors["codes"],
            "offset_word": transistors["offset_word"],
            "gain_word": transistors["gain_word"],
            "trim_reading": transistors["trim_reading"],
            "sampled_uv": noise["total_uv"],
            "sampled_codes": noise["codes_rms_estimate"],
            "sampled_input_uv": noise["input_uv"],
            "nep_pw": noise["nep_pw"],
            "sampled_nep_nw": noise["sampled_nep_nw"],
        })
        print("The sampled noise is an estimate from .noise, since ngspice has no periodic noise analysis.")
        print(f"code_error = {abs(codes - transistors['codes']):g}")
        return 0
    except (SimulationError, measure.MeasureError, model.FigureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
