"""model bench (command): the Verilog-A model of sf_biquad against the transistor biquad.

At the corner it is run at, block runs give the model's parameters (every one an ngspice deck of
its own through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR, one thread):
  dac      cs_dac7 with bias, ibias = {ibias} pushed in by the bench mirror, en high: I_F (the
           current of the DAC's nbias diode XMnb) at each code used, done high; I_u and N0 of
           I_F = I_u*(N0 + code + done/2) by least squares over them.
  op       sf_biquad (the netlist's: extracted once drawn) fed by cs_dac7 and bias at the
           reference code, loaded as below, inputs at V_ICM = 0.40 V: the node voltages.
  devices  the follower M1, the feedback stack M2 and the unit sink at A of each side, copied
           from the netlist as it holds them (and the neutraliser of each side, design review
           R14, where the cell has one), each alone with its terminals held at the op's
           voltages: their currents I1, I2 (k1 = I1/I_F, k2 = I2/I_F); a gate sweep of M1 and
           of M2, whose n_eff = I/(U_T*dI/dV_G) over the currents of codes 0..127 gives n and
           I_spec of the moderate-inversion law; at 100 kHz, M1's gate capacitance to O (Cgs1)
           and to A (Cgd1), the neutraliser's gate capacitance to O (Cn: its drain, source and
           well are all O), the sink's conductance at A (gA); the value of one cap_cmim unit of
           each size the cell uses and of the bench load (0.5 pF cap_cmim and a next-stage gate,
           as benches/fixture.spice's tb_load) at the output's voltage. Corner-aware: the
           header's cap corner sets the units.
  netlist  the capacitors that sf_biquad's netlist holds, by the nodes they join: Ca (A to O),
           Cb (O to ground in differential mode: to AC-ground nodes, twice the O-O' coupling,
           and the load), CA0 (A to AC-ground nodes and twice the A-A' coupling); the wiring
           capacitance from the input to O and A adds to Cgs1 and Cgd1, and from the other
           side's input to O to Cn. Sides p and n are averaged (each printed).
Then the model (build/model/thetasf_biquad.osdi, `make model`) and the transistor biquad
(sf_biquad fed by cs_dac7 and bias, the code through the DAC, done high, 10 kOhm per input side,
tb_load on each output) run .ac at codes 0, 48, 64 and 127. The -3 dB point of each comes from
meas/fc.py's fit of the complex gain (outp - outn)/(inp - inn) at 20..200 kHz (the cal bench's
tones). Prints fc_err_pct = worst |model - transistor| / transistor over the codes, the per-code
cut-offs and the parameters.

At tt also: the code that puts the model nearest 100 kHz at 27 C (all 128 codes on the model),
frozen; the block runs again at 0 .. 70 C (tt process, ibias held at the corner's 100 nA, the
frozen code as the reference code, 27 C too); the model at each temperature; drift_pct = the
largest |fc(T) - fc(27 C)| / fc(27 C) over the sweep. Likewise for a calibration at 0 C and at
70 C (design review R18): the model's code nearest 100 kHz at that temperature, frozen, over the
same sweep: drift_cal0_pct, drift_cal70_pct (largest change against the calibration's own
temperature) and drift_cal0_end_pct, drift_cal70_end_pct (signed, at the range's other end).

At tt also the track mode (issue 13; meas/track.py): from each calibration's code (0, 27 and
70 C) the temperature steps by 1 C up to 70 C, down to 0 C and up again to the calibration's,
and at each step the logic's updates run on the model until one holds (the dead band: a trial
at code + 1, then at code; the comparator's decision is the calibration's own criterion, the
model's cut-off against 100 kHz, see meas/track.py); the filter runs at the held code + 1/2.
Between two drift temperatures the model runs on parameters linear between their block runs'.
Prints the held code at each drift temperature, rising and falling, for each calibration
(track_calC_code_up_tT, track_calC_code_down_tT), track_calC_pct, the cut-off's range
(track_fc_min_khz, track_fc_max_khz), the most updates a step took (track_updates_max) and
track_drift_pct = the largest |fc - 100 kHz| / 100 kHz over the three sweeps.

Writes into $SIGNOFF_DIR: model_ac.csv and tran_ac.csv (|H| in dB at each code, 1 kHz..1 MHz),
and at tt model_codes.csv (the model's cut-off at every code, 27 C), model_drift.csv (the
model's cut-off over temperature at the frozen code, at the codes of 0 and 70 C, and with the
track mode: the held code and its cut-off, rising and falling, after each calibration),
model_track.csv (the same track columns at every 1 C step) and model_track_codes.csv (the
model's cut-off at each temperature and code that the track mode ran). Exits non-zero when a
run fails, a figure cannot be read or an update asks for a code the model did not run.
"""

