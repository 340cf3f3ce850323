#!/usr/bin/env python3
"""Schematic writer

Types a leaf cell's device list (cells/NAME.net) out as an xschem schematic
and symbol (cells/NAME.sch, cells/NAME.sym).
"""
import re
import sys
from pathlib import Path

# Symbol pins as (name, dx, dy)
MOS_NMOS = [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]
MOS_PMOS = [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]
TWO_PIN = [("P", 0, -30), ("M", 0, 30)]

SYMBOL = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}

COLUMNS = 5
PITCH_X = 420
PITCH_Y = 260


class NetError(Exception):
    pass


def parse(text):
    """Return (title, name, ports, devices) from a .net file."""
    title = None
    name = None
    ports = []
    devices = []
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if title is None:
                title = line.lstrip("* ").strip()
            continue
        code, _, comment = line.partition(";")
        words = code.split()
        comment = comment.strip()
        if words[0].lower() == ".subckt":
            if len(words) < 3:
                raise NetError(f"line {number}: .subckt needs a name and ports")
            name, ports = words[1], words[2:]
            continue
        if words[0].lower() == ".ends":
            ended = True
            continue
        if name is None or ended:
            raise NetError(f"line {number}: device outside .subckt")
        devices.append(device(words, comment, number))
    if name is None or not ended:
        raise NetError("no complete .subckt")
    if title is None:
        raise NetError("no title line")
    return title, name, ports, devices


def device(words, comment, number):
    label = words[0]
    kind = label[0].upper()
    params = dict(w.split("=", 1) for w in words if "=" in w)
    nets = [w for w in words[1:] if "=" not in w]
    if kind == "M":
        if len(nets) != 5 or nets[4] not in ("nmos", "pmos"):
            raise NetError(f"line {number}: M needs d g s b nmos|pmos")
        for key in ("w", "l"):
            if key not in params:
                raise NetError(f"line {number}: {label} has no {key}")
        params.setdefault("ng", "1")
        return {"name": label, "kind": nets[4], "nets": nets[:4],
                "params": params, "comment": comment}
    if kind == "R":
        if len(nets) != 4 or nets[3] != "rhigh":
            raise NetError(f"line {number}: R needs p m body rhigh")
        params.setdefault("b", "0")
        return {"name": label, "kind": "rhigh", "nets": nets[:2],
                "body": nets[2], "params": params, "comment": comment}
    if kind == "C":
        if len(nets) == 3 and nets[2] == "cmim":
            params.setdefault("m", "1")
            return {"name": label, "kind": "cmim", "nets": nets[:2],
                    "params": params, "comment": comment}
        if len(nets) == 4 and nets[2] == "cpara":
            return {"name": label, "kind": "cpara", "nets": nets[:2],
                    "params": {"C": nets[3]}, "comment": comment}
        raise NetError(f"line {number}: C needs p m cmim w= l= [m=] or p m cpara VALUE")
    raise NetError(f"line {number}: unknown device {label}")


def attributes(dev):
    p = dev["params"]
    if dev["kind"] in ("nmos", "pmos"):
        model = "sg13_lv_" + dev["kind"]
        return (f"name={dev['name']} l={p['l']} w={p['w']} ng={p['ng']} m=1 "
                f"model={model} spiceprefix=X")
    if dev["kind"] == "rhigh":
        return (f"name={dev['name']} w={p['w']} l={p['l']} model=rhigh "
                f"body={dev['body']} spiceprefix=X b={p['b']} m=1")
    if dev["kind"] == "cmim":
        return (f"name={dev['name']} model=cap_cmim w={p['w']} l={p['l']} "
                f"m={p['m']} spiceprefix=X")
    return f"name={dev['name']} model=cparasitic C={p['C']} spiceprefix=X"


def pins(dev):
    if dev["kind"] == "nmos":
        return MOS_NMOS
    if dev["kind"] == "pmos":
        return MOS_PMOS
    return TWO_PIN


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def schematic(title, name, ports, devices, source):
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}",
           "V {}", "S {}", "E {}"]
    out.append(f"T {{{escape(title)}}} 0 -200 0 0 0.5 0.5 {{}}")
    out.append(f"T {{Typed out by tools/net2sch.py from {source}, "
               f"edit that file instead}} 0 -160 0 0 0.25 0.25 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {index * 120} -80 0 0 "
                   f"{{name=p{index} lab={port}}}")
    label = 0
    for index, dev in enumerate(devices):
        x = 60 + (index % COLUMNS) * PITCH_X
        y = 80 + (index // COLUMNS) * PITCH_Y
        out.append(f"C {{{SYMBOL[dev['kind']]}}} {x} {y} 0 0 "
                   f"{{{attributes(dev)}}}")
        nets = list(dev["nets"])
        for (pin, dx, dy), net in zip(pins(dev), nets):
            flip = 1 if dx >= 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{label} lab={net}}}")
            label += 1
        if dev["comment"]:
            out.append(f"T {{{escape(dev['comment'])}}} {x - 40} {y + 50} "
                       f"0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def symbol(name, ports):
    height = 20 * len(ports) + 20
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
           "template=\"name=x1\"\n}", "V {}", "S {}", "E {}",
           f"B 4 -80 -20 80 {height - 20} {{}}",
           f"T {{@symname}} -70 -40 0 0 0.3 0.3 {{}}",
           "T {@name} -70 -60 0 0 0.2 0.2 {}"]
    for index, port in enumerate(ports):
        y = index * 20
        out.append(f"L 7 -100 {y} -80 {y} {{}}")
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} "
                   f"{{name={port} dir=inout}}")
        out.append(f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 2:
        print("usage: net2sch.py cells/NAME.net ...", file=sys.stderr)
        return 2
    for path in map(Path, argv[1:]):
        try:
            title, name, ports, devices = parse(path.read_text())
        except NetError as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
        if name != path.stem:
            print(f"{path}: subcircuit {name} is not named as its file",
                  file=sys.stderr)
            return 1
        path.with_suffix(".sch").write_text(
            schematic(title, name, ports, devices, path.as_posix()))
        path.with_suffix(".sym").write_text(symbol(name, ports))
        print(f"net2sch: {path} -> {path.with_suffix('.sch')}, {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
