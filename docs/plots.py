#!/usr/bin/env python3
"""The datasheet's plots and its table of figures, made from one `signoff run` of each
configuration (their run folders and spec/values.csv). Run by `make datasheet`:

    build/venv/bin/python docs/plots.py OUT CORE_OUT RUN_NAME

OUT is `signoff run signoff/thetasf.toml`'s folder (build/signoff/thetasf), CORE_OUT that of
signoff/thetasf_core.toml, RUN_NAME the words that name the run in the datasheet. Writes
docs/fig_*.png and the block between the FIGURES markers of docs/datasheet.md. Any file,
vector or row that is missing fails the script: no plot or figure is left out silently.
"""

from __future__ import annotations

import csv
import math
import os
import re
import sys
from collections import defaultdict

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import rawfile  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
DOCS = os.path.join(ROOT, "docs")
MODEL_AC_CSV = "tran_ac.csv"       # the model bench's transistor .ac, one column a code
MODEL_DRIFT_CSV = "model_drift.csv"
MODEL_TRACK_CSV = "model_track.csv"   # the model bench's track mode, every 1 C step
BEGIN = "<!-- FIGURES: from here to the END marker, made by docs/plots.py; do not edit by hand -->"
END = "<!-- END FIGURES -->"


def need(path: str) -> str:
    if not os.path.isfile(path):
        raise SystemExit(f"plots: missing {path}")
    return path


def raw(path: str) -> rawfile.Plot:
    return rawfile.read(need(path))[-1]


def model_csv(path: str) -> dict[str, np.ndarray]:
    with open(need(path)) as fh:
        rows = list(csv.reader(fh))
    if len(rows) < 3:
        raise SystemExit(f"plots: {path} holds no data")
    head, body = rows[0], rows[1:]
    try:
        cols = np.array([[float(x) for x in r] for r in body])
    except ValueError as exc:
        raise SystemExit(f"plots: {path}: {exc}") from None
    return {h: cols[:, i] for i, h in enumerate(head)}


def savefig(fig, name: str) -> None:
    fig.tight_layout()
    fig.savefig(os.path.join(DOCS, name), dpi=80)
    plt.close(fig)
    print(f"wrote docs/{name}")


