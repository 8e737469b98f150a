#!/usr/bin/env python3
"""Leaf schematic writer"""
# Writes a label-connected xschem schematic from a device table.

import sys
from pathlib import Path

SYMBOLS = {
    "pfet": ("sky130_fd_pr/pfet_g5v0d10v5.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "nfet": ("sky130_fd_pr/nfet_g5v0d10v5.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "res": ("sky130_fd_pr/res_high_po.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "mim": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "wire": ("capa.sym", {"p": (0, -30), "m": (0, 30)}),
}

FET_AREAS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def attributes(kind, name, params):
    """Return the attribute block of one instance."""
    if kind in ("pfet", "nfet"):
        model = f"{kind}_g5v0d10v5"
        return (f"name={name} W={params['W']} L={params['L']} nf={params.get('nf', 1)} "
                f"mult={params.get('mult', 1)}\n{FET_AREAS} model={model} spiceprefix=X")
    if kind == "res":
        return f"name={name} W={params['W']} L={params['L']} model=res_high_po spiceprefix=X mult=1"
    if kind == "mim":
        return f"name={name} model=cap_mim_m3_1 W={params['W']} L={params['L']} MF=1 spiceprefix=X"
    return f"name={name} m=1 value={params['value']} footprint=1206 device=\"ceramic capacitor\""


def parse(table):
    """Split the table into title, ports and devices."""
    title, ports, devices = "", [], []
    for line in table.strip().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("title "):
            title = line[6:]
            continue
        if line.startswith("ports "):
            ports = line[6:].split()
            continue
        spec, _, reason = line.partition("|")
        words = spec.split()
        name, kind = words[0], words[1]
        pins, params = {}, {}
        for word in words[2:]:
            key, value = word.split("=", 1)
            (pins if key in SYMBOLS[kind][1] else params)[key] = value
        missing = set(SYMBOLS[kind][1]) - set(pins)
        if missing:
            raise SystemExit(f"{name}: pins {sorted(missing)} unconnected")
        devices.append((name, kind, pins, params, reason.strip()))
    return title, ports, devices


def draw(table):
    """Return the schematic text of one table."""
    title, ports, devices = parse(table)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{title}}} 0 -700 0 0 0.5 0.5 {{}}")
    out.append("T {Placed by tools/draw_leaf.py from its device table. Edit the table and rerun it} 0 -650 0 0 0.25 0.25 {}")

    # Ports
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} 20 {-560 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # Devices on a grid, one label per pin
    label = 0
    for index, (name, kind, pins, params, reason) in enumerate(devices):
        x = 300 + 320 * (index % 6)
        y = -400 + 260 * (index // 6)
        symbol, offsets = SYMBOLS[kind]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(kind, name, params)}}}")
        for pin, (dx, dy) in offsets.items():
            label += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{label} sig_type=std_logic lab={pins[pin]}}}")
        if reason:
            out.append(f"T {{{reason}}} {x - 60} {y + 50} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main():
    """Write every table in the folder given, or the tables named."""
    for path in map(Path, sys.argv[1:]):
        target = path.with_suffix(".sch")
        print(f"draw {path.name} -> {target.name}")
        target.write_text(draw(path.read_text()))


if __name__ == "__main__":
    main()
