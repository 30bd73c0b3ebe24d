"""Fixed-seed `cal` samples at one crossing (`make hot-seeds`, design review R15).

Usage: python crossings/seeds.py OUT N

Reads each sample's post.log and run.log (OUT/spec/cal/*_sample_SEED/: the cal bench's post
script prints fc_khz, code and range_flag into post.log) and prints one line a seed, then the code's and the
cut-off's spread. Writes the same to OUT/seeds.md. Exits 1 when fewer than N samples ran, when a
sample left no figures (a failed run), or when a cut-off is outside 94..106 kHz or the range
flag is set.
"""

import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from table import FC_HIGH, FC_LOW, figures_of  # noqa: E402


def main(argv):
    out, want = Path(argv[1]), int(argv[2])
    runs = sorted((int(m[1]), p) for p in (out / "spec" / "cal").glob("*_sample_*")
                  if (m := re.search(r"_sample_(\d+)$", p.name)))
    lines = [f"# cal: fixed-seed samples at one crossing ({out})", "",
             "| seed | code | fc kHz | rail |", "|---|---|---|---|"]
    bad, codes, fcs = [], [], []
    for seed, folder in runs:
        log = folder / "post.log"
        found = {}
        for name in ("run.log", "post.log"):
            if (folder / name).exists():
                found.update(figures_of(folder / name))
        if not all(k in found for k in ("fc_khz", "code", "range_flag")):
            bad.append(f"seed {seed}: no figures (failed run, see {log})")
            lines.append(f"| {seed} | | | |")
            continue
        codes.append(found["code"])
        fcs.append(found["fc_khz"])
        lines.append(f"| {seed} | {found['code']:.0f} | {found['fc_khz']:.2f} | {found['range_flag']:.0f} |")
        if not FC_LOW <= found["fc_khz"] <= FC_HIGH:
            bad.append(f"seed {seed}: cut-off {found['fc_khz']:.2f} kHz outside {FC_LOW:g}..{FC_HIGH:g}")
        if found["range_flag"] != 0:
            bad.append(f"seed {seed}: range flag set (code {found['code']:.0f})")
    if len(runs) < want:
        bad.append(f"{len(runs)} sample runs, {want} asked for")
    if len(codes) >= 2:
        lines += ["", f"code {min(codes):.0f}..{max(codes):.0f} (mean {statistics.mean(codes):.1f}, sigma "
                      f"{statistics.stdev(codes):.2f}); fc {min(fcs):.2f}..{max(fcs):.2f} kHz (mean "
                      f"{statistics.mean(fcs):.2f}, sigma {statistics.stdev(fcs):.2f})"]
    lines += ["", "## Misses and failed samples", ""] + ([f"- {b}" for b in bad] or ["none"])
    text = "\n".join(lines) + "\n"
    (out / "seeds.md").write_text(text)
    print(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