from __future__ import annotations

import csv
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import acfc, rawfile, spice  # noqa: E402
from meas import model_params as mp  # noqa: E402
from meas import track  # noqa: E402
from meas.netlist import BiquadNetlist as Cell  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
OSDI = os.path.join(ROOT, "build", "model", "thetasf_biquad.osdi")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")

CODES = (0, 48, 64, 127)      # the codes compared
DONE = 1                      # done high: the half-unit cell on, as after calibration
REF_CODE = 64                 # the op at which the code-independent parameters are taken
VICM = 0.40                   # input common mode (sf_biquad's header)
F_AC = 100e3                  # frequency of the capacitance and conductance readings
DRIFT_TEMPS = (0, 10, 20, 27, 40, 50, 60, 70)
DRIFT_CAL_TEMPS = (0, 70)       # the calibrations at the range's ends (design review R18)
DRIFT_MARGIN = 4                # codes run beyond the calibrations' codes at each drift temperature
TRACK_CAL_TEMPS = (0, 27, 70)   # the track mode's sweeps start from a calibration at each
TRACK_STEP = 1                  # C a step of the track mode's sweeps (updates settle at each)
TRACK_MARGIN = 2                # codes run beyond the nearest ones at a step between those
F_TARGET = 100e3


# ------------------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------------------

def ngspice(name: str, text: str) -> str:
    return spice.run(RUN, name, text, timeout=1800)


def echoed(out: str, keys) -> dict:
    """Each 'key = number' line, printed exactly once."""
    vals = {}
    for key in keys:
        m = re.findall(rf"^{re.escape(key)} = (\S+)\s*$", out, re.M)
        if len(m) != 1:
            raise RuntimeError(f"the run printed {key} {len(m)} times, not once")
        vals[key] = float(m[0])
    return vals


def header_at(temp: float) -> str:
    """The corner's header, at another temperature (tt only: process and ibias unchanged)."""
    if temp == TEMP:
        return HEADER
    with open(HEADER) as fh:
        text = fh.read()
    new, n = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M | re.I)
    if n != 1:
        raise RuntimeError(f"the header holds {n} .temp lines, not one")
    path = os.path.join(RUN, f"header_t{temp:g}.spice")
    with open(path, "w") as fh:
        fh.write(new)
    return path


def bits(code: int, done: int) -> dict:
    out = {f"vc{i}": VDD * (code >> i & 1) for i in range(7)}
    out["vdone"] = VDD * done
    return out


def alter_code(code: int, done: int) -> str:
    return "".join(f"alter {k} dc = {v:g}\n" for k, v in bits(code, done).items())


def dac_lines() -> str:
    """bias and cs_dac7, ibias from the bench mirror, en high, en_cal low; code sources."""
    src = "".join(f"V{k[1:]} {k[1:]} 0 dc 0\n" for k in bits(0, 0))
    return f"""Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Xib vddb ibias tb_ibias iset={{ibias}}
Ven en 0 {{vdd}}
Vencal encal 0 0
Xbias vdd 0 ibias en encal vref bias
{src}Xdac vdd 0 ibias en c6 c5 c4 c3 c2 c1 c0 done nbias cs_dac7
"""


SOURCE = f"""* differential source: v(srcp) - v(srcn) = v(vd), 10 kOhm per side into the inputs
Vdiff vd 0 dc 0 ac 1
Vcm cm 0 {VICM}
Ep srcp cm vd 0 0.5
En srcn cm vd 0 -0.5
Rsp srcp inp 10k
Rsn srcn inn 10k
"""


# ------------------------------------------------------------------------------------------
# block runs
# ------------------------------------------------------------------------------------------

