# ascsize

ascsize sizes analog circuits for the IHP SG13G2 process by the gm/ID method. It sweeps the kit's
low-voltage transistors (sg13_lv_nmos, sg13_lv_pmos) in ngspice at each process corner and
temperature, stores the results as lookup tables, and sizes a circuit from its written
specification with them. Its first design is rxmix, a 5 GHz double-balanced Gilbert mixer with
dynamic current injection and a constant-gm bias cell, laid out in Magic.

## Install

The machine must have ngspice, xschem, Magic, netgen, KLayout, GNU make, Python 3.11, the IHP
SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`, which the
project needs and does not ship. The Python package and its test dependencies install with

    python3 -m pip install -e ".[test]"

`.ci/run` installs them the same way into a virtual environment of its own, `build/venv`, and puts
it first on `PATH`, so that a CI run leaves the machine's Python as it was.

## Use

    make          # build rxmix from the specification and sign it off
    make test     # run the tests

`make` runs `signoff run signoff/rxmix.toml` on what it has just built. The last line of its
output is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`, which CI prints.

| Target | Result |
|---|---|
| `make lut` | lookup tables in `build/lut` for the specification's corners |
| `make size` | `build/sizes/rxmix.toml` and the report `build/sizes/rxmix_report.md`, with the injector check |
| `make export` | `build/sizes/rxmix.tcl` from the accepted sizes in `design/sizes/rxmix.toml` |
| `make netlist` | schematic netlists in `build/netlist` |
| `make compare` | the conv bench of both cores, of every study core that has predictions and of the rxmix top on their schematics at five corners and at 1.08, 1.2 and 1.32 V beside the prediction, and the switch pair's current at the crossing, added to the report |
| `make loops` | the loop gain and phase margin of the bias cell's two amplifiers at every corner and supply, added to the report |
| `make linearity` | the two-tone deck on the merged top and its schematic at tt and the worst predicted corner, beside the transconductor's predicted IIP3, added to the report |
| `make offset` | the offset deck on the merged top with 40 mismatch samples and once without mismatch, beside the predicted offset, added to the report |
| `make benches` | the sign-off testbench decks from `xschem/tb_*.sch` in `build/bench` |
| `make layout` | GDS in `build/gds` |
| `make checks` | the guard-ring check in `build/checks` |
| `make extract` | netlists of the layouts with parallel devices merged, for the testbenches, in `build/merged` |
| `make signoff` | `build/signoff/rxmix/report.json` and the verdict |

The specification's limits are in `signoff/rxmix.limits.toml`, a locked copy that is never edited
here. The design choices are in `design/rxmix.toml`, and the accepted sizing in
`design/sizes/rxmix.toml`, which is the only source of sizes for the schematics and layouts.
