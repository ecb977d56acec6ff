#-----------------------------------------------------------------------------------------------
# values.py               element values read from a SPICE subcircuit's parameters
#-----------------------------------------------------------------------------------------------
from __future__ import annotations

import ast
import math
import operator
import re
from pathlib import Path
from typing import Dict, List, Mapping, Optional


class ModelError(Exception):
    """The model cannot run on its input; the message says why."""


# SPICE scale suffixes; "meg" before "m"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)"
                    r"(meg|[tgkmunpfa])?([A-Za-z]*)", re.I)
BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
          ast.Div: operator.truediv, ast.Pow: operator.pow}
FUNCS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs}
CONSTS = {"pi": math.pi}


def spice_number(text: str) -> float:
    """One SPICE number with an optional scale suffix and unit letters: 12.857u, 2f, 15g, 40uF."""
    m = NUMBER.fullmatch(text.strip())
    if not m:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def _python(expr: str) -> str:
    """A SPICE expression in Python syntax: numbers with suffixes become plain floats."""
    def one(m):
        return repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0))
    return NUMBER.sub(one, expr.strip().strip("{}'\"").replace("**", "^").replace("^", "**"))


def evaluate(expr: str, names: Mapping[str, float]) -> float:
    """Value of a SPICE parameter expression, from numbers, + - * / ** and known names only."""
    try:
        tree = ast.parse(_python(expr), mode="eval")
    except SyntaxError:
        raise ModelError(f"cannot parse the expression {expr!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = walk(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key in names:
                return names[key]
            if key in CONSTS:
                return CONSTS[key]
            raise ModelError(f"unknown name {node.id!r} in {expr!r}")
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCS and len(node.args) == 1):
            return FUNCS[node.func.id.lower()](walk(node.args[0]))
        raise ModelError(f"unsupported term in {expr!r}")

    try:
        value = walk(tree)
    except (ZeroDivisionError, OverflowError, ValueError) as e:
        raise ModelError(f"cannot evaluate {expr!r}: {e}") from None
    if not math.isfinite(value):
        raise ModelError(f"{expr!r} is not a finite number")
    return value


def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined and '$' or ';' comments cut."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise ModelError("a continuation line opens the file")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def subckt_lines(text: str, name: str) -> Optional[List[str]]:
    """The logical lines of subcircuit `name` in SPICE text, from its .subckt line to its .ends line
    (or the text's end); None when the text holds no such subcircuit."""
    out = None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if out is None:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                out = [line]
        else:
            out.append(line)
            if head == ".ends":
                break
    return out


def subckt_params(path: Path, name: str) -> Dict[str, float]:
    """Every parameter of subcircuit `name` in file `path`: its .subckt line's defaults, then its
    .param lines in order, each evaluated with those before it.  Names are lower case."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} does not exist")
    lines = subckt_lines(path.read_text(), name)
    if lines is None:
        raise ModelError(f"{path.name} holds no subcircuit {name}")
    params = {}
    for key, value in ASSIGN.findall(lines[0]):
        params[key.lower()] = evaluate(value, params)
    for line in lines[1:]:
        if line.split()[0].lower() == ".param":
            assigns = ASSIGN.findall(line)
            if not assigns:
                raise ModelError(f"{path.name}: unparsed line {line!r}")
            for key, value in assigns:
                params[key.lower()] = evaluate(value, params)
    return params
