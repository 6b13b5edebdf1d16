import os
import random
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

MAGICRC = (os.environ.get("PDK_ROOT", "/opt/pdk")
           + "/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
TINY = "tests/cases/extract_tiny.spice"
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")


def need_magic():
    if shutil.which("magic") is None or not os.path.isfile(MAGICRC):
        pytest.fail(f"the extraction needs Magic on PATH and {MAGICRC}")


def built(root, name):
    path = root / name
    if not path.is_file():
        pytest.fail(f"{name} is missing; make test builds it (make netlist)")
    return path


def magic(script, folder, env=None):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(script)],
                          cwd=folder, env=os.environ | (env or {}), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def draw(root, folder, cell, edits=()):
    """Draw cell from a copy of the layout scripts, each edit an (old, new) text of one line."""
    need_magic()
    sizes = built(root, "build/sizes/rxmix.tcl")
    scripts = folder / "layout"
    shutil.copytree(root / "layout", scripts)
    for old, new in edits:
        path = scripts / "rxmix_core_plain.tcl"
        text = path.read_text()
        assert text.count(old) == 1, old
        path.write_text(text.replace(old, new))
    (folder / "run.tcl").write_text(f"set sizes_file {sizes}\nset gds_dir {folder}\n"
                                    f"source {scripts / (cell + '.tcl')}\n")
    result = magic(folder / "run.tcl", folder)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    gds = folder / "gds" / f"{cell}.gds"
    gds.parent.mkdir()
    fixup = subprocess.run([sys.executable, str(root / "layout/gds_fixup.py"),
                            str(folder / f"{cell}.gds"), str(gds)], capture_output=True, text=True)
    assert fixup.returncode == 0, fixup.stderr
    return gds


def extract(root, folder, cell, gds, schematic, env=None):
    need_magic()
    run = folder / "merged" / cell
    run.mkdir(parents=True)
    netlist = folder / "merged" / f"{cell}.spice"
    result = magic(root / "layout/extract.tcl", run, {
        "EXTRACT_CELL": cell, "EXTRACT_GDS": str(gds),
        "EXTRACT_SCHEMATIC": str(schematic), "EXTRACT_NETLIST": str(netlist)} | (env or {}))
    return result, netlist


def subcircuit(path):
    """The .subckt words and the element lines of the first subcircuit in path."""
    header, elements = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            header = words
        elif words[0].lower() == ".ends":
            return header, elements
        elif header:
            elements.append(words)
    pytest.fail(f"{path} holds no whole .subckt")


def nets(elements):
    found = set()
    for words in elements:
        plain = [word for word in words if "=" not in word]
        found.update(plain[1:-1] if words[0][0] in "Xx" else plain[1:3])
    return found


@pytest.mark.parametrize("cell", ["rxmix_core_plain", "rxmix_core"])
def test_merged_netlist_carries_the_schematic(root, tmp_path, cell):
    schematic = built(root, f"build/netlist/{cell}.spice")
    result, netlist = extract(root, tmp_path, cell, draw(root, tmp_path, cell), schematic)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    wanted, parts = subcircuit(schematic)
    header, elements = subcircuit(netlist)
    assert header == wanted
    transistors = [words for words in elements if words[0][0] in "Xx" and MOS.fullmatch(
        [word for word in words if "=" not in word][-1])]
    assert transistors
    for words in transistors:
        assert [word for word in words if word.startswith("pre_layout=")] == ["pre_layout=0"]
        assert {"as", "ad", "ps", "pd"} <= {word.split("=")[0] for word in words}
    fingers = sum(float(dict(word.lower().split("=") for word in words if "=" in word).get("m", 1))
                  for words in transistors)
    assert len(transistors) < fingers
    assert nets(parts) <= nets(elements) | set(header[2:])
    capacitors = [words for words in elements if words[0][0] in "Cc"]
    wired = nets([words for words in elements if words not in capacitors]) | set(header[2:])
    assert nets(capacitors) <= wired


def test_unlabelled_net_stops_the_extraction(root, tmp_path):
    cell = "rxmix_core_plain"
    gds = draw(root, tmp_path, cell, [(
        "    net_label T m4 [lindex $tail_x 0] [- $mg_lo0 1.0]\n", "")])
    result, netlist = extract(root, tmp_path, cell, gds, built(root, f"build/netlist/{cell}.spice"))
    assert result.returncode != 0
    assert "has no net T of the schematic" in result.stderr
    assert not netlist.exists()


def test_net_named_by_a_bench_stops_the_extraction(root, tmp_path):
    cell = "rxmix_core_plain"
    gds = draw(root, tmp_path, cell)
    bench = tmp_path / "tb_inner.sch"
    bench.write_text("C {rxmix_core_plain.sym} 520 0 0 0 {name=xdut}\n"
                     "C {devices/code_shown.sym} 0 460 0 0 {name=BENCH only_toplevel=true\n"
                     "value=\".nodeset v(xdut.xinner.pb)=0.73\"}\n")
    result, netlist = extract(root, tmp_path, cell, gds, built(root, f"build/netlist/{cell}.spice"),
                              {"EXTRACT_BENCHES": str(bench)})
    assert result.returncode != 0
    assert "has no net xinner_pb, which tb_inner.sch names" in result.stderr
    assert not netlist.exists()


def test_renamed_port_stops_the_extraction(root, tmp_path):
    cell = "rxmix_core_plain"
    gds = draw(root, tmp_path, cell, [("    pin VCMLO 11 ", "    pin VCMLX 11 ")])
    result, netlist = extract(root, tmp_path, cell, gds, built(root, f"build/netlist/{cell}.spice"))
    assert result.returncode != 0
    assert "(missing from the layout: VCMLO; not in the schematic: VCMLX)" in result.stderr
    assert not netlist.exists()


def test_missing_gds_names_the_cell(root, tmp_path):
    result, netlist = extract(root, tmp_path, "tiny", tmp_path / "tiny.gds", root / TINY)
    assert result.returncode != 0
    assert "extract: tiny: no GDS" in result.stderr
    assert not netlist.exists()


def test_garbled_gds_names_the_cell(root, tmp_path):
    (tmp_path / "tiny.gds").write_bytes(random.Random(7).randbytes(4096))
    result, netlist = extract(root, tmp_path, "tiny", tmp_path / "tiny.gds", root / TINY)
    assert result.returncode != 0
    assert "extract: tiny: " in result.stderr and "holds no cell tiny" in result.stderr
    assert not netlist.exists()


def test_empty_layout_gives_no_netlist(root, tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("tiny")
    layout.write(str(tmp_path / "tiny.gds"))
    result, netlist = extract(root, tmp_path, "tiny", tmp_path / "tiny.gds", root / TINY)
    assert result.returncode != 0
    assert "extract: tiny: Magic wrote no netlist" in result.stderr
    assert not netlist.exists()
