#!/usr/bin/env python3
# =============================================================================
# gmid.py            gm/ID tables swept out of ngspice
# =============================================================================
"""Sweep kit MOSFETs in ngspice and tabulate gm/ID, current density and fT.

    python3 scripts/gmid.py sweep [--corner tt] [--temp 27]
    python3 scripts/gmid.py lookup nfet_01v8 0.15 13 [--corner tt] [--temp 27]
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

# devices and lengths in use
DEVICES = {
    "nfet_01v8":     [0.15, 0.35, 0.5, 1.0],
    "nfet_01v8_lvt": [0.15],
    "pfet_01v8":     [0.15, 1.0],
}

WIDTH = 10.0
VDS = 0.6
STEP = 0.01


def table_path(device, length, corner, temp):
    name = f"{device}_l{length:g}_{corner}_{temp:g}C.csv"
    return os.path.join(ROOT, "build", "gmid", name)


def deck(device, length, corner, temp, out):
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm.m{model}"
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    pmos = device.startswith("p")
    sign = -1 if pmos else 1
    vectors = " ".join(f"{probe}[{p}]" for p in ("gm", "id", "gds", "cgg", "gmbs"))
    return f"""gm/ID sweep {device} L={length}
.lib {LIBRARY} {corner}
.temp {temp}
vg g 0 0
vd d 0 {sign * VDS}
xm d g 0 0 {model} w={WIDTH} l={length} nf=1 ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
.control
save {vectors}
dc vg 0 {sign * 1.8} {sign * STEP}
wrdata {out} {vectors}
.endc
.end
"""


def sweep_one(device, length, corner, temp):
    path = table_path(device, length, corner, temp)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, "sweep.txt")
        deck_path = os.path.join(work, "sweep.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck(device, length, corner, temp, raw))
        result = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True, cwd=work)
        if result.returncode != 0 or not os.path.exists(raw):
            sys.exit(f"gmid: ngspice failed for {device} L={length}\n{result.stdout[-2000:]}")
        data = np.loadtxt(raw)

    vgs = np.abs(data[:, 0])
    gm, current, gds, cgg = (np.abs(data[:, k]) for k in (1, 3, 5, 7))
    keep = current > 1e-12
    rows = np.column_stack([
        vgs[keep],
        gm[keep] / current[keep],
        current[keep] / WIDTH,
        gm[keep] / (2 * math.pi * cgg[keep]),
        gm[keep] / gds[keep],
    ])
    header = "vgs_v,gm_id_per_v,id_per_w_a_per_um,ft_hz,intrinsic_gain"
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6e")
    return path


def load(device, length, corner="tt", temp=27):
    path = table_path(device, length, corner, temp)
    if not os.path.exists(path):
        sweep_one(device, length, corner, temp)
    return np.genfromtxt(path, delimiter=",", names=True)


def lookup(device, length, gm_id, corner="tt", temp=27):
    """Current density, fT, VGS and intrinsic gain at one gm/ID (strong side of the peak)."""
    table = load(device, length, corner, temp)
    ratio = table["gm_id_per_v"]
    peak = int(np.argmax(ratio))
    ratio = ratio[peak:][::-1]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {ratio[0]:.1f} to {ratio[-1]:.1f} for {device}")
    pick = {name: float(np.interp(gm_id, ratio, table[name][peak:][::-1]))
            for name in ("id_per_w_a_per_um", "ft_hz", "vgs_v", "intrinsic_gain")}
    return pick


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    sweep = sub.add_parser("sweep")
    sweep.add_argument("--corner", default="tt")
    sweep.add_argument("--temp", type=float, default=27)
    find = sub.add_parser("lookup")
    find.add_argument("device", choices=sorted(DEVICES))
    find.add_argument("length", type=float)
    find.add_argument("gm_id", type=float)
    find.add_argument("--corner", default="tt")
    find.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()

    if args.command == "sweep":
        for device, lengths in DEVICES.items():
            for length in lengths:
                print(sweep_one(device, length, args.corner, args.temp))
        return

    pick = lookup(args.device, args.length, args.gm_id, args.corner, args.temp)
    print(f"{args.device} L={args.length:g} gm/ID={args.gm_id:g}: "
          f"ID/W = {pick['id_per_w_a_per_um'] * 1e6:.3f} uA/um, fT = {pick['ft_hz'] / 1e9:.2f} GHz, "
          f"VGS = {pick['vgs_v']:.3f} V, gm/gds = {pick['intrinsic_gain']:.1f}")


if __name__ == "__main__":
    main()