def dac_run(tag: str, header: str, codes) -> dict:
    """I_F (the DAC's nbias diode current) at each code, done high."""
    ctl = ""
    for c in codes:
        ctl += (alter_code(c, DONE) + f"op\nlet if_c{c} = @n.xdac.xmnb.nsg13_lv_nmos[ids]\n"
                f"echo \"if_c{c} = $&if_c{c}\"\n")
    deck = (f"* model bench: cs_dac7 with bias\n.include {header}\n.include {NETLIST}\n"
            f".include {FIXTURE}\n{dac_lines()}.control\nset num_threads=1\n{ctl}.endc\n.end\n")
    out = ngspice(f"dac_{tag}", deck)
    vals = echoed(out, [f"if_c{c}" for c in codes])
    return {c: abs(vals[f"if_c{c}"]) for c in codes}


def op_run(tag: str, header: str, cell: Cell, code: int) -> dict:
    """Node voltages of sf_biquad at its operating point (fed by the DAC at code, loaded)."""
    nodes = set()
    for s in cell.sets.values():
        for key in ("m1", "m2", "sink", "neut"):
            if s[key]:
                nodes.update(cell.external(s[key]))
    nodes.discard("vss")
    probes = {n: (n if n in cell.sub.ports else f"xdut.{n}") for n in sorted(nodes)}
    ctl = alter_code(code, DONE) + "op\n"
    for n, p in probes.items():
        ctl += f"let v_{n} = v({p})\necho \"v_{n} = $&v_{n}\"\n"
    deck = (f"* model bench: sf_biquad's operating point\n.include {header}\n.include {NETLIST}\n"
            f".include {FIXTURE}\n{dac_lines()}{SOURCE}"
            "Xdut vdd 0 inp inn outp outn nbias sf_biquad\n"
            "Xlp outp 0 tb_load\nXln outn 0 tb_load\n"
            f".control\nset num_threads=1\n{ctl}.endc\n.end\n")
    out = ngspice(f"op_{tag}", deck)
    vals = echoed(out, [f"v_{n}" for n in probes])
    v = {n: vals[f"v_{n}"] for n in probes}
    v["vss"] = 0.0
    return v


