import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import InputError
from .bench import corner_libraries, run_deck
from .compare import top_deck
from .crossing import instances
from .kit import DEVICES
from .measure import CONV_DATA, conv
from .startup import STARTUP_DEVICE, operating_point

TOP = "rxmix"
CORE = "rxmix_core"
BIAS = "rxmix_bias"
# MT, MG1, MG2 and the quad; the core's other devices are injectors and dummies
CORE_DEVICES = re.compile(r"(?i)^m(t|g\d+|s\d+)$")
LEVELS = ("VTAIL", "VCMRF", "VCMLO", "VB", "VCMINJ")
SUPPLIES = ("VDDM", "VDDB")
OPERATING_DATA = "op.txt"
SEED = 1

# The operating point must be the state that the conv run settles in. A loop left dead by a
# .nodeset that did not hold draws almost nothing, while the LO moves the supply current by less than 1 %.
WORKING_BAND = 0.10


@dataclass(frozen=True)
class Transistor:
    block: str
    instance: str
    name: str
    model: str

    @property
    def label(self):
        return f"{self.block} {self.name}"

    def probe(self, quantity):
        # the kit's MOS subcircuits hold one PSP instance named N<model>
        return f"@n.xdut.{self.instance}.x{self.name.lower()}.n{self.model.lower()}[{quantity}]"


def transistors(netlist):
    """MT, MG and the switches of the core and the devices of the bias cell in the schematic of the top,
    less dummies (every terminal on one net), diodes and the start-up devices."""
    blocks = {}
    for name, _, cell in instances(netlist, TOP):
        if cell in (CORE, BIAS):
            if cell in blocks:
                raise InputError(f"{netlist}: {TOP} holds more than one {cell}")
            blocks[cell] = "x" + name.lower()
    missing = [cell for cell in (CORE, BIAS) if cell not in blocks]
    if missing:
        raise InputError(f"{netlist}: {TOP} holds no {' and no '.join(missing)}; the margins need the "
                         "schematic netlist, because the merged extraction renames devices")

    found = []
    for cell, block in ((CORE, "core"), (BIAS, "bias")):
        for name, nodes, model in instances(netlist, cell):
            if model.lower() not in DEVICES or len(set(nodes)) == 1:
                continue
            # A diode sits at VDS = VGS and so always in saturation, but in weak inversion PSP puts its
            # vdss a few mV above VGS, which would read as a negative margin.
            if nodes[0] == nodes[1]:
                continue
            if cell == CORE and not CORE_DEVICES.match(name):
                continue
            if cell == BIAS and STARTUP_DEVICE.match("x" + name):
                continue
            found.append(Transistor(block, blocks[cell], name, model))
    for group in ("MT", "MG", "MS"):
        if not any(device.block == "core" and device.name.startswith(group) for device in found):
            raise InputError(f"{netlist}: {CORE} has no {group} device")
    if not any(device.block == "bias" for device in found):
        raise InputError(f"{netlist}: {BIAS} has no working device")
    return found


def read_nodeset(bench_text):
    """The (node, volts) pairs of the one .nodeset line of a deck, nodes in lower case."""
    lines = re.findall(r"(?im)^\.nodeset\s+(.*)$", bench_text)
    if len(lines) != 1:
        raise InputError(f"the start-up deck has {len(lines)} .nodeset lines, expected one")
    words = lines[0].split()
    pairs = []
    for word in words:
        match = re.fullmatch(r"(?i)v\(([\w.]+)\)=(\S+)", word)
        if not match:
            raise InputError(f"unreadable .nodeset entry {word!r}")
        try:
            pairs.append((match[1].lower(), float(match[2])))
        except ValueError as err:
            raise InputError(f"unreadable .nodeset entry {word!r}") from err
    if not pairs:
        raise InputError("the .nodeset line sets no node")
    return pairs


def flat_node(node):
    """A node of the schematic hierarchy as it is named in a flat extraction: xdut.xbias.pb becomes
    xdut.xbias_pb."""
    parts = node.split(".")
    return parts[0] if len(parts) == 1 else f"{parts[0]}.{'_'.join(parts[1:])}"