def stopband_ac(path: str) -> tuple[np.ndarray, np.ndarray]:
    """The stopband bench's response file: frequency (Hz) and |H| (dB), one line a point."""
    try:
        data = np.loadtxt(need(path), skiprows=1)
    except ValueError as exc:
        raise SystemExit(f"plots: {path}: {exc}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise SystemExit(f"plots: {path} holds no response")
    return data[:, 0], data[:, 1]


def stopband_code(path: str) -> int:
    """The code that the stopband bench used, from its run log ('code = N', once)."""
    with open(need(path)) as fh:
        m = re.findall(r"^code = (\d+)\s*$", fh.read(), re.M)
    if len(m) != 1:
        raise SystemExit(f"plots: {path} prints the code {len(m)} times, not once")
    return int(m[0])


def fig_response(out: str) -> None:
    """Differential gain at each corner from 1 kHz to 100 MHz, down to the stopband's floor (the
    stopband bench: the whole circuit at the code nearest 100 kHz), against the uncalibrated
    filter (code 64, the model bench's transistor run, to 1 MHz)."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    lo = 0.0
    for c in CORNERS:
        d = os.path.join(out, "spec", "stopband", c)
        f, g = stopband_ac(os.path.join(d, "stopband_ac.txt"))
        code = stopband_code(os.path.join(d, "run.log"))
        ax.semilogx(f, g, color=COLOURS[c], label=f"{c}, code {code} (nearest 100 kHz)")
        lo = min(lo, float(np.min(g)))
        m = model_csv(os.path.join(out, "spec", "model", c, MODEL_AC_CSV))
        ax.semilogx(m["f_hz"], m["mag_db_c64"], color=COLOURS[c], ls="--",
                    label=f"{c}, code 64 (before calibration)")
    ax.axhline(-3, color="grey", lw=0.6)
    ax.axhline(-40, color="grey", lw=0.6, ls=":")
    ax.axvline(100e3, color="grey", lw=0.6)
    ax.set_xlim(1e3, 1e8)
    ax.set_ylim(10 * math.floor(lo / 10) - 5, 3)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    savefig(fig, "fig_response.png")


def fig_step(out: str) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        for code, ls in (("0", "-"), ("127", "--")):
            p = raw(os.path.join(out, "spec", "step", c, f"step_code{code}.raw"))
            t = np.real(p["time"]) * 1e6
            ax.plot(t, np.real(p["vd"]) * 1e3, color=COLOURS[c], ls=ls, label=f"{c}, code {code}")
    ax.set_xlim(15, 100)
    ax.set_xlabel("time (us); a 40 mV differential step (+-20 mV a side) at 20 us")
    ax.set_ylabel("differential output (mV)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    savefig(fig, "fig_step.png")


def fig_cal(out: str) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        p = raw(os.path.join(out, "spec", "cal", c, "cal.raw"))
        t = np.real(p["time"]) * 1e6
        vdd = float(np.max(np.real(p["v(en)"])))
        code = sum((np.real(p[f"v(code{i})"]) > vdd / 2).astype(int) << i for i in range(7))
        done = np.real(p["v(done)"]) > vdd / 2
        ax.step(t, code + 0.5 * done, where="post", color=COLOURS[c], label=c)
    ax.set_xlim(0, 300)
    ax.set_xlabel("time (us); en rises at 5 us")
    ax.set_ylabel("code (+ 0.5 once done)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    savefig(fig, "fig_cal_trace.png")


def fig_noise(out: str) -> None:
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        p = raw(os.path.join(out, "spec", "filter", c, "pass2_noise.raw"))
        f = np.real(p["frequency"])
        ax.loglog(f, np.real(p["inoise_spectrum"]) * 1e9, color=COLOURS[c], label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    ax.set_title(".noise estimate at the calibrated code", fontsize=9)
    savefig(fig, "fig_noise.png")


def fig_drift(out: str) -> None:
    """The model's cut-off over 0..70 C after a calibration at 0, 27 and 70 C: with the code
    frozen (the model bench's model_drift.csv at tt: fc_khz is 27 C's, fc_khz_calT the others)
    and with the track mode holding it (model_track.csv, every 1 C step, rising and falling;
    marked at the block runs' temperatures from model_drift.csv's fc_khz_track_calT_DIR). Left:
    both at the frozen drift's scale; right: the tracked ones alone, against +-1.5 %."""
    m = model_csv(os.path.join(out, "spec", "model", "tt", MODEL_DRIFT_CSV))
    tk = model_csv(os.path.join(out, "spec", "model", "tt", MODEL_TRACK_CSV))
    curves = [("fc_khz_cal0", "code_cal0", 0, "tab:blue"),
              ("fc_khz", "code", 27, "tab:green"),
              ("fc_khz_cal70", "code_cal70", 70, "tab:red")]
    fig, (ax, az) = plt.subplots(1, 2, figsize=(10.0, 3.8))
    for col, code_col, tc, colour in curves:
        if col not in m or code_col not in m:
            raise SystemExit(f"plots: {MODEL_DRIFT_CSV} has no {col} or {code_col}")
        f, t = m[col], m["temp_c"]
        at = np.isclose(t, tc)
        if not at.any():
            raise SystemExit(f"plots: {MODEL_DRIFT_CSV} has no row at {tc} C")
        ax.plot(t, f, marker="o", ms=3, color=colour,
                label=f"frozen, calibrated at {tc} C (code {int(m[code_col][0])})")
        ax.plot(t[at], f[at], marker="s", ms=7, mfc="none", color=colour)
        for d, style in (("up", "-"), ("down", "--")):
            key = f"fc_khz_track_cal{tc}_{d}"
            if key not in tk or key not in m:
                raise SystemExit(f"plots: {MODEL_TRACK_CSV} or {MODEL_DRIFT_CSV} has no {key}")
            label = f"tracked from {tc} C, {'rising' if d == 'up' else 'falling'}"
            ax.plot(tk["temp_c"], tk[key], ls=style, lw=1, color=colour,
                    label="tracked (right)" if (tc, d) == (70, "down") else None)
            az.plot(tk["temp_c"], tk[key], ls=style, lw=1, color=colour, label=label)
            az.plot(m["temp_c"], m[key], ls="none", marker="o" if d == "up" else "x", ms=4,
                    color=colour)
    ax.axhspan(94, 106, color="0.9", zorder=0, label="94..106 kHz")
    az.axhspan(98.5, 101.5, color="0.9", zorder=0, label="100 kHz +-1.5 %")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("model cut-off (kHz)")
    ax.set_title("model, tt, ibias 100 nA held: code frozen, and tracked", fontsize=9)
    az.set_xlabel("temperature (C); 1 C steps, the updates settled at each")
    az.set_ylabel("model cut-off (kHz)")
    az.set_ylim(98.0, 102.0)
    codes = [tk[f"code_track_cal{tc}_{d}"] for _, _, tc, _ in curves for d in ("up", "down")]
    same = all(np.array_equal(codes[0], c) for c in codes[1:])
    az.set_title("track mode on the model" + (" (the six sweeps hold the same codes)"
                                              if same else ""), fontsize=9)
    for a in (ax, az):
        a.grid(True, lw=0.3)
        a.legend(fontsize=6, ncol=2 if a is az else 1)
    savefig(fig, "fig_drift.png")


# --- the table of figures ----------------------------------------------------------------
# row: (what, when, source): when is "after" (after calibration), "before" (code tied) or "";
# source "whole" is the whole circuit (drawn core extracted, other blocks schematic).
ROWS = [
    ("fc_cal", "-3 dB cut-off", "after", "whole", "kHz"),
    ("fc_cal_mismatch", "-3 dB cut-off, 8 fixed-seed mismatch samples at tt", "after", "whole", "kHz"),
    ("cal_time", "calibration time, en rise to done rise", "after", "whole", "us"),
    ("supply_current", "supply current after calibration, ibias excluded", "after", "whole", "uA"),
    ("dc_gain", "differential DC gain", "after", "whole", "dB"),
    ("thd", "THD, 200 mVpp differential at 20 kHz", "after", "whole", "dB"),
    ("noise", "input-referred noise, 100 Hz..200 kHz (.noise estimate)", "after", "whole", "uVrms"),
    ("step_overshoot", "step overshoot, codes 0 and 127", "before", "whole", "%"),
    ("step_settle", "step settling to 1 %, codes 0 and 127", "before", "whole", "us"),
    ("replica_startup", "replica node start-up from 0 V", "before", "whole", "us"),
    ("filter_startup", "filter output common-mode start-up from 0 V", "before", "whole", "us"),
    ("offset_sigma", "cut-off shift from comparator offset, sigma of 20 samples (inputs at the replica's level)", "", "whole", "%"),
    ("offset_sigma_corners", "the same at each corner", "", "whole", "%"),
    ("cmp_offset_sigma", "comparator offset at the replica's level, sigma of 20 samples", "", "whole", "mV"),
    ("model_agreement", "model against transistor cut-off, codes 0, 48, 64, 127", "before", "model", "%"),
    ("drift_0_70C", "cut-off change 0..70 C, code frozen at 27 C", "after", "model", "%"),
    ("drift_cal0", "largest cut-off change 0..70 C, code frozen at 0 C", "after", "model", "%"),
    ("drift_cal70", "largest cut-off change 0..70 C, code frozen at 70 C", "after", "model", "%"),
    ("track_drift", "largest cut-off error 0..70 C and back, track mode, calibrated at 0, 27 or 70 C", "after", "model", "%"),
    ("stopband", "stopband: worst attenuation 1..30 MHz below the DC gain", "before", "whole", "dB"),
    ("stopband_100meg", "stopband: worst attenuation 1..100 MHz below the DC gain", "before", "whole", "dB"),
    ("range_flag", "range flag after calibration (1: code 0 or 127)", "after", "whole", ""),
    ("track_code_err", "track mode: code after a -2.5 % bias step against a fresh search's", "after", "whole", "LSB"),
    ("track_fc_err", "track mode: cut-off after tracking against 100 kHz", "after", "whole", "%"),
    ("track_disturb", "track mode: largest differential output excursion at an update, steady input", "after", "whole", "uV"),
    ("track_spur", "track mode: 1 MHz spur at the output while sc_ref runs, against 200 mVpp", "after", "whole", "dBc"),
    ("track_supply", "track mode: added average vdd current, an update every 4 ms", "after", "whole", "uA"),
    ("icm_window_low", "input window margin, low end (1.14 and 1.32 V)", "", "whole", "mV"),
    ("icm_window_high", "input window margin, high end (1.14 and 1.32 V)", "", "whole", "mV"),
    ("icm_window_sink", "input window margin, sink at A (1.14 and 1.32 V)", "", "whole", "mV"),
    ("en_low_current", "vdd current with en low, ibias excluded", "", "whole", "nA"),
    ("en_low_zout", "output impedance at 1 Hz with en low", "", "whole", "MOhm"),
    ("dac_span_low", "DAC current at code 0 over code 48", "", "schematic", ""),
    ("dac_span_high", "DAC current at code 127 over code 48", "", "schematic", ""),
    ("logic_bench", "failed checks of the logic's self-checking bench", "", "logic", ""),
    ("logic_reset", "unknown outputs in the reset test", "", "logic", ""),
    ("flow_violations", "routing and DRC violations of the routed logic", "", "flow", ""),
    ("flow_setup_slack", "worst setup slack, slow and fast", "", "flow", "ns"),
    ("flow_hold_slack", "worst hold slack, slow and fast", "", "flow", "ns"),
    ("flow_derate", "on-chip-variation derate applied by the flow", "", "flow", "%"),
    ("logic_idle_current", "the logic's supply current after done, track low, clk running (power report)", "", "flow", "nA"),
    ("logic_track_current", "the logic's supply current after done, track high, clk running (power report, estimate)", "", "flow", "nA"),
]
CORE_ROWS = [
    ("core_dc_gain", "DC gain of the drawn biquad alone, worst half", "before", "extracted", "dB"),
]
SOURCE = {
    "whole": "transistors: sf_biquad and sf_replica extracted, other blocks schematic",
    "schematic": "schematic",
    "extracted": "extracted",
    "model": "model (parameters from block runs)",
    "logic": "RTL (Verilator, Icarus)",
    "flow": "routed netlist (OpenROAD)",
}


def values(path: str) -> dict[str, list[tuple[str, float]]]:
    out: dict[str, list[tuple[str, float]]] = defaultdict(list)
    with open(need(path)) as fh:
        for r in csv.DictReader(fh):
            try:
                out[r["row"]].append((r["where"], float(r["value"])))
            except (KeyError, ValueError) as exc:
                raise SystemExit(f"plots: {path}: unreadable line {r}: {exc}") from None
    return out


def fmt(x: float) -> str:
    if x == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(x)))))
    return f"{x:.{min(digits, 4)}f}"


