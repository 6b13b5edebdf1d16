import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import InputError
from .operating import Operating, grid
from .passives import MIM_MAX_AREA_UM2, length_for, mim_capacitance, resistance

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
# series segments of the reference resistor, as xschem/gen_bias.py and the layout draw them
RSIL_SEGMENTS = 8
MIX_STEPS = 21


@dataclass
class Part:
    name: str
    kind: str
    l: float
    w: float
    wf: float = 0.0
    ng: int = 0

    def entry(self):
        if self.kind in (NMOS, PMOS):
            return {"kind": self.kind, "w": self.w, "wf": self.wf, "ng": self.ng, "l": self.l}
        return {"kind": self.kind, "w": self.w, "l": self.l}


def part(name, kind, count, finger, l):
    if count < 1 or count != int(count):
        raise InputError(f"{name}: finger count {count} must be a whole number of at least 1")
    return Part(name, kind, l=l, w=round(int(count) * finger, 2), wf=round(finger, 2), ng=int(count))


def density_at(table, l, vgs, vds, vsb=0.0):
    return float(table.look("id", L=l, VGS=min(max(vgs, 0.0), 1.5), VDS=min(max(vds, 0.0), 1.5),
                            VSB=min(max(vsb, 0.0), 0.8)))


def vgs_for(table, device, current, vds, vsb=0.0, diode=False, clamp=False):
    """Gate-source voltage at which device carries current (a diode has VDS = VGS).

    With clamp, a current outside the table gives the table's end, which only a root search
    that brackets its answer inside the table may use.
    """
    axis = table.axes["VGS"]
    target = current / device.w

    def excess(vgs):
        return math.log(max(density_at(table, device.l, vgs, vgs if diode else vds, vsb), 1e-30)) - math.log(target)

    low, high = float(axis[0]), float(axis[-1])
    if clamp and excess(low) > 0:
        return low
    if clamp and excess(high) < 0:
        return high
    if excess(low) > 0 or excess(high) < 0:
        raise InputError(f"{device.name}: {current * 1e6:.3g} uA is outside the {table.device} table at "
                         f"L = {device.l} um ({table.process}, {table.temp} C)")
    return brentq(excess, low, high, xtol=1e-6)


def margin(table, device, vgs, vds, vsb=0.0):
    """VDS - VDSAT of a device at an operating point."""
    vdsat = float(table.look("vdsat", L=device.l, VGS=min(max(vgs, 0.0), 1.5), VDS=min(max(vds, 0.0), 1.5),
                             VSB=min(max(vsb, 0.0), 0.8)))
    return vds - vdsat


