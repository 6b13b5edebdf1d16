#!/usr/bin/env python3
"""Currents of the bias cell and the core tail at operating points of the rxmix schematic over the
supply, each against its value at 1.2 V, to show which device carries the supply into the tail.

Run from the repository root after make netlist:
    python3 doc/study/supply_currents.py [--corner tt] [--supply 1.08 1.2 1.32]
"""
import argparse
import sys
from pathlib import Path

from ascsize.bench import corner_libraries, run_deck
from ascsize.spec import read_spec

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/netlist/rxmix.spice"
FOLDER = ROOT / "build/study/supply_currents"
COMMAND = "python3 doc/study/supply_currents.py"
NOMINAL = 1.2
DEVICES = [("MRN1", "xbias.xmrn1", "nmos"), ("MRN2", "xbias.xmrn2", "nmos"), ("MPC", "xbias.xmpc", "pmos"),
           ("MTR", "xbias.xmtr", "nmos"), ("MT", "xcore.xmt", "nmos")]
NETS = [("VTAIL", "vtail"), ("tail level", "xbias.tr"), ("core tail node", "xcore.t")]


def operating_point(corner, supply):
    probes = [f"@n.xdut.{path}.nsg13_lv_{kind}[ids]" for _, path, kind in DEVICES]
    nets = [f"v(xdut.{net})" for _, net in NETS]
    deck = "\n".join([
        "rxmix operating point over the supply",
        f".include {NETLIST}",
        corner_libraries(corner),
        f"vddm vddm 0 {supply:g}",
        f"vddb vddb 0 {supply:g}",
        *(f"r{name} {name} 0 25" for name in ("rfp", "rfn", "lop", "lon")),
        "xdut vddm vddb 0 rfp rfn lop lon ifp ifn rxmix",
        ".control",
        "set num_threads=1",
        "op",
        *(f"print {name}" for name in probes + nets),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    folder = run_deck(deck, FOLDER / f"{corner.name}_{supply:g}")
    values = {}
    for line in (folder / "ngspice.out").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value.split()[0])
    missing = [name for name in probes + nets if name not in values]
    if missing:
        raise SystemExit(f"{COMMAND}: no value of {', '.join(missing)} in {folder}/ngspice.out")
    return [values[name] for name in probes + nets]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--supply", type=float, nargs="+", default=[1.08, NOMINAL, 1.32])
    args = parser.parse_args(argv)
    if not NETLIST.is_file():
        print(f"{COMMAND}: {NETLIST} is missing; run make netlist first", file=sys.stderr)
        return 2
    corner = read_spec(ROOT / "signoff/rxmix.limits.toml").corner(args.corner)
    supplies = sorted(set(args.supply) | {NOMINAL})
    points = {supply: operating_point(corner, supply) for supply in supplies}
    names = [name for name, _, _ in DEVICES] + [name for name, _ in NETS]
    print(f"{corner.name}: " + ", ".join(f"{supply:g} V" for supply in supplies) + ", change against 1.2 V")
    for index, name in enumerate(names):
        values = [points[supply][index] for supply in supplies]
        unit, scale = ("V", 1.0) if index >= len(DEVICES) else ("uA", 1e6)
        change = [f"{100 * (value / points[NOMINAL][index] - 1):+.2f} %" for value in values]
        print(f"{name:15s} " + "  ".join(f"{value * scale:9.4f} {unit}" for value in values) + "   " + "  ".join(change))
    return 0


if __name__ == "__main__":
    sys.exit(main())