def table_lines(vals: dict, rows: list) -> list[str]:
    """One line a row: min and max over every value of the run (corners, supply ends, codes,
    samples) where there is more than one, typical at tt (a range where tt has several values;
    the mean and sigma where the values are mismatch samples)."""
    lines = []
    for row, what, when, src, unit in rows:
        if row not in vals:
            raise SystemExit(f"plots: row {row} has no figure in the run")
        pts = vals[row]
        allv = [v for _, v in pts]
        typ = [v for where, v in pts if where.split()[0].rstrip(",") == "tt"]
        if not typ:
            raise SystemExit(f"plots: row {row} has no figure at tt")
        if any("sample" in where for where, _ in pts) and len(typ) > 1:
            mean = float(np.mean(typ))
            typ_s = f"mean {fmt(mean)}, sigma {float(np.std(typ, ddof=1)) / mean * 100:.2f} %"
        elif len(typ) > 1:
            typ_s = f"{fmt(min(typ))}..{fmt(max(typ))}"
        else:
            typ_s = fmt(typ[0])
        lo, hi = (fmt(min(allv)), fmt(max(allv))) if len(allv) > 1 else ("", "")
        when_s = {"after": "after calibration", "before": "before calibration (code tied)", "": ""}[when]
        lines.append(f"| {what} | {lo} | {typ_s} | {hi} | {unit} | {when_s} | {SOURCE[src]} | `{row}` |")
    return lines


