"""Reader of one subcircuit of a SPICE netlist: its capacitors and its MOS devices.

The model bench reads the capacitances that sf_biquad's netlist holds (the schematic's or the
extracted one): cap_cmim units, counted by their size and the two nodes they join, and plain
capacitors (the extraction's wiring capacitance), summed by the two nodes they join. It also
finds the MOS devices that the bench simulates on their own (the follower, the feedback stack,
the unit sink), copied as the netlist holds them. A subcircuit that is missing, defined twice or
not closed, a capacitor or device line that cannot be read, or an element that is neither, fails
with NetlistError.

BiquadNetlist gives sf_biquad's node roles (per side: input, output O, node A) and the model's
capacitances of a half circuit in differential mode:
  Ca  = A to O;
  Cb  = O to every AC-ground node (supplies, bias nets) + 2 x (O to the other side's O) + load;
  CA0 = A to every AC-ground node + 2 x (A to the other side's A);
  Cio, Cia = the input to O and to A (wiring; the follower's own gate capacitance is measured);
  Cion = the other side's input to O (wiring; the neutraliser's own gate capacitance is measured);
a coupling to the other side's node of another role is not in the model (left_out).
The neutraliser of a side (design review R14) is a PMOS with its gate on the other side's input
and its drain and source on this side's output; a cell may have none (its set is then empty).
A PMOS gated by an input that is neither a follower (its drain or source on A) nor a neutraliser
fails with NetlistError.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

UNIT = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
        "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAP_UNIT_MODEL = "cap_cmim"


class NetlistError(ValueError):
    """The netlist cannot give what is asked of it."""


def value(text: str) -> float:
    """A SPICE number: 10u, 1.5e-15, 2f, 1meg, 3.3 (units after the scale letter ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*",
                     text.strip(), re.I)
    if not m:
        raise NetlistError(f"cannot read the number {text!r}")
    scale = UNIT[m.group(2).lower()] if m.group(2) else 1.0
    return float(m.group(1)) * scale


