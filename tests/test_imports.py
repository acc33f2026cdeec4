# ---------------------------------------------------------------------------
# test_imports.py  no import circles in the library
# ---------------------------------------------------------------------------
import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "vinebridge"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, modules):
    """Library modules that a file imports, at its top or inside a function."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in modules)
        elif isinstance(node, ast.ImportFrom):
            base = package.split(".")
            if node.level:
                base = base[:len(base) - node.level + 1]
            target = ".".join(base + ([node.module] if node.module else [])) \
                if node.level else node.module
            for alias in node.names:
                child = f"{target}.{alias.name}"
                if child in modules:
                    found.add(child)
                elif target in modules:
                    found.add(target)
    found.discard(name)
    return found


def graph():
    files = sorted(PACKAGE.rglob("*.py"))
    modules = {module_name(path) for path in files}
    return {module_name(path): imported(path, modules) for path in files}


def circles(edges):
    """Each module that can reach itself through the edges."""
    found = []
    for start in edges:
        seen, stack = set(), list(edges[start])
        while stack:
            name = stack.pop()
            if name == start:
                found.append(start)
                break
            if name not in seen:
                seen.add(name)
                stack.extend(edges.get(name, ()))
    return found


def test_the_finder_sees_a_circle_either_way():
    assert circles({"a": {"b"}, "b": {"a"}, "c": {"a"}}) == ["a", "b"]
    assert circles({"b": {"a"}, "a": {"b"}}) == ["b", "a"]
    assert circles({"a": {"b"}, "b": set()}) == []


def test_the_graph_reads_imports_inside_functions():
    edges = graph()
    assert "vinebridge.bridge.common" in edges["vinebridge.bridge.check"]
    assert "vinebridge.bridge.schematic" in edges["vinebridge.bridge.layout"]


def test_no_module_imports_itself_back():
    assert circles(graph()) == []
