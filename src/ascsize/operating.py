import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import InputError
from .design import KIT_WIDTH_UM
from .passives import MIM_MAX_AREA_UM2, mim_capacitance
from .sizes import GRID_UM

BOLTZMANN = 1.380649e-23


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


def commutation(amplitude, window):
    """Fundamental of the clipped commutation function over that of a square wave."""
    phase = np.linspace(0.0, 2 * np.pi, 4096, endpoint=False)
    shape = np.clip(amplitude * np.sin(phase) / window, -1.0, 1.0)
    return float(2 * np.mean(shape * np.sin(phase)) / (4 / np.pi))


def quad_sources(table, device, pair_current, vcmlo, amplitude, level, phases, capacitance=None, lo_hz=None):
    """LO phases and the switch-source voltage at each, with a look-up of both switches there.

    Without capacitance the source sits at each phase where one side of the quad carries the
    pair current with both drains at the IF level. With the source node's capacitance (F) and
    the LO frequency, the node is integrated over LO periods until it repeats, because at
    5 GHz it cannot follow the pair: it dips less at the crossings and sits higher on average.
    """
    phase = np.linspace(0.0, 2 * np.pi, phases, endpoint=False)
    gates = (vcmlo + amplitude * np.cos(phase), vcmlo - amplitude * np.cos(phase))
    if capacitance is None:
        source = static_sources(table, device, pair_current, gates, level)
    else:
        source = settled_sources(table, device, pair_current, vcmlo, amplitude, level, phases, capacitance, lo_hz)

    def look(name):
        return [table.look(name, L=device.l, VGS=np.maximum(gate - source, 0.0), VDS=level - source, VSB=source)
                * device.w for gate in gates]

    return phase, source, look


def static_sources(table, device, pair_current, gates, level):
    def current(source):
        return sum(table.look("id", L=device.l, VGS=gate - source, VDS=level - source, VSB=source) * device.w
                   for gate in gates)

    low = np.zeros_like(gates[0])
    high = np.full_like(gates[0], min(level, float(np.min(gates))))
    if np.any(current(low) < pair_current):
        raise InputError(f"{device.name}: the switch pair cannot carry {pair_current * 1e3:.3f} mA with its "
                         f"drains at {level:.3f} V ({table.process}, {table.temp} C)")
    for _ in range(40):
        middle = 0.5 * (low + high)
        above = current(middle) > pair_current
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


# time steps per LO period of the source node's integration, and the periods it may take to repeat
SETTLE_STEPS = 256
SETTLE_PERIODS = 40
SETTLE_VOLTS = 1e-6


