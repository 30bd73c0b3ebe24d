#!/usr/bin/env python3
"""Merges the parallel fingers of each MOS device in an extracted netlist into one instance.

Magic writes every finger of a drawn MOS as a device of its own (the 64-unit replica follower
alone is 256 fingers of W=8u). Fingers that share drain/source (either way round), gate, bulk,
model and length are one device electrically: this writes them as one instance with the summed
W, the summed junction areas and perimeters, and ng = the number of fingers. Everything else
(capacitors, wiring capacitance) is copied as it is. ngspice then simulates the extracted netlist
with the schematic's device count or fewer. The kit's mismatch model scales its draw with
1/sqrt(W*L) of the instance, so one merged instance has the spread of the group's summed
current (one draw where the fingers had one each): the aggregate that the circuit sees.

    python3 layout/merge_fingers.py IN.spice OUT.spice

Exits non-zero on a line it cannot read (a MOS without w, l, ad, as, pd or ps).
"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
UNIT = {"": 1.0, "p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not m or m.group(2).lower() not in UNIT:
        raise ValueError(f"cannot read the value {text!r}")
    return float(m.group(1)) * UNIT[m.group(2).lower()]


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        m = MOS.match(line.strip())
        if not m:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = m.groups()
        params = dict(p.split("=", 1) for p in rest.split())
        for key in SUMMED + ("l",):
            if key not in params:
                raise ValueError(f"{name}: no {key}= in {line.strip()!r}")
        key = (model.lower(), params["l"], g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = dict(name=name, d=d, s=s, g=g, b=b, model=model, params=params,
                               sums={k: 0.0 for k in SUMMED}, ng=0)
            order.append(key)
            out.append(key)
        grp = groups[key]
        swapped = d != grp["d"]
        for k in SUMMED:
            src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(k, k) if swapped else k
            grp["sums"][k] += value(params[src])
        grp["ng"] += int(params.get("ng", "1"))
    text = []
    for item in out:
        if isinstance(item, tuple):
            grp = groups[item]
            params = dict(grp["params"])
            for k in SUMMED:
                params[k] = f"{grp['sums'][k]:.6g}"
            params["ng"] = str(grp["ng"])
            tail = " ".join(f"{k}={v}" for k, v in params.items())
            text.append(f"{grp['name']} {grp['d']} {grp['g']} {grp['s']} {grp['b']} {grp['model']} {tail}\n")
        else:
            text.append(item)
    return text, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-3], file=sys.stderr)
        return 2
    with open(argv[1]) as fh:
        lines = fh.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{argv[1]}: no subcircuit", file=sys.stderr)
        return 1
    text, n = merge(lines)
    with open(argv[2], "w") as fh:
        fh.writelines(text)
    print(f"{argv[2]}: {n} MOS devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
