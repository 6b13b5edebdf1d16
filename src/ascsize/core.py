import math
from dataclasses import dataclass, field
from pathlib import Path

from . import InputError
from .bias import BiasModel
from .injector import (ARRANGEMENTS, Drive, Stack, half_width, node_capacitances, lo_amplitudes, simulate_all,
                       size_stack)
from .lookup import load_table
from .operating import (BOLTZMANN, Device, Operating, commutation, even_fingers, fingers, grid, pair_iip3,
                        drain_loss, square_mim, switch_quad, white_noise_figure)
from .passives import length_for, mim_capacitance, resistance
from .spec import supply_range

KELVIN = 273.15
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
PLAIN = "rxmix_core_plain"
CORE = "rxmix_core"
CELLS = (PLAIN, CORE)
# choices that each injector arrangement makes for itself
ARRANGED = ("charge_fc", "start_width", "bottom_ratio", "limit_ratio", "limit_density", "replica_fingers")


def study_cell(arrangement):
    """The core with the injector arrangement that is not drawn, a schematic for comparison only."""
    return f"rxmix_core_{arrangement}"


@dataclass
class Prediction:
    corner: str
    supply: float
    values: dict = field(default_factory=dict)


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
        self.study_runs = {}
        self.bias_points = {}
        self.notes = []
        self.arrangement = design.field("injector.arrangement", kind=str)
        if self.arrangement not in ARRANGEMENTS:
            raise InputError(f"{design.path}: injector.arrangement {self.arrangement!r} is not one of "
                             f"{', '.join(ARRANGEMENTS)}")
        self.other = next(name for name in ARRANGEMENTS if name != self.arrangement)
        self.arrangements = (self.arrangement, self.other)
        self.study_cell = study_cell(self.other)
        self.cells = CELLS + (self.study_cell,)
        self.bias = BiasModel(design, spec, self.table, self)

    def table(self, corner, device=NMOS):
        key = (device, corner.process, corner.temp)
        if key not in self.tables:
            self.tables[key] = load_table(device, corner.process, int(corner.temp), lut_dir=self.lut_dir)
        return self.tables[key]

    def signal(self, name):
        return self.design.field(f"signals.{name}")

    def supplies(self, corner):
        """The design's headroom supplies, the corner's own and both ends of the specification's range."""
        return sorted(set(self.design.field("headroom.supply", kind=list) + [corner.vdd, *supply_range(self.spec)]))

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
        def switches(drop):
            for _ in range(3):
                self.ms = transistor("MS", d.device("MS"), current / 4, ref.vdd - drop - source, source)
                drop = self.load_drop(current, drop)
            self.drop = drop
            ms = Operating(table, self.ms, current / 4, ref.vdd - drop - source, source)
            self.clo = self.square_mim("CLO", d.field("coupling.lo_ratio") * 2 * ms["cgg"])
            return drop

        drop = switches(drop)

        # MG's drain is the switch-source node, which sits at the replica's level only at the LO
        # crossings, so MG is sized again at the node's mean over an LO period
        for _ in range(2):
            self.mg = transistor("MG", d.device("MG"), current / 2, self.running_source(ref) - tail, tail)
            self.bias_sizes = self.bias.size(self.mt, self.mg, self.ms, current)
            self.bias_points.clear()
            drop = switches(drop)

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
        mg = Operating(table, self.mg, current / 2, self.running_source(ref) - tail, tail)
        self.crf = self.square_mim("CRF", d.field("coupling.rf_ratio") * mg["cgg"])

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
        for stack in self.stacks.values():
            for name, width in self.injector_devices(stack):
                self.sizes[name] = {"kind": PMOS, "l": stack.l, **even_fingers(width, stack.finger_w)}
        for device, kind in ((self.rl_core, "rppd"), (self.cinj, "cap_cmim")):
            self.sizes[device.name] = {"kind": kind, "w": device.w, "l": device.l}
        self.sizes.update(self.bias_sizes)
        return self.sizes

    def running_source(self, corner):
        """Mean of the switch-source node over an LO period in the plain core at the corner's supply."""
        supply = corner.vdd
        current = self.tail_current(corner, supply)
        amplitude = self.lo_levels(corner, supply, PLAIN, self.switch_gates(corner, supply))["switch"]
        vcmlo = self.bias_point(corner, supply)["vcmlo"]
        level = supply - self.drop * self.tail_current(corner, supply) / self.tail_current(self.reference, supply)
        quad = switch_quad(self.table(corner), self.ms, current / 2, vcmlo, amplitude, level, 0.0)
        return quad["source_mean"]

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

    def injector_choice(self, name, arrangement=None):
        if name in ARRANGED:
            return self.design.field(f"injector.{arrangement or self.arrangement}.{name}")
        return self.design.field(f"injector.{name}")

    def cell_arrangement(self, cell):
        """The injector arrangement of a core cell, None for the plain core."""
        return {CORE: self.arrangement, self.study_cell: self.other}.get(cell)

    def make_stack(self, top_width, arrangement=None):
        arrangement = arrangement or self.arrangement
        finger = self.table(self.reference, PMOS).record["width_um"]
        if top_width is None:
            top_width = self.injector_choice("start_width", arrangement)
        top = even_fingers(top_width, finger)["w"]
        return Stack(top_w=top,
                     bottom_w=even_fingers(top * self.injector_choice("bottom_ratio", arrangement), finger)["w"],
                     limit_w=even_fingers(top * self.injector_choice("limit_ratio", arrangement), finger)["w"],
                     finger_w=finger, l=self.injector_choice("l"),
                     internal_pf=self.design.field("wiring.injector_node_ff") * 1e-3,
                     shared_pf=self.design.field("wiring.injector_shared_ff") * 1e-3 if arrangement == "both_orders" else None,
                     arrangement=arrangement)

    @staticmethod
    def injector_devices(stack):
        """Schematic names and widths of both injectors of an arrangement."""
        if stack.arrangement == "series":
            return (("MP1", stack.limit_w), ("MP2", stack.limit_w), ("MP3", stack.top_w),
                    ("MP4", stack.bottom_w), ("MP5", stack.top_w), ("MP6", stack.bottom_w))
        upper = half_width(stack.top_w, stack.finger_w)
        lower = half_width(stack.bottom_w, stack.finger_w)
        devices = [("MPL1", stack.limit_w), ("MPL2", stack.limit_w)]
        for side in "AB":
            devices += [(f"MP{side}1", upper), (f"MP{side}2", lower), (f"MP{side}3", upper), (f"MP{side}4", lower)]
        return tuple(devices)

    def injector_bias(self, corner, supply, arrangement=None):
        """VCMINJ and VB as the bias cell's PMOS replicas set them, VB for the arrangement's replica."""
        point = self.bias_point(corner, supply)
        return point["vcminj"], point[f"vb_{arrangement or self.arrangement}"]

    def pmos_gates(self, corner, stack, supply, vcminj, run=None):
        """Gate capacitance of the LO devices on one LO side, at the crossing.

        Before its check has run, an injector's upper LO devices are taken with their sources at
        VDDM. Once it has, the both-orders injector's upper devices take the mean level of the
        shared node and its lower devices that of their inner nodes.
        """
        table = self.table(corner, PMOS)
        upper_source, lower_source = supply, supply - 0.1
        if run is not None and stack.arrangement == "both_orders":
            upper_source, lower_source = run["ns"], 0.5 * (run["na"] + run["nb"])
        top = stack.top_w * table.look("cgg", L=stack.l, VGS=max(upper_source - vcminj, 0.0), VDS=0.1,
                                       VSB=max(supply - upper_source, 0.0))
        bottom = stack.bottom_w * table.look("cgg", L=stack.l, VGS=max(lower_source - vcminj, 0.0), VDS=0.1,
                                             VSB=max(supply - lower_source, 0.0))
        return float(top + bottom)

    def switch_gates(self, corner, supply):
        """Gate capacitance of the two switches on one LO side, at the crossing."""
        _, source = self.levels(corner, supply)
        current = self.tail_current(corner, supply)
        return 2 * Operating(self.table(corner), self.ms, current / 4, supply - self.drop - source, source)["cgg"]

    def lo_levels(self, corner, supply, cell, switch_gates, stack=None, cinj=None, run=None):
        """Peak LO per side at the switch gates, and at the injector gates for rxmix_core."""
        branches = {"switch": (mim_capacitance(self.clo.w, self.clo.l, corner.cap), switch_gates)}
        arrangement = self.cell_arrangement(cell)
        if arrangement:
            stack = stack or self.stacks[arrangement]
            vcminj, _ = self.injector_bias(corner, supply)
            gates = self.pmos_gates(corner, stack, supply, vcminj, run)
            coupling = cinj if cinj is not None else mim_capacitance(self.cinj.w, self.cinj.l, corner.cap)
            branches["injector"] = (coupling, gates)
        return lo_amplitudes(self.signal("source_ohm"), self.signal("lo_open_circuit_v"),
                             self.signal("lo_ghz"), branches)

    def drive(self, corner, supply, stack, cinj=None):
        _, source = self.levels(corner, supply)
        vcminj, vb = self.injector_bias(corner, supply, stack.arrangement)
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

        # the drawn arrangement sets CINJ, which the study cell shares
        charge = self.injector_choice("charge_fc") * 1e-15
        self.stack, _ = size_stack(self.make_stack, drive, ref, self.runs / "sizing", charge)
        self.cinj = self.cinj_for(self.stack)
        other, _ = size_stack(lambda width: self.make_stack(width, self.other),
                              lambda stack: self.drive(ref, ref.vdd, stack), ref, self.runs / f"sizing_{self.other}",
                              self.injector_choice("charge_fc", self.other) * 1e-15)
        self.stacks = {self.arrangement: self.stack, self.other: other}

    def check_injectors(self):
        """The 2 ns check of one injector into a fixed tail node at every corner and supply."""
        tasks = []
        keys = []
        for arrangement, stack in self.stacks.items():
            suffix = "" if arrangement == self.arrangement else f"_{arrangement}"
            for corner in self.spec.corners:
                for supply in self.supplies(corner):
                    keys.append((arrangement, corner.name, supply))
                    tasks.append((stack, self.drive(corner, supply, stack), corner,
                                  self.runs / f"check_{corner.name}_{supply:g}{suffix}"))
        for key, task, result in zip(keys, tasks, simulate_all(tasks, self.jobs)):
            stack, drive, corner = task[:3]
            nodes = node_capacitances(self.table(corner, PMOS), stack, drive, result)
            result.update(nodes_pf={node: value * 1e12 + stack.wiring(node) for node, value in nodes.items()},
                          limited=stack.limited_nodes, vcminj=drive.vcminj, vb=drive.vb, amplitude=drive.amplitude)
            result["limited_pf"] = max(result["nodes_pf"][node] for node in stack.limited_nodes)
            runs = self.injector_runs if key[0] == self.arrangement else self.study_runs
            runs[key[1:]] = result

    def runs_of(self, arrangement):
        return self.injector_runs if arrangement == self.arrangement else self.study_runs

    # predictions

    def predict(self, corner, supply, cell=PLAIN):
        d = self.design
        table = self.table(corner)
        tail, source = self.levels(corner, supply)
        current = self.tail_current(corner, supply)
        arrangement = self.cell_arrangement(cell)
        loads = self.rl_core if arrangement else self.rl_plain
        rl = resistance("rppd", loads.w, loads.l, corner.res, corner.temp) / self.load_parts
        p = Prediction(corner.name, supply)
        v = p.values
        v["cell"] = cell

        # injector currents from the transient at this corner and supply
        injected = crossing = between = 0.0
        if arrangement:
            run = self.runs_of(arrangement)[corner.name, supply]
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

        # the switches at the crossing share the pair current less the injector's average over the LO
        # period, which is what the node between MG and the switches sees through the period
        ms = Operating(table, self.ms, (current / 2 - injected) / 2, level - source, source)
        ms_full = Operating(table, self.ms, current / 2 - between, level - source, source)
        point = self.bias_point(corner, supply)
        v["vtail"], v["vcmrf"], v["vcmlo"] = point["vtail"], point["vcmrf"], point["vcmlo"]
        v["tail_node"], v["switch_level"] = tail, source
        v["bias"] = dict(point)
        v["supply_ma"] = current * 1e3 + point["bias_ma"]

        # LO amplitude at the switch gates, and the switch-source node over an LO period, whose mean
        # is MG's drain; the node falls to the replica's level only at the crossings
        levels = self.lo_levels(corner, supply, cell, 2 * ms["cgg"], run=run if arrangement else None)
        running = switch_quad(table, self.ms, current / 2 - injected, v["vcmlo"], levels["switch"], level, 0.0)
        mg_drain = running["source_mean"]
        v["mg_drain"] = mg_drain

        mt = Operating(table, self.mt, current, tail, 0.0)
        mg = Operating(table, self.mg, current / 2, mg_drain - tail, tail)
        mg_crossing = Operating(table, self.mg, current / 2, source - tail, tail)
        v["margin_mt"] = tail - mt["vdsat"]
        v["margin_mg"] = mg_drain - tail - mg["vdsat"]
        v["margin_mg_crossing"] = source - tail - mg_crossing["vdsat"]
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
        shunt_g = if_shunt_g = mg["gds"]
        if arrangement:
            limit = self.tail_devices(corner, supply, run, self.stacks[arrangement])
            node_c += limit["cdd"] + limit["cjd"]
            shunt_g += limit["gds"]
            # the injector's inner nodes are all but open at IF, so the quad's output sees little of it
            if_shunt_g += self.tail_devices(corner, supply, run, self.stacks[arrangement],
                                            ghz=self.signal("if_mhz") * 1e-3)["gds"]
            wiring += d.field("wiring.injector_drain_ff") * 1e-15
        node = abs(node_g / (node_g + shunt_g + 1j * rf * (node_c + wiring)))
        schematic_node = abs(node_g / (node_g + shunt_g + 1j * rf * node_c))
        v["node_pf"] = (node_c + wiring) * 1e12

        # how sharply the pairs commutate
        lo_gate = 2 * levels["switch"]
        window = 2 * ms["id"] / ms["gm"]
        switching = commutation(lo_gate, window)
        v["lo_gate_v"] = lo_gate
        if arrangement:
            v["lo_injector_v"] = 2 * levels["injector"]

        # the quad over an LO period, with the switch-source node settled against its capacitance:
        # its output conductance shunts the loads ahead of the IF pole, and at RF the switches'
        # drains work against the IF nodes
        if_load = self.signal("if_load_pf") * 1e-12
        source_node = node_c - 2 * (ms["cgs"] + ms["cjs"])
        lo_hz = self.signal("lo_ghz") * 1e9

        def stage(extra):
            settle = dict(capacitance=node_c + extra, lo_hz=lo_hz)
            quad = switch_quad(table, self.ms, current / 2 - injected, v["vcmlo"], levels["switch"], level,
                               if_shunt_g, **settle)
            output_ohm = 1 / (1 / rl + quad["conductance"])
            output = output_ohm / rl * abs(1 / (1 + 1j * intermediate * output_ohm * (if_load + quad["drain_c"])))
            drain = drain_loss(table, self.ms, current / 2 - injected, v["vcmlo"], levels["switch"], level,
                               shunt_g + 1j * rf * (source_node + extra), rl, if_load, rf, **settle)
            return quad, output, drain

        quad, output, drain = stage(wiring)
        _, schematic_output, schematic_drain = stage(0.0)
        v["quad_conductance_ms"] = quad["conductance"] * 1e3
        v["switch_source_low"], v["switch_source_high"] = quad["source_low"], quad["source_high"]
        v["switch_source_mean"] = quad["source_mean"]

        # RF coupling into the MG gates
        c_rf = mim_capacitance(self.crf.w, self.crf.l, corner.cap)
        rb = resistance("rhigh", self.rb.w, self.rb.l, corner.res, corner.temp)

        def rf_gate(extra):
            gate = 1 / (1j * rf * (mg["cgg"] + extra) + 1 / rb)
            return gate, abs(gate / (gate + 1 / (1j * rf * c_rf)))

        gate_rf, coupling = rf_gate(d.field("wiring.rf_gate_ff") * 1e-15)
        schematic_gate, schematic_coupling = rf_gate(0.0)

        gain = ideal * node * drain * switching * output * coupling
        v["gain_db"] = 20 * math.log10(gain)
        v["schematic_gain_db"] = 20 * math.log10(ideal * schematic_node * schematic_drain * switching
                                                 * schematic_output * schematic_coupling)
        v["gain_schematic_node_db"] = 20 * math.log10(schematic_node)
        v["gain_schematic_drain_db"] = 20 * math.log10(schematic_drain)
        v["gain_schematic_output_db"] = 20 * math.log10(schematic_output)
        v["gain_schematic_coupling_db"] = 20 * math.log10(schematic_coupling)
        for name, factor in (("ideal", ideal), ("node", node), ("drain", drain), ("switching", switching),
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
        gate_ip3 = pair_iip3(table, self.mg, current, mg_drain - tail, tail)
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

    def tail_devices(self, corner, supply, run, stack, phases=16, ghz=None):
        """Drain capacitance and conductance on the tail node of the injector devices that reach it,
        at the RF or at ghz.

        The series stack's limit device sits at its run's mean node voltage. The both-orders
        injector reaches the tail node through its two lower LO devices, whose gates swing with
        the LO, so theirs are averaged over an LO period.
        """
        table = self.table(corner, PMOS)
        _, source = self.levels(corner, supply)
        names = ("cdd", "cjd", "gds")

        def look(width, vsg, vsd, vbs):
            point = dict(L=stack.l, VGS=min(max(vsg, 0.0), 1.5), VDS=min(max(vsd, 0.0), 1.5),
                         VSB=min(max(vbs, 0.0), 0.8))
            return {name: width * float(table.look(name, **point)) for name in names}

        if stack.arrangement == "series":
            return look(stack.limit_w, run["n2"] - run["vb"], run["n2"] - source, supply - run["n2"])

        # a lower device's channel leads to its inner node, not to ground, so its conductance acts
        # in series with that node's capacitance
        omega = 2 * math.pi * (ghz or self.signal("rf_ghz")) * 1e9
        lower = half_width(stack.bottom_w, stack.finger_w)
        total = {name: 0.0 for name in names}
        for node in ("na", "nb"):
            inner = run["nodes_pf"][node] * 1e-12
            for phase in range(phases):
                gate = run["vcminj"] + run["amplitude"] * math.sin(2 * math.pi * phase / phases)
                values = look(lower, run[node] - gate, run[node] - source, supply - run[node])
                admittance = 1 / (1 / max(values["gds"], 1e-12) + 1 / (1j * omega * inner))
                total["cdd"] += (values["cdd"] + admittance.imag / omega) / phases
                total["cjd"] += values["cjd"] / phases
                total["gds"] += admittance.real / phases
        return total

    def predictions(self):
        result = []
        for cell in self.cells:
            for corner in self.spec.corners:
                result.append(self.predict(corner, corner.vdd, cell))
            for corner in self.spec.corners:
                for supply in self.supplies(corner):
                    if supply != corner.vdd:
                        result.append(self.predict(corner, supply, cell))
        return result
