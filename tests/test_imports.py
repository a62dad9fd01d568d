"""The package's modules import each other without a circle (function-level imports counted too)."""
import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "tilehop"


def graph(folder):
    """{module: set of tilehop modules it imports anywhere in its text}."""
    modules = {p.stem for p in folder.glob("*.py")}
    edges = {}
    for path in folder.glob("*.py"):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module:
                if node.module == "tilehop":
                    found |= {a.name for a in node.names if a.name in modules}
                elif node.module.startswith("tilehop."):
                    found.add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                found |= {a.name.split(".")[1] for a in node.names if a.name.startswith("tilehop.")}
        edges[path.stem] = found - {path.stem}
    return edges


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


def test_no_import_circle():
    assert circle(graph(PACKAGE)) is None


def test_circle_finder_finds_one(tmp_path):
    (tmp_path / "a.py").write_text("from tilehop import b\n")
    (tmp_path / "b.py").write_text("def f():\n    from tilehop.a import x\n")
    (tmp_path / "c.py").write_text("import tilehop.a\n")
    assert circle(graph(tmp_path)) in (["a", "b", "a"], ["b", "a", "b"])
    (tmp_path / "b.py").write_text("x = 1\n")
    assert circle(graph(tmp_path)) is None
