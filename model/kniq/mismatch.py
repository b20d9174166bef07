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
import zlib

import numpy as np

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


# ---------------------------------------------------------------------------------------------
# The same draw in more than one deck: offsets fixed a device, written as numbers
#
# agauss draws in the order in which ngspice expands the deck, so two decks that hold different
# parts of the IP would draw different offsets for the same device. Unique gives every instance
# below a named path its own copy of its subcircuit, with delvtrand written on each device line as
# a number drawn from the seed and the device's path alone (its hierarchical name, as ngspice
# spells it: xdut.xpfd.xff0.nm0). A deck that holds the whole IP and a deck that holds only its
# PFDs and pumps then carry the same offsets on the same devices. A subcircuit with no device
# below it (the kit cells' parasitic networks) is left shared.


def _joined(text):
    """The lines of a netlist with `+` continuations joined."""
    out = []
    for line in text.split("\n"):
        if line.lstrip().startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + line.lstrip()[1:].strip()
        else:
            out.append(line)
    return out


def parse_subckts(*texts):
    """{name (lower case): (header line, body lines)} of every .subckt in the texts. A subcircuit
    defined again in the same words is read once. Raises MismatchError on one defined twice in
    other words, or left open."""
    cells = {}
    for text in texts:
        name, head, body = None, None, None
        for line in _joined(text):
            words = line.split()
            key = words[0].lower() if words else ""
            if key == ".subckt":
                if name is not None:
                    raise MismatchError(f"subcircuit {words[1]} opens inside {name}")
                if len(words) < 2:
                    raise MismatchError(f"a .subckt line with no name: {line.strip()}")
                name, head, body = words[1].lower(), line, []
            elif key == ".ends":
                if name is None:
                    raise MismatchError(".ends outside a subcircuit")
                if name in cells and cells[name] != (head, body):
                    raise MismatchError(f"subcircuit {name} is defined twice, not alike")
                # the sign-off command's netlist repeats a kit cell once for each cell that uses
                # it, each copy the same: one stands
                cells.setdefault(name, (head, body))
                name = None
            elif name is not None:
                body.append(line)
        if name is not None:
            raise MismatchError(f"subcircuit {name} has no .ends")
    return cells


def _instance_cell(words):
    """The subcircuit named on an X line: its last word that is not a parameter."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 2:
        raise MismatchError(f"an instance line with no subcircuit: {' '.join(words)}")
    return names[-1]


def draw_v(seed, path, nfin):
    """The threshold offset (V) of the device at `path` (lower case) for `seed`: a normal draw of
    sigma 20 mV / sqrt(nfin), the same for the same seed and path in every deck."""
    if not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"a seed must be a non-negative integer, got {seed!r}")
    rng = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return float(sigma_v(nfin) * rng.standard_normal())


class Unique:
    """Subcircuit copies with fixed offsets for the instances below named paths (see above).

    u = Unique(cells, seed); name = u.cell("xdut", "kniq_ana") gives the name of kniq_ana's copy
    for the instance xdut; u.text() every copy's definition; u.draws {device path: offset V}.

    zero: device paths (lower case, as in u.draws) whose offset is written as 0 in place of the
    seed's draw; every other device keeps its draw, which depends on the seed and its own path
    alone. u.draws holds the 0 written there, and u.zeroed the paths that were met; a caller checks
    that every path it asked to zero was met (a path that names no device here zeroes nothing)."""

    def __init__(self, cells, seed, zero=()):
        self.cells, self.seed = cells, seed
        self.draws, self._defs, self._names, self._has = {}, [], {}, {}
        self.zero = frozenset(p.lower() for p in zero)
        self.zeroed = set()

    def _has_devices(self, cell):
        if cell not in self._has:
            if cell not in self.cells:
                raise MismatchError(f"no subcircuit {cell}")
            self._has[cell] = False
            found = False
            for line in self.cells[cell][1]:
                words = line.split()
                if not words:
                    continue
                if _DEVICE.match(line):
                    found = True
                elif words[0][0] in "xX" and self._has_devices(_instance_cell(words).lower()):
                    found = True
            self._has[cell] = found
        return self._has[cell]

    def cell(self, path, cell):
        """The subcircuit name to instantiate at `path` (lower case) for `cell`."""
        path, cell = path.lower(), cell.lower()
        if not self._has_devices(cell):
            return cell
        if path in self._names:
            if self._names[path][0] != cell:
                raise MismatchError(f"{path} is already a {self._names[path][0]}")
            return self._names[path][1]
        new = f"{cell}__u{len(self._names)}"
        self._names[path] = (cell, new)
        head, body = self.cells[cell]
        words = head.split()
        out = [" ".join([words[0], new] + words[2:])]
        for line in body:
            words = line.split()
            if not words:
                out.append(line)
                continue
            if _DEVICE.match(line):
                code, _, comment = line.partition("$")
                if re.search(r"\bdelvtrand\b", code, re.I):
                    raise MismatchError(f"{cell}: a device line already sets delvtrand: {line.strip()}")
                nfin = _NFIN.search(code)
                if not nfin:
                    raise MismatchError(f"{cell}: a device line has no nfin: {line.strip()}")
                key = f"{path}.{words[0].lower()}"
                value = draw_v(self.seed, key, float(nfin[1]))
                if key in self.zero:
                    value = 0.0
                    self.zeroed.add(key)
                self.draws[key] = value
                out.append(f"{code.rstrip()} delvtrand={value:.6e}" + (f" ${comment}" if comment else ""))
            elif words[0][0] in "xX":
                child = _instance_cell(words)
                name = self.cell(f"{path}.{words[0].lower()}", child)
                i = len(words) - 1 - words[::-1].index(child)
                out.append(" ".join(words[:i] + [name] + words[i + 1:]))
            else:
                out.append(line)
        out.append(f".ends {new}")
        self._defs.append("\n".join(out))
        return new

    def text(self):
        return "\n".join(self._defs) + "\n"
