import ast
from pathlib import Path

import pytest

from laveff import kit

PACKAGE = kit.ROOT / "laveff"


def module_name(path, package=PACKAGE):
    parts = list(path.relative_to(package.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(tree, known):
    """Modules of the package that tree imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in known}
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            for alias in node.names:
                full = f"{node.module}.{alias.name}"
                found.add(full if full in known else node.module)
    return found & known


def import_graph(package=PACKAGE):
    names = {path: module_name(path, package) for path in sorted(package.rglob("*.py"))}
    known = set(names.values())
    return {name: imported(ast.parse(path.read_text()), known) - {name} for path, name in names.items()}


def circles(graph):
    """Strongly connected groups of more than one module (Tarjan)."""
    order, low, stack, found = {}, {}, [], []

    def visit(name):
        order[name] = low[name] = len(order)
        stack.append(name)
        for other in sorted(graph.get(name, ())):
            if other not in order:
                visit(other)
                low[name] = min(low[name], low[other])
            elif other in stack:
                low[name] = min(low[name], order[other])
        if low[name] == order[name]:
            group = []
            while not group or group[-1] != name:
                group.append(stack.pop())
            if len(group) > 1:
                found.append(sorted(group))

    for name in sorted(graph):
        if name not in order:
            visit(name)
    return found


def test_no_module_of_the_package_imports_back_round_a_circle():
    assert circles(import_graph()) == []


def test_fit_records_are_read_below_cards_fit_and_tempco():
    graph = import_graph()
    assert graph["laveff.records"] & {"laveff.cards", "laveff.fit", "laveff.tempco"} == set()
    assert "laveff.cards" not in graph["laveff.fit"]


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, [["a", "b", "c"]]),
    ({"c": {"b"}, "b": {"a"}, "a": {"c"}}, [["a", "b", "c"]]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
    ({"a": {"b"}, "b": {"a"}, "c": {"d"}, "d": {"c"}}, [["a", "b"], ["c", "d"]]),
])
def test_circles_are_found_in_either_order(edges, expected):
    assert sorted(circles(edges)) == expected


def test_an_import_inside_a_function_counts(tmp_path):
    package = tmp_path / "laveff"
    package.mkdir()
    (package / "first.py").write_text("def late():\n    from laveff import second\n")
    (package / "second.py").write_text("from laveff.first import late\n")
    assert circles(import_graph(package)) == [["laveff.first", "laveff.second"]]


def test_a_garbled_module_fails(tmp_path):
    package = tmp_path / "laveff"
    package.mkdir()
    (package / "broken.py").write_text("def late(:\n")
    with pytest.raises(SyntaxError):
        import_graph(package)
