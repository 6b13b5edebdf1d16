#!/usr/bin/env python3
"""Types out the core schematics from one device list, so the variants differ only where listed."""
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent

PORTS = [
    ("VDDM", "iopin"), ("VSS", "iopin"), ("RFP", "ipin"), ("RFN", "ipin"),
    ("LOP", "ipin"), ("LON", "ipin"), ("IFP", "opin"), ("IFN", "opin"),
    ("VTAIL", "ipin"), ("VCMRF", "ipin"), ("VCMLO", "ipin"),
]
INJECTOR_PORTS = [("VB", "ipin"), ("VCMINJ", "ipin")]

MOS_PINS = {
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}
TWO_PINS = {"P": (0, -30), "M": (0, 30)}


def size(key, field):
    return f"tcleval([dict get $sizes {key} {field}])"


def mos(name, key, drain, gate, source, body="VSS", fingers=None, model="sg13_lv_nmos"):
    if fingers is None:
        width = f"tcleval([dict get $sizes {key} w]u)"
        count = size(key, "ng")
    else:
        width = f"tcleval([expr {fingers}*[dict get $sizes {key} wf]]u)"
        count = str(fingers)
    attrs = (f'name={name} l="tcleval([dict get $sizes {key} l]u)" w="{width}" ng="{count}" '
             f'm=1 model={model} spiceprefix=X')
    return (f"sg13g2_pr/{model}.sym", attrs, MOS_PINS[model],
            {"D": drain, "G": gate, "S": source, "B": body})


def pmos(name, key, drain, gate, source, fingers=None):
    return mos(name, key, drain, gate, source, body="VDDM", fingers=fingers, model="sg13_lv_pmos")


def resistor(name, key, model, plus, minus):
    attrs = (f'name={name} w="tcleval([dict get $sizes {key} w]u)" '
             f'l="tcleval([dict get $sizes {key} l]u)" model={model} body=VSS b=0 m=1 spiceprefix=X')
    return (f"sg13g2_pr/{model}.sym", attrs, TWO_PINS, {"P": plus, "M": minus})


def capacitor(name, key, top, bottom):
    attrs = (f'name={name} w="tcleval([dict get $sizes {key} w]u)" '
             f'l="tcleval([dict get $sizes {key} l]u)" model=cap_cmim m=1 spiceprefix=X')
    return ("sg13g2_pr/cap_cmim.sym", attrs, {"c0": (0, -30), "c1": (0, 30)},
            {"c0": top, "c1": bottom})


def core_devices():
    devices = [
        resistor("RT1", "RT", "rppd", "RFP", "VSS"),
        resistor("RT2", "RT", "rppd", "VSS", "RFN"),
        capacitor("CRF1", "CRF", "GRP", "RFP"),
        capacitor("CRF2", "CRF", "GRN", "RFN"),
        resistor("RBR1", "RB", "rhigh", "VCMRF", "GRP"),
        resistor("RBR2", "RB", "rhigh", "VCMRF", "GRN"),
        mos("MT", "MT", "T", "VTAIL", "VSS"),
        mos("MG1", "MG1", "XP", "GRP", "T"),
        mos("MG2", "MG2", "XN", "GRN", "T"),
        capacitor("CLO1", "CLO", "GLP", "LOP"),
        capacitor("CLO2", "CLO", "GLN", "LON"),
        resistor("RBL1", "RB", "rhigh", "VCMLO", "GLP"),
        resistor("RBL2", "RB", "rhigh", "VCMLO", "GLN"),
        mos("MS1", "MS1", "IFP", "GLP", "XP"),
        mos("MS2", "MS2", "IFN", "GLN", "XP"),
        mos("MS3", "MS3", "IFN", "GLP", "XN"),
        mos("MS4", "MS4", "IFP", "GLN", "XN"),
    ]
    return devices


def loads(key):
    return [
        resistor("RL1a", key, "rppd", "VDDM", "IFP"),
        resistor("RL1b", key, "rppd", "VDDM", "IFP"),
        resistor("RL2a", key, "rppd", "VDDM", "IFN"),
        resistor("RL2b", key, "rppd", "VDDM", "IFN"),
    ]