class BiasModel:
    """The constant-gm bias cell rxmix_bias: sizes at the sizing corner, node voltages everywhere.

    A weak-inversion beta multiplier (MRN1, MRN2 and the reference resistor of rsil with a
    short rppd part) sets the unit current I0. PMOS mirrors of one unit device feed the
    replicas. The tail and switch-source levels come from one rppd string (RTR and RSTR)
    under the MG replica, and the core's own tail node follows because the MG replica runs at
    the core's current density and VDS. Two amplifiers hold the MT replica's drain at the
    string's tail level (VTAIL) and the MS replica's source at the string's switch-source
    level (VCMLO).
    """

    def __init__(self, design, spec, tables, core):
        self.design = design
        self.spec = spec
        self.tables = tables
        self.core = core
        self.reference = spec.corner(design.sizing_corner)
        self.parts = {}

    def choice(self, name, kind=float):
        return self.design.field(f"bias.{name}", kind=kind)

    def table(self, corner, device=NMOS):
        return self.tables(corner, device)

    # sizing

    def size(self, mt, mg, ms, current):
        d = self.design
        ref = self.reference
        finger = self.table(ref).record["width_um"]
        self.unit_fingers = {}

        # replica finger counts and the unit current
        self.mtr = part("MTR", NMOS, self.choice("tail_replica_fingers"), mt.wf, mt.l)
        self.tail_ratio = mt.w / self.mtr.w
        units = {name: self.choice(f"units.{name}") for name in
                 ("replica", "string", "tail_replica", "sink", "amplifier")}
        self.units = units
        self.unit = current / self.tail_ratio / units["tail_replica"]

        # the MG and MS replicas at the core's current density, MS at the crossing
        replica = units["replica"] * self.unit
        self.mgr = part("MGR", NMOS, max(1, round(replica / (current / 2 / mg.ng))), mg.wf, mg.l)
        self.msr = part("MSR", NMOS, max(1, round(replica / (current / 4 / ms.ng))), ms.wf, ms.l)

        # reference pair in weak inversion
        l_ref = self.choice("reference_l")
        density = float(self.table(ref).at_gmid("id", self.choice("reference_gmid"), L=l_ref, VDS=0.4, VSB=0.0))
        count = max(1, round(self.unit / density / finger))
        self.mrn1 = part("MRN1", NMOS, count, finger, l_ref)
        self.mrn2 = part("MRN2", NMOS, count * self.choice("reference_ratio"), finger, l_ref)

        # PMOS unit of every mirror from PB
        l_mirror = self.choice("mirror_l")
        ptable = self.table(ref, PMOS)
        density = float(ptable.at_gmid("id", self.choice("mirror_gmid"), L=l_mirror, VDS=0.4, VSB=0.0))
        unit_count = max(1, round(self.unit / density / finger))
        mirror = {"MRP1": 1, "MRP2": 1, "MPA": units["replica"], "MPB": units["string"],
                  "MPC": units["tail_replica"] + 1, "MPD": units["sink"], "MPT": units["amplifier"],
                  "MPL": units["amplifier"]}
        self.mirror = {name: part(name, PMOS, unit_count * count_units, finger, l_mirror)
                       for name, count_units in mirror.items()}
        self.unit_fingers = unit_count

        # string and the MT replica's shunt, from the levels at the sizing corner
        tail, source = self.design.headroom(ref.vdd)
        width = self.choice("string_width")
        string = (units["replica"] + units["string"]) * self.unit
        self.rtr = self.resistor("RTR", "rppd", tail / string, self.choice("tail_width"))
        self.rstr = self.resistor("RSTR", "rppd", (source - tail) / (units["string"] * self.unit), width)
        self.rfr = self.resistor("RFR", "rppd", tail / self.unit, width)

        # sinks for the PMOS replicas of VB and VCMINJ
        self.mnd = part("MND", NMOS, self.choice("sink_fingers"), finger, self.choice("reference_l"))
        sink_current = units["sink"] * self.unit / self.mnd.ng
        # VB's replica follows the drawn injector; the other arrangement's VB is predicted from the
        # replica it would get, for the study cell
        level_l = self.core.injector_choice("l")
        self.vb_replicas = {}
        for arrangement in self.core.arrangements:
            replica = part("MVB", PMOS, self.core.injector_choice("replica_fingers", arrangement),
                           self.choice("level_finger_width"), level_l)
            wanted = self.core.injector_choice("limit_density", arrangement) * 1e-6 * replica.w
            self.vb_replicas[arrangement] = (replica, part("MSB", NMOS, max(1, round(wanted / sink_current)),
                                                           finger, self.mnd.l))
        self.mvb, self.msb = self.vb_replicas[self.core.arrangement]
        self.mvi = part("MVI", PMOS, self.choice("level_fingers"), self.choice("level_finger_width"), level_l)
        wanted = self.core.injector_choice("crossing_density") * 1e-6 * self.mvi.w
        self.msi = part("MSI", NMOS, max(1, round(wanted / sink_current)), finger, self.mnd.l)

        self.size_reference()
        devices = self.design.data.get("bias", {}).get("devices")
        if not isinstance(devices, dict) or not devices:
            raise InputError(f"{self.design.path}: missing table bias.devices")
        self.fixed = {name: self.fixed_part(name) for name in devices}
        for name in ("MFS", "CC"):
            if name not in self.fixed:
                raise InputError(f"{self.design.path}: missing value bias.devices.{name}")
        return self.sizes()

    def resistor(self, name, model, ohm, width):
        return Part(name, model, l=round(grid(length_for(model, ohm, width)), 2), w=width)

    def fixed_part(self, name):
        prefix = f"bias.devices.{name}"
        kind = self.design.field(f"{prefix}.kind", kind=str)
        if kind in (NMOS, PMOS):
            return part(name, kind, self.design.field(f"{prefix}.ng"), self.design.field(f"{prefix}.wf"),
                        self.design.field(f"{prefix}.l"))
        if kind == "cap_cmim":
            side = self.design.field(f"{prefix}.side")
            if side * side > MIM_MAX_AREA_UM2:
                raise InputError(f"{self.design.path}: {prefix}.side {side:g} um is over the kit's largest MIM "
                                 f"device of {MIM_MAX_AREA_UM2:g} um2 (MIM.g)")
            return Part(name, kind, l=side, w=side)
        raise InputError(f"{self.design.path}: {prefix}.kind {kind!r} is not a transistor or cap_cmim")

    def sizes(self):
        result = {}
        for item in ([self.mrn1, self.mrn2, self.rsil, self.rppd] + list(self.mirror.values())
                     + [self.msr, self.mgr, self.rstr, self.rtr, self.mtr, self.rfr, self.mnd, self.mvb, self.msb,
                        self.mvi, self.msi] + list(self.fixed.values())):
            result[item.name] = item.entry()
        return result

    # reference

    def reference_ohm(self, corner, share=None, total=None):
        """Reference resistance at a corner: rsil segments in series with the rppd part."""
        if total is not None:
            ref = self.reference
            rsil = share * total * resistance("rsil", 1.0, 100.0, corner.res, corner.temp) / \
                resistance("rsil", 1.0, 100.0, ref.res, ref.temp)
            rppd = (1 - share) * total * resistance("rppd", 1.0, 100.0, corner.res, corner.temp) / \
                resistance("rppd", 1.0, 100.0, ref.res, ref.temp)
            return rsil + rppd
        return (RSIL_SEGMENTS * resistance("rsil", self.rsil.w, self.rsil.l, corner.res, corner.temp)
                + resistance("rppd", self.rppd.w, self.rppd.l, corner.res, corner.temp))

    def unit_current(self, corner, supply, ohm):
        """I0 of the beta multiplier: VGS of MRN1 equals VGS of MRN2 plus I0 R."""
        table = self.table(corner)
        ptable = self.table(corner, PMOS)
        diode = self.mirror["MRP1"]

        def excess(log_current):
            current = math.exp(log_current)
            vgs1 = vgs_for(table, self.mrn1, current, 0.0, diode=True, clamp=True)
            drop = current * ohm
            vsg = vgs_for(ptable, diode, current, 0.0, diode=True, clamp=True)
            vds2 = supply - vsg - drop
            vgs2 = vgs_for(table, self.mrn2, current, vds2, drop, clamp=True)
            return vgs1 - vgs2 - drop

        try:
            return math.exp(brentq(excess, math.log(1e-6), math.log(min(100e-6, 0.3 / ohm)), xtol=1e-9))
        except ValueError as err:
            raise InputError(f"rxmix_bias: the reference has no operating point with {ohm:.0f} ohm "
                             f"({corner.name}, {supply:g} V)") from err

    def size_reference(self):
        ref = self.reference
        table = self.table(ref)
        ptable = self.table(ref, PMOS)
        current = self.unit
        vgs1 = vgs_for(table, self.mrn1, current, 0.0, diode=True)
        vsg = vgs_for(ptable, self.mirror["MRP1"], current, 0.0, diode=True)

        def excess(ohm):
            drop = current * ohm
            return vgs1 - vgs_for(table, self.mrn2, current, ref.vdd - vsg - drop, drop, clamp=True) - drop

        total = brentq(excess, 1.0, 0.3 / current, xtol=1e-3)
        self.reference_total = total

        # the rsil share that holds the load drop flattest over the corners
        width = self.choice("rsil_width")
        ppd_width = self.choice("rppd_width")
        shortest = resistance("rppd", ppd_width, self.choice("rppd_min_l"), ref.res, ref.temp)
        best = None
        for share in np.linspace(0.0, 1.0, MIX_STEPS):
            if (1 - share) * total < shortest:
                share = 1 - shortest / total
            drops = []
            for corner in self.spec.corners:
                ohm = self.reference_ohm(corner, share, total)
                drops.append(self.unit_current(corner, corner.vdd, ohm)
                             * resistance("rppd", 4.0, 10.0, corner.res, corner.temp))
            spread = max(drops) / min(drops)
            if best is None or spread < best[1] - 1e-9:
                best = (share, spread)
        self.share, self.drop_spread = best
        self.rsil = self.resistor("RR", "rsil", self.share * total / RSIL_SEGMENTS, width)
        self.rppd = self.resistor("RRP", "rppd", (1 - self.share) * total, ppd_width)

    # prediction

    def mirror_current(self, corner, supply, name, vsg, node):
        """Drain current of a PMOS mirror output at its own drain voltage."""
        ptable = self.table(corner, PMOS)
        device = self.mirror[name]
        return device.w * density_at(ptable, device.l, vsg, supply - node)

    def predict(self, corner, supply):
        """Currents, node voltages and saturation margins of the bias cell, and the core's tail."""
        table = self.table(corner)
        ptable = self.table(corner, PMOS)
        v = {}
        unit = self.unit_current(corner, supply, self.reference_ohm(corner))
        v["unit_ua"] = unit * 1e6
        v["reference_ohm"] = self.reference_ohm(corner)
        vsg = vgs_for(ptable, self.mirror["MRP1"], unit, 0.0, diode=True)
        rtr = resistance("rppd", self.rtr.w, self.rtr.l, corner.res, corner.temp)
        rstr = resistance("rppd", self.rstr.w, self.rstr.l, corner.res, corner.temp)
        rfr = resistance("rppd", self.rfr.w, self.rfr.l, corner.res, corner.temp)

        # the string and the replicas, settled over a few passes for the mirrors' drain voltages
        nodes = {"VCMRF": 0.75, "SREF": 0.4, "FR": 0.2}
        for _ in range(4):
            replica = self.mirror_current(corner, supply, "MPA", vsg, nodes["VCMRF"])
            string = self.mirror_current(corner, supply, "MPB", vsg, nodes["SREF"])
            feed = self.mirror_current(corner, supply, "MPC", vsg, nodes["FR"])
            tail = (replica + string) * rtr
            source = tail + string * rstr
            vcmrf = tail + vgs_for(table, self.mgr, replica, source - tail, tail)
            nodes = {"VCMRF": vcmrf, "SREF": source, "FR": tail}
        vcmlo = source + vgs_for(table, self.msr, replica, vcmrf - source, source)
        mtr_current = feed - tail / rfr
        if mtr_current <= 0:
            raise InputError(f"rxmix_bias: the MT replica carries no current ({corner.name}, {supply:g} V)")
        vtail = vgs_for(table, self.mtr, mtr_current, tail)

        v.update(replica_ua=replica * 1e6, string_ua=string * 1e6, tail_feed_ua=feed * 1e6,
                 mtr_ua=mtr_current * 1e6, tail_level=tail, switch_level=source, vtail=vtail, vcmrf=vcmrf,
                 vcmlo=vcmlo, feed_drop=supply - vcmlo)

        # injector levels from the PMOS replicas on the ND sinks
        sink_unit = self.mirror_current(corner, supply, "MPD", vsg, 0.4) / self.mnd.ng
        vgs_nd = vgs_for(table, self.mnd, sink_unit * self.mnd.ng, 0.0, diode=True)
        levels = {}
        for name, replica_device, sink in (("vb", self.mvb, self.msb), ("vcminj", self.mvi, self.msi)):
            current = sink_unit * sink.ng
            vsg_level = vgs_for(ptable, replica_device, current, 0.0, diode=True)
            levels[name] = (supply - vsg_level, current)
            v[name] = supply - vsg_level
            v[f"{name}_ua"] = current * 1e6
            v[f"{name}_density"] = current / replica_device.w * 1e6
        for arrangement, (replica_device, sink) in self.vb_replicas.items():
            vsg_level = vgs_for(ptable, replica_device, sink_unit * sink.ng, 0.0, diode=True)
            v[f"vb_{arrangement}"] = supply - vsg_level

        # saturation margins of the bias cell's own devices
        v["margin_mpa"] = margin(ptable, self.mirror["MPA"], vsg, supply - vcmrf)
        v["margin_mpb"] = margin(ptable, self.mirror["MPB"], vsg, supply - source)
        v["margin_mpc"] = margin(ptable, self.mirror["MPC"], vsg, supply - tail)
        v["margin_mgr"] = margin(table, self.mgr, vcmrf - tail, source - tail, tail)
        v["margin_msr"] = margin(table, self.msr, vcmlo - source, vcmrf - source, source)
        v["margin_mtr"] = margin(table, self.mtr, vtail, tail)
        for name, vt in (("msb", levels["vb"][0]), ("msi", levels["vcminj"][0])):
            v[f"margin_{name}"] = margin(table, getattr(self, name), vgs_nd, vt)

        # supply current of the bias cell
        amplifier = self.mirror_current(corner, supply, "MPT", vsg, 0.7)
        lo_amplifier = self.mirror_current(corner, supply, "MPL", vsg, 0.8)
        sink = self.mirror_current(corner, supply, "MPD", vsg, vgs_nd)
        feed_sink = sink_unit * self.fixed["MFS"].ng
        total = (2 * unit + replica + string + feed + amplifier + 2 * lo_amplifier + sink
                 + levels["vb"][1] + levels["vcminj"][1] + feed_sink)
        v["bias_ma"] = total * 1e3
        return v

    def core_tail(self, corner, supply, bias, mt, mg):
        """The core's tail current and tail node, with VTAIL and VCMRF from the bias cell."""
        table = self.table(corner)
        current = self.tail_ratio * bias["mtr_ua"] * 1e-6
        node = bias["tail_level"]
        for _ in range(20):
            pair = Operating(table, mg, current / 2, bias["switch_level"] - node, node)
            node = bias["vcmrf"] - pair.vgs
            updated = mt.w * density_at(table, mt.l, bias["vtail"], node)
            if abs(updated - current) < 1e-9:
                break
            current = 0.5 * (current + updated)
        return current, node

    def check_capacitor(self, corner):
        return mim_capacitance(self.fixed["CC"].w, self.fixed["CC"].l, corner.cap)


@dataclass
class BiasPrediction:
    corner: str
    supply: float
    values: dict = field(default_factory=dict)