def settled_sources(table, device, pair_current, vcmlo, amplitude, level, phases, capacitance, lo_hz):
    """The switch-source node over one LO period once it repeats, sampled at phases points."""
    if SETTLE_STEPS % phases:
        raise InputError(f"{phases} phases do not divide the {SETTLE_STEPS} steps of an LO period")
    steps = np.linspace(0.0, 2 * np.pi, SETTLE_STEPS, endpoint=False)
    top = min(level, float(table.axes["VSB"][-1]))
    grid = np.linspace(0.0, top, 321)

    # current of both switches at every step and every source voltage on the grid
    drawn = sum(table.look("id", L=device.l, VGS=np.maximum(vcmlo + sign * amplitude * np.cos(steps)[:, None]
                                                            - grid[None, :], 0.0),
                           VDS=level - grid[None, :], VSB=grid[None, :]) * device.w for sign in (1, -1))
    if np.any(drawn[:, 0] < pair_current):
        raise InputError(f"{device.name}: the switch pair cannot carry {pair_current * 1e3:.3f} mA with its "
                         f"drains at {level:.3f} V ({table.process}, {table.temp} C)")
    step = 1 / (lo_hz * SETTLE_STEPS)

    def slope(index, source):
        return (np.interp(source, grid, drawn[index % SETTLE_STEPS]) - pair_current) / capacitance

    source = float(np.mean(static_sources(table, device, pair_current,
                                          (vcmlo + amplitude * np.cos(steps), vcmlo - amplitude * np.cos(steps)),
                                          level)))
    previous = None
    for _ in range(SETTLE_PERIODS):
        period = np.empty(SETTLE_STEPS)
        for index in range(SETTLE_STEPS):
            period[index] = source
            first = slope(index, source)
            source += step / 2 * (first + slope(index + 1, source + step * first))
            if not 0.0 <= source <= top:
                raise InputError(f"{device.name}: the switch-source node left 0 to {top:g} V over the LO period "
                                 f"({table.process}, {table.temp} C)")
        if previous is not None and np.max(np.abs(period - previous)) < SETTLE_VOLTS:
            return period[::SETTLE_STEPS // phases]
        previous = period
    raise InputError(f"{device.name}: the switch-source node does not repeat within {SETTLE_PERIODS} LO periods "
                     f"({table.process}, {table.temp} C)")


def switch_quad(table, device, pair_current, vcmlo, amplitude, level, shunt_g, phases=64, capacitance=None,
                lo_hz=None):
    """IF output conductance and drain capacitance of one IF node, averaged over an LO period.

    One side of the quad (two switches on one switch-source node) is solved at each LO phase
    for the source voltage that carries the pair current, with both drains at the IF level.
    The output conductance is that of the differential IF mode, with the gates held by their
    coupling capacitors and the transconductor's drain conductance on the source node. Near
    the LO peaks a switch with little VDS drops towards triode, which is where the loads lose
    gain at the hot corners. capacitance and lo_hz settle the source node as quad_sources does.
    """
    _, source, look = quad_sources(table, device, pair_current, vcmlo, amplitude, level, phases, capacitance,
                                   lo_hz)
    gm, gmb, gds = look("gm"), look("gmb"), look("gds")
    driven = [gm[k] + gmb[k] for k in (0, 1)]
    share = (gds[0] - gds[1]) / (driven[0] + driven[1] + gds[0] + gds[1] + shunt_g)
    output = gds[0] * (1 - share) - driven[0] * share + gds[1] * (1 + share) + driven[1] * share
    drains = sum(look("cdd")) + sum(look("cjd"))
    return {"conductance": float(np.mean(output)), "drain_c": float(np.mean(drains)),
            "source_low": float(source.min()), "source_high": float(source.max()),
            "source_mean": float(np.mean(source))}


def drain_loss(table, device, pair_current, vcmlo, amplitude, level, node_y, load_ohm, load_c, omega, phases=64,
               capacitance=None, lo_hz=None):
    """Share of the RF current that the switches take from their source node, kept against the
    share they would take with their drains held, over an LO period.

    node_y is the source node's admittance at omega without the switches, load_ohm and load_c
    what each IF node holds besides the switches' drains. With differential RF both IF nodes
    carry the RF current that the conducting switches pass, so at a phase where one switch
    of the pair carries more than the other its drain conductance works against that
    impedance, and the switch takes less from the source node. A switch in triode at the LO
    peak has a large drain conductance, which is why this grows as the supply falls. Each
    phase is weighted by |cos| of the LO phase, as commutation passes it to IF.
    """
    phase, _, look = quad_sources(table, device, pair_current, vcmlo, amplitude, level, phases, capacitance, lo_hz)
    gm, gmb, gds = (np.array(look(name)) for name in ("gm", "gmb", "gds"))
    held = gm + gmb + gds
    sources = sum(look("cgs")) + sum(look("cjs"))
    drains = 1 / load_ohm + 1j * omega * (load_c + sum(look("cdd")) + sum(look("cjd")))
    loaded = held[0] + held[1] - (gds[0] - gds[1]) * (held[0] - held[1]) / (drains + gds[0] + gds[1])
    weight = np.abs(np.cos(phase))

    def node(switches):
        return abs(np.sum(weight * switches / (switches + node_y + 1j * omega * sources)))

    return node(loaded) / node(held[0] + held[1])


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