def write_table(out: str, core_out: str, run_name: str) -> None:
    vals = values(os.path.join(out, "spec", "values.csv"))
    core = values(os.path.join(core_out, "spec", "values.csv"))
    body = [BEGIN, "",
            f"Figures of {run_name}: minimum and maximum over the corners tt, slow and fast and",
            "over the codes, samples or supply ends where the row has them (blank where the row is",
            "taken at tt alone), typical at tt. Rows at tt alone are so by the specification",
            "(mismatch, supply current, the logic and the flow, the model's drift).", "",
            "| figure | min | typ | max | unit | taken | from | row |",
            "|---|---|---|---|---|---|---|---|"]
    body += table_lines(vals, ROWS) + table_lines(core, CORE_ROWS)
    body += ["", END]
    path = os.path.join(DOCS, "datasheet.md")
    with open(need(path)) as fh:
        text = fh.read()
    pat = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pat.search(text):
        raise SystemExit("plots: docs/datasheet.md has no FIGURES markers")
    with open(path, "w") as fh:
        fh.write(pat.sub(lambda _: "\n".join(body), text))
    print("wrote the table of docs/datasheet.md")



def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__)
        return 2
    out, core_out, run_name = argv[1], argv[2], argv[3]
    fig_response(out)
    fig_step(out)
    fig_cal(out)
    fig_noise(out)
    fig_drift(out)
    write_table(out, core_out, run_name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
