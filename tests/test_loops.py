import math

import numpy as np
import pytest

from ascsize import InputError
from ascsize.design import Design
from ascsize.loops import bias_ports, node_of, LOOPS, MARGIN_DEG, margins, measure, opened
from ascsize.spec import read_spec

from conftest import ROOT

NETLIST = ROOT / "build/netlist/rxmix.spice"


def two_poles(gain, first, second, points=400):
    frequency = np.logspace(1, 10, points)
    loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, 20 * np.log10(abs(loop)), np.degrees(np.angle(loop))


def analytic_margin(gain, first, second):
    # |T| = 1 solved in closed form for two real poles
    a = 1 / first**2 + 1 / second**2
    b = 1 / (first * second) ** 2
    x = (-a + math.sqrt(a * a + 4 * b * (gain**2 - 1))) / (2 * b)
    unity = math.sqrt(x)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("gain, first, second", [(1000, 1e4, 5e7), (300, 1e3, 2e6), (3000, 1e5, 1e9)])
def test_margin_against_two_pole_loop(gain, first, second):
    unity, margin = analytic_margin(gain, first, second)
    found = margins(*two_poles(gain, first, second, points=2000))
    assert found["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.5)
    assert found["dc_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)


def test_a_lower_second_pole_gives_the_smaller_margin():
    low = margins(*two_poles(1000, 1e4, 2e6))["margin_deg"]
    high = margins(*two_poles(1000, 1e4, 2e8))["margin_deg"]
    assert low < high


@pytest.mark.parametrize("change, message", [
    (lambda f, m, p: (f, m - 80.0, p), "no gain to cross from"),
    (lambda f, m, p: (f, m, p + 180.0), "not negative feedback"),
    (lambda f, m, p: (f, np.where(f > 1e8, m + 60.0, m), p), "crosses 0 dB 3 times"),
    (lambda f, m, p: (f, np.where(f > 1e8, np.nan, m), p), "not all finite"),
    (lambda f, m, p: (f[:5], m[:5], p[:5]), "too few"),
])
def test_unusable_loop_gain_fails(change, message):
    with pytest.raises(InputError, match=message):
        margins(*change(*two_poles(1000, 1e4, 5e7)))


def test_opening_a_missing_device_fails():
    text = ".subckt rxmix_bias VDDB VSS\nXMA2 AD2 SR AT VDDB sg13_lv_pmos\n.ends\n"
    assert "XMA2 AD2 SR_probe AT" in opened(text, "XMA2", "SR")
    with pytest.raises(InputError, match="found 0 times"):
        opened(text, "XMB1", "FR")
    with pytest.raises(InputError, match="no .subckt rxmix_bias"):
        opened("XMA2 AD2 SR AT VDDB sg13_lv_pmos\n", "XMA2", "SR")


@pytest.mark.parametrize("loop", sorted(LOOPS))
def test_amplifier_loops_are_stable_at_tt(loop, tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: missing; run make netlist first")
    design = Design(ROOT / "design/rxmix.toml")
    corner = read_spec(ROOT / design.specification).corner("tt")
    found = measure(NETLIST, corner, corner.vdd, loop, tmp_path)
    assert found["dc_db"] > 30
    assert found["margin_deg"] > MARGIN_DEG


def test_a_port_of_the_bias_cell_is_probed_under_the_top_instance():
    # VCMLO leaves the bias cell, so the deck reaches it as xdut.vcmlo; SR stays inside it
    ports = bias_ports(".subckt rxmix_bias VDDB VSS VCMLO\nXMSR VCMRF VCMLO SR VSS sg13_lv_nmos\n.ends\n")
    assert node_of("VCMLO", ports) == "xdut.vcmlo"
    assert node_of("SR", ports) == "xdut.xbias.sr"


def test_netlist_without_the_bias_cell_has_no_ports():
    with pytest.raises(InputError, match="no .subckt rxmix_bias"):
        bias_ports(".subckt rxmix_core VDDM VSS\n.ends\n")
