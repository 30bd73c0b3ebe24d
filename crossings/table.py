"""The crossings table: one line a crossing point, the block benches' figures beside it.

Usage: python crossings/table.py OUT RUN [RUN ...]

Reads OUT/RUN/spec/values.csv, which `signoff sim` leaves in each run folder, and the rows'
limits from the configuration (crossings/thetasf_crossings.toml and what it includes). Writes
OUT/table.md. Exits 1 when a run failed: a run folder (OUT/RUN/spec/BENCH/POINT) with no value
for one of its bench's figures below, or a RUN with no values.csv. A missed row is shown in the
table (bold, and listed under it) and does not fail the target.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/thetasf_crossings.toml")

# (bench, row, heading): the table's columns; rows without a limit are the crossings config's
# stretch rows, the others are the locked and the project's rows.
COLUMNS = [
    ("cal", "fc_cal", "fc kHz"),
    ("cal", "cal_time", "t_cal us"),
    ("cal", "x_code", "code"),
    ("cal", "x_q_fit", "Q fit"),
    ("cal", "x_idd", "idd uA"),
    ("dac", "dac_span_low", "span lo"),
    ("dac", "dac_span_high", "span hi"),
    ("dac", "x_dac_i48", "I48 nA"),
    ("dac", "x_dac_dnl", "DNL LSB"),
    ("bias_op", "x_bias_vref", "vref V"),
    ("bias_op", "x_bias_nref", "nref V"),
    ("replica", "replica_sign_change", "sign ch."),
    ("replica", "x_replica_ibal", "I_bal nA"),
    ("replica", "x_replica_g", "G bal"),
    ("replica", "x_replica_mvlsb", "mV/LSB"),
    ("replica", "x_replica_settle", "settle us"),
    ("biquad_window", "icm_window_low", "icm low mV"),
    ("biquad_window", "icm_window_high", "icm high mV"),
    ("biquad_window", "icm_window_sink", "icm sink mV"),
    ("biquad_ac", "x_biquad_f3db", "biquad f3dB kHz"),
    ("biquad_ac", "x_biquad_q", "biquad Q"),
    ("comparator", "x_cmp_os", "cmp os mV"),
    ("comparator", "x_cmp_tdec", "t_dec ns"),
]


def read_config(path, seen=None):
    """Every [[spec]] of the configuration and its includes: name -> (figure, min, max)."""
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    data = tomllib.loads(path.read_text())
    rows = {}
    include = data.get("include", [])
    for other in [include] if isinstance(include, str) else include:
        rows.update(read_config(Path(other), seen))
    for spec in data.get("spec", []):
        rows[spec["name"]] = (spec.get("figure", ""), spec.get("min"), spec.get("max"))
    return rows


def folder_name(where):
    """The run folder that signoff names after a point (its bench.outcome)."""
    return re.sub(r"[^\w.+-]", "_", where)


def point_of(where):
    """(crossing, ibias label, other conditions) of a values.csv 'where'."""
    words = where.split()
    cond = dict(word.split("=", 1) for word in words[1:])
    ibias = cond.pop("ibias", None)
    label = f"{float(ibias) * 1e9:.0f}" if ibias else ""
    return words[0], label, " ".join(f"{k}={v}" for k, v in sorted(cond.items()))


def main(argv):
    out, runs = Path(argv[1]), argv[2:]
    limits = read_config(CONFIG)
    values = {}      # (crossing, ibias) -> row -> [(value, other conditions)]
    failed = []
    netlists = {}    # run -> the netlists its values came from (values.csv's column)
    for run in runs:
        csv_path = out / run / "spec" / "values.csv"
        if not csv_path.exists():
            failed.append(f"{run}: no spec/values.csv (the sim did not finish)")
            continue
        seen = {}    # bench -> set of point folders that gave values
        with csv_path.open() as handle:
            for entry in csv.DictReader(handle):
                crossing, ibias, other = point_of(entry["where"])
                values.setdefault((crossing, ibias), {}).setdefault(entry["row"], []).append(
                    (float(entry["value"]), other))
                bench = limits.get(entry["row"], ("",))[0].split(".")[0]
                seen.setdefault(bench, set()).add(folder_name(entry["where"]))
                netlists.setdefault(run, set()).add(entry["netlist"])
        # every run folder of a tabled bench must have given that bench's values
        for bench in sorted({b for b, _, _ in COLUMNS}):
            spec_dir = out / run / "spec" / bench
            if not spec_dir.is_dir():
                continue
            for point in sorted(p.name for p in spec_dir.iterdir() if p.is_dir()):
                if point not in seen.get(bench, set()):
                    failed.append(f"{run}: {bench} at {point} gave no figures (see {spec_dir / point / 'run.log'})")

    def status(row, value):
        _, low, high = limits[row]
        return (low is None or value >= low) and (high is None or value <= high)

    def limit_text(row):
        _, low, high = limits[row]
        if low is not None and high is not None:
            return f"{low:g}..{high:g}" if low != high else f"= {low:g}"
        return f">= {low:g}" if low is not None else f"<= {high:g}" if high is not None else ""

    # a crossing's ibias-free benches ran once, under ibias ""; show them on each of its lines
    order = list(dict.fromkeys(c for c, _ in values))
    keys = sorted({k for k in values if k[1]} | {k for k in values if not any(
        c == k[0] and i for c, i in values)}, key=lambda k: (order.index(k[0]), float(k[1] or 0)))
    lines = ["# thetasf: crossings of the specification's ranges",
             "",
             "From `make crossings` (crossings/thetasf_crossings.toml, `signoff sim`); runs and the",
             "netlist column of signoff's values.csv (schematic: some cell of the bench is not drawn yet,",
             "though drawn ones are simulated extracted; configured: every cell as configured): " + ", ".join(f"`{out / r}` ({', '.join(sorted(netlists.get(r, {'none'})))})"
                                        for r in runs) + ".",
             "Limited rows: worst over the bench's own conditions (icm_window_*: vdd 1.14 and 1.32 V);",
             "a missed row is **bold**. biquad_window, biquad_ac, replica and comparator take no ibias",
             "(their bias is a bench current): one run a crossing, printed on each of its lines.",
             "",
             "| crossing | ibias nA | " + " | ".join(h for _, _, h in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    misses = []
    for crossing, ibias in keys:
        cells = []
        for bench, row, _ in COLUMNS:
            found = values.get((crossing, ibias), {}).get(row) or values.get((crossing, ""), {}).get(row)
            if not found:
                cells.append("")
                continue
            _, low, high = limits[row]
            # the worst of the bench's own conditions: least for a min, most for a max
            value, other = (min(found) if low is not None and high is None else
                            max(found) if high is not None and low is None else
                            max(found, key=lambda v: abs(v[0] - (low + high) / 2)) if low is not None else found[0])
            text = f"{value:.4g}"
            if (low is not None or high is not None) and not status(row, value):
                text = f"**{text}**"
                misses.append(f"- {crossing}{', ibias ' + ibias + ' nA' if ibias else ''}: {row} = {value:.4g}"
                              f"{' (' + other + ')' if other else ''}, limit {limit_text(row)}")
            cells.append(text)
        lines.append(f"| {crossing} | {ibias or '-'} | " + " | ".join(cells) + " |")
    lines += ["", "Limits: " + "; ".join(f"{row} {limit_text(row)}" for _, row, _ in COLUMNS if limit_text(row)) + ".",
              "", "## Misses", ""] + (misses or ["none"])
    if failed:
        lines += ["", "## Failed runs", ""] + [f"- {f}" for f in dict.fromkeys(failed)]
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    print(text)
    if failed:
        print(f"crossings: {len(dict.fromkeys(failed))} run(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
