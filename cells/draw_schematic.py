#!/usr/bin/env python3
"""Types out an xschem schematic from a leaf cell's device list (cells/src/NAME.cell)."""

import re
import sys
from pathlib import Path

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
}
ORDER = {"nfet": "DGSB", "pfet": "DGSB", "res_high_po": ("P", "M", "B"), "cap_mim_m3_1": ("c0", "c1")}
MOS_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")
COLUMNS = 4
PITCH_X, PITCH_Y = 700, 220


def parse(path):
    ports, devices = [], []
    for number, raw in enumerate(path.read_text().split("\n"), 1):
        line, _, comment = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".ports":
            ports = words[1:]
            continue
        name = words[0]
        kind = name[0].upper()
        count = {"M": 4, "R": 3, "C": 2}.get(kind)
        if count is None or len(words) < count + 2:
            sys.exit(f"{path}:{number}: can't read '{raw.strip()}'")
        nets, model = words[1:count + 1], words[count + 1]
        values = dict(word.split("=", 1) for word in words[count + 2:])
        devices.append((name, nets, model, values, comment.strip()))
    if not ports:
        sys.exit(f"{path}: no .ports line")
    return ports, devices


def symbol(model):
    if re.fullmatch(r"[np]fet_01v8(_lvt)?", model):
        return model[:4]
    if model in PINS:
        return model
    sys.exit(f"no symbol for the model {model}")


def instance(name, model, values):
    kind = symbol(model)
    if kind in ("nfet", "pfet"):
        text = f"name={name} L={values['L']} W={values['W']} nf={values.get('nf', 1)} mult=1 {MOS_AREAS} model={model} spiceprefix=X"
    elif kind == "res_high_po":
        text = f"name={name} W={values['W']} L={values['L']} model=res_high_po spiceprefix=X mult=1"
    else:
        text = f"name={name} model=cap_mim_m3_1 W={values['W']} L={values['L']} MF=1 spiceprefix=X"
    return kind, text


def draw(source, target):
    ports, devices = parse(source)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Typed out by draw_schematic.py from src/{source.name}; edit that file, not this one}} 0 -260 0 0 0.3 0.3 {{}}"]
    label = 0
    for index, (name, nets, model, values, comment) in enumerate(devices):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        kind, text = instance(name, model, values)
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{text}}}")
        for pin, net in zip(ORDER[kind], nets):
            dx, dy = PINS[kind][pin]
            label += 1
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
        if comment:
            lines.append(f"T {{{comment}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")
    for index, port in enumerate(ports):
        lines.append(f"C {{devices/iopin.sym}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for argument in sys.argv[1:]:
        source = Path(argument)
        draw(source, source.parent.parent / (source.stem + ".sch"))
