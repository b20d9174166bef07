"""Threshold mismatch for the fixed-seed benches: delvtrand on every transistor of a netlist.

The figure definitions ask for each transistor's threshold offset drawn from a normal
distribution of sigma 20 mV / sqrt(nfin), kit cells' transistors too. BSIM-CMG takes the offset as
the instance parameter delvtrand (a positive value lowers the threshold). Written on a device line
inside a subcircuit as `delvtrand={agauss(0, SIGMA, 1)}`, ngspice draws it anew for each instance
of the subcircuit, and `.option seed=N` (placed before any other seed line of the deck) repeats the
draw exactly.

with_mismatch(text) returns the netlist text with that parameter on every device line. Kit cells'
device lines end in `$x=... $y=...` comments: the parameter goes before the comment, where ngspice
reads it. A device line that already carries delvtrand, a device line continued on a `+` line, or a
device with no readable nfin is refused (MismatchError), never passed over.
"""

import math
import re

SIGMA_ONE_FIN_V = 0.020  # V: threshold sigma of a one-fin device (the figure definitions)

# An instance line of a kit transistor: name starting with N, four nodes, a kit device model.
_DEVICE = re.compile(r"^(N\S*)\s+(\S+\s+){4}([np]mos_(?:rvt|lvt|slvt|sram))\b", re.I)
_NFIN = re.compile(r"\bnfin\s*=\s*([0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)\b", re.I)


class MismatchError(ValueError):
    """A netlist that cannot be given mismatch as asked."""


def sigma_v(nfin):
    """Threshold sigma (V) of a device of nfin fins: 20 mV / sqrt(nfin)."""
    if not nfin > 0:
        raise MismatchError(f"nfin must be positive, got {nfin}")
    return SIGMA_ONE_FIN_V / math.sqrt(nfin)


def with_mismatch(text):
    """(netlist text with delvtrand on every device line, number of device lines changed)."""
    lines = text.split("\n")
    out = []
    count = 0
    for number, line in enumerate(lines):
        match = _DEVICE.match(line)
        if not match:
            out.append(line)
            continue
        code, _, comment = line.partition("$")
        if re.search(r"\bdelvtrand\b", code, re.I):
            raise MismatchError(f"line {number + 1} already sets delvtrand: {line.strip()}")
        if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            raise MismatchError(f"line {number + 1} continues on the next line: {line.strip()}")
        nfin = _NFIN.search(code)
        if not nfin:
            raise MismatchError(f"line {number + 1} has no nfin: {line.strip()}")
        sigma = sigma_v(float(nfin[1]))
        new = f"{code.rstrip()} delvtrand={{agauss(0, {sigma:.6g}, 1)}}"
        if comment:
            new += " $" + comment
        out.append(new)
        count += 1
    if count == 0:
        raise MismatchError("the netlist has no device line")
    return "\n".join(out), count
