#!/usr/bin/env python3
"""The sign-off offset deck on the merged extraction of rxmix at tt, without mismatch, run to
60 ns, with the offset taken over 51 LO periods ending at 20, 30, 40, 50 and 60 ns.

Run from the repository root after make benches extract:
    python3 doc/study/offset_settling.py
"""
import re
from pathlib import Path

from ascsize import InputError
from ascsize.bench import run_deck
from ascsize.offset import PERIODS, top_deck
from ascsize.spec import read_spec

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/offset_settling"
BENCH = ROOT / "build/bench/offset.spice"
NETLIST = ROOT / "build/merged/rxmix.spice"
ENDS_NS = (20, 30, 40, 50, 60)
LO_GHZ = 5.1


def main():
    for path in (BENCH, NETLIST):
        if not path.is_file():
            raise InputError(f"{path}: missing; run make benches extract first")
    corner = read_spec(ROOT / "signoff/rxmix.limits.toml").corner("tt")
    deck, count = re.subn(r"(?m)^\.tran 2p 20n 0 2p$", f".tran 2p {ENDS_NS[-1]}n 0 2p",
                          top_deck(BENCH.read_text(), NETLIST, corner, corner.vdd))
    if count != 1:
        raise InputError(f"{BENCH}: no single .tran 2p 20n 0 2p")
    windows = [f".meas tran offset_{end} avg par('1000*(v(ifp)-v(ifn))') from={end - PERIODS / LO_GHZ:.9g}n "
               f"to={end}n" for end in ENDS_NS]
    deck = deck.replace("\n.control\n", "\n" + "\n".join(windows) + "\n.control\n", 1)
    output = (run_deck(deck, FOLDER, "offset.sp") / "ngspice.out").read_text()
    print(f"python3 doc/study/offset_settling.py: {NETLIST.relative_to(ROOT)} at tt, no mismatch")
    print("| Window end (ns) | Offset (mV) |")
    print("|---|---|")
    for end in ENDS_NS:
        found = re.search(rf"(?m)^offset_{end}\s*=\s*(\S+)", output)
        if not found:
            raise InputError(f"{FOLDER}: offset_{end} not printed")
        print(f"| {end} | {float(found[1]):.3f} |")
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except InputError as err:
        raise SystemExit(f"offset_settling: {err}")
