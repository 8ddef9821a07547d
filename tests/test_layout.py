import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parents[1] / "eccap"

# Each stage may import its own and the stages above it, never one below.
STAGES = (
    ("kit", "ngspice", "rst", "decks"),
    ("devices",),
    ("cells",),
    ("library",),
    ("paths",),
    ("report", "cli", "builds"),
)


class LayoutError(AssertionError):
    pass


def stage(parts, where):
    if not parts:
        return 0
    for rank, names in enumerate(STAGES):
        if parts[0] in names:
            return rank
    raise LayoutError(f"{where}: {'.'.join(parts)} belongs to no stage")


def module_parts(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    return parts[:-1] if parts[-1] == "__init__" else parts


def imported(tree, parts, is_package, where):
    """Own modules that a module imports, as parts below the package, lazy imports too."""
    package = parts if is_package else parts[:-1]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [name.name.split(".")[1:] for name in node.names if name.name.split(".")[0] == "eccap"]
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0:
                if (node.module or "").split(".")[0] != "eccap":
                    continue
                base = node.module.split(".")[1:]
            else:
                if node.level - 1 > len(package):
                    raise LayoutError(f"{where}: relative import above the package")
                base = package[:len(package) - (node.level - 1)] + (node.module.split(".") if node.module else [])
            found += [base + [name.name] for name in node.names]
    return found


def violations(root):
    root = Path(root)
    if not root.is_dir() or not (root / "__init__.py").is_file():
        raise LayoutError(f"{root} is not a package")
    problems = []
    graph = {}
    for path in sorted(root.rglob("*.py")):
        where = str(path.relative_to(root))
        try:
            tree = ast.parse(path.read_text(), where)
        except SyntaxError as error:
            raise LayoutError(f"{where} cannot be parsed: {error}") from None
        parts = module_parts(path, root)
        own = stage(parts, where)
        targets = imported(tree, parts, path.name == "__init__.py", where)
        graph[tuple(parts)] = {tuple(target) for target in targets}
        for target in targets:
            if stage(target, where) > own:
                problems.append(f"{where} imports {'.'.join(target)}, a later stage")
    problems += cycles(graph)
    return problems


def cycles(graph):
    found = []
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(graph.get(node, ())):
            # "from .table import X" names a module, "from . import table" a module too
            target = target if target in graph else target[:-1]
            if target == node or target not in graph:
                continue
            if state.get(target) == "open":
                found.append(" -> ".join(".".join(part) for part in trail + [target]))
            elif target not in state:
                visit(target, trail + [target])
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [node])
    return [f"import cycle {cycle}" for cycle in found]


def test_package_imports_only_earlier_stages():
    assert violations(PACKAGE) == []


# THE CHECK ITSELF

def plant(root, files):
    for name, text in {"__init__.py": "", **files}.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_later_stage_import_is_found(tmp_path):
    root = plant(tmp_path / "eccap", {
        "devices/__init__.py": "", "devices/table.py": "from ..cells import cell\n",
        "cells/__init__.py": "", "cells/cell.py": "from ..devices import sweep\n", "devices/sweep.py": ""})
    assert violations(root) == ["devices/table.py imports cells.cell, a later stage"]


def test_earlier_stage_and_own_stage_imports_pass(tmp_path):
    root = plant(tmp_path / "eccap", {
        "kit.py": "", "ngspice.py": "from .kit import Kit\n",
        "devices/__init__.py": "", "devices/sweep.py": "from .. import ngspice\n",
        "devices/table.py": "from .sweep import lookup\nimport eccap.kit\n",
        "report.py": "def run():\n    from .devices import table\n"})
    assert violations(root) == []


def test_lazy_import_of_a_later_stage_is_found(tmp_path):
    root = plant(tmp_path / "eccap", {"kit.py": "def later():\n    from . import report\n", "report.py": ""})
    assert violations(root) == ["kit.py imports report, a later stage"]


def test_cycle_inside_a_stage_is_found(tmp_path):
    root = plant(tmp_path / "eccap", {
        "devices/__init__.py": "", "devices/holdout.py": "from . import table\n",
        "devices/table.py": "from .holdout import read_points\n"})
    assert any(problem.startswith("import cycle") for problem in violations(root))


@pytest.mark.parametrize("files, message", [
    ({"extra.py": ""}, "belongs to no stage"),
    ({"kit.py": "def broken(:\n"}, "cannot be parsed"),
    ({"kit.py": "from ... import outside\n"}, "above the package"),
])
def test_unknown_or_garbled_module_fails(tmp_path, files, message):
    root = plant(tmp_path / "eccap", files)
    with pytest.raises(LayoutError, match=message):
        violations(root)


def test_missing_package_fails(tmp_path):
    with pytest.raises(LayoutError, match="not a package"):
        violations(tmp_path / "eccap")
