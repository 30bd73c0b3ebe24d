"""track bench (command, tt): the track mode on the whole circuit, the search logic acting.

Three ngspice runs in the run's folder, one thread each; the first two at once:
  A (track)  the calibration circuit of benches/cal.sp with the track logic's co-simulation
             library (build/cosim_track: TPER = 16 clocks, so that the updates follow one
             another; the product's period is 4000) and track high from the start; the input
             steady (common mode 0.40 V, no differential signal). After done the chip's bias
             current into the ibias pin steps down by STEP (a bias step stands in for a
             temperature step, which one ngspice run can't make), and the updates follow it.
  B (fresh)  the same circuit with track low and the stepped bias from the start: the code a
             fresh search finds at the new bias.
  C (ac)     the circuit with A's last code tied, half high, en_cal low, at the stepped bias:
             .ac, the -3 dB point (meas.acfc, the fit that cal's multitone uses).
Prints, one line each:
  track_code_err     |A's last code - B's code| in LSB (limit 1)
  track_fc_err_pct   |C's cut-off - 100 kHz| / 100 kHz in % (limit 1.5)
  track_disturb_uv   the largest excursion of the differential output from its level before the
                     first update, over A's updates, with the steady input (aim 100 uV)
  track_spur_dbc     the 1 MHz component of the differential output while sc_ref runs (the
                     trials of A's last update, whole clocks), against 200 mVpp (aim -60 dBc)
  track_idd_ua       the added average vdd current at the product's period: the largest
                     update's charge above the idle current over 4000 clocks (aim 0.2 uA)
and the codes after each update and the updates' times for the datasheet (lines without '='). Fails if a run fails, if done never rises, if A
has no update after the step, or if its last update moved the code (the tracking had not
settled within the run).
"""

from __future__ import annotations

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import acfc, decks, rawfile, spice  # noqa: E402
from meas.fc import MeasureError  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

STEP = 0.025          # the bias step: -2.5 % of the pin's current
T_STEP = 285e-6       # after done (278.5 us at tt), before the first update (~297 us)
T_STOP_A = 600e-6     # the search, then four updates at most (80 or 112 clocks each)
T_STOP_B = 290e-6     # the fresh search: done at 278.5 us
TPER_PRODUCT = 4000   # the product's update period in clocks (rtl/thetasf_sar.sv)
F_CLK = 1e6


def ngspice(name: str, text: str) -> str:
    return spice.run(RUN, name, text, timeout=3600)


def head() -> str:
    return (f"* thetasf track bench\n.include {HEADER}\n.include {NETLIST}\n"
            f".include {ROOT}/benches/fixture.spice\n.include {ROOT}/ip/thetasf.spice\n")


def cal_body(lib: str, track: str, step_at: float) -> str:
    """cal.sp's circuit with its control block taken out, the input steady, the logic library
    LIB, track driven by the source TRACK, and the pin's current stepped down at STEP_AT."""
    body = decks.cal_circuit(ROOT, [
        (r"^(\.param vicm=\S+) tone=\S+", r"\1 tone=0"),            # a steady input
        (r"^Vtrack track 0 0$", track),                             # the track pin
        (rf"{re.escape(ROOT)}/build/cosim/thetasf_sar_cosim\.so", f"{ROOT}/build/{lib}/thetasf_sar_cosim.so"),
    ])
    # the bias step: a sink of STEP * ibias out of the pin, from STEP_AT on (1 us ramp)
    if step_at <= 0:
        body += f"Istep ibias 0 DC {{{STEP}*ibias}}\n"
    else:
        body += (f"Istep ibias 0 PWL(0 0 {step_at:g} 0 {step_at + 1e-6:g} {{{STEP}*ibias}})\n")
    return head() + body


def run_track() -> None:
    deck = cal_body("cosim_track", "Vtrack track 0 {vdd}", T_STEP)
    deck += (".control\n" + decks.cal_tran(ROOT, f"{T_STOP_A:g}") +  # stepped as cal.sp
             "write track.raw v(outp) v(outn) v(done) v(en_cal) v(half) v(strobe) i(Vdd) "
             "v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)\n.endc\n.end\n")
    ngspice("track", deck)


def run_fresh() -> None:
    deck = cal_body("cosim", "Vtrack track 0 0", 0.0)
    deck += (".control\n" + decks.cal_tran(ROOT, f"{T_STOP_B:g}") +  # stepped as cal.sp
             "write fresh.raw v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)\n"
             ".endc\n.end\n")
    ngspice("fresh", deck)


def run_ac(code: int) -> float:
    deck = head() + decks.tied_circuit(code, VDD, "DC 0 AC 1",
                                       f"Istep ibias 0 DC {{{STEP}*ibias}}\n") + """.control
set num_threads=1
op
ac dec 40 1k 1meg
write ac.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
"""
    ngspice("ac", deck)
    return acfc.cutoff(rawfile.read(os.path.join(RUN, "ac.raw"))[0])


