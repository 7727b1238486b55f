#!/usr/bin/env python3
"""gm/ID and delay tables of the SKY130 devices, swept in ngspice from the kit under $PDK_ROOT.

Writes build/tables/<device>_<corner>.pkl in the layout that pygmid's Lookup reads, and
build/tables/delay_<corner>.json with inverter delays and transmission-gate resistance.
"""

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
import os
import pickle
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27},
    "slow_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
    "fast_hot": {"process": "ff", "vdd": 1.98, "temp": 85},
}
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
    "nfet_01v8_lvt": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
    "pfet_01v8": ("p", [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8]),
}
WIDTH = 5.0
VGS = np.round(np.arange(0, 1.8 + 1e-9, 0.025), 4)
VDS = np.round(np.arange(0, 1.8 + 1e-9, 0.05), 4)
VSB = np.array([0.0, 0.2, 0.4, 0.6])
QUANTITIES = ["id", "gm", "gmbs", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css"]
LOADS_FF = [5, 10, 20, 50, 100, 200, 500, 1000]
PASS_V = np.round(np.arange(0.3, 1.31, 0.05), 3)


def library(corner):
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {CORNERS[corner]['process']}"


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=3600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")


# GM/ID SWEEP
def sweep_deck(device, corner, folder):
    kind, lengths = DEVICES[device]
    sign = 1 if kind == "n" else -1
    probe = f"@m.x1.msky130_fd_pr__{device}"
    area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    lines = [
        f"* {device} at {corner}",
        library(corner),
        f".temp {CORNERS[corner]['temp']}",
        ".param length=1",
        "vd d 0 0", "vg g 0 0", "vs s 0 0", "vb b 0 0",
        f"x1 d g s b sky130_fd_pr__{device} w={WIDTH} l={{length}} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}",
        ".control",
    ]
    for index, length in enumerate(lengths):
        for bulk, vsb in enumerate(VSB):
            lines += [
                f"alterparam length={length}", "reset",
                f"alter vb dc={-sign * vsb}",
                f"save {' '.join(f'{probe}[{name}]' for name in QUANTITIES)}",
                f"dc vg 0 {sign * 1.8} {sign * 0.025} vd 0 {sign * 1.8} {sign * 0.05}",
                f"wrdata {folder}/l{index}_b{bulk}.txt {' '.join(f'{probe}[{name}]' for name in QUANTITIES)}",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def assemble(device, corner, folder):
    kind, lengths = DEVICES[device]
    sign = 1 if kind == "n" else -1
    shape = (len(lengths), len(VGS), len(VDS), len(VSB))
    data = {name.upper(): np.zeros(shape) for name in QUANTITIES}
    for index in range(len(lengths)):
        for bulk in range(len(VSB)):
            table = np.loadtxt(folder / f"l{index}_b{bulk}.txt")
            if table.shape[0] != len(VGS) * len(VDS):
                raise RuntimeError(f"{folder}: {table.shape[0]} points, expected {len(VGS) * len(VDS)}")
            # wrdata writes x and value for each vector; the inner sweep (vg) runs fastest
            values = table[:, 1::2]
            for column, name in enumerate(QUANTITIES):
                data[name.upper()][index, :, :, bulk] = values[:, column].reshape(len(VDS), len(VGS)).T
    # PMOS tables hold magnitudes, as pygmid expects
    for name in ("ID", "VTH", "VDSAT"):
        data[name] = sign * data[name] if name != "VTH" else np.abs(data[name])
    data["ID"] = np.abs(data["ID"])
    data["VDSAT"] = np.abs(data["VDSAT"])
    data["CGS"], data["CGD"] = -data["CGS"], -data["CGD"]
    data["VT"] = data.pop("VTH")
    data["GMB"] = data.pop("GMBS")
    data.update({
        "INFO": f"sky130_fd_pr__{device}, {corner}, swept by sizing/tables.py",
        "CORNER": corner, "TEMP": CORNERS[corner]["temp"] + 273.15, "NFING": 1,
        "W": WIDTH, "L": np.array(lengths), "VGS": VGS, "VDS": VDS, "VSB": VSB,
    })
    return data


# DELAY TABLES
def delay_deck(corner, folder):
    vdd = CORNERS[corner]["vdd"]
    lines = [
        f"* inverter delay and transmission-gate resistance at {corner}",
        library(corner),
        f".temp {CORNERS[corner]['temp']}",
        f".param supply={vdd} load=10f vpass=0.75",
        "vdd vdd 0 {supply}",
        f"vin in 0 pulse(0 {vdd} 1n 0.2n 0.2n 18n 40n)",
        # unit inverter, nfet 1 um and pfet 2 um at minimum length
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cl out 0 {load}",
        # lvt transmission gate, 1 um each, from a stiff source into the pass node
        "vpass a 0 {vpass}",
        "vprobe a b 0",
        "xtn b vdd c 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xtp b 0 c vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "vc c 0 {vpass+0.01}",
        ".control",
    ]
    for load in LOADS_FF:
        lines += [
            f"alterparam load={load}f", "reset", "tran 5p 40n",
            f"meas tran fall_{load} trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1",
            f"meas tran rise_{load} trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1",
            f"meas tran tf_{load} trig v(out) val={0.9 * vdd} fall=1 targ v(out) val={0.1 * vdd} fall=1",
            f"meas tran tr_{load} trig v(out) val={0.1 * vdd} rise=1 targ v(out) val={0.9 * vdd} rise=1",
            "destroy all",
        ]
    for index, volts in enumerate(PASS_V):
        lines += [f"alterparam vpass={volts}", "reset", "op", f"let ron_{index} = 0.01/abs(i(vprobe))", f"print ron_{index}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_delay(folder):
    values = {}
    for line in (folder / "run.log").read_text().split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=":
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    result = {"loads_ff": LOADS_FF, "pass_v": PASS_V.tolist()}
    for name in ("fall", "rise", "tf", "tr"):
        missing = [load for load in LOADS_FF if f"{name}_{load}" not in values]
        if missing:
            raise RuntimeError(f"{folder}: no {name} delay for loads {missing} fF")
        result[f"{name}_ns"] = [values[f"{name}_{load}"] * 1e9 for load in LOADS_FF]
    missing = [index for index in range(len(PASS_V)) if f"ron_{index}" not in values]
    if missing:
        raise RuntimeError(f"{folder}: no transmission-gate resistance at {len(missing)} levels")
    result["tg_ohm_um"] = [values[f"ron_{index}"] for index in range(len(PASS_V))]
    return result


def delay_table(corner):
    folder = OUT / "runs" / f"delay_{corner}"
    run_ngspice(delay_deck(corner, folder), folder)
    (OUT / f"delay_{corner}.json").write_text(json.dumps(read_delay(folder), indent=1) + "\n")
    return f"delay {corner}"


def device_table(device, corner):
    folder = OUT / "runs" / f"{device}_{corner}"
    run_ngspice(sweep_deck(device, corner, folder), folder)
    with open(OUT / f"{device}_{corner}.pkl", "wb") as stream:
        pickle.dump(assemble(device, corner, folder), stream)
    return f"{device} {corner}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    parser.add_argument("--device", action="append", choices=DEVICES, help="default: every device")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    # one ngspice a table, longest sweeps first
    corners = args.corner or list(CORNERS)
    tasks = [(device_table, device, corner) for device in args.device or DEVICES for corner in corners]
    tasks += [(delay_table, corner) for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(task[0], *task[1:]) for task in tasks]
        for future in futures:
            print(f"{future.result()}: written", flush=True)
    return 0

if __name__ == "__main__":
    sys.exit(main())
