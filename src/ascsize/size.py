import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import InputError, offset
from .bias import RSIL_SEGMENTS, BiasModel
from .design import Design, KIT_WIDTH_UM
from .injector import (BETWEEN_LIMIT, INTERNAL_LIMIT_PF, STOP_NS, Drive, Stack, internal_nodes,
                       lo_amplitudes, simulate_all, size_stack)
from .lookup import load_table
from .passives import MIM_MAX_AREA_UM2, length_for, mim_capacitance, resistance, square
from .sizes import GRID_UM, write_sizes
from .spec import read_spec

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
PLAIN = "rxmix_core_plain"
CORE = "rxmix_core"
CELLS = (PLAIN, CORE)


def register(sub):
    parser = sub.add_parser("size", help="size rxmix from the specification and the tables")
    parser.add_argument("design", help="design choices, design/rxmix.toml")
    parser.add_argument("--strict", action="store_true", help="exit 1 on a predicted miss")
    parser.add_argument("--lut", default="build/lut")
    parser.add_argument("--out", default="build/sizes")
    parser.add_argument("--runs", default="build/runs/size", help="run folders of the injector transients")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)


def grid(value):
    return round(value / GRID_UM) * GRID_UM


def fingers(width, finger):
    """Finger count in fours (two halves of even fingers) at the tables' finger width.

    Fingers are drawn exactly as wide as the tables' sweep device because the kit's models
    carry a strong narrow-width effect: near threshold a 10 um finger draws about a quarter
    more current per um than the 5 um one that the tables hold.
    """
    low, high = KIT_WIDTH_UM
    if not low <= finger <= high or abs(finger / GRID_UM - round(finger / GRID_UM)) > 1e-9:
        raise InputError(f"finger width {finger} um is off the grid or outside the kit's {low} to {high} um")
    count = max(4, 4 * round(width / (4 * finger)))
    steps = round(finger / GRID_UM)
    return {"w": round(count * steps * GRID_UM, 2), "wf": round(finger, 2), "ng": count}


def square_mim(name, capacitance):
    """A square cmim of the given capacitance, refused over the kit's largest MIM device."""
    side = math.sqrt(capacitance / mim_capacitance(1.0, 1.0))
    side = round(grid(max(side, 7.0)), 2)
    if side * side > MIM_MAX_AREA_UM2:
        raise InputError(f"{name}: a cmim of {side:g} x {side:g} um is over the kit's largest MIM device "
                         f"of {MIM_MAX_AREA_UM2:g} um2 (MIM.g)")
    return Device(name, w=side, l=side)


@dataclass
class Device:
    name: str
    l: float
    w: float
    wf: float = 0.0
    ng: int = 0


class Operating:
    """One transistor at a drain current, from a table."""

    def __init__(self, table, device, current, vds, vsb):
        self.device = device
        self.current = current
        self.vds = vds
        self.vsb = vsb
        self.table = table
        axis = table.axes["VGS"]
        density = table.look("id", L=device.l, VGS=axis, VDS=vds, VSB=vsb)
        target = current / device.w
        if not density[0] < target < density[-1]:
            raise InputError(
                f"{device.name}: {current * 1e3:.3f} mA is outside the {table.device} table at "
                f"L = {device.l} um, VDS = {vds:.3f} V, VSB = {vsb:.3f} V ({table.process}, {table.temp} C)")
        self.vgs = float(np.interp(np.log(target), np.log(np.maximum(density, 1e-30)), axis))

    def __getitem__(self, name):
        value = float(self.table.look(name, L=self.device.l, VGS=self.vgs, VDS=self.vds, VSB=self.vsb))
        if name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd", "cjs", "sid", "sfl"):
            value *= self.device.w
        return value


@dataclass
class Prediction:
    corner: str
    supply: float
    values: dict = field(default_factory=dict)


def commutation(amplitude, window):
    """Fundamental of the clipped commutation function over that of a square wave."""
    phase = np.linspace(0.0, 2 * np.pi, 4096, endpoint=False)
    shape = np.clip(amplitude * np.sin(phase) / window, -1.0, 1.0)
    return float(2 * np.mean(shape * np.sin(phase)) / (4 / np.pi))


def switch_quad(table, device, pair_current, vcmlo, amplitude, level, shunt_g, phases=64):
    """IF output conductance and drain capacitance of one IF node, averaged over an LO period.

    One side of the quad (two switches on one switch-source node) is solved at each LO phase
    for the source voltage that carries the pair current, with both drains at the IF level.
    The output conductance is that of the differential IF mode, with the gates held by their
    coupling capacitors and the transconductor's drain conductance on the source node. Near
    the LO peaks a switch with little VDS drops towards triode, which is where the loads lose
    gain at the hot corners.
    """
    phase = np.linspace(0.0, 2 * np.pi, phases, endpoint=False)
    gates = (vcmlo + amplitude * np.cos(phase), vcmlo - amplitude * np.cos(phase))

    def look(name, source):
        return [table.look(name, L=device.l, VGS=gate - source, VDS=level - source, VSB=source) * device.w
                for gate in gates]

    low = np.zeros_like(phase)
    high = np.full_like(phase, min(level, float(np.min(gates))))
    if np.any(sum(look("id", low)) < pair_current):
        raise InputError(f"{device.name}: the switch pair cannot carry {pair_current * 1e3:.3f} mA with its "
                         f"drains at {level:.3f} V ({table.process}, {table.temp} C)")
    for _ in range(40):
        middle = 0.5 * (low + high)
        above = sum(look("id", middle)) > pair_current
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    source = 0.5 * (low + high)

    gm, gmb, gds = look("gm", source), look("gmb", source), look("gds", source)
    driven = [gm[k] + gmb[k] for k in (0, 1)]
    share = (gds[0] - gds[1]) / (driven[0] + driven[1] + gds[0] + gds[1] + shunt_g)
    output = gds[0] * (1 - share) - driven[0] * share + gds[1] * (1 + share) + driven[1] * share
    drains = sum(look("cdd", source)) + sum(look("cjd", source))
    return {"conductance": float(np.mean(output)), "drain_c": float(np.mean(drains)),
            "source_low": float(source.min()), "source_high": float(source.max()),
            "source_mean": float(np.mean(source))}