def injector_feeds():
    return [
        capacitor("CINJ1", "CINJ", "GIP", "LOP"),
        capacitor("CINJ2", "CINJ", "GIN", "LON"),
        resistor("RBI1", "RB", "rhigh", "VCMINJ", "GIP"),
        resistor("RBI2", "RB", "rhigh", "VCMINJ", "GIN"),
    ]


def series_injectors():
    # from VDDM down: LO device on one LO phase, LO device on the other, limit device into the tail node
    return injector_feeds() + [
        pmos("MP3", "MP3", "IA1", "GIP", "VDDM"),
        pmos("MP4", "MP4", "IA2", "GIN", "IA1"),
        pmos("MP1", "MP1", "XP", "VB", "IA2"),
        pmos("MP5", "MP5", "IB1", "GIN", "VDDM"),
        pmos("MP6", "MP6", "IB2", "GIP", "IB1"),
        pmos("MP2", "MP2", "XN", "VB", "IB2"),
    ]


def both_order_injectors():
    # limit device at VDDM, then two half-width stacks in both LO orders into the tail node
    devices = injector_feeds()
    for side, limit, shared, tail, (inner1, inner2) in (("A", "MPL1", "SA", "XP", ("IA1", "IC1")),
                                                          ("B", "MPL2", "SB", "XN", ("IB1", "ID1"))):
        devices += [
            pmos(limit, limit, shared, "VB", "VDDM"),
            pmos(f"MP{side}1", f"MP{side}1", inner1, "GIP", shared),
            pmos(f"MP{side}2", f"MP{side}2", tail, "GIN", inner1),
            pmos(f"MP{side}3", f"MP{side}3", inner2, "GIN", shared),
            pmos(f"MP{side}4", f"MP{side}4", tail, "GIP", inner2),
        ]
    return devices


INJECTORS = {"series": (series_injectors, "MP1"), "both_orders": (both_order_injectors, "MPL1")}


def injector_dummies(key):
    return [pmos(f"DP{end}", key, "VDDM", "VDDM", "VDDM", fingers=2) for end in ("a", "b")]


def dummies(load_key):
    rows = [("DT", "MT", 2), ("DG", "MG1", 2), ("DS1", "MS1", 2), ("DS2", "MS4", 2)]
    devices = []
    for prefix, key, fingers in rows:
        for end in ("a", "b"):
            devices.append(mos(f"{prefix}{end}", key, "VSS", "VSS", "VSS", fingers=fingers))
    for end in ("a", "b"):
        devices.append(resistor(f"RLD{end}", load_key, "rppd", "VSS", "VSS"))
    return devices


def schematic(devices, note, ports=PORTS):
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{note}}} 0 -200 0 0 0.4 0.4 {{}}")
    for index, (port, kind) in enumerate(ports):
        lines.append(f"C {{devices/{kind}.sym}} -400 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    label = 0
    for index, (symbol, attrs, pins, nets) in enumerate(devices):
        x = 200 * (index % 6)
        y = 200 * (index // 6)
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            label += 1
            flip = 1 if px > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


def arrangement():
    design = tomllib.loads((HERE.parent / "design/rxmix.toml").read_text())
    chosen = design["injector"]["arrangement"]
    if chosen not in INJECTORS:
        raise SystemExit(f"design/rxmix.toml: injector.arrangement {chosen!r} is not one of {sorted(INJECTORS)}")
    return chosen


def main():
    note = "generated by xschem/gen_core.py; edit the generator, not this file"
    plain = core_devices() + loads("RL_plain") + dummies("RL_plain")
    (HERE / "rxmix_core_plain.sch").write_text(schematic(plain, note))
    chosen = arrangement()
    for name, (injectors, dummy_key) in INJECTORS.items():
        core = core_devices() + loads("RL") + injectors() + dummies("RL") + injector_dummies(dummy_key)
        cell = "rxmix_core" if name == chosen else f"rxmix_core_{name}"
        (HERE / f"{cell}.sch").write_text(schematic(core, note, PORTS + INJECTOR_PORTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
