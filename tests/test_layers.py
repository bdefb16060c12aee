import ast
from pathlib import Path

import pytest

import jambit

LAYERS = ("core", "cells", "study", "benches", "views")


class LayerError(Exception):
    """A module whose imports can't be read."""


def modules(root, package):
    """Module name -> path of every module of the package whose folder is root."""
    found = {}
    for path in sorted(Path(root).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join((package,) + parts)] = path
    return found


def layer(name):
    """Index of a module's layer; the package's own root modules stand above every layer."""
    parts = name.split(".")
    if len(parts) > 1 and parts[1] in LAYERS:
        return LAYERS.index(parts[1])
    return len(LAYERS)


def imports(name, path, known):
    """(module, line) of every import of a module of the package, in functions too."""
    try:
        tree = ast.parse(Path(path).read_bytes(), str(path))
    except (SyntaxError, ValueError) as error:
        raise LayerError(f"{path}: not valid Python, so its imports can't be checked "
                         f"({error})") from None
    is_package = Path(path).name == "__init__.py"
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                for end in range(len(parts), 0, -1):
                    if ".".join(parts[:end]) in known:
                        found.append((".".join(parts[:end]), node.lineno))
                        break
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                here = name.split(".") if is_package else name.split(".")[:-1]
                here = here[:len(here) - (node.level - 1)]
                base = ".".join(here + ([base] if base else []))
            for alias in node.names:
                if f"{base}.{alias.name}" in known:
                    found.append((f"{base}.{alias.name}", node.lineno))
                elif base in known:
                    found.append((base, node.lineno))
    return sorted(found, key=lambda item: item[1])


def cycles(edges):
    """Sets of modules that import each other, directly or through others (Tarjan)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(module):
        index[module] = low[module] = len(index)
        stack.append(module)
        on_stack.add(module)
        for target in edges.get(module, ()):
            if target not in index:
                visit(target)
                low[module] = min(low[module], low[target])
            elif target in on_stack:
                low[module] = min(low[module], index[target])
        if low[module] == index[module]:
            group = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.add(member)
                if member == module:
                    break
            if len(group) > 1:
                found.append(group)

    for module in sorted(edges):
        if module not in index:
            visit(module)
    return found


def check(root, package):
    """Problems of a package's imports: a later layer imported, or a cycle of imports."""
    known = modules(root, package)
    problems = []
    edges, lines = {}, {}
    for name, path in known.items():
        for target, line in imports(name, path, known):
            if target == name or (name, target) in lines:
                continue
            edges.setdefault(name, set()).add(target)
            lines[(name, target)] = line
            if layer(target) > layer(name):
                problems.append(f"{name} imports {target} (line {line}), a later layer")
    for group in cycles(edges):
        ties = [f"{name} imports {target} (line {lines[(name, target)]})"
                for name in sorted(group) for target in sorted(edges[name]) if target in group]
        problems.append(f"import cycle between {', '.join(sorted(group))}: {'; '.join(ties)}")
    return problems


# SYNTHETIC PACKAGES

def package(folder, files):
    root = folder / "pkg"
    for layer_name in LAYERS:
        (root / layer_name).mkdir(parents=True)
        (root / layer_name / "__init__.py").write_text("")
    (root / "__init__.py").write_text("")
    for name, text in files.items():
        (root / name).write_text(text)
    return root


CLEAN = {
    "core/kit.py": "import math\n",
    "core/netlist.py": "from pkg.core import kit\n",
    "cells/bit.py": "from pkg.core.netlist import write\nfrom . import column\n",
    "cells/column.py": "import pkg.core.kit\n",
    "views/lef.py": "from ..cells import bit\n",
    "cli.py": "from pkg.views import lef\nfrom pkg import core\n",
}


def test_clean_package_passes(tmp_path):
    assert check(package(tmp_path, CLEAN), "pkg") == []


@pytest.mark.parametrize("statement", [
    "from pkg.views import lef",
    "from pkg.views.lef import write",
    "import pkg.views.lef",
    "from ..views import lef",
])
def test_import_of_a_later_layer_fails(tmp_path, statement):
    files = dict(CLEAN, **{"study/sizing.py": f"{statement}\n"})
    assert check(package(tmp_path, files), "pkg") == [
        "pkg.study.sizing imports pkg.views.lef (line 1), a later layer"]


def test_two_modules_importing_each_other_fail(tmp_path):
    files = dict(CLEAN, **{"study/sizing.py": "from pkg.study import verify\n",
                           "study/verify.py": "import math\n\nfrom pkg.study import sizing\n"})
    assert check(package(tmp_path, files), "pkg") == [
        "import cycle between pkg.study.sizing, pkg.study.verify: pkg.study.sizing imports "
        "pkg.study.verify (line 1); pkg.study.verify imports pkg.study.sizing (line 3)"]


def test_cycle_through_a_third_module_fails(tmp_path):
    files = dict(CLEAN, **{"study/a.py": "from pkg.study import b\n",
                           "study/b.py": "from pkg.study import c\n",
                           "study/c.py": "from pkg.study import a\n"})
    [problem] = check(package(tmp_path, files), "pkg")
    assert problem.startswith("import cycle between pkg.study.a, pkg.study.b, pkg.study.c")


def test_later_layer_imported_inside_a_function_fails(tmp_path):
    text = "def track():\n    from pkg.benches import disturb\n    return disturb\n"
    files = dict(CLEAN, **{"study/tracking.py": text, "benches/disturb.py": ""})
    assert check(package(tmp_path, files), "pkg") == [
        "pkg.study.tracking imports pkg.benches.disturb (line 2), a later layer"]


def test_garbled_module_fails_with_its_name(tmp_path):
    files = dict(CLEAN, **{"study/sizing.py": "def study(:\n    from pkg.views import lef\n"})
    root = package(tmp_path, files)
    with pytest.raises(LayerError, match=r"study/sizing\.py: not valid Python"):
        check(root, "pkg")


# JAMBIT

def test_jambit_imports_follow_the_layers_without_cycles():
    root = Path(jambit.__file__).parent
    assert len(modules(root, "jambit")) > 30
    assert check(root, "jambit") == []
