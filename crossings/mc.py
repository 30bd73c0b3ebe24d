"""The mismatch run's summary: the calibrated cut-off over the fixed-seed samples of `make mc`.

Usage: python crossings/mc.py OUT

Reads OUT/spec/values.csv (left by `signoff sim ... cal --samples N --seed K --out OUT`): the
row fc_cal_mismatch's value at each sample ("tt sample SEED"). Prints the number of samples, the
minimum, maximum, mean and sigma of fc_khz, and every sample outside the row's limits (90..110
kHz, read from the configuration) as a miss; a sample run (OUT/spec/cal/*sample*) that left no
value is listed as failed. Writes the same to OUT/mc.md. Exits 1 on a miss or a failed sample.
"""

import csv
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from table import read_config  # noqa: E402

ROW = "fc_cal_mismatch"


def main(argv):
    out = Path(argv[1])
    _, low, high = read_config(Path("signoff/thetasf.toml"))[ROW]
    samples = {}
    csv_path = out / "spec" / "values.csv"
    if csv_path.exists():
        with csv_path.open() as handle:
            for entry in csv.DictReader(handle):
                seed = re.search(r"sample (\d+)", entry["where"])
                if entry["row"] == ROW and seed:
                    samples[int(seed[1])] = float(entry["value"])
    ran = sorted(int(m[1]) for p in (out / "spec" / "cal").glob("*sample*")
                 if (m := re.search(r"sample_(\d+)$", p.name)))
    failed = [seed for seed in ran if seed not in samples]
    values = list(samples.values())
    lines = [f"# cal at tt: fc_khz over fixed-seed mismatch samples ({out})", ""]
    if values:
        sigma = statistics.stdev(values) if len(values) > 1 else 0.0
        mean = statistics.mean(values)
        lines += [f"samples: {len(values)} (seeds {min(samples)}..{max(samples)})",
                  f"fc_khz: min {min(values):.2f}, max {max(values):.2f}, mean {mean:.2f}, "
                  f"sigma {sigma:.2f} ({100 * sigma / mean:.2f} % of the mean)",
                  "", "| seed | fc_khz |", "|---|---|"]
        lines += [f"| {seed} | {samples[seed]:.2f} |" for seed in sorted(samples)]
    else:
        lines.append("no sample gave fc_khz")
    misses = [seed for seed in sorted(samples) if not low <= samples[seed] <= high]
    lines += ["", f"misses (outside {low:g}..{high:g} kHz): "
              + (", ".join(f"seed {s}: {samples[s]:.2f} kHz" for s in misses) or "none")]
    lines += ["failed samples (no fc_khz): " + (", ".join(
        f"seed {s} (see {out}/spec/cal/tt_sample_{s}/run.log)" for s in failed) or "none")]
    text = "\n".join(lines) + "\n"
    (out / "mc.md").write_text(text)
    print(text)
    return 1 if misses or failed or not values else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
