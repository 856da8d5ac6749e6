"""Every coordinate comes from obtrace/rules.py.  Outside it, the package may hold no float literal
but a tolerance, and no integer literal at all inside a shape constructor."""

import ast
from pathlib import Path

import pytest

PKG = Path(__file__).resolve().parents[1] / "obtrace"
TOLERANCE = 1e-6  # comparisons such as abs(a - b) > 1e-9
SHAPE_CALLS = {"Rect", "centred", "square", "rectangle", "Label"}


def _name(call):
    f = call.func
    return f.attr if isinstance(f, ast.Attribute) else getattr(f, "id", "")


def offending(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    in_shape = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and _name(node) in SHAPE_CALLS:
            for arg in list(node.args) + [k.value for k in node.keywords]:
                in_shape.update(id(n) for n in ast.walk(arg))
    # a 2 that halves or doubles a named size (w / 2, 2 * x) is not a coordinate
    halves = {id(n.right) for n in ast.walk(tree) if isinstance(n, ast.BinOp)
              and isinstance(n.op, (ast.Div, ast.Mult)) and getattr(n.right, "value", None) == 2}
    halves |= {id(n.left) for n in ast.walk(tree) if isinstance(n, ast.BinOp)
               and isinstance(n.op, ast.Mult) and getattr(n.left, "value", None) == 2}
    # list indices (shapes[0]) are not coordinates either
    halves |= {id(n.slice) for n in ast.walk(tree) if isinstance(n, ast.Subscript)}
    bad = []
    for node in ast.walk(tree):
        if not (isinstance(node, ast.Constant) and type(node.value) in (int, float)):
            continue
        if isinstance(node.value, float) and abs(node.value) > TOLERANCE:
            bad.append((node.lineno, node.value))
        elif isinstance(node.value, int) and id(node) in in_shape and id(node) not in halves:
            bad.append((node.lineno, node.value))
    return sorted(bad)


MODULES = sorted(p for p in PKG.rglob("*.py") if p.name != "rules.py")


@pytest.mark.parametrize("path", MODULES, ids=lambda p: str(p.relative_to(PKG.parent)))
def test_no_coordinate_literal_outside_rules(path):
    assert offending(path) == [], f"{path.name}: numbers belong in obtrace/rules.py"


def test_the_check_sees_a_planted_literal(tmp_path):
    planted = tmp_path / "route.py"
    planted.write_text("def f(x):\n    return x + 0.265\n\n\ndef g():\n    return Rect('li1', 0, 1, 3, 4)\n")
    assert offending(planted) == [(2, 0.265), (6, 0), (6, 1), (6, 3), (6, 4)]