def device_run(tag: str, header: str, cell: Cell, v: dict, i_range: dict, ut: float) -> dict:
    """The devices alone at the op's voltages; the capacitance readings (see the module text)."""
    parts, ctl_op, ctl_ac, keys = [], "", "", []
    w = 2 * np.pi * F_AC

    def hold(prefix, ext, ac=None):
        """A source per external node at its op voltage; returns the bench node names."""
        names = {}
        for n in ext:
            if n == "vss":
                names[n] = "0"
                continue
            node = f"{prefix}_{n}"
            acv = " ac 1" if n == ac else ""
            parts.append(f"V{prefix}_{n} {node} 0 dc {v[n]:.9g}{acv}\n")
            names[n] = node
        return names

    for s, t in Cell.SIDES.items():
        other = Cell.SIDES["n" if s == "p" else "p"]
        for key in ("m1", "m2", "sink", "neut"):
            if not cell.sets[s][key]:             # a cell without neutralisers: Cn is 0
                continue
            sub, ext = cell.wrapper(f"{key}{s}_dev", cell.sets[s][key])
            parts.append(sub)
            gate = {"m1": t["i"], "m2": t["a"], "sink": None, "neut": other["i"]}[key]
            acn = gate if key != "sink" else t["a"]          # AC on the gate (sink: on A)
            names = hold(f"{key}{s}", ext, ac=acn)
            parts.append(f"X{key}{s} {' '.join(names[n] for n in ext)} {key}{s}_dev\n")
        # the op currents, and readings at 100 kHz (each device in a circuit of its own, so
        # every AC source is on): i(V) is the current that enters a holding source from the circuit
        for name, expr, kind in (
                (f"i1_{s}", f"i(vm1{s}_{t['a']})", "op"),             # M1's drain current into A
                (f"i2_{s}", f"-i(vm2{s}_{t['o']})", "op"),            # M2's current from O
                (f"cgo_{s}", f"imag(i(vm1{s}_{t['o']}))/{w:.9g}", "ac"),   # M1's gate to O (and well)
                (f"cga_{s}", f"imag(i(vm1{s}_{t['a']}))/{w:.9g}", "ac"),   # M1's gate to A
                (f"ga_{s}", f"-real(i(vsink{s}_{t['a']}))", "ac"),         # the sink's conductance at A
                (f"cn_{s}", f"imag(i(vneut{s}_{t['o']}))/{w:.9g}", "ac")):  # the neutraliser's gate to O
            if name.startswith("cn_") and not cell.sets[s]["neut"]:
                continue
            keys.append(name)
            line = f"let {name} = {expr}\necho \"{name} = $&{name}\"\n"
            if kind == "op":
                ctl_op += line
            else:
                ctl_ac += line
    # the capacitor units and the load, each on a source of its own
    v_out = 0.5 * (v["outp"] + v["outn"])
    for k, (wu, lu) in enumerate(sorted(cell.unit_sizes())):
        parts.append(f"Vcu{k} cu{k} 0 dc 0 ac 1\nXcu{k} cu{k} 0 cap_cmim w={wu:.6g} l={lu:.6g}\n")
        keys.append(f"cu{k}")
        ctl_ac += f"let cu{k} = -imag(i(vcu{k}))/{w:.9g}\necho \"cu{k} = $&cu{k}\"\n"
    parts.append(f"Vcl cl 0 dc {v_out:.9g} ac 1\nXcl cl 0 tb_load\n")
    keys.append("cl")
    ctl_ac += f"let cl = -imag(i(vcl))/{w:.9g}\necho \"cl = $&cl\"\n"
    # gate sweeps: M1 (inp) and M2 (A) of each side, +-0.15 V around the op, 0.5 mV steps
    ctl_dc = ""
    for s, t in Cell.SIDES.items():
        for key, gate, meas_node in (("m1", t["i"], t["a"]), ("m2", t["a"], t["o"])):
            v0 = v[gate]
            ctl_dc += (f"dc v{key}{s}_{gate} {v0 - 0.15:.6f} {v0 + 0.15:.6f} 0.0005\n"
                       f"write sweep_{tag}_{key}{s}.raw i(v{key}{s}_{meas_node})\n")
    deck = (f"* model bench: sf_biquad's devices alone at the op\n.include {header}\n"
            f".include {FIXTURE}\n{''.join(parts)}"
            f".control\nset num_threads=1\nop\n{ctl_op}ac lin 1 {F_AC:g} {F_AC:g}\n{ctl_ac}{ctl_dc}"
            ".endc\n.end\n")
    out = ngspice(f"devices_{tag}", deck)
    r = echoed(out, keys)
    bad = [k for k in keys if not r[k] > 0]
    if bad:
        raise RuntimeError(f"devices run: {bad} not positive: {[r[k] for k in bad]}")
    res = dict(r)
    for s in Cell.SIDES:
        res.setdefault(f"cn_{s}", 0.0)
    res["units"] = {size: r[f"cu{k}"] for k, size in enumerate(sorted(cell.unit_sizes()))}
    # slope factors from the sweeps: n and I_spec over the currents of codes 0..127
    for s, t in Cell.SIDES.items():
        for key, gate in (("m1", t["i"]), ("m2", t["a"])):
            plot = rawfile.read(os.path.join(RUN, f"sweep_{tag}_{key}{s}.raw"))[0]
            vg = np.real(plot["v(v-sweep)"])
            names = [n for n in plot.names if n.startswith("i(")]
            if len(names) != 1:
                raise RuntimeError(f"sweep {key}{s}: {plot.names}")
            i, n_eff = mp.slope_factor(vg, np.real(plot[names[0]]), ut)
            lo, hi = i_range[key]
            sel = (i >= lo) & (i <= hi)
            if i.min() > lo or i.max() < hi:
                raise RuntimeError(f"sweep {key}{s} covers {i.min():.3g}..{i.max():.3g} A, "
                                   f"not {lo:.3g}..{hi:.3g} A")
            n, i_spec, resid = mp.fit_inversion(i[sel], n_eff[sel])
            res[f"n_{key}{s}"], res[f"is_{key}{s}"], res[f"fit_{key}{s}"] = n, i_spec, resid
    return res


