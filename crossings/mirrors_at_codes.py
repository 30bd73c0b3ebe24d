"""`mirrors` with fixed-seed samples at each cal point's own code (`make crossings`, design review R15).

Usage: python crossings/mirrors_at_codes.py OUT SAMPLES J RUN [RUN ...]

For every point of the cal runs OUT/RUN (their spec/values.csv: the row x_code at each crossing
and ibias), runs
  signoff sim crossings/thetasf_crossings.toml mirrors --corner CROSSING [--at ibias=I]
      --at code=CODE --samples SAMPLES --schematic -j J --out OUT/mirrors/POINT
so that the code's sigma (crossings/table.py) is taken at the code the search found there.
POINT is the cal point's folder name. Exits 1 if a cal run has no values.csv or a mirrors run fails.
"""

import csv
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from table import CONFIG, folder_name  # noqa: E402


def points(out, runs):
    """[(point folder, crossing, ibias or None, code)] from the cal runs' values.csv."""
    found, missing = [], []
    for run in runs:
        csv_path = out / run / "spec" / "values.csv"
        if not csv_path.exists():
            missing.append(run)
            continue
        with csv_path.open() as handle:
            for entry in csv.DictReader(handle):
                if entry["row"] != "x_code":
                    continue
                words = entry["where"].split()
                cond = dict(word.split("=", 1) for word in words[1:])
                found.append((folder_name(entry["where"]), words[0], cond.get("ibias"),
                              int(round(float(entry["value"])))))
    return found, missing


def main(argv):
    out, samples, jobs, runs = Path(argv[1]), argv[2], argv[3], argv[4:]
    found, missing = points(out, runs)
    rc = 1 if missing else 0
    for run in missing:
        print(f"mirrors_at_codes: {run}: no spec/values.csv")
    for point, crossing, ibias, code in found:
        cmd = ["signoff", "sim", str(CONFIG), "mirrors", "--corner", crossing]
        if ibias:
            cmd += ["--at", f"ibias={ibias}"]
        cmd += ["--at", f"code={code}", "--samples", samples, "--schematic", "-j", jobs,
                "--out", str(out / "mirrors" / point)]
        print("mirrors_at_codes:", " ".join(cmd), flush=True)
        log = out / "mirrors" / f"{point}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with log.open("w") as handle:
            if subprocess.run(cmd, stdout=handle, stderr=subprocess.STDOUT).returncode != 0:
                print(f"mirrors_at_codes: {point}: the mirrors run failed (see {log})")
                rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
