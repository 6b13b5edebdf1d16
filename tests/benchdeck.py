import re
import subprocess

import pytest

from ascsize.kit import spice_env

from conftest import ROOT

BEHAVIOURAL = ROOT / "tests/cases/rxmix_behavioural.spice"
PORTS = "VDDM VDDB VSS RFP RFN LOP LON IFP IFN"

# behavioural mixer
GAIN_DB = 8.0
IP3_PEAK = 0.2
TERMINATION_OHM = 60.0
SOURCE_OHM = 50.0
SUPPLY = 1.2
CORE_OHM = 300.0
BIAS_OHM = 2400.0
COMMON_V = SUPPLY - 0.4
SPUR_DBC = -35.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.setdefault(match[1].lower(), []).append(float(match[2]))
            except ValueError:
                continue
    return found


def netlist(bench, folder):
    """The bench's deck as xschem writes it. Sizes are not loaded, because the deck's own copy
    of the top is dropped before the run."""
    schematic = ROOT / "xschem" / f"tb_{bench}.sch"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.spice"
    deck.unlink(missing_ok=True)
    result = subprocess.run(
        ["xschem", "--rcfile", "xschem/xschemrc", "-n", "-s", "-q", "-x", "-N", deck.name,
         "-o", str(folder), str(schematic)],
        cwd=ROOT, env=spice_env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not deck.is_file() or deck.stat().st_size == 0:
        pytest.fail(f"xschem wrote no deck for {bench} (exit {result.returncode}): {result.stderr[-500:]}")
    return deck.read_text()


def with_behavioural(deck, model=BEHAVIOURAL, **parameters):
    """The deck with every subcircuit of its own dropped and a behavioural rxmix included,
    its instance given the parameters."""
    bench = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*\n", "", deck)
    if re.search(r"(?im)^\.subckt\b", bench):
        pytest.fail("a subcircuit of the deck has no .ends")
    if re.search(r"=\?|tcleval|IS MISSING", bench):
        pytest.fail("the bench part of the deck has unevaluated values or a missing symbol")
    if parameters:
        settings = " ".join(f"{name}={value:.12g}" for name, value in parameters.items())
        bench, count = re.subn(r"(?m)^(xdut .* rxmix)$", rf"\1 {settings}", bench)
        if count != 1:
            pytest.fail("the deck has no single xdut instance of rxmix")
    lines = bench.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        pytest.fail("the deck does not end with .end")
    return "\n".join(lines[:-1] + [f".include {model}", ".end"]) + "\n"


def signoff_rules(deck, plain_supplies=True):
    """Hold a deck to the rules that sign-off sets for a bench, and return its control block."""
    assert re.search(rf"(?m)^xdut {PORTS} rxmix$", deck)
    if plain_supplies:
        assert re.search(r"(?m)^VDDM VDDM GND \{vdd\}$", deck)
        assert re.search(r"(?m)^VDDB VDDB GND \{vdd\}$", deck)
    control = re.search(r"(?ms)^\.control$(.*?)^\.endc$", deck)
    assert control and re.search(r"(?m)^set num_threads=1$", control[1])
    assert not re.search(r"(?im)^\.temp\b", deck)
    return control[1]

