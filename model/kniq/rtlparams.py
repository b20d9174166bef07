"""The logic's constants, read from the RTL: rtl/kniq_pkg.sv and the pump-current table it
includes (rtl/kniq_icp_table.svh).

kniq_pkg.sv is the one place where the windows, waits, steps, dead bands and lock counts of the
logic are written; model/kniq/logic.py (the cycle-accurate mirror of kniq_ctrl) and the model's
cold start take them from here, so that the model runs the RTL's schedule.

Format read (kniq_pkg.sv's header states it): one ``localparam <type> Name = value;`` a line, with
type ``int unsigned``, ``int`` or ``bit``, value a decimal integer, a sized literal (``4'd3``,
``1'b0``, ``5'h1f``) or an arithmetic expression (+ - * / and parentheses, integer division) of
those and of earlier names. Any other ``localparam`` line must be one of the few known derived
ones (the packed table); anything else is an error, never skipped. The table include holds four
lines ``localparam logic [63:0] IcpTableRate<R> = {4'dB15, ..., 4'dB0};``, band 15 first.
"""

from __future__ import annotations

import ast
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PKG = ROOT / "rtl" / "kniq_pkg.sv"
TABLE = ROOT / "rtl" / "kniq_icp_table.svh"

_SCALAR = re.compile(
    r"^\s*localparam\s+(?:int\s+unsigned|int|bit)\s+([A-Za-z_]\w*)\s*=\s*([^;]+);\s*(?://.*)?$")
_TABLE = re.compile(
    r"^\s*localparam\s+logic\s*\[\s*63\s*:\s*0\s*\]\s+IcpTableRate([0-3])\s*=\s*\{([^}]*)\}\s*;"
    r"\s*(?://.*)?$")
_SIZED = re.compile(r"\b(\d+)'([dbhDBH])([0-9a-fA-F_]+)\b")
# localparam lines of kniq_pkg.sv that are derived from the others and not read here.
_DERIVED = ("IcpTable",)


class RtlParamError(ValueError):
    """A line of the package or the table that does not follow the format."""


def _sized_to_int(match: re.Match) -> str:
    width, base, digits = int(match.group(1)), match.group(2).lower(), match.group(3)
    value = int(digits.replace("_", ""), {"d": 10, "b": 2, "h": 16}[base])
    if value >= 1 << width:
        raise RtlParamError(f"literal {match.group(0)} does not fit {width} bits")
    return str(value)


def _evaluate(expr: str, names: dict[str, int], where: str) -> int:
    """Integer value of an expression of integers and earlier names (+ - * / and parentheses)."""
    text = _SIZED.sub(_sized_to_int, expr.strip())
    text = re.sub(r"\bkniq_pkg::", "", text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as exc:
        raise RtlParamError(f"{where}: cannot parse {expr!r}") from exc

    def ev(node: ast.AST) -> int:
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise RtlParamError(f"{where}: unknown name {node.id}")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -ev(node.operand)
        if isinstance(node, ast.BinOp):
            a, b = ev(node.left), ev(node.right)
            if isinstance(node.op, ast.Add):
                return a + b
            if isinstance(node.op, ast.Sub):
                return a - b
            if isinstance(node.op, ast.Mult):
                return a * b
            if isinstance(node.op, (ast.Div, ast.FloorDiv)):
                return int(a / b)
        raise RtlParamError(f"{where}: unsupported expression {expr!r}")

    return ev(tree)


@dataclass(frozen=True)
class RtlParams:
    """The constants of kniq_pkg.sv by name (attribute or item access) and the pump-current
    table's entries, ``icp_table[rate][band]``."""

    values: dict[str, int]
    icp_table: tuple[tuple[int, ...], ...] = field(default=())

    def __getattr__(self, name: str) -> int:
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(name) from None

    def __getitem__(self, name: str) -> int:
        return self.values[name]

    def __contains__(self, name: str) -> bool:
        return name in self.values


def parse_package(text: str, where: str = "kniq_pkg.sv") -> dict[str, int]:
    """Every scalar localparam of the package text, in order; raises on a malformed one."""
    names: dict[str, int] = {}
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("//", 1)[0]
        if "localparam" not in code:
            continue
        m = _SCALAR.match(line)
        if m:
            name, expr = m.group(1), m.group(2)
            if name in names:
                raise RtlParamError(f"{where}:{number}: {name} defined twice")
            names[name] = _evaluate(expr, names, f"{where}:{number}")
            continue
        if any(re.search(rf"\b{d}\b", code) for d in _DERIVED):
            continue
        raise RtlParamError(f"{where}:{number}: localparam line not in the format: {line.strip()}")
    if not names:
        raise RtlParamError(f"{where}: no localparam found")
    return names


def parse_table(text: str, where: str = "kniq_icp_table.svh") -> tuple[tuple[int, ...], ...]:
    """The four rows of the pump-current table, ``[rate][band]``; raises unless all four rows of
    sixteen 4-bit entries are there exactly once."""
    rows: dict[int, tuple[int, ...]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("//", 1)[0].strip()
        if not code:
            continue
        m = _TABLE.match(line)
        if not m:
            raise RtlParamError(f"{where}:{number}: line not in the table format: {line.strip()}")
        rate = int(m.group(1))
        items = [s.strip() for s in m.group(2).split(",")]
        if len(items) != 16:
            raise RtlParamError(f"{where}:{number}: {len(items)} entries, 16 expected")
        codes = []
        for item in items:
            lm = re.fullmatch(r"4'd(\d+)", item)
            if not lm or int(lm.group(1)) > 15:
                raise RtlParamError(f"{where}:{number}: entry {item!r} is not a 4-bit 4'dN")
            codes.append(int(lm.group(1)))
        if rate in rows:
            raise RtlParamError(f"{where}:{number}: rate {rate} given twice")
        rows[rate] = tuple(reversed(codes))  # written band 15 first
    if sorted(rows) != [0, 1, 2, 3]:
        raise RtlParamError(f"{where}: rates {sorted(rows)} found, 0 to 3 expected")
    return tuple(rows[r] for r in range(4))


def load(pkg: Path | str = PKG, table: Path | str = TABLE) -> RtlParams:
    """The logic's constants from the RTL files (missing files raise FileNotFoundError)."""
    pkg, table = Path(pkg), Path(table)
    values = parse_package(pkg.read_text(), pkg.name)
    rows = parse_table(table.read_text(), table.name)
    return RtlParams(values=values, icp_table=rows)