def params_at(tag: str, temp: float, cell: Cell, ref_code: int, law_codes) -> dict:
    """The model's parameters from block runs at temp (the corner's process and supply)."""
    header = header_at(temp)
    ut = mp.thermal_voltage(temp)
    codes = sorted(set(law_codes) | {ref_code})
    i_f = dac_run(tag, header, codes)
    i_u, n0, law_resid = mp.dac_law(codes, [DONE] * len(codes), [i_f[c] for c in codes])
    v = op_run(tag, header, cell, ref_code)
    # the sweeps' current range: codes 0..127 through the law, 15 % beyond each end (k ~ 1)
    rng = (0.85 * i_u * (n0 + DONE / 2), 1.15 * i_u * (n0 + 127 + DONE / 2))
    d = device_run(tag, header, cell, v, {"m1": rng, "m2": rng}, ut)
    p = dict(I_u=i_u, N0=n0, law_resid=law_resid, i_f=i_f, v=v)
    side = {}
    for s in Cell.SIDES:
        c = cell.caps(s, d["units"], d["cl"])
        side[s] = dict(
            k1=d[f"i1_{s}"] / i_f[ref_code], k2=d[f"i2_{s}"] / i_f[ref_code],
            n1=d[f"n_m1{s}"], Is1=d[f"is_m1{s}"], n2=d[f"n_m2{s}"], Is2=d[f"is_m2{s}"],
            Ca=c["Ca"], Cb=c["Cb"], CA0=c["CA0"],
            Cgs1=d[f"cgo_{s}"] + c["Cio"], Cgd1=d[f"cga_{s}"] + c["Cia"],
            Cn=d[f"cn_{s}"] + c["Cion"],
            gA=d[f"ga_{s}"], vsg=v[Cell.SIDES[s]["o"]] - VICM, left_out=c["left_out"],
            fit1=d[f"fit_m1{s}"], fit2=d[f"fit_m2{s}"])
    p["side"] = side
    for k in side["p"]:
        p[k] = 0.5 * (side["p"][k] + side["n"][k])
    p["c_unit"] = d["units"]
    p["c_load"] = d["cl"]
    return p


MODEL_KEYS = ("I_u", "N0", "k1", "k2", "n1", "Is1", "n2", "Is2", "Ca", "Cb", "CA0", "Cgs1",
              "Cgd1", "Cn", "gA", "vsg")


# ------------------------------------------------------------------------------------------
# the model and the transistor biquad, .ac
# ------------------------------------------------------------------------------------------

def model_run(tag: str, temp: float, p: dict, codes, mags: bool = True) -> tuple[dict, dict]:
    """The model at each code: (cut-off in Hz, (f, |H| dB)) by code (no magnitudes: mags
    False, the second dict then empty)."""
    if not os.path.isfile(OSDI):
        raise RuntimeError(f"{OSDI} is missing: run `make model`")
    mpar = " ".join(f"{k}={p[k]:.9g}" for k in MODEL_KEYS)
    inst = "".join(f"Nm{c} inp inn op{c} on{c} bqm code={c} done={DONE}\n" for c in codes)
    saves = " ".join(f"v(op{c}) v(on{c})" for c in codes)
    deck = (f"* model bench: thetasf_biquad (Verilog-A)\n.temp {temp:g}\n"
            f".model bqm thetasf_biquad {mpar}\n{SOURCE}{inst}"
            f".control\npre_osdi {OSDI}\nset num_threads=1\n"
            f"ac lin 10 20k 200k\nwrite model_fc_{tag}.raw v(inp) v(inn) {saves}\n"
            + (f"ac dec 20 1k 1meg\nwrite model_mag_{tag}.raw v(inp) v(inn) {saves}\n"
               if mags else "")
            + ".endc\n.end\n")
    ngspice(f"model_{tag}", deck)
    pf = rawfile.read(os.path.join(RUN, f"model_fc_{tag}.raw"))[0]
    pm = rawfile.read(os.path.join(RUN, f"model_mag_{tag}.raw"))[0] if mags else None
    fcs, out = {}, {}
    for c in codes:
        fcs[c] = acfc.cutoff(pf, f"v(op{c})", f"v(on{c})")
        if mags:
            f, h = acfc.gain(pm, f"v(op{c})", f"v(on{c})")
            out[c] = (f, 20 * np.log10(np.abs(h)))
    return fcs, out


