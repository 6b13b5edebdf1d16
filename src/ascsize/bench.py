import math
import subprocess
from pathlib import Path

import numpy as np

from . import InputError
from .kit import prepare_run_folder, spice_env
from .spectrum import GRID_POINTS, amplitude, db, open_circuit, resample

# largest time step of the 5 GHz benches
MAX_STEP_PS = 2.0
SIGNAL_PORTS = ("VDDM", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN")
CORE_BIAS_PORTS = ("VTAIL", "VCMRF", "VCMLO", "VB", "VCMINJ")
BIAS_PORTS = {
    "rxmix_core_plain": ("VTAIL", "VCMRF", "VCMLO"),
    "rxmix_core": CORE_BIAS_PORTS,
    # the core generator's study cell, named after the arrangement that is not drawn
    "rxmix_core_series": CORE_BIAS_PORTS,
    "rxmix_core_both_orders": CORE_BIAS_PORTS,
}


def bias_ports(cell):
    if cell not in BIAS_PORTS:
        raise InputError(f"no bias ports known for cell {cell!r}")
    return BIAS_PORTS[cell]


def bias_lines(title, netlist, cell, corner, supply, bias, reltol):
    """Title, models, supply and the bias ports of cell as ideal bench sources."""
    ports = bias_ports(cell)
    missing = [name for name in ports if name not in bias]
    if missing:
        raise InputError(f"{title} of {cell}: no bias for {', '.join(missing)}")
    lines = [
        f"{title} of {cell}",
        f".include {Path(netlist).resolve()}",
        corner_libraries(corner),
        f".option reltol={reltol}",
        f"vdd vddm 0 {supply:g}",
        "vss vss 0 0",
    ]
    lines += [f"v{name.lower()} {name.lower()} 0 {bias[name]:.6f}" for name in ports]
    return lines


def port_lines(cell, source_ohm, lo_open_circuit, lo_ghz, load_pf):
    """RF source resistors, the LO source, the IF loads and the cell, after the RF sources."""
    half = source_ohm / 2
    return [
        f"rrfp srfp rfp {half:g}",
        f"rrfn srfn rfn {half:g}",
        f"vlop slop 0 sin(0 {lo_open_circuit / 2:.6g} {lo_ghz}g)",
        f"vlon slon 0 sin(0 {-lo_open_circuit / 2:.6g} {lo_ghz}g)",
        f"rlop slop lop {half:g}",
        f"rlon slon lon {half:g}",
        f"cifp ifp 0 {load_pf:g}p",
        f"cifn ifn 0 {load_pf:g}p",
        f"xdut {' '.join(name.lower() for name in SIGNAL_PORTS + bias_ports(cell))} {cell}",
    ]


def corner_libraries(corner):
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
    ])


def conv_deck(netlist, cell, corner, supply, bias, rf_dbm=-30.0, rf_ghz=5.2, lo_ghz=5.1,
              source_ohm=50.0, lo_open_circuit=0.632, load_pf=1.0, stop_ns=40.0, probes=()):
    """Conversion-gain deck: 50 ohm differential RF and LO sources, bench bias sources."""
    rf_open_circuit = open_circuit(rf_dbm, source_ohm)
    lines = bias_lines("conv bench", netlist, cell, corner, supply, bias, "1e-4")
    lines += [
        f"vrfp srfp 0 sin(0 {rf_open_circuit / 2:.6g} {rf_ghz}g)",
        f"vrfn srfn 0 sin(0 {-rf_open_circuit / 2:.6g} {rf_ghz}g)",
        *port_lines(cell, source_ohm, lo_open_circuit, lo_ghz, load_pf),
        f".tran 2p {stop_ns:g}n 0 2p",
        *([f".save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) {' '.join(probes)}"] if probes else []),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata conv.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) {' '.join(probes)}".rstrip(),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, names, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the simulation wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise InputError(f"{path}: unreadable number ({err})") from err
    if rows.ndim != 2 or rows.shape[1] != len(header) or rows.shape[0] < 100:
        raise InputError(f"{path}: expected {len(header)} columns and at least 100 rows")
    columns = {}
    for name in [scale] + list(names):
        if name not in header:
            raise InputError(f"{path}: no column {name} (found {' '.join(header)})")
        columns[name] = rows[:, header.index(name)]
    return columns


def check_steps(path, time, start, max_step_ps):
    """Refuse a run whose time steps from start on exceed the bench's maximum (1 % allowed)."""
    steps = np.diff(time[time >= start])
    step = float(steps.max()) if steps.size else math.inf
    if step > max_step_ps * 1e-12 * 1.01:
        raise InputError(f"{path}: time steps of up to {step * 1e12:.4g} ps in the window, "
                         f"more than the {max_step_ps:g} ps that the bench asks for")


def conv_figures(path, rf_ghz=5.2, lo_ghz=5.1, window_ns=10.0, stop_ns=40.0, probes=(),
                 supplies=("i(vdd)",), points=GRID_POINTS, max_step_ps=None):
    """Gain, supply current and IF common mode over the window, and the mean and largest value
    of each probe. The supply current is the sum over supplies, drawn current positive."""
    data = read_columns(path, ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", *supplies, *probes])
    time = data["time"]
    stop = stop_ns * 1e-9
    if abs(time[-1] - stop) > 1e-12:
        raise InputError(f"{path}: the transient ends at {time[-1]:.4g} s, not {stop:.4g} s")
    start = stop - window_ns * 1e-9
    window = (time >= start) & (time <= stop)
    if max_step_ps is not None:
        check_steps(path, time, start, max_step_ps)
    if_hz = abs(rf_ghz - lo_ghz) * 1e9
    try:
        output = amplitude(time, data["v(ifp)"] - data["v(ifn)"], if_hz, start, stop, points)
        pins = amplitude(time, data["v(rfp)"] - data["v(rfn)"], rf_ghz * 1e9, start, stop, points)
        grid, drawn = resample(time, -sum(data[name] for name in supplies), start, stop, points)
        _, common = resample(time, (data["v(ifp)"] + data["v(ifn)"]) / 2, start, stop, points)
    except InputError as err:
        raise InputError(f"{path}: {err}") from err
    result = {"gain_db": db(output / pins), "if_v": output, "rf_v": pins,
              "idd_ma": float(np.mean(drawn)) * 1e3, "if_common_v": float(np.mean(common))}
    for probe in probes:
        values = data[probe][window]
        result[probe] = {"mean": float(np.mean(np.interp(grid, time[window], values))),
                         "max": float(values.max()), "min": float(values.min())}
    return result


def failure(output):
    """The first sign of a failed run in ngspice's output, or None.

    A singular matrix in the operating point that dynamic gmin stepping then solved is no failure.
    """
    for marker in ("Timestep too small", "simulation(s) aborted"):
        if marker in output:
            return marker
    if "singular matrix" in output and "gmin stepping completed" not in output:
        return "singular matrix"
    return None


def run_deck(deck, folder, name="bench.sp", limit_steps=True):
    folder = prepare_run_folder(folder)
    (folder / name).write_text(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=spice_env(),
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise InputError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.out")
    marker = failure(result.stdout + result.stderr)
    if marker:
        raise InputError(f"ngspice in {folder}: {marker}; see ngspice.out")
    return folder