def pair_iip3(table, device, current, vds, vsb):
    """Input IP3 (differential peak volts at the gates) of a pair fed by an ideal tail.

    The drain current runs through a cubic spline over the table's VGS points. Straight lines
    between points 20 mV apart put all the curvature at the points, and the cubic term fitted
    to that moved by a factor of two when the width changed by a few percent.
    """
    half = Operating(table, device, current / 2, vds, vsb)
    axis = table.axes["VGS"]
    drain = CubicSpline(axis, table.look("id", L=device.l, VGS=axis, VDS=vds, VSB=vsb) * device.w)

    def output(step):
        # common source moves so that the two halves sum to the tail current
        def excess(shift):
            return drain(half.vgs + step / 2 - shift) + drain(half.vgs - step / 2 - shift) - current

        try:
            shift = brentq(excess, -0.2, 0.2, xtol=1e-12)
        except ValueError as err:
            raise InputError(f"{device.name}: the pair cannot carry {current * 1e3:.3f} mA at "
                             f"{step * 1e3:.0f} mV across its gates ({table.process}, {table.temp} C)") from err
        return drain(half.vgs + step / 2 - shift) - drain(half.vgs - step / 2 - shift)

    # the fit runs on the swing over its span, which keeps the fifth-order fit well conditioned
    span = 0.06
    swing = np.linspace(-span, span, 25)
    coefficients = np.polynomial.polynomial.polyfit(swing / span, [output(step) for step in swing], 5)
    linear, cubic = coefficients[1] / span, coefficients[3] / span**3
    if cubic == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(linear / cubic))


def white_noise_figure(kelvin, source_ohm, termination_ohm, branch, pair_pin, load_ohm, switches_sid, gain):
    """Single-sideband noise figure (dB) from white noise, all ohms differential.

    branch is the impedance of the coupling and gate branch across the RF pins, pair_pin the
    transconductor's noise referred to the pins (V^2/Hz), switches_sid the switches' drain
    noise current reaching each load (A^2/Hz) and gain the voltage gain from the pins to IF.
    Noise on the RF side reaches IF from the image sideband as well as the signal sideband,
    so it counts twice against the source's noise in the signal sideband alone.
    """
    kt4 = 4 * BOLTZMANN * kelvin
    port = 1 / (1 / termination_ohm + 1 / branch)
    source_pin = kt4 * source_ohm * abs(port / (port + source_ohm))**2
    shunt = 1 / (1 / branch + 1 / source_ohm)
    termination_pin = kt4 * termination_ohm * abs(shunt / (shunt + termination_ohm))**2
    loads_pin = 2 * kt4 * load_ohm / gain**2
    switches_pin = switches_sid * load_ohm**2 / gain**2
    total = 2 * (source_pin + termination_pin + pair_pin) + loads_pin + switches_pin
    return 10 * math.log10(total / source_pin)


def even_fingers(width, finger):
    """Even finger count at the tables' finger width, so both ends of a device are its source."""
    count = max(2, 2 * round(width / (2 * finger)))
    return {"w": round(count * finger, 2), "wf": round(finger, 2), "ng": count}