def tran_run(codes) -> tuple[dict, dict]:
    """The transistor biquad (netlist) fed by cs_dac7 and bias at each code."""
    ctl = ""
    for c in codes:
        ctl += (alter_code(c, DONE)
                + f"ac lin 10 20k 200k\nwrite tran_fc_c{c}.raw v(inp) v(inn) v(outp) v(outn)\n"
                f"ac dec 20 1k 1meg\nwrite tran_mag_c{c}.raw v(inp) v(inn) v(outp) v(outn)\n")
    deck = (f"* model bench: the transistor biquad\n.include {HEADER}\n.include {NETLIST}\n"
            f".include {FIXTURE}\n{dac_lines()}{SOURCE}"
            "Xdut vdd 0 inp inn outp outn nbias sf_biquad\n"
            "Xlp outp 0 tb_load\nXln outn 0 tb_load\n"
            ".save v(inp) v(inn) v(outp) v(outn)\n"
            f".control\nset num_threads=1\n{ctl}.endc\n.end\n")
    ngspice("tran", deck)
    fcs, mags = {}, {}
    for c in codes:
        fcs[c] = acfc.cutoff(rawfile.read(os.path.join(RUN, f"tran_fc_c{c}.raw"))[0])
        f, h = acfc.gain(rawfile.read(os.path.join(RUN, f"tran_mag_c{c}.raw"))[0])
        mags[c] = (f, 20 * np.log10(np.abs(h)))
    return fcs, mags


def write_mag_csv(name: str, mags: dict) -> None:
    codes = sorted(mags)
    f = mags[codes[0]][0]
    with open(os.path.join(RUN, name), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["f_hz"] + [f"mag_db_c{c}" for c in codes])
        for k in range(len(f)):
            w.writerow([f"{f[k]:.6g}"] + [f"{mags[c][1][k]:.5f}" for c in codes])


def print_params(p: dict) -> None:
    out = {
        "i_u_na": p["I_u"] * 1e9, "n0": p["N0"], "dac_law_resid_pct": p["law_resid"] * 100,
        "k1": p["k1"], "k2": p["k2"], "n1": p["n1"], "is1_ua": p["Is1"] * 1e6,
        "n2": p["n2"], "is2_ua": p["Is2"] * 1e6, "ca_pf": p["Ca"] * 1e12, "cb_pf": p["Cb"] * 1e12,
        "ca0_ff": p["CA0"] * 1e15, "cgs1_ff": p["Cgs1"] * 1e15, "cgd1_ff": p["Cgd1"] * 1e15,
        "cn_ff": p["Cn"] * 1e15,
        "ga_ns": p["gA"] * 1e9, "vsg_v": p["vsg"], "c_load_ff": p["c_load"] * 1e15,
        "c_left_out_ff": p["left_out"] * 1e15,
        "inv_fit_resid_pct": max(p["side"][s][k] for s in ("p", "n") for k in ("fit1", "fit2")) * 100,
    }
    for (wu, lu), c in p["c_unit"].items():
        out[f"c_unit_{wu * 1e6:g}x{lu * 1e6:g}_ff"] = c * 1e15
    for s in ("p", "n"):
        for k in ("k1", "k2", "n1", "n2", "Ca", "Cb"):
            scale = 1e12 if k in ("Ca", "Cb") else 1
            unit = "_pf" if k in ("Ca", "Cb") else ""
            out[f"{k.lower()}_{s}{unit}"] = p["side"][s][k] * scale
    for c, i in sorted(p["i_f"].items()):
        out[f"if_na_c{c}"] = i * 1e9
    for k, val in out.items():
        print(f"{k} = {val:.6g}")


def main() -> int:
    with open(NETLIST) as fh:
        cell = Cell(fh.read())
    p = params_at("corner", TEMP, cell, REF_CODE, CODES)
    fc_t, mag_t = tran_run(CODES)
    fc_m, mag_m = model_run("corner", TEMP, p, CODES)
    err, worst = mp.worst_error(fc_m, fc_t)
    write_mag_csv("tran_ac.csv", mag_t)
    write_mag_csv("model_ac.csv", mag_m)
    print_params(p)
    for c in CODES:
        print(f"fc_model_khz_c{c} = {fc_m[c] / 1e3:.4f}")
        print(f"fc_tran_khz_c{c} = {fc_t[c] / 1e3:.4f}")
        print(f"err_pct_c{c} = {(fc_m[c] / fc_t[c] - 1) * 100:.3f}")
    print(f"fc_err_code = {worst}")
    print(f"fc_err_pct = {err:.3f}")
    if CORNER == "tt":
        if TEMP != 27:
            raise RuntimeError(f"the drift is taken from 27 C; the tt corner is at {TEMP:g} C")
        drift(cell, p)
    return 0