def code_at(plot, idx) -> np.ndarray:
    return sum((plot[f"v(code{i})"][idx] > VDD / 2).astype(int) << i for i in range(7))


def edges(t, v, rising: bool) -> np.ndarray:
    hi = v > VDD / 2
    idx = np.nonzero(hi[1:] != hi[:-1])[0] + 1
    idx = idx[hi[idx]] if rising else idx[~hi[idx]]
    return t[idx]


def uniform(t, v, t0, t1, dt=10e-9):
    tu = np.arange(t0, t1, dt)
    return tu, np.interp(tu, t, v)


def main() -> int:
    with ThreadPoolExecutor(max_workers=2) as pool:
        fa = pool.submit(run_track)
        fb = pool.submit(run_fresh)
        fa.result()
        fb.result()

    fresh = rawfile.read(os.path.join(RUN, "fresh.raw"))[0]
    if fresh["v(done)"][-1] < VDD / 2:
        raise MeasureError("fresh: done never rose")
    code_fresh = int(code_at(fresh, [-1])[0])

    p = rawfile.read(os.path.join(RUN, "track.raw"))[0]
    t = np.real(p["time"])
    t_done = edges(t, p["v(done)"], True)
    if len(t_done) != 1:
        raise MeasureError(f"track: done rose {len(t_done)} times")
    t_done = t_done[0]
    ups = edges(t, p["v(en_cal)"], True)
    downs = edges(t, p["v(en_cal)"], False)
    ups = ups[ups > t_done]
    downs = downs[downs > t_done]
    n = min(len(ups), len(downs))
    if n < 2:
        raise MeasureError(f"track: {n} whole updates after done")
    ups, downs = ups[:n], downs[:n]
    if ups[0] < T_STEP + 2e-6:
        raise MeasureError(f"track: the first update ({ups[0] * 1e6:.1f} us) began before the step")
    code_cal = int(code_at(p, [np.searchsorted(t, t_done + 1e-6)])[0])
    codes = [int(code_at(p, [np.searchsorted(t, d + 1e-6)])[0]) for d in downs]
    if codes[-1] != codes[-2]:
        raise MeasureError(f"track: the last update moved the code ({codes}): not settled")
    code_track = codes[-1]

    vd = p["v(outp)"] - p["v(outn)"]
    quiet = (t > ups[0] - 8e-6) & (t < ups[0] - 1e-6)
    base = float(np.mean(vd[quiet]))
    window = (t >= ups[0]) & (t <= downs[-1] + 5e-6)
    disturb = float(np.max(np.abs(vd[window] - base)))

    # the spur: the trials of the last update (whole clocks), sc_ref running
    t1 = downs[-1] - 1e-6
    t0 = t1 - 60e-6
    tu, vu = uniform(t, vd, t0, t1)
    vu = vu - np.mean(vu)
    a1 = 2 * abs(np.mean(vu * np.exp(-2j * np.pi * F_CLK * tu)))
    spur = 20 * np.log10(max(a1, 1e-15) / 0.1)

    # the supply: each update's charge above the idle current before the first update
    idd = -np.real(p["i(vdd)"])
    idle = float(np.mean(idd[quiet]))
    charges = []
    for u, d in zip(ups, downs):
        tu, iu = uniform(t, idd, u - 0.5e-6, d + 5e-6)
        charges.append(float(np.sum(iu - idle) * (tu[1] - tu[0])))
    q = max(charges)
    idd_add = q / (TPER_PRODUCT / F_CLK)

    fc = run_ac(code_track)

    print(f"track_code_cal = {code_cal}")
    print(f"codes after each update: {' '.join(str(c) for c in codes)}")
    print(f"track_code = {code_track}")
    print(f"track_code_fresh = {code_fresh}")
    print(f"track_code_err = {abs(code_track - code_fresh)}")
    print(f"track_fc_khz = {fc / 1e3:.4f}")
    print(f"track_fc_err_pct = {abs(fc / 100e3 - 1) * 100:.4f}")
    print(f"track_disturb_uv = {disturb * 1e6:.2f}")
    print(f"track_spur_dbc = {spur:.1f}")
    print(f"track_idle_ua = {idle * 1e6:.4f}")
    print(f"track_update_nc = {q * 1e9:.4f}")
    print(f"track_idd_ua = {idd_add * 1e6:.4f}")
    print(f"track_t_done_us = {t_done * 1e6:.2f}")
    print(f"updates (en_cal high, us): {' '.join(f'{u * 1e6:.1f}..{d * 1e6:.1f}' for u, d in zip(ups, downs))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