def operating_deck(netlist, corner, supply, nodeset, devices=()):
    """Operating point of the top at the start-up bench's working state, without RF or LO."""
    vectors = []
    for index, device in enumerate(devices):
        vectors += [f"let vds{index} = {device.probe('vds')}", f"let vdss{index} = {device.probe('vdss')}"]
    columns = [f"i({supply_name.lower()})" for supply_name in SUPPLIES]
    columns += [f"v(xdut.{level.lower()})" for level in LEVELS]
    columns += [name for index in range(len(devices)) for name in (f"vds{index}", f"vdss{index}")]
    lines = [
        f"operating point of {TOP} at its working state",
        f".include {Path(netlist).resolve()}",
        corner_libraries(corner),
        f".option seed={SEED} reltol=1e-4",
        *(f"{name.lower()} {name.lower()} 0 {supply:g}" for name in SUPPLIES),
        *(f"r{name} {name} 0 25" for name in ("rfp", "rfn", "lop", "lon")),
        "cifp ifp 0 1p",
        "cifn ifn 0 1p",
        f"xdut vddm vddb 0 rfp rfn lop lon ifp ifn {TOP}",
        ".nodeset " + " ".join(f"v({node})={volts:g}" for node, volts in nodeset),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *vectors,
        f"wrdata {OPERATING_DATA} {' '.join(columns)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_figures(values, devices=()):
    """Supply currents in mA (drawn current positive), levels in V and VDS - VDSAT of each device."""
    wanted = [f"i({name.lower()})" for name in SUPPLIES] + [f"v(xdut.{level.lower()})" for level in LEVELS]
    wanted += [name for index in range(len(devices)) for name in (f"vds{index}", f"vdss{index}")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise InputError(f"the operating point has no {', '.join(missing)}")
    bad = [name for name in wanted if not math.isfinite(values[name])]
    if bad:
        raise InputError(f"the operating point has values that are not finite: {', '.join(bad)}")
    figures = {f"{name.lower()}_ma": -values[f"i({name.lower()})"] * 1e3 for name in SUPPLIES}
    figures.update({level.lower(): values[f"v(xdut.{level.lower()})"] for level in LEVELS})
    figures["margins"] = {device.label: values[f"vds{index}"] - values[f"vdss{index}"]
                          for index, device in enumerate(devices)}
    return figures


def operating(netlist, corner, supply, nodeset, folder, devices=()):
    folder = Path(folder)
    (folder / OPERATING_DATA).unlink(missing_ok=True)
    run = run_deck(operating_deck(netlist, corner, supply, nodeset, devices), folder, "op.sp")
    # ngspice only warns about a .nodeset on a node that the netlist lacks
    if "non-existent node" in (run / "ngspice.out").read_text():
        raise InputError(f"{run}: the .nodeset names a node that {netlist} lacks; see ngspice.out")
    try:
        return operating_figures(operating_point(run / OPERATING_DATA), devices)
    except InputError as err:
        raise InputError(f"{run}: {err}") from err


def least_margin(margins):
    """The device with the least saturation margin, and the margin."""
    if not margins:
        raise InputError("no saturation margin to judge")
    bad = [name for name, value in margins.items() if not math.isfinite(value)]
    if bad:
        raise InputError(f"saturation margins that are not finite: {', '.join(bad)}")
    device = min(margins, key=margins.get)
    return device, margins[device]


def check_working(drawn_ma, conv_ma, where):
    """Refuse an operating point whose supply current strays from the conv run's by more than the band."""
    if not (math.isfinite(drawn_ma) and math.isfinite(conv_ma) and conv_ma > 0
            and abs(drawn_ma - conv_ma) <= WORKING_BAND * conv_ma):
        raise InputError(f"{where}: the operating point draws {drawn_ma:.4g} mA against {conv_ma:.4g} mA in "
                         f"the conv run, more than {WORKING_BAND:.0%} apart, so the two are not in the same "
                         "working state")


def conv_deck(bench_text, netlist, corner, supply):
    """The sign-off conv deck on a netlist of the top, with a fixed seed."""
    deck = top_deck(bench_text, netlist, corner, supply)
    return deck[:-len(".end\n")] + f".option seed={SEED}\n.end\n"


def conv_run(bench_text, netlist, corner, supply, folder):
    """Gain and supply current of the conv deck, read by the bench's own post script."""
    folder = Path(folder)
    (folder / CONV_DATA).unlink(missing_ok=True)
    return conv(run_deck(conv_deck(bench_text, netlist, corner, supply), folder, "conv.sp"))


def condition(corner, supply, merged, schematic, conv_bench, startup_bench, folder):
    """The conv deck on the merged top and the operating point of the merged top and of its
    schematic at one process, passives, temperature and supply. Any failed run raises."""
    folder = Path(folder)
    nodeset = read_nodeset(Path(startup_bench).read_text())
    devices = transistors(schematic)
    figures = conv_run(Path(conv_bench).read_text(), merged, corner, supply, folder / "conv")
    row = {"gain_db": figures["gain_db"], "idd_ma": figures["idd_ma"]}
    row["merged"] = operating(merged, corner, supply, [(flat_node(node), volts) for node, volts in nodeset],
                              folder / "merged")
    row["schematic"] = operating(schematic, corner, supply, nodeset, folder / "schematic", devices)
    for netlist in ("merged", "schematic"):
        drawn = sum(row[netlist][f"{name.lower()}_ma"] for name in SUPPLIES)
        check_working(drawn, row["idd_ma"], f"{folder} ({netlist})")
    margins = row["schematic"]["margins"]
    row["least_device"], row["least_margin"] = least_margin(margins)
    row["core_device"], row["core_margin"] = least_margin(
        {name: value for name, value in margins.items() if name.startswith("core ")})
    return row


def short_of(gains, minimum):
    """Names whose gain lies below minimum, in the order given."""
    bad = [name for name, gain in gains.items() if not math.isfinite(gain)]
    if bad:
        raise InputError(f"gains that are not finite: {', '.join(bad)}")
    return [name for name, gain in gains.items() if gain < minimum]