def drift(cell: Cell, p27: dict) -> None:
    """The code nearest 100 kHz on the model at each calibration temperature (27, 0 and 70 C),
    frozen; the model from 0 to 70 C at each frozen code; then the same calibrations with the
    track mode (track_sweeps).

    The block runs at each temperature take 27 C's code as their reference code (as before);
    the codes found at 0 and 70 C run on those same parameters (the model's law carries the
    code, as in the agreement at codes 0..127). A calibration at CAL C is the search at CAL C:
    the model's code nearest 100 kHz at CAL C, then held while the temperature moves. At the
    temperatures other than 0 and 70 C (where every code runs) the model runs at the codes from
    the lowest calibration's code to the highest's and DRIFT_MARGIN beyond.
    """
    all_codes = list(range(128))
    fcs, _ = model_run("codes", 27.0, p27, all_codes, mags=False)
    code = mp.nearest_code(fcs, F_TARGET)
    with open(os.path.join(RUN, "model_codes.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "fc_khz"])
        for c in all_codes:
            w.writerow([c, f"{fcs[c] / 1e3:.4f}"])
    pts = {t: params_at(f"t{t}", float(t), cell, code, (0, 127)) for t in DRIFT_TEMPS}
    # the calibrations at the ends of the range: the model's code nearest 100 kHz there
    cal = {27: code}
    fc_t = {}
    for tc in DRIFT_CAL_TEMPS:
        fc_t[tc], _ = model_run(f"codes_t{tc}", float(tc), pts[tc], all_codes, mags=False)
        cal[tc] = mp.nearest_code(fc_t[tc], F_TARGET)
    window = list(range(max(0, min(cal.values()) - DRIFT_MARGIN),
                        min(127, max(cal.values()) + DRIFT_MARGIN) + 1))
    for t in DRIFT_TEMPS:
        if t not in fc_t:
            fc_t[t], _ = model_run(f"drift_t{t}", float(t), pts[t], window, mags=False)
    rows = [(t, {tc: fc_t[t][cal[tc]] for tc in cal}, pts[t]) for t in DRIFT_TEMPS]
    worst = mp.worst_drift({t: f[27] for t, f, _ in rows}, 27)
    worst_cal = {tc: mp.worst_drift({t: f[tc] for t, f, _ in rows}, tc) for tc in DRIFT_CAL_TEMPS}
    sweeps, fc_all = track_sweeps(pts, fc_t, cal)
    at = {tc: {(r["temp"], r["dir"]): r for r in sweeps[tc]} for tc in TRACK_CAL_TEMPS}
    track_cols = [(tc, d) for tc in TRACK_CAL_TEMPS for d in ("up", "down")]
    track_head = [x for tc, d in track_cols
                  for x in (f"code_track_cal{tc}_{d}", f"fc_khz_track_cal{tc}_{d}")]

    def track_cells(t):
        return [x for tc, d in track_cols
                for x in (at[tc][(t, d)]["code"], f"{at[tc][(t, d)]['fc'] / 1e3:.4f}")]

    with open(os.path.join(RUN, "model_drift.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["temp_c", "code", "fc_khz", "i_u_na", "n1", "n2", "k1", "k2"]
                   + [x for tc in DRIFT_CAL_TEMPS for x in (f"code_cal{tc}", f"fc_khz_cal{tc}")]
                   + track_head)
        for t, f, pt in rows:
            w.writerow([t, code, f"{f[27] / 1e3:.4f}", f"{pt['I_u'] * 1e9:.5g}",
                        f"{pt['n1']:.5g}", f"{pt['n2']:.5g}", f"{pt['k1']:.5g}", f"{pt['k2']:.5g}"]
                       + [x for tc in DRIFT_CAL_TEMPS for x in (cal[tc], f"{f[tc] / 1e3:.4f}")]
                       + track_cells(t))
    with open(os.path.join(RUN, "model_track.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["temp_c"] + track_head)
        for t in sorted(fc_all):
            w.writerow([t] + track_cells(t))
    with open(os.path.join(RUN, "model_track_codes.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["temp_c", "code", "fc_khz"])
        for t in sorted(fc_all):
            for c in sorted(fc_all[t]):
                w.writerow([t, c, f"{fc_all[t][c] / 1e3:.4f}"])
    print(f"code_27c = {code}")
    print(f"fc_model_khz_27c = {fcs[code] / 1e3:.4f}")
    for t, f, _ in rows:
        print(f"fc_drift_khz_t{t} = {f[27] / 1e3:.4f}")
    print(f"drift_pct = {worst:.3f}")
    # the same with the code found by a calibration at 0 C and at 70 C; the signed change at
    # the other end of the range (fc(70 C) against fc(0 C) for cal0, and the reverse)
    fc_at = {t: f for t, f, _ in rows}
    for tc, other in zip(DRIFT_CAL_TEMPS, DRIFT_CAL_TEMPS[::-1]):
        print(f"code_cal{tc} = {cal[tc]}")
        for t in DRIFT_TEMPS:
            print(f"fc_cal{tc}_khz_t{t} = {fc_at[t][tc] / 1e3:.4f}")
        print(f"drift_cal{tc}_end_pct = {(fc_at[other][tc] / fc_at[tc][tc] - 1) * 100:.3f}")
        print(f"drift_cal{tc}_pct = {worst_cal[tc]:.3f}")
    # the track mode: the held code at each drift temperature, rising and falling
    every = [r for tc in TRACK_CAL_TEMPS for r in sweeps[tc]]
    for tc in TRACK_CAL_TEMPS:
        for d in ("up", "down"):
            for t in DRIFT_TEMPS:
                print(f"track_cal{tc}_code_{d}_t{t} = {at[tc][(t, d)]['code']}")
        print(f"track_cal{tc}_pct = {track.worst_pct(sweeps[tc], F_TARGET):.3f}")
    print(f"track_fc_min_khz = {min(r['fc'] for r in every) / 1e3:.4f}")
    print(f"track_fc_max_khz = {max(r['fc'] for r in every) / 1e3:.4f}")
    print(f"track_updates_max = {max(r['moved'] for r in every)}")
    print(f"track_drift_pct = {track.worst_pct(every, F_TARGET):.3f}")


def track_sweeps(pts: dict, fc_t: dict, cal: dict) -> tuple[dict, dict]:
    """The track mode on the model (meas/track.py): from the code of each calibration (0, 27
    and 70 C), the temperature stepped by TRACK_STEP up to 70 C, down to 0 C and up again to
    the calibration's, the updates run at each step until one holds. Returns the sweeps by
    calibration temperature and the model's cut-offs by temperature and code that they used.

    At the drift temperatures the model's cut-offs are fc_t's (the block runs' parameters);
    between two of them the model runs at the step's temperature on parameters linear between
    the two block runs' (track.between), at the codes from the nearer of the two temperatures'
    nearest codes to the farther, TRACK_MARGIN beyond (an update that asks for a code outside
    fails the bench)."""
    near = {t: mp.nearest_code(fc_t[t], F_TARGET) for t in DRIFT_TEMPS}
    cache = dict(fc_t)

    def fc_at(t: int) -> dict:
        if t not in cache:
            lo = max(b for b in DRIFT_TEMPS if b < t)
            hi = min(b for b in DRIFT_TEMPS if b > t)
            a, b = sorted((near[lo], near[hi]))
            codes = list(range(max(0, a - TRACK_MARGIN), min(127, b + TRACK_MARGIN) + 1))
            cache[t], _ = model_run(f"track_t{t}", float(t), track.between(pts, t, MODEL_KEYS),
                                    codes, mags=False)
        return cache[t]

    lo, hi = DRIFT_TEMPS[0], DRIFT_TEMPS[-1]
    sweeps = {tc: track.sweep(fc_at, track.path(tc, lo, hi, TRACK_STEP), cal[tc], F_TARGET)
              for tc in TRACK_CAL_TEMPS}
    return sweeps, cache


if __name__ == "__main__":
    sys.exit(main())
