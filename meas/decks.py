"""Circuit text shared by the command benches (benches/filter.py, benches/track.py).

cal_circuit: benches/cal.sp's circuit (the whole IP with the search logic acting) without its
title, includes, control block and .end, $ROOT resolved, and a list of substitutions applied,
each of which must match exactly once (a bench that no longer matches cal.sp fails).
cal_tran: cal.sp's own simulator lines for the transient (its `set` lines and its `tran` with
the stop time replaced), so that a bench that runs cal.sp's circuit steps it as cal.sp does
(trtol kept at 7, the largest step: cal.sp's comments).
tied_circuit: the IP with its code tied through its own buffer cells, half high, en high,
en_cal, strobe and clk low, the input's common mode at 0.40 V and a differential source
v(srcp) - v(srcn) = v(vd) (given as the source's value), the bench loads on both outputs.
"""

from __future__ import annotations

import os
import re

from meas.fc import MeasureError


def cal_circuit(root: str, subs: list[tuple[str, str]]) -> str:
    with open(os.path.join(root, "benches", "cal.sp")) as fh:
        deck = fh.read()
    body = deck.split("\n", 1)[1]                       # drop the title line
    body = re.sub(r"^\.include .*$", "", body, flags=re.M)
    body = body.replace("$ROOT", root)
    body = re.sub(r"^\.control.*?^\.endc", "", body, flags=re.M | re.S)
    body = body.replace(".end\n", "")
    for pat, rep in subs:
        body, n = re.subn(pat, rep, body, flags=re.M)
        if n != 1:
            raise MeasureError(f"benches/cal.sp: {pat!r} was not found once")
    return body


def cal_tran(root: str, tstop: str) -> str:
    with open(os.path.join(root, "benches", "cal.sp")) as fh:
        deck = fh.read()
    m = re.search(r"^\.control\n(.*?)^\.endc", deck, flags=re.M | re.S)
    if not m:
        raise MeasureError("benches/cal.sp: no control block")
    lines = m.group(1).splitlines()
    sets = [ln for ln in lines if ln.startswith("set ")]
    trans = [ln for ln in lines if ln.startswith("tran ")]
    if len(trans) != 1:
        raise MeasureError("benches/cal.sp: not one tran line in its control block")
    f = trans[0].split()
    if len(f) != 5 or f[2] != "$&tstop_c":
        raise MeasureError(f"benches/cal.sp: tran line {trans[0]!r} is not 'tran STEP $&tstop_c 0 MAX'")
    return "\n".join(sets + [f"tran {f[1]} {tstop} 0 {f[4]}"]) + "\n"


def tied_circuit(code: int, vdd: float, vdiff: str, extra: str = "") -> str:
    bits = "\n".join(f"Vc{i} code{i} 0 {vdd if code >> i & 1 else 0}" for i in range(7))
    return f"""
.param vicm=0.40
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Xib vddb ibias tb_ibias iset={{ibias}}
{extra}Vens ens 0 {{vdd}}
Xben en ens vddb 0 sg13g2_buf_1
Vclk clk 0 0
{bits}
Vhalf half 0 {{vdd}}
Vencal en_cal 0 0
Vstrobe strobe 0 0
Vcm cm 0 {{vicm}}
* the differential source: v(srcp) - v(srcn) = v(vd), so gain and noise are referred to the
* differential input
Vdiff vd 0 {vdiff}
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
Rsp srcp inp 10k
Rsn srcn inn 10k
Xip vdd 0 ibias en clk inp inn outp outn code6 code5 code4 code3 code2 code1 code0
+ half en_cal strobe cmp thetasf
Xlp outp 0 tb_load
Xln outn 0 tb_load
.options method=gear
"""