class CoreModel:
    """rxmix_core_plain and rxmix_core from the tables: sizes at the sizing corner, predictions everywhere."""

    def __init__(self, design, spec, lut_dir, runs="build/runs/size", jobs=1):
        self.design = design
        self.spec = spec
        self.lut_dir = lut_dir
        self.runs = Path(runs)
        self.jobs = jobs
        self.reference = spec.corner(design.sizing_corner)
        self.tables = {}
        self.sizes = {}
        self.injector_runs = {}
        self.bias_points = {}
        self.notes = []
        self.bias = BiasModel(design, spec, self.table, self)

    def table(self, corner, device=NMOS):
        key = (device, corner.process, corner.temp)
        if key not in self.tables:
            self.tables[key] = load_table(device, corner.process, int(corner.temp), lut_dir=self.lut_dir)
        return self.tables[key]

    def signal(self, name):
        return self.design.field(f"signals.{name}")

    def supplies(self, corner):
        return sorted(set(self.design.field("headroom.supply", kind=list) + [corner.vdd]))

    def bias_point(self, corner, supply):
        """The bias cell's prediction at a corner and supply, with the core's tail that it sets."""
        key = (corner.name, supply)
        if key not in self.bias_points:
            values = self.bias.predict(corner, supply)
            current, node = self.bias.core_tail(corner, supply, values, self.mt, self.mg)
            values.update(core_tail_ma=current * 1e3, core_tail_node=node)
            self.bias_points[key] = values
        return self.bias_points[key]

    def tail_current(self, corner, supply):
        return self.bias_point(corner, supply)["core_tail_ma"] * 1e-3

    def levels(self, corner, supply):
        """The core's tail node and switch-source level, as the bias cell sets them."""
        point = self.bias_point(corner, supply)
        return point["core_tail_node"], point["switch_level"]

    # sizing

    def size(self):
        d = self.design
        ref = self.reference
        table = self.table(ref)
        tail, source = d.headroom(ref.vdd)
        current = d.field("tail.current_ma") * 1e-3

        def transistor(name, choice, drain_current, vds, vsb):
            density = float(table.at_gmid("id", choice.gmid, L=choice.l, VDS=vds, VSB=vsb))
            entry = fingers(drain_current / density, table.record["width_um"])
            return Device(name=name, l=choice.l, **entry)

        self.mt = transistor("MT", d.device("MT"), current, tail, 0.0)
        self.mg = transistor("MG", d.device("MG"), current / 2, source - tail, tail)

        # the bias cell's replicas follow MT, MG and MS; the switches' finger width and L stay put
        drop = d.field("headroom.load_drop_max")
        self.ms = transistor("MS", d.device("MS"), current / 4, ref.vdd - drop - source, source)
        self.bias_sizes = self.bias.size(self.mt, self.mg, self.ms, current)

        # switches at the crossing see the IF level, which depends on the load drop
        for _ in range(3):
            self.ms = transistor("MS", d.device("MS"), current / 4, ref.vdd - drop - source, source)
            drop = self.load_drop(current, drop)
        self.drop = drop

        # loads, two parallel parts per side
        parts = d.field("loads.parts")
        if parts != int(parts):
            raise InputError(f"{d.path}: loads.parts must be a whole number")
        self.load_parts = int(parts)
        self.load_width = d.field("loads.width")
        load_ohm = drop / (current / 2)
        self.rl_plain = Device("RL_plain", w=self.load_width,
                               l=round(grid(length_for("rppd", load_ohm * parts, self.load_width)), 2))

        width = d.field("termination.width")
        self.rt = Device("RT", w=width, l=round(grid(length_for("rppd", d.field("termination.ohm_per_half"), width)), 2))
        width = d.field("gate_bias.width")
        self.rb = Device("RB", w=width, l=round(grid(length_for("rhigh", d.field("gate_bias.ohm"), width)), 2))

        # coupling capacitors from the gate capacitance they drive
        mg = Operating(table, self.mg, current / 2, source - tail, tail)
        ms = Operating(table, self.ms, current / 4, ref.vdd - drop - source, source)
        self.crf = self.square_mim("CRF", d.field("coupling.rf_ratio") * mg["cgg"])
        self.clo = self.square_mim("CLO", d.field("coupling.lo_ratio") * 2 * ms["cgg"])

        self.size_injector()
        self.check_injectors()

        # the core's loads keep the plain core's output level at the sizing corner
        share = self.injector_runs[ref.name, ref.vdd]["average"] / (current / 2)
        load_ohm = drop / (current / 2 * (1 - share))
        self.rl_core = Device("RL", w=self.load_width,
                              l=round(grid(length_for("rppd", load_ohm * parts, self.load_width)), 2))

        self.sizes = {}
        for name, device in (("MT", self.mt), ("MG1", self.mg), ("MG2", self.mg),
                             ("MS1", self.ms), ("MS2", self.ms), ("MS3", self.ms), ("MS4", self.ms)):
            self.sizes[name] = {"kind": NMOS, "w": device.w, "wf": device.wf, "ng": device.ng, "l": device.l}
        for device, kind in ((self.rl_plain, "rppd"), (self.rt, "rppd"), (self.crf, "cap_cmim"),
                             (self.clo, "cap_cmim"), (self.rb, "rhigh")):
            self.sizes[device.name] = {"kind": kind, "w": device.w, "l": device.l}
        stack = self.stack
        for name, width in (("MP1", stack.limit_w), ("MP2", stack.limit_w), ("MP3", stack.top_w),
                            ("MP4", stack.bottom_w), ("MP5", stack.top_w), ("MP6", stack.bottom_w)):
            self.sizes[name] = {"kind": PMOS, "l": stack.l, **even_fingers(width, stack.finger_w)}
        for device, kind in ((self.rl_core, "rppd"), (self.cinj, "cap_cmim")):
            self.sizes[device.name] = {"kind": kind, "w": device.w, "l": device.l}
        self.sizes.update(self.bias_sizes)
        return self.sizes

    def square_mim(self, name, capacitance):
        return square_mim(name, capacitance)

    def load_drop(self, current, drop):
        """Largest drop at the sizing corner that keeps the switches saturated everywhere."""
        d = self.design
        margin = d.field("headroom.saturation_margin")
        allowed_drop = d.field("headroom.load_drop_max")
        self.drop_limits = []
        low_margin = d.field("headroom.low_supply_switch_margin", positive=False)
        for corner in self.spec.corners:
            for supply in self.supplies(corner):
                needed = margin if supply >= corner.vdd else low_margin
                bias = self.tail_current(corner, supply) / current
                scale = bias * self.load_factor(corner)
                _, source = self.levels(corner, supply)
                vds = max(supply - drop * scale - source, 0.05)
                full = Operating(self.table(corner), self.ms, current / 2 * bias, vds, source)
                allowed = (supply - source - full["vdsat"] - needed) / scale
                self.drop_limits.append((corner.name, supply, allowed))
                allowed_drop = min(allowed_drop, allowed)
        if allowed_drop <= 0:
            raise InputError(f"{d.path}: no load drop keeps the switches saturated at every corner")
        return allowed_drop

    def load_factor(self, corner):
        ref = self.reference
        return resistance("rppd", 4.0, 10.0, corner.res, corner.temp) / resistance("rppd", 4.0, 10.0, ref.res, ref.temp)

    # injectors

    def injector_choice(self, name):
        return self.design.field(f"injector.{name}")

    def make_stack(self, top_width):
        finger = self.table(self.reference, PMOS).record["width_um"]
        if top_width is None:
            top_width = self.injector_choice("start_width")
        top = even_fingers(top_width, finger)["w"]
        return Stack(top_w=top,
                     bottom_w=even_fingers(top * self.injector_choice("bottom_ratio"), finger)["w"],
                     limit_w=even_fingers(top * self.injector_choice("limit_ratio"), finger)["w"],
                     finger_w=finger, l=self.injector_choice("l"),
                     internal_pf=self.design.field("wiring.injector_node_ff") * 1e-3)

    def injector_bias(self, corner, supply):
        """VCMINJ and VB as the bias cell's PMOS replicas set them."""
        point = self.bias_point(corner, supply)
        return point["vcminj"], point["vb"]

    def pmos_gates(self, corner, stack, supply, vcminj):
        """Gate capacitance of the two LO devices on one LO side, at the crossing."""
        table = self.table(corner, PMOS)
        vsg = supply - vcminj
        top = stack.top_w * table.look("cgg", L=stack.l, VGS=vsg, VDS=0.1, VSB=0.0)
        bottom = stack.bottom_w * table.look("cgg", L=stack.l, VGS=max(vsg - 0.1, 0.0), VDS=0.1, VSB=0.1)
        return float(top + bottom)

    def switch_gates(self, corner, supply):
        """Gate capacitance of the two switches on one LO side, at the crossing."""
        _, source = self.levels(corner, supply)
        current = self.tail_current(corner, supply)
        return 2 * Operating(self.table(corner), self.ms, current / 4, supply - self.drop - source, source)["cgg"]

    def lo_levels(self, corner, supply, cell, switch_gates, stack=None, cinj=None):
        """Peak LO per side at the switch gates, and at the injector gates for rxmix_core."""
        branches = {"switch": (mim_capacitance(self.clo.w, self.clo.l, corner.cap), switch_gates)}
        if cell == CORE:
            stack = stack or self.stack
            vcminj, _ = self.injector_bias(corner, supply)
            gates = self.pmos_gates(corner, stack, supply, vcminj)
            coupling = cinj if cinj is not None else mim_capacitance(self.cinj.w, self.cinj.l, corner.cap)
            branches["injector"] = (coupling, gates)
        return lo_amplitudes(self.signal("source_ohm"), self.signal("lo_open_circuit_v"),
                             self.signal("lo_ghz"), branches)

    def drive(self, corner, supply, stack, cinj=None):
        _, source = self.levels(corner, supply)
        vcminj, vb = self.injector_bias(corner, supply)
        amplitude = self.lo_levels(corner, supply, CORE, self.switch_gates(corner, supply), stack, cinj)["injector"]
        return Drive(supply=supply, tail=source, vcminj=vcminj, vb=vb, amplitude=amplitude,
                     lo_ghz=self.signal("lo_ghz"))

    def cinj_for(self, stack):
        ref = self.reference
        vcminj, _ = self.injector_bias(ref, ref.vdd)
        return self.square_mim("CINJ", self.injector_choice("coupling_ratio")
                               * self.pmos_gates(ref, stack, ref.vdd, vcminj))

    def size_injector(self):
        """Widths for the charge per crossing at the sizing corner, with CINJ following the gates."""
        ref = self.reference

        def drive(stack):
            cinj = self.cinj_for(stack)
            return self.drive(ref, ref.vdd, stack, mim_capacitance(cinj.w, cinj.l, ref.cap))

        charge = self.injector_choice("charge_fc") * 1e-15
        self.stack, _ = size_stack(self.make_stack, drive, ref, self.runs / "sizing", charge)
        self.cinj = self.cinj_for(self.stack)

    def check_injectors(self):
        """The 2 ns check of one injector into a fixed tail node at every corner and supply."""
        tasks = []
        keys = []
        for corner in self.spec.corners:
            for supply in self.supplies(corner):
                keys.append((corner.name, supply))
                tasks.append((self.stack, self.drive(corner, supply, self.stack), corner,
                              self.runs / f"check_{corner.name}_{supply:g}"))
        for key, task, result in zip(keys, tasks, simulate_all(tasks, self.jobs)):
            corner = task[2]
            upper, lower = internal_nodes(self.table(corner, PMOS), self.stack, task[1], result)
            wiring = self.stack.internal_pf
            result.update(upper_pf=upper * 1e12 + wiring, lower_pf=lower * 1e12 + wiring, vcminj=task[1].vcminj,
                          vb=task[1].vb, amplitude=task[1].amplitude)
            self.injector_runs[key] = result

    # predictions

    def predict(self, corner, supply, cell=PLAIN):
        d = self.design
        table = self.table(corner)
        tail, source = self.levels(corner, supply)
        current = self.tail_current(corner, supply)
        loads = self.rl_core if cell == CORE else self.rl_plain
        rl = resistance("rppd", loads.w, loads.l, corner.res, corner.temp) / self.load_parts
        p = Prediction(corner.name, supply)
        v = p.values
        v["cell"] = cell

        # injector currents from the transient at this corner and supply
        injected = crossing = between = 0.0
        if cell == CORE:
            run = self.injector_runs[corner.name, supply]
            injected, crossing, between = run["average"], run["crossing"], run["between"]
            v["injector_ma"] = injected * 1e3
            v["injector_peak_ma"] = run["peak"] * 1e3
            v["injector_crossing_ma"] = crossing * 1e3
            v["injector_between_ma"] = between * 1e3
            v["injector_share"] = injected / (current / 2)
            v["injector_accepted"] = run["accepted"]
            v["vcminj"], v["vb"] = run["vcminj"], run["vb"]

        drop = rl * (current / 2 - injected)
        level = supply - drop
        v["current_ma"] = current * 1e3
        v["load_ohm"] = rl
        v["load_drop"] = drop
        v["if_level"] = level

        mt = Operating(table, self.mt, current, tail, 0.0)
        mg = Operating(table, self.mg, current / 2, source - tail, tail)
        ms = Operating(table, self.ms, (current / 2 - crossing) / 2, level - source, source)
        ms_full = Operating(table, self.ms, current / 2 - between, level - source, source)
        point = self.bias_point(corner, supply)
        v["vtail"], v["vcmrf"], v["vcmlo"] = point["vtail"], point["vcmrf"], point["vcmlo"]
        v["tail_node"], v["switch_level"] = tail, source
        v["bias"] = dict(point)
        v["supply_ma"] = current * 1e3 + point["bias_ma"]
        v["margin_mt"] = tail - mt["vdsat"]
        v["margin_mg"] = source - tail - mg["vdsat"]
        v["margin_ms"] = level - source - ms_full["vdsat"]
        v["gmid_mg"] = mg["gm"] / mg["id"]

        rf = 2 * math.pi * self.signal("rf_ghz") * 1e9
        intermediate = 2 * math.pi * self.signal("if_mhz") * 1e6

        # ideal commutating gain
        ideal = 2 / math.pi * mg["gm"] * rl

        # switch-source node: MG drain, two switch sources and the limit device's drain against
        # the switches' input conductance; the schematic has none of the layout's wiring
        wiring = d.field("wiring.switch_source_ff") * 1e-15
        node_c = mg["cdd"] + mg["cjd"] + 2 * (ms["cgs"] + ms["cjs"])
        node_g = 2 * (ms["gm"] + ms["gmb"] + ms["gds"])
        shunt_g = mg["gds"]
        if cell == CORE:
            limit = self.limit_operating(corner, supply, run)
            node_c += limit["cdd"] + limit["cjd"]
            shunt_g += limit["gds"]
            wiring += d.field("wiring.injector_drain_ff") * 1e-15
        node = abs(node_g / (node_g + shunt_g + 1j * rf * (node_c + wiring)))
        schematic_node = abs(node_g / (node_g + shunt_g + 1j * rf * node_c))
        v["node_pf"] = (node_c + wiring) * 1e12

        # LO amplitude at the switch gates, and how sharply the pairs commutate
        levels = self.lo_levels(corner, supply, cell, 2 * ms["cgg"])
        lo_gate = 2 * levels["switch"]
        window = 2 * ms["id"] / ms["gm"]
        switching = commutation(lo_gate, window)
        v["lo_gate_v"] = lo_gate
        if cell == CORE:
            v["lo_injector_v"] = 2 * levels["injector"]

        # the quad's output conductance over an LO period shunts the loads, then the IF pole
        quad = switch_quad(table, self.ms, current / 2 - injected, v["vcmlo"], levels["switch"], level, shunt_g)
        output_ohm = 1 / (1 / rl + quad["conductance"])
        if_c = self.signal("if_load_pf") * 1e-12 + quad["drain_c"]
        output = output_ohm / rl * abs(1 / (1 + 1j * intermediate * output_ohm * if_c))
        v["quad_conductance_ms"] = quad["conductance"] * 1e3
        v["switch_source_low"], v["switch_source_high"] = quad["source_low"], quad["source_high"]

        # RF coupling into the MG gates
        c_rf = mim_capacitance(self.crf.w, self.crf.l, corner.cap)
        rb = resistance("rhigh", self.rb.w, self.rb.l, corner.res, corner.temp)

        def rf_gate(extra):
            gate = 1 / (1j * rf * (mg["cgg"] + extra) + 1 / rb)
            return gate, abs(gate / (gate + 1 / (1j * rf * c_rf)))

        gate_rf, coupling = rf_gate(d.field("wiring.rf_gate_ff") * 1e-15)
        schematic_gate, schematic_coupling = rf_gate(0.0)

        gain = ideal * node * switching * output * coupling
        v["gain_db"] = 20 * math.log10(gain)
        v["schematic_gain_db"] = 20 * math.log10(ideal * schematic_node * switching * output * schematic_coupling)
        v["gain_schematic_node_db"] = 20 * math.log10(schematic_node)
        v["gain_schematic_coupling_db"] = 20 * math.log10(schematic_coupling)
        for name, factor in (("ideal", ideal), ("node", node), ("switching", switching),
                             ("output", output), ("coupling", coupling)):
            v[f"gain_{name}_db"] = 20 * math.log10(factor)

        # termination and input match
        rt = 2 * resistance("rppd", self.rt.w, self.rt.l, corner.res, corner.temp)
        source_ohm = self.signal("source_ohm")

        def match(gate):
            branch = 2 * (1 / (1j * rf * c_rf) + gate)
            port = 1 / (1 / rt + 1 / branch)
            return branch, port, 20 * math.log10(abs((port - source_ohm) / (port + source_ohm)))

        branch, port, v["s11_db"] = match(gate_rf)
        v["schematic_s11_db"] = match(schematic_gate)[2]
        pin_share = abs(port / (port + source_ohm))

        # transconductor intercept, referred to the available power of the source
        gate_ip3 = pair_iip3(table, self.mg, current, source - tail, tail)
        source_ip3 = gate_ip3 / coupling / pin_share
        v["iip3_dbm"] = 10 * math.log10(source_ip3**2 / (8 * source_ohm) / 1e-3)

        # white-noise floor of the single-sideband noise figure, flicker and injectors left out
        kelvin = corner.temp + KELVIN
        pair_pin = 2 * mg["sid"] / mg["gm"]**2 / coupling**2
        conducting = 2 * math.asin(min(1.0, window / lo_gate)) / math.pi
        v["nf_white_db"] = white_noise_figure(kelvin, source_ohm, rt, branch, pair_pin, rl,
                                              2 * ms["sid"] * conducting, gain)
        v["gamma_mg"] = mg["sid"] / (4 * BOLTZMANN * kelvin * mg["gm"])
        return p

    def limit_operating(self, corner, supply, run):
        """Drain capacitance and conductance of the limit device at the run's mean node voltage."""
        table = self.table(corner, PMOS)
        _, source = self.levels(corner, supply)
        stack = self.stack
        point = dict(L=stack.l, VGS=min(max(run["n2"] - run["vb"], 0.0), 1.5),
                     VDS=min(max(run["n2"] - source, 0.0), 1.5), VSB=min(max(supply - run["n2"], 0.0), 0.8))
        return {name: stack.limit_w * float(table.look(name, **point)) for name in ("cdd", "cjd", "gds")}

    def predictions(self):
        result = []
        for cell in CELLS:
            for corner in self.spec.corners:
                result.append(self.predict(corner, corner.vdd, cell))
            for corner in self.spec.corners:
                for supply in self.supplies(corner):
                    if supply != corner.vdd:
                        result.append(self.predict(corner, supply, cell))
        return result


