"""Package layering"""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "dqslice"


def imports_of(path):
    """Sibling modules that a module imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
    return found


def cycles(graph):
    """Every module that can reach itself through the graph."""
    looped = []
    for start in graph:
        seen, stack = set(), list(graph[start])
        while stack:
            name = stack.pop()
            if name == start:
                looped.append(start)
                break
            if name not in seen:
                seen.add(name)
                stack.extend(graph.get(name, ()))
    return looped


def test_cycle_finder_sees_a_loop_and_a_chain():
    assert sorted(cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}})) == ["a", "b", "c"]
    assert cycles({"lane": {"blocks"}, "blocks": {"common"}, "common": set()}) == []


def test_package_imports_form_no_loop():
    graph = {path.stem: imports_of(path) for path in PACKAGE.glob("*.py")}
    assert cycles(graph) == []


def test_lane_sits_on_the_blocks_bench_and_the_characterisers_below_both():
    graph = {path.stem: imports_of(path) for path in PACKAGE.glob("*.py")}
    assert "blocks" in graph["lane"]
    for name in ("blocks", "pulses", "sampler", "strobe", "zq", "impedance"):
        assert "lane" not in graph[name], name
    for name in ("pulses", "sampler", "strobe", "zq", "impedance"):
        assert "blocks" not in graph[name], name
