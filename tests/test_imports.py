import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "umbrellabus"


def modules(root):
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = [root.name, *path.relative_to(root).with_suffix("").parts]
        if parts[-1] == "__init__":
            found[".".join(parts[:-1])] = (path, True)
        else:
            found[".".join(parts)] = (path, False)
    if not found:
        raise AssertionError(f"no modules under {root}")
    return found


def imports(root):
    # every import inside the package, at module level or inside a function
    found = modules(root)
    graph = {name: set() for name in found}
    for name, (path, package) in found.items():
        base = name.split(".") if package else name.split(".")[:-1]
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    if node.level > len(base):
                        raise AssertionError(f"{path.name} imports past the top of the package")
                    parent = base[:len(base) - node.level + 1]
                    source = ".".join(parent + ([node.module] if node.module else []))
                else:
                    source = node.module
                # a name that is a submodule points at that module, any other name at its source
                targets = [f"{source}.{alias.name}" if f"{source}.{alias.name}" in found else source
                           for alias in node.names]
            else:
                continue
            graph[name] |= {target for target in targets if target in found and target != name}
    return graph


def cycle(graph):
    state, path = {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[name] = "done"
        path.pop()
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def test_package_has_no_import_cycle():
    graph = imports(PACKAGE)
    assert "umbrellabus.enablestep" in graph["umbrellabus.characterise"]
    assert "umbrellabus.enabledeck" in graph["umbrellabus.enablestep"]
    found = cycle(graph)
    assert found is None, " imports ".join(found)


def package(tmp_path, files):
    root = tmp_path / "made"
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_a_cycle_through_a_function_level_import_is_found(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "low.py": "def late():\n    from .inner import high\n",
                              "inner/__init__.py": "", "inner/high.py": "from .. import low\n"})
    assert cycle(imports(root)) == ["made.inner.high", "made.low", "made.inner.high"]


def test_imports_in_one_direction_make_no_cycle(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "low.py": "import os\n", "high.py": "from .low import late\n"})
    graph = imports(root)
    assert graph["made.high"] == {"made.low"}
    assert cycle(graph) is None


def test_a_garbled_module_fails(tmp_path):
    root = package(tmp_path, {"__init__.py": "", "low.py": "from . import\n"})
    with pytest.raises(SyntaxError):
        imports(root)


def test_an_empty_package_fails(tmp_path):
    (tmp_path / "made").mkdir()
    with pytest.raises(AssertionError, match="no modules"):
        imports(tmp_path / "made")
