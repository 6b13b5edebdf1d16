#!/usr/bin/env python3
"""Start-up circuits of rxmix_bias on the rxmix schematic: settling after the start-up bench's two
supply ramps, and the current that the start-up draws once the loop runs.

Run from the repository root after make netlist:
    python3 doc/study/startup.py            every variant at five corners and three supplies
    python3 doc/study/startup.py --held     the cold corners with the reference held dead
"""
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ascsize import InputError
from ascsize.bench import corner_libraries, read_columns, run_deck
from ascsize.sizes import read_sizes
from ascsize.spec import read_spec
from ascsize.startup import AFTER_US, MAX_STEP_NS, NODESET, RAMPS, operating_point, settle_ns

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/startup"
NETLIST = ROOT / "build/netlist/rxmix.spice"
SIZES = ROOT / "design/sizes/rxmix.toml"
SPECIFICATION = ROOT / "signoff/rxmix.limits.toml"
SUPPLIES = (1.08, 1.2, 1.32)
COLD = ("ss_cold", "ff_cold")
# a leak from NB that makes the zero-current state of the reference stable at the cold corners
HOLD_OHM = 1e6
WORKERS = 2
STARTUP_DEVICE = re.compile(r"(?i)^x(msu\d+|csu) ")


def mos(name, drain, gate, source, body, size):
    model = size["kind"]
    return (f"X{name} {drain} {gate} {source} {body} {model} w={size['w']:g}u l={size['l']:g}u "
            f"ng={size['ng']} m=1")


def variants(sizes):
    """Start-up devices of each variant, with a 0 V probe on every terminal at PB or VDDB."""
    msu1, msu3, csu = sizes["MSU1"], sizes["MSU3"], sizes["CSU"]
    former_msu1 = dict(msu1, l=0.5)
    former_msu2 = {"kind": "sg13_lv_pmos", "w": 0.15, "l": 10.0, "ng": 1}
    probes = ["VSUP PB PB_SU 0", "VSUD VDDB VDDB_SU 0"]

    def capacitor(side):
        return f"XCSU X VDDB_SU cap_cmim w={side:g}u l={side:g}u m=1"

    return {
        "pull-up": [mos("MSU1", "PB_SU", "X", "VSS", "VSS", former_msu1),
                    mos("MSU2", "X", "VSS", "VDDB_SU", "VDDB_SU", former_msu2),
                    mos("MSU3", "X", "NB", "VSS", "VSS", msu3)] + probes,
        "capacitor": [mos("MSU1", "PB_SU", "X", "VSS", "VSS", msu1), capacitor(csu["w"]),
                      mos("MSU3", "X", "NB", "VSS", "VSS", msu3)] + probes,
        "none": [mos("MSU1", "VSS", "X", "VSS", "VSS", msu1), capacitor(csu["w"]),
                 mos("MSU3", "X", "NB", "VSS", "VSS", msu3), "VSUP PB PB_SU 0", "RSUP PB_SU VSS 1e12",
                 "VSUD VDDB VDDB_SU 0", "RSUD VDDB_SU VSS 1e12"],
        "capacitor 5 um": [mos("MSU1", "PB_SU", "X", "VSS", "VSS", msu1), capacitor(5.0),
                           mos("MSU3", "X", "NB", "VSS", "VSS", msu3)] + probes,
        "capacitor 3.5 um": [mos("MSU1", "PB_SU", "X", "VSS", "VSS", msu1), capacitor(3.5),
                             mos("MSU3", "X", "NB", "VSS", "VSS", msu3)] + probes,
    }


def netlist(lines, held):
    """The rxmix schematic with the start-up devices of rxmix_bias replaced by lines."""
    text = NETLIST.read_text()
    found = [line for line in text.split("\n") if STARTUP_DEVICE.match(line)]
    if not found:
        raise InputError(f"{NETLIST}: no start-up device in rxmix_bias")
    kept = [line for line in text.split("\n") if not STARTUP_DEVICE.match(line)]
    begin = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt rxmix_bias "))
    end = next(index for index in range(begin, len(kept)) if kept[index].lower().startswith(".ends"))
    extra = lines + ([f"RHOLD NB VSS {HOLD_OHM:g}"] if held else [])
    return "\n".join(kept[:end] + extra + kept[end:])


