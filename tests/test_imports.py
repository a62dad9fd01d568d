"""The package's imports: every module loads, the subpackages keep their layers and no modules import each other
in a circle (function-level imports counted too)."""
import ast
import importlib
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "tilehop"

# lowest first: a subpackage imports only from those before it
LAYERS = [{"measure"}, {"sim"}, {"model"}, {"bench"}, {"study", "doc"}]
ALONE = {"cellgen"}


def modules(folder):
    """{dotted name below the package: path}, a subpackage's __init__ under the subpackage's own name."""
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        if parts:
            found[".".join(parts)] = path
    return found


def imported(name, path, known):
    """The package's modules that module `name` imports anywhere in its text. A name that is neither a known
    module nor a subpackage is returned as it stands, so that the layer check refuses it."""
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith("tilehop."):
                    found.add(alias.name.removeprefix("tilehop."))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package[:len(package) - node.level + 1]
                if node.module:
                    base = base + node.module.split(".")
            elif node.module == "tilehop" or (node.module or "").startswith("tilehop."):
                base = node.module.split(".")[1:]
            else:
                continue
            for alias in node.names:
                inner = ".".join(base + [alias.name])
                if inner in known:
                    found.add(inner)
                elif base:
                    found.add(".".join(base))
                else:
                    found.add(alias.name)
    return found - {name}


def graph(folder):
    """{module: set of the package's modules it imports}."""
    known = modules(folder)
    return {name: imported(name, path, known) for name, path in known.items()}


def circle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(m, path):
        state[m] = "open"
        for n in sorted(edges.get(m, ())):
            if state.get(n) == "open":
                return path[path.index(n):] + [n] if n in path else [m, n]
            if n not in state:
                found = visit(n, path + [n])
                if found:
                    return found
        state[m] = "done"
        return None

    for m in sorted(edges):
        if m not in state:
            found = visit(m, [m])
            if found:
                return found
    return None


def layer(subpackage):
    for rank, group in enumerate(LAYERS):
        if subpackage in group:
            return rank
    return None


def breaches(edges):
    """Every import that goes up or across the layers, or leaves or enters a subpackage that stands alone, as
    (importer, imported)."""
    out = []
    for name, targets in sorted(edges.items()):
        own = name.split(".")[0]
        if own not in ALONE and layer(own) is None:
            out.append((name, "(no layer)"))
        for target in sorted(targets):
            theirs = target.split(".")[0]
            if theirs == own:
                continue
            if own in ALONE or theirs in ALONE or layer(theirs) is None or layer(theirs) >= layer(own):
                out.append((name, target))
    return out


def test_no_import_circle():
    edges = graph(PACKAGE)
    assert len(edges) > 30
    assert circle(edges) is None


def test_subpackages_import_only_lower_layers():
    assert breaches(graph(PACKAGE)) == []


@pytest.mark.parametrize("name", sorted(modules(PACKAGE)))
def test_module_imports(name):
    importlib.import_module(f"tilehop.{name}")


def test_circle_finder_finds_one(tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "a.py").write_text("from tilehop.x import b\n")
    (tmp_path / "x" / "b.py").write_text("def f():\n    from tilehop.x.a import y\n")
    (tmp_path / "x" / "c.py").write_text("import tilehop.x.a\n")
    assert circle(graph(tmp_path)) in (["x.a", "x.b", "x.a"], ["x.b", "x.a", "x.b"])
    (tmp_path / "x" / "b.py").write_text("y = 1\n")
    assert circle(graph(tmp_path)) is None


def test_layer_check_finds_upward_and_unknown_imports(tmp_path):
    for sub in ("measure", "bench", "cellgen", "doc", "study"):
        (tmp_path / sub).mkdir()
        (tmp_path / sub / "__init__.py").write_text("")
    (tmp_path / "bench" / "b.py").write_text("from tilehop.measure import w\n")
    (tmp_path / "measure" / "w.py").write_text("x = 1\n")
    (tmp_path / "doc" / "d.py").write_text("from tilehop.bench import b\n")
    assert breaches(graph(tmp_path)) == []
    (tmp_path / "measure" / "w.py").write_text("def f():\n    from tilehop.bench.b import y\n")
    (tmp_path / "cellgen" / "u.py").write_text("from tilehop.measure import w\n")
    (tmp_path / "study" / "s.py").write_text("from tilehop.doc import d\n")
    (tmp_path / "doc" / "d.py").write_text("from .. import nothing\n")
    assert breaches(graph(tmp_path)) == [("cellgen.u", "measure.w"), ("doc.d", "nothing"), ("measure.w", "bench.b"),
                                         ("study.s", "doc.d")]


def test_unreadable_module_fails(tmp_path):
    (tmp_path / "measure").mkdir()
    (tmp_path / "measure" / "w.py").write_text("def f(:\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path)
