import ast
from pathlib import Path

import pytest

import ascsize

PACKAGE = Path(ascsize.__file__).resolve().parent


def import_graph(folder):
    """Modules of a flat package and the package modules each one imports, in functions too."""
    folder = Path(folder)
    package = folder.name
    modules = {path.stem: path for path in sorted(folder.glob("*.py"))}
    if not modules:
        raise ValueError(f"{folder}: no modules")
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    parts = alias.name.split(".")
                    if parts[0] == package and len(parts) > 1:
                        found.add(parts[1])
            elif isinstance(node, ast.ImportFrom):
                if node.level > 1:
                    raise ValueError(f"{path}:{node.lineno}: import from above the package")
                parts = (node.module or "").split(".") if node.module else []
                if node.level == 0:
                    if not parts or parts[0] != package:
                        continue
                    parts = parts[1:]
                if parts:
                    found.add(parts[0])
                else:
                    found.update(alias.name for alias in node.names)
        graph[name] = {other for other in found if other in modules and other != name}
    return graph


def mutual(graph):
    return sorted((first, second) for first in graph for second in graph[first]
                  if first < second and first in graph.get(second, ()))


def test_no_two_modules_import_each_other():
    graph = import_graph(PACKAGE)
    assert {"bias", "injector", "operating"} <= graph["core"]
    assert "operating" in graph["bias"]
    assert mutual(graph) == []


@pytest.mark.parametrize("line", [
    "from .second import value",
    "from . import second",
    "from pkg.second import value",
    "from pkg import second",
    "import pkg.second",
    "def late():\n    from .second import value\n    return value",
])
def test_a_cycle_is_caught(tmp_path, line):
    folder = tmp_path / "pkg"
    folder.mkdir()
    (folder / "first.py").write_text(line + "\n")
    (folder / "second.py").write_text("from .first import value\n")
    assert mutual(import_graph(folder)) == [("first", "second")]


def test_one_way_and_names_are_not_a_cycle(tmp_path):
    folder = tmp_path / "pkg"
    folder.mkdir()
    (folder / "__init__.py").write_text("class InputError(Exception):\n    pass\n")
    (folder / "first.py").write_text("from . import InputError\nfrom .second import value\n")
    (folder / "second.py").write_text("from . import InputError\nvalue = 1\n")
    graph = import_graph(folder)
    assert graph == {"__init__": set(), "first": {"second"}, "second": set()}
    assert mutual(graph) == []


def test_garbled_or_missing_modules_fail(tmp_path):
    folder = tmp_path / "pkg"
    folder.mkdir()
    with pytest.raises(ValueError, match="no modules"):
        import_graph(folder)
    (folder / "first.py").write_text("from .second import\n")
    with pytest.raises(SyntaxError):
        import_graph(folder)