def judge(row, value):
    if row is None:
        return None
    low = value - row.min if row.min is not None else math.inf
    high = row.max - value if row.max is not None else math.inf
    return min(low, high)


def limit_text(row):
    if row is None:
        return ""
    parts = []
    if row.min is not None:
        parts.append(f">= {row.min:g}")
    if row.max is not None:
        parts.append(f"<= {row.max:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def report(model, predictions, design_path, tail_rows, offset_prediction=None):
    from .supply import section as tail_section
    spec = model.spec
    lines = ["# rxmix sizing report", "",
             f"Written by `ascsize size {design_path}` from the tables in {model.lut_dir}. "
             "Figures are predictions from the tables and from the injector transients, not simulations "
             "of the cells; the rows are judged by sign-off.",
             "", "## Sizes", "", "| Device | Kind | w (um) | wf (um) | ng | l (um) |", "|---|---|---|---|---|---|"]
    for name, entry in model.sizes.items():
        lines.append(f"| {name} | {entry['kind']} | {entry['w']:g} | {entry.get('wf', '')} | "
                     f"{entry.get('ng', '')} | {entry['l']:g} |")
    misses = []
    nominal = [p for p in predictions if p.supply == spec.corner(p.corner).vdd]
    rows = [("gain", "gain_db", "dB"), ("iip3", "iip3_dbm", "dBm"), ("s11", "s11_db", "dB"),
            ("nf_ssb", "nf_white_db", "dB"), ("current", "supply_ma", "mA")]
    lines += ["", "## Rows at 1.2 V", "",
              "Current is the supply current of the core and the bias cell together. The noise figure is the "
              "white-noise floor (source, termination, transconductor, switches at the crossing and "
              "loads) without flicker noise and without the injectors' own noise, so it can only read low.", "",
              "| Cell | Corner | Row | Predicted | Limit | Margin |", "|---|---|---|---|---|---|"]
    for p in nominal:
        cell = p.values["cell"]
        for name, key, unit in rows:
            row = spec.rows.get(name)
            if row is not None and row.corners and p.corner not in row.corners:
                continue
            margin = judge(row, p.values[key])
            mark = ""
            if margin is not None and margin < 0:
                mark = " MISS"
                misses.append(f"{cell}: {name} at {p.corner}: {p.values[key]:.2f} {unit}")
            lines.append(f"| {cell} | {p.corner} | {name} | {p.values[key]:.2f} {unit} | {limit_text(row)} | "
                         f"{'' if margin is None else f'{margin:.2f}'}{mark} |")
    wiring = model.design.field("wiring.switch_source_ff")
    lines += ["", "## Gain and its losses at 1.2 V", "",
              f"The gain carries the layout's wiring ({wiring:g} fF on each switch-source node, "
              f"{model.design.field('wiring.injector_drain_ff'):g} fF more in rxmix_core, "
              f"{model.design.field('wiring.rf_gate_ff'):g} fF on each RF gate); the schematic gain "
              "leaves it out and is the figure compared with the conv bench on the schematic netlists. The "
              "output loss is the quad's IF output conductance, averaged over an LO period, in parallel with the "
              "loads, and the IF pole of the loads against the IF load and the switches' drains.", "",
              "| Cell | Corner | Ideal (dB) | Switch-source node (dB) | Node (pF) | LO at switch gates (V pk diff) | "
              "Switching (dB) | Output (dB) | RF coupling (dB) | Gain (dB) | Schematic gain (dB) | gm/ID of MG |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in nominal:
        v = p.values
        lines.append(f"| {v['cell']} | {p.corner} | {v['gain_ideal_db']:.2f} | {v['gain_node_db']:.2f} | "
                     f"{v['node_pf']:.3f} | {v['lo_gate_v']:.3f} | {v['gain_switching_db']:.2f} | "
                     f"{v['gain_output_db']:.2f} | {v['gain_coupling_db']:.2f} | {v['gain_db']:.2f} | "
                     f"{v['schematic_gain_db']:.2f} | {v['gmid_mg']:.1f} |")
    margin = model.design.field("headroom.saturation_margin")
    switch_floor = model.design.field("headroom.low_supply_switch_margin", positive=False)
    lines += ["", "## Headroom", "",
              f"Saturation margins are VDS - VDSAT in volts; the design asks for {margin:g} V at the nominal "
              "supply. The switch margin is taken with one switch carrying its pair's whole current, less the "
              "injector's current between crossings in rxmix_core. Below the nominal supply a switch may sit "
              f"down to {switch_floor:g} V, in triode at the LO peak where it is fully on; MT and MG must "
              "stay in saturation.", "",
              "| Cell | Corner | Supply (V) | Tail current (mA) | Load drop (V) | IF level (V) | VTAIL (V) | "
              "VCMRF (V) | VCMLO (V) | MT margin | MG margin | MS margin |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in predictions:
        v = p.values
        flags = []
        low_supply = p.supply < spec.corner(p.corner).vdd
        for key in ("margin_mt", "margin_mg", "margin_ms"):
            flag = f"{v[key]:.3f}"
            floor = switch_floor if key == "margin_ms" and low_supply else 0.0
            if v[key] < floor:
                flag += " MISS"
                misses.append(f"{v['cell']}: {key[7:].upper()} out of saturation at {p.corner}, {p.supply:g} V")
            elif v[key] < 0:
                flag += " (triode at the LO peak)"
            flags.append(flag)
        lines.append(f"| {v['cell']} | {p.corner} | {p.supply:g} | {v['current_ma']:.2f} | {v['load_drop']:.3f} | "
                     f"{v['if_level']:.3f} | {v['vtail']:.3f} | {v['vcmrf']:.3f} | {v['vcmlo']:.3f} | "
                     + " | ".join(flags) + " |")
    text, bias_misses = bias_section(model, predictions)
    lines += text
    misses += bias_misses
    text, injector_misses = injector_section(model)
    lines += text
    misses += injector_misses
    text, tail_misses = tail_section(model, tail_rows)
    lines += text
    misses += tail_misses
    if offset_prediction is not None:
        text, offset_misses = offset.report_lines(offset_prediction)
        lines += [""] + text
        misses += offset_misses
    lines += ["", "## Predicted misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    return "\n".join(lines) + "\n", misses


def bias_section(model, predictions):
    bias = model.bias
    ref = model.reference
    lines = ["", "## Bias cell", "",
             f"The reference is a beta multiplier of MRN1 ({bias.mrn1.ng} fingers) and MRN2 "
             f"({bias.mrn2.ng} fingers), L = {bias.mrn1.l:g} um, at a unit current I0 of "
             f"{bias.unit * 1e6:.2f} uA at {ref.name}. Its resistor of {bias.reference_total:.0f} ohm is "
             f"{bias.share:.0%} rsil ({RSIL_SEGMENTS} segments of {bias.rsil.w:g} x {bias.rsil.l:g} um) and the "
             f"rest rppd ({bias.rppd.w:g} x {bias.rppd.l:g} um), the share with the flattest load drop over "
             f"the corners (largest over smallest {bias.drop_spread:.3f}). The core's tail is "
             f"{bias.tail_ratio:g} times the MT replica. The string sets the tail level and the switch-source "
             "level at every supply alike; the core's own tail node follows from VCMRF and the pair's "
             "VGS. Currents are in uA unless marked, margins are VDS - VDSAT in volts, and the feed drop "
             "is the voltage across the VCMLO feed device MF.", "",
             "| Corner | Supply (V) | I0 | Reference (ohm) | Replica | String | MT replica | Core tail (mA) | "
             "Bias cell (mA) | Supply (mA) | Tail level (V) | Core tail node (V) | Switch level (V) | VTAIL (V) | "
             "VCMRF (V) | VCMLO (V) | Feed drop (V) | VB (V) | VCMINJ (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    seen = set()
    for p in predictions:
        key = (p.corner, p.supply)
        if key in seen:
            continue
        seen.add(key)
        b = p.values["bias"]
        supply_ma = b["core_tail_ma"] + b["bias_ma"]
        lines.append(f"| {p.corner} | {p.supply:g} | {b['unit_ua']:.2f} | {b['reference_ohm']:.0f} | "
                     f"{b['replica_ua']:.1f} | {b['string_ua']:.1f} | {b['mtr_ua']:.1f} | {b['core_tail_ma']:.3f} | "
                     f"{b['bias_ma']:.3f} | {supply_ma:.3f} | {b['tail_level']:.3f} | {b['core_tail_node']:.3f} | "
                     f"{b['switch_level']:.3f} | {b['vtail']:.3f} | {b['vcmrf']:.3f} | {b['vcmlo']:.3f} | "
                     f"{b['feed_drop']:.3f} | {b['vb']:.3f} | {b['vcminj']:.3f} |")
    names = ("mpa", "mpb", "mpc", "mgr", "msr", "mtr", "msb", "msi")
    lines += ["", "Saturation margins of the bias cell's devices:", "",
              "| Corner | Supply (V) | " + " | ".join(name.upper() for name in names) + " |",
              "|---|---|" + "---|" * len(names)]
    seen = set()
    for p in predictions:
        key = (p.corner, p.supply)
        if key in seen:
            continue
        seen.add(key)
        b = p.values["bias"]
        cells = []
        for name in names:
            value = b[f"margin_{name}"]
            flag = f"{value:.3f}"
            if value < 0:
                flag += " MISS"
                misses.append(f"rxmix_bias: {name.upper()} out of saturation at {p.corner}, {p.supply:g} V")
            cells.append(flag)
        lines.append(f"| {p.corner} | {p.supply:g} | " + " | ".join(cells) + " |")
    ff_hot = [p for p in predictions if p.corner == "ff_hot" and p.supply == model.spec.corner("ff_hot").vdd]
    if ff_hot:
        total = ff_hot[0].values["bias"]["core_tail_ma"] + ff_hot[0].values["bias"]["bias_ma"]
        budget = model.design.field("bias.supply_budget_ma")
        lines += ["", f"Supply current at ff_hot, 1.2 V: {total:.3f} mA against the plan's budget of {budget:g} mA."]
        if total > budget:
            misses.append(f"rxmix: supply current {total:.3f} mA at ff_hot over {budget:g} mA")
    return lines, misses


def injector_section(model):
    stack = model.stack
    ref = model.reference
    sizing = model.injector_runs[ref.name, ref.vdd]
    lines = ["", "## Injectors", "",
             f"Each injector is a {stack.top_w:g} um and a {stack.bottom_w:g} um LO device and a "
             f"{stack.limit_w:g} um limit device (L = {stack.l:g} um), sized for "
             f"{model.injector_choice('charge_fc'):g} fC per crossing at {ref.name}, which gave "
             f"{sizing['charge'] * 1e15:.1f} fC. Each row is a {STOP_NS:g} ns transient of one injector into "
             "the tail node held at its tabled voltage, with the LO at the injector gates as predicted and "
             "VCMINJ and VB from diode replicas at the supply. The current between crossings is the largest "
             "current in the middle quarter of each interval between crossings; an injector whose current "
             f"there exceeds {BETWEEN_LIMIT:.0%} of its peak is refused. The internal nodes are the node "
             "under the top LO device and the node above the limit device, from the tables at the run's "
             f"mean node voltages with {stack.internal_pf * 1e3:g} fF of wiring on each, which the transient "
             f"carries too, against {INTERNAL_LIMIT_PF:g} pF.", "",
             "| Corner | Supply (V) | VCMINJ (V) | VB (V) | LO at injector gates (V pk per side) | "
             "Average (mA) | Share of pair current | Peak (mA) | At crossing (mA) | Between crossings (mA) | "
             "Between / peak | Internal nodes (pF) | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner in model.spec.corners:
        for supply in model.supplies(corner):
            current = model.tail_current(corner, supply)
            run = model.injector_runs[corner.name, supply]
            verdict = "accepted" if run["accepted"] else "REFUSED"
            if not run["accepted"]:
                misses.append(f"rxmix_core: injector refused at {corner.name}, {supply:g} V: between crossings "
                              f"{run['between'] / run['peak']:.0%} of the peak")
            nodes = f"{run['upper_pf']:.3f} / {run['lower_pf']:.3f}"
            if max(run["upper_pf"], run["lower_pf"]) > INTERNAL_LIMIT_PF:
                nodes += " MISS"
                misses.append(f"rxmix_core: injector internal node over {INTERNAL_LIMIT_PF:g} pF at "
                              f"{corner.name}, {supply:g} V")
            lines.append(f"| {corner.name} | {supply:g} | {run['vcminj']:.3f} | {run['vb']:.3f} | "
                         f"{run['amplitude']:.3f} | {run['average'] * 1e3:.3f} | "
                         f"{run['average'] / (current / 2):.3f} | {run['peak'] * 1e3:.3f} | "
                         f"{run['crossing'] * 1e3:.3f} | {run['between'] * 1e3:.3f} | "
                         f"{run['between'] / run['peak']:.2f} | {nodes} | {verdict} |")
    return lines, misses


def run(args):
    design = Design(args.design)
    spec = read_spec(design.specification)
    model = CoreModel(design, spec, args.lut, runs=args.runs, jobs=args.jobs)
    sizes = model.size()
    predictions = model.predictions()
    from . import supply
    tail_rows = supply.predict(model)
    offset_prediction = offset.from_sizing(model, predictions, args.lut, Path(args.runs) / "offset", args.jobs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_sizes(out / "rxmix.toml", sizes, [
        f"written by ascsize size from {args.design}",
        "design/sizes/rxmix.toml is the accepted copy that the views read"])
    text, misses = report(model, predictions, args.design, tail_rows, offset_prediction)
    (out / "rxmix_report.md").write_text(text)
    (out / "rxmix_offset.json").write_text(json.dumps(offset_prediction, indent=1))
    (out / "rxmix_predictions.json").write_text(json.dumps(
        [{"corner": p.corner, "supply": p.supply, **p.values} for p in predictions], indent=1))
    supply.write(tail_rows, out)
    print(f"ascsize size: {len(sizes)} devices to {out / 'rxmix.toml'}, report {out / 'rxmix_report.md'}")
    for miss in misses:
        print(f"ascsize size: predicted miss: {miss}")
    if misses and args.strict:
        return 1
    return 0