@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    line: str                       # the instance line as the netlist holds it

    @property
    def nodes(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[str]
    units: dict = field(default_factory=dict)     # (node_a, node_b) sorted, (w, l) -> count
    plain: dict = field(default_factory=dict)     # (node_a, node_b) sorted -> farads
    mos: list[Mos] = field(default_factory=list)

    def unit_count(self, a: str, b: str, w: float, l: float) -> int:
        """cap_cmim units of size w x l joining a and b."""
        return self.units.get(_pair(a, b), {}).get((round(w, 12), round(l, 12)), 0)

    def unit_sizes(self, a: str, b: str) -> dict:
        return dict(self.units.get(_pair(a, b), {}))

    def plain_cap(self, a: str, b: str) -> float:
        """Plain capacitance (farads) joining a and b."""
        return self.plain.get(_pair(a, b), 0.0)

    def plain_to(self, a: str, others) -> float:
        """Plain capacitance from a to any node of others."""
        return sum(self.plain_cap(a, o) for o in others if o != a)

    def nodes(self) -> set[str]:
        out = set()
        for pair in list(self.units) + list(self.plain):
            out.update(pair)
        for m in self.mos:
            out.update(m.nodes)
        return out

    def devices(self, model: str | None = None, **terminals) -> list[Mos]:
        """MOS devices with the given terminals (d, g, s, b); d and s match either way round."""
        out = []
        for m in self.mos:
            if model and m.model != model:
                continue
            ok = True
            for key, node in terminals.items():
                if key in ("d", "s"):
                    ok &= node in (m.d, m.s)
                else:
                    ok &= getattr(m, key) == node
            if ok:
                out.append(m)
        return out


def _pair(a: str, b: str) -> tuple[str, str]:
    return tuple(sorted((a.lower(), b.lower())))


def _logical_lines(text: str) -> list[str]:
    """Continuation lines joined, comments (whole-line '*', inline '$' or ';') dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0][1:].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read_subckt(text: str, name: str) -> Subckt:
    """The subcircuit NAME of a netlist, with its capacitors and MOS devices read."""
    lines = _logical_lines(text)
    found: list[Subckt] = []
    i = 0
    while i < len(lines):
        tok = lines[i].split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            ports = [p.lower() for p in tok[2:] if "=" not in p]
            body = []
            i += 1
            while i < len(lines) and lines[i].split()[0].lower() != ".ends":
                if lines[i].split()[0].lower() == ".subckt":
                    raise NetlistError(f"subcircuit {name} holds another subcircuit")
                body.append(lines[i])
                i += 1
            if i == len(lines):
                raise NetlistError(f"subcircuit {name} is not closed by .ends")
            found.append(Subckt(name.lower(), ports, body))
        i += 1
    if len(found) != 1:
        raise NetlistError(f"subcircuit {name} is defined {len(found)} times, not once")
    sub = found[0]
    for line in sub.lines:
        _read_element(sub, line)
    return sub


def _params(tokens: list[str]) -> dict[str, str]:
    out = {}
    for t in tokens:
        k, _, v = t.partition("=")
        out[k.lower()] = v
    return out


def _read_element(sub: Subckt, line: str) -> None:
    tok = line.split()
    kind = tok[0][0].lower()
    if kind == "c":
        if len(tok) < 4:
            raise NetlistError(f"capacitor line without a value: {line!r}")
        val = tok[3].split("=", 1)[1] if tok[3].lower().startswith("c=") else tok[3]
        pair = _pair(tok[1], tok[2])
        sub.plain[pair] = sub.plain.get(pair, 0.0) + value(val)
    elif kind == "x":
        words = [t for t in tok[1:] if "=" not in t]
        if not words:
            raise NetlistError(f"instance without a model: {line!r}")
        model = words[-1].lower()
        params = _params([t for t in tok[1:] if "=" in t])
        if model == CAP_UNIT_MODEL:
            if len(words) != 3 or "w" not in params or "l" not in params:
                raise NetlistError(f"cap_cmim line without two nodes, w and l: {line!r}")
            if "m" in params or "mult" in params:
                raise NetlistError(f"cap_cmim with a multiplier is not read: {line!r}")
            key = (round(value(params["w"]), 12), round(value(params["l"]), 12))
            pair = _pair(words[0], words[1])
            sizes = sub.units.setdefault(pair, {})
            sizes[key] = sizes.get(key, 0) + 1
        elif model in MOS_MODELS:
            if len(words) != 5:
                raise NetlistError(f"MOS line without four nodes: {line!r}")
            if "m" in params:
                raise NetlistError(f"MOS with m= is not read: {line!r}")
            d, g, s, b = (w.lower() for w in words[:4])
            sub.mos.append(Mos(tok[0].lower(), d, g, s, b, model, line))
        else:
            raise NetlistError(f"an instance of {model!r} is not read here: {line!r}")
    else:
        raise NetlistError(f"an element this reader does not know: {line!r}")


class BiquadNetlist:
    """sf_biquad as a netlist holds it: the devices and capacitances of each half circuit."""

    SIDES = {"p": dict(i="inp", o="outp", a="ap"), "n": dict(i="inn", o="outn", a="an")}
    PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "nbias"]

    def __init__(self, text: str, name: str = "sf_biquad"):
        self.sub = read_subckt(text, name)
        if self.sub.ports != self.PORTS:
            raise NetlistError(f"{name}'s ports are {self.sub.ports}, not {self.PORTS}")
        self.sets = {}
        for s, t in self.SIDES.items():
            u = self.SIDES["n" if s == "p" else "p"]
            m1 = self.sub.devices("sg13_lv_pmos", g=t["i"], d=t["a"])
            m2 = self.sub.devices("sg13_lv_nmos", g=t["a"])
            sink = self.sub.devices("sg13_lv_nmos", g="nbias", d=t["a"])
            top = [m for m in m2 if t["o"] in (m.d, m.s)]
            if not m1 or not m2 or len(sink) != 1 or not top:
                raise NetlistError(f"side {s}: follower, feedback stack or sink at A not found "
                                   f"({len(m1)}, {len(m2)}, {len(sink)}, {len(top)})")
            neut = [m for m in self.sub.devices("sg13_lv_pmos", g=u["i"])
                    if m.d == t["o"] and m.s == t["o"]]
            self.sets[s] = dict(m1=m1, m2=m2, sink=sink, neut=neut)
        known = {id(m) for st in self.sets.values() for m in st["m1"] + st["neut"]}
        for m in self.sub.mos:
            if m.model == "sg13_lv_pmos" and m.g in ("inp", "inn") and id(m) not in known:
                raise NetlistError(f"{m.name}: a PMOS gated by {m.g} that is neither a follower "
                                   f"nor a neutraliser: {m.line!r}")
        # nodes that carry the signal: inputs, outputs, A, and the feedback stacks' inner nodes
        self.signal = {"inp", "inn", "outp", "outn", "ap", "an"}
        for s in self.SIDES:
            for m in self.sets[s]["m2"]:
                self.signal.update(n for n in (m.d, m.s) if n != "vss")
        self.ground = self.sub.nodes() - self.signal      # supplies and bias nets: AC ground

    def external(self, devs) -> list[str]:
        """Nodes of a device set that a port or another device of the cell also uses."""
        mine = {id(m) for m in devs}
        used = set()
        for m in devs:
            used.update(m.nodes)
        return sorted(n for n in used if n in self.sub.ports
                      or any(n in m.nodes for m in self.sub.mos if id(m) not in mine))

    def wrapper(self, name: str, devs) -> tuple[str, list[str]]:
        """A subcircuit of the devices as the netlist holds them; its ports are their external nodes."""
        ext = self.external(devs)
        body = "\n".join(m.line for m in devs)
        return f".subckt {name} {' '.join(ext)}\n{body}\n.ends {name}\n", ext

    def unit_sizes(self) -> list:
        sizes = set()
        for pair_sizes in self.sub.units.values():
            sizes.update(pair_sizes)
        return sorted(sizes)

    def caps(self, side: str, unit: dict, c_load: float) -> dict:
        """Ca, Cb, CA0, Cio, Cia, Cion and left_out of one side (farads); unit: (w, l) -> farads."""
        t = self.SIDES[side]
        u = self.SIDES["n" if side == "p" else "p"]
        sub = self.sub

        def between(a, b):
            c = sub.plain_cap(a, b)
            for size, count in sub.unit_sizes(a, b).items():
                if size not in unit:
                    raise NetlistError(f"no value for the cap_cmim unit {size}")
                c += count * unit[size]
            return c

        def to_ground(a):
            return sum(between(a, g) for g in self.ground)

        return dict(
            Ca=between(t["a"], t["o"]),
            Cb=to_ground(t["o"]) + 2 * between(t["o"], u["o"]) + c_load,
            CA0=to_ground(t["a"]) + 2 * between(t["a"], u["a"]),
            Cio=between(t["i"], t["o"]),
            Cia=between(t["i"], t["a"]),
            Cion=between(u["i"], t["o"]),
            left_out=between(t["a"], u["o"]) + between(t["i"], u["a"]),
        )
