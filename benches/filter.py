"""filter bench (command, two passes): DC gain, THD and noise at the calibrated code.

Pass 1 runs the calibration circuit of benches/cal.sp (whole circuit, logic acting) to done
and reads the code. Pass 2 ties that code and half (the half-LSB cell on, as after done) to the rails (through the IP's own sg13g2
buffer cells), en high, en_cal and strobe low, clk low, and runs .op, .ac, .noise and a
20 kHz, 200 mVpp differential transient. .ac and .noise after the calibration transient would
linearise at t = 0 (code 64, or the IP powered down), hence the second pass. Pass 2 also writes
its .ac response (pass2_ac.raw) and input-referred noise density (pass2_noise.raw) into the run
folder for the datasheet's plots (docs/plots.py); no figure is taken from them here.
Prints dc_gain_db, thd_db, noise_uvrms, code (the code pass 2 used, read back from its
circuit) and code_cal (pass 1's); exits non-zero if the two differ or a run fails.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import decks, rawfile, spice, thd  # noqa: E402
from meas.fc import MeasureError  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
F_SIG = 20e3


def ngspice(name: str, text: str) -> str:
    return spice.run(RUN, name, text, timeout=3600)


def head() -> str:
    return (f"* thetasf filter bench\n.include {HEADER}\n.include {NETLIST}\n"
            f".include {ROOT}/benches/fixture.spice\n.include {ROOT}/ip/thetasf.spice\n")


def pass1_code() -> int:
    """The calibration circuit of cal.sp, run to done; returns the final code."""
    # the code alone is wanted here: the multitone input at 0 (a quiet input, fewer time steps)
    body = decks.cal_circuit(ROOT, [(r"^(\.param vicm=\S+) tone=\S+", r"\1 tone=0")])
    # stepped as cal.sp steps it (decks.cal_tran: trtol and the largest step, cal.sp's comments)
    control = (".control\n" + decks.cal_tran(ROOT, "290u") +
               "write pass1.raw v(done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)\n"
               ".endc\n.end\n")
    ngspice("pass1", head() + body + control)
    plot = rawfile.read(os.path.join(RUN, "pass1.raw"))[0]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if plot["v(done)"][-1] < vdd / 2:
        raise MeasureError("pass 1: done never rose")
    return sum(int(plot[f"v(code{i})"][-1] > vdd / 2) << i for i in range(7))


def pass2(code: int) -> dict:
    vdd = float(os.environ["SIGNOFF_VDD"])
    # 0.1 V peak is 200 mVpp differential
    deck = head() + decks.tied_circuit(code, vdd, f"DC 0 AC 1 SIN(0 0.1 {F_SIG:g} 0 0 0)") + f""".control
set num_threads=1
op
let codeback = 0
""" + "".join(f"let codeback = codeback + (v(xip.c{i}) gt {vdd / 2}) * {1 << i}\n" for i in range(7)) + f"""
echo "codeback = $&codeback"
ac dec 20 10 1meg
let gd = vdb(outp, outn)
let g10 = gd[0]
echo "gain10 = $&g10"
write pass2_ac.raw v(outp) v(outn)
noise v(outp, outn) Vdiff dec 50 100 200k
setplot noise2
echo "inoise_total = $&inoise_total"
setplot noise1
write pass2_noise.raw inoise_spectrum
tran 0.2u 500u
write pass2.raw v(outp) v(outn)
.endc
.end
"""
    out = ngspice("pass2", deck)
    vals = {}
    for key in ("codeback", "gain10", "inoise_total"):
        m = re.findall(rf"^{key} = (\S+)$", out, re.M)
        if len(m) != 1:
            raise MeasureError(f"pass 2 did not print {key} once")
        vals[key] = float(m[0])
    plot = rawfile.read(os.path.join(RUN, "pass2.raw"))[0]
    vals["thd_db"] = thd.thd_db(plot["time"], plot["v(outp)"] - plot["v(outn)"], F_SIG,
                                300e-6, 500e-6)
    return vals


def main() -> int:
    code_cal = pass1_code()
    vals = pass2(code_cal)
    code = int(round(vals["codeback"]))
    print(f"code_cal = {code_cal}")
    print(f"code = {code}")
    if code != code_cal:
        print(f"filter: pass 2 used code {code}, calibration gave {code_cal}", file=sys.stderr)
        return 1
    print(f"dc_gain_db = {vals['gain10']:.4f}")
    print(f"thd_db = {vals['thd_db']:.3f}")
    print(f"noise_uvrms = {vals['inoise_total'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