def deck(text, corner, supply):
    nodeset = " ".join(f"v(xdut.xbias.{net})={volts:g}" for net, volts in NODESET.items())
    lines = ["start-up study", text, corner_libraries(corner), ".param ramp=1u",
             f"vddm vddm 0 dc {supply:g} pwl(0 0 {{ramp}} {supply:g})",
             f"vddb vddb 0 dc {supply:g} pwl(0 0 {{ramp}} {supply:g})",
             *(f"r{name} {name} 0 25" for name in ("rfp", "rfn", "lop", "lon")),
             "cifp ifp 0 1p", "cifn ifn 0 1p",
             "xdut vddm vddb 0 rfp rfn lop lon ifp ifn rxmix",
             f".nodeset {nodeset}", ".option reltol=1e-4",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
             "wrdata op.txt i(vddm) i(v.xdut.xbias.vsup) i(v.xdut.xbias.vsud) i(v.xdut.xbias.vmrn1)"]
    for index, (name, ramp_us) in enumerate(RAMPS):
        if index:
            lines += [f"alterparam ramp={ramp_us:g}u", "reset"]
        lines += [f"tran {MAX_STEP_NS:g}n {ramp_us + AFTER_US:g}u 0 {MAX_STEP_NS:g}n", f"wrdata {name} i(vddm)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_reference(text):
    """A probe on the drain of MRN1, whose current is I0."""
    text, count = re.subn(r"(?m)^(XMRN1) NB ", r"\1 NB_I0 ", text)
    if count != 1:
        raise InputError(f"{NETLIST}: no single MRN1 with its drain at NB")
    return re.sub(r"(?m)^(\.subckt rxmix_bias .*)$", r"\1\nVMRN1 NB NB_I0 0", text, count=1)


def case(variant, lines, corner, supply, held):
    name = f"{variant.replace(' ', '_')}_{corner.name}_{supply:g}" + ("_held" if held else "")
    folder = run_deck(deck(probe_reference(netlist(lines, held)), corner, supply), FOLDER / name, "startup.sp")
    point = operating_point(folder / "op.txt")
    reference = -point["i(vddm)"]
    if reference < 1e-3:
        raise InputError(f"{folder}: the operating point draws {reference * 1e3:.3g} mA, not the working state")
    settled = []
    for data, ramp_us in RAMPS:
        run = read_columns(folder / data, ["i(vddm)"])
        settled.append(settle_ns(run["time"], -run["i(vddm)"], reference, ramp_us * 1e-6))
    drawn = abs(point["i(v.xdut.xbias.vsup)"]) + abs(point["i(v.xdut.xbias.vsud)"])
    return dict(variant=variant, corner=corner.name, supply=supply, held=held, settled=settled,
                reference_ma=reference * 1e3, drawn_na=drawn * 1e9, unit_ua=abs(point["i(v.xdut.xbias.vmrn1)"]) * 1e6)


def show(value):
    return "never" if value is None else f"{value:.0f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--held", action="store_true", help=f"add {HOLD_OHM:g} ohm from NB to VSS at the cold corners")
    args = parser.parse_args(argv)
    if not NETLIST.is_file():
        print(f"{NETLIST}: missing; run make netlist first", file=sys.stderr)
        return 2
    spec = read_spec(SPECIFICATION)
    every = variants(read_sizes(SIZES))
    if args.held:
        chosen = [(name, every[name]) for name in ("pull-up", "capacitor", "none")]
        points = [(name, lines, spec.corner(corner), supply) for name, lines in chosen for corner in COLD
                  for supply in SUPPLIES]
        points += [(name, every[name], spec.corner("ss_cold"), 1.08) for name in ("capacitor 5 um", "capacitor 3.5 um")]
    else:
        chosen = [(name, every[name]) for name in ("pull-up", "capacitor", "none")]
        points = [(name, lines, corner, supply) for name, lines in chosen for corner in spec.corners
                  for supply in SUPPLIES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda point: case(*point, args.held), points))
    print("variant | corner | supply (V) | settle_ns 1 us | settle_ns 100 us | reference (mA) | I0 (uA) | start-up draw (nA)")
    for result in results:
        print(f"{result['variant']} | {result['corner']} | {result['supply']:g} | {show(result['settled'][0])} | "
              f"{show(result['settled'][1])} | {result['reference_ma']:.3f} | {result['unit_ua']:.2f} | {result['drawn_na']:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(results)} runs in {FOLDER}, {cpu.ru_utime + cpu.ru_stime:.0f} CPU-s in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
