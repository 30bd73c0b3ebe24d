"""Rank the calibrated cut-off's mismatch contributors from benches/mirrors.sp's samples.

Usage: python crossings/mirrors.py OUT
  after: signoff sim crossings/thetasf_crossings.toml mirrors --corner tt --samples N --schematic --out OUT
  (--schematic: the bench reads devices by name, which the extracted core renumbers)

Reads each sample's run.log (OUT/spec/mirrors/*sample*/run.log: the bench has no row, so its
figures are not in values.csv) and prints, in % of the cut-off, the sigma of each contributor
over the samples. Every copy is read against the one nbias diode, whose own mismatch is common
to all copies and cancels in the cut-off (it goes as I_1/I_sc); it is split out here:
  filter sinks, average of the two sides: sigma(ln(I_1p/I_1n))/2
  sc_ref's copy, without the diode: sqrt(var(ln(I_1avg/I_sc)) - filter sinks^2)
  the diode: sqrt(var(ln(I_1avg/I_d)) - filter sinks^2)
  the replica's term (copies and the followers' dV_T): sigma of fc_rep_pct, copies alone fc_repcopy_pct
  the sum, diode-free: sigma of fc_mirrors_pct
and Q's spread on each side from I_2/I_1 (it moves Q, not f_-3dB, to first order).
"""

import glob
import math
import re
import statistics
import sys


def main(argv):
    out = argv[1]
    runs = []
    for log in sorted(glob.glob(f"{out}/spec/mirrors/*sample*/run.log")):
        found = dict((m[1], float(m[2])) for m in re.finditer(r"^(\w+) = (\S+)$", open(log).read(), re.M))
        if "fc_mirrors_pct" in found:
            runs.append(found)
    if len(runs) < 3:
        print(f"mirrors: {len(runs)} samples with figures in {out}: too few")
        return 1

    def sd(values):
        return 100 * statistics.stdev(values)

    sp = [math.log(r["sink_p"]) for r in runs]
    sn = [math.log(r["sink_n"]) for r in runs]
    sc = [math.log(r["sc_copy"]) for r in runs]
    sinks = sd([a - b for a, b in zip(sp, sn)]) / 2
    ratio = sd([(a + b) / 2 - c for a, b, c in zip(sp, sn, sc)])
    diode = math.sqrt(max(sd([(a + b) / 2 for a, b in zip(sp, sn)]) ** 2 - sinks ** 2, 0))
    ranking = [
        ("sc_ref's copy of I_F (XNS1..4 -> XPD1..4 -> XPO), without the diode", math.sqrt(max(ratio ** 2 - sinks ** 2, 0))),
        ("filter sinks XMSp, XMSn (average of the two sides), without the diode", sinks),
        ("replica term (its two copies and the followers' dV_T)", statistics.stdev(r["fc_rep_pct"] for r in runs)),
        ("  of which the replica's two PMOS copies alone", statistics.stdev(r["fc_repcopy_pct"] for r in runs)),
    ]
    print(f"mirrors: {len(runs)} mismatch samples in {out}; sigma in % of the calibrated cut-off")
    for name, value in sorted(ranking[:3], key=lambda item: -item[1]) + ranking[3:]:
        print(f"  {value:6.2f} %  {name}")
    print(f"  {statistics.stdev(r['fc_mirrors_pct'] for r in runs):6.2f} %  all mirrors together (fc_mirrors_pct)")
    print(f"  {diode:6.2f} %  the nbias diode (common to every copy: cancels in the cut-off)")
    print(f"  {sd([math.log(r['sink_p']) - math.log(r['sink_n']) for r in runs]) / math.sqrt(2):6.2f} %"
          "  one unit sink against another, per unit (I_1p/I_1n over sqrt 2)")
    for side in ("p", "n"):
        print(f"  Q side {side}: sigma {statistics.stdev(r[f'q_{side}_pct'] for r in runs):.2f} % "
              f"(I_2/I_1 sigma {sd([math.log(r[f'i2_i1_{side}']) for r in runs]):.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
