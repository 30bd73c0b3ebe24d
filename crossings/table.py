"""The crossings table: one line a crossing point, the block benches' figures beside it.

Usage: python crossings/table.py OUT RUN [RUN ...]
       python crossings/table.py OUT RUN [RUN ...] --offset OFFSET --mirrors MIRRORS

With --offset and --mirrors (names under OUT), a second table (design review R15): each
crossing's calibrated code beside its 3 sigma margin, in codes, to both ends of 0..127, and its
cut-off against 94..106 kHz. The code's sigma at a crossing, in % of I_F, is computed from that
crossing's own runs:
  - OUT/MIRRORS/POINT/spec/mirrors/*_sample_*/run.log (crossings/mirrors_at_codes.py): `code_pct`
    of benches/mirrors.sp at the same point (crossing and ibias) and at the code found there, one
    value a mismatch sample: the DAC and bias (I_F at a fixed code) against what the loop asks
    for (sc_ref's copy and the replica); its sample sigma;
  - OUT/OFFSET/spec/offset/*sample*/run.log: `fc_shift_pct` of benches/offset.sp (the comparator's
    offset, which moves the balance, hence the code, as it moves the cut-off), at tt: its sample
    sigma, added in quadrature (taken at tt alone: a transient a sample);
and turned into codes with the DAC at the same point: sigma_codes = sigma_pct/100 * (N0 + code +
1/2), N0 = I(code 0)/LSB from the dac bench's i_code0_na and lsb_na (rows x_dac_i0, x_dac_lsb).
margin_lo = code/sigma_codes, margin_hi = (127 - code)/sigma_codes; a margin under 3 or a cut-off
outside 94..106 kHz is bold and listed, and fails the target, as does a point with no mirrors
samples (at least 8) or no dac figures.

Reads OUT/RUN/spec/values.csv, which `signoff sim` leaves in each run folder, and the rows'
limits from the configuration (crossings/thetasf_crossings.toml and what it includes). Writes
OUT/table.md. Exits 1 when a run failed: a run folder (OUT/RUN/spec/BENCH/POINT) with no value
for one of its bench's figures below, or a RUN with no values.csv. A missed row is shown in the
table (bold, and listed under it) and does not fail the target.
"""

import csv
import math
import re
import statistics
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
    ("cal", "x_range_flag", "rail"),
    ("dac", "dac_span_low", "span lo"),
    ("dac", "dac_span_high", "span hi"),
    ("dac", "x_dac_i48", "I48 nA"),
    ("dac", "x_dac_dnl", "DNL LSB"),
    ("dac", "x_dac_i0", "I0 nA"),
    ("dac", "x_dac_lsb", "LSB nA"),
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


FC_LOW, FC_HIGH = 94.0, 106.0   # the cut-off after calibration, kHz (issue 12's crossings)
MARGIN_MIN = 3.0                # sigmas of the code to each end of 0..127
MIN_SAMPLES = 8


def figures_of(log):
    """Every `name = number` line of a run.log, name -> float."""
    found = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", Path(log).read_text(), re.M):
        try:
            found[m[1]] = float(m[2])
        except ValueError:
            pass
    return found


def sample_sigma(folder_glob_root, pattern, figure):
    """Sample sigma of one figure over the run.logs of the sample folders that match; (sigma, n)."""
    values = []
    for log in sorted(Path(folder_glob_root).glob(pattern + "/run.log")):
        found = figures_of(log)
        if figure in found:
            values.append(found[figure])
    if len(values) < 2:
        return None, len(values)
    return statistics.stdev(values), len(values)


def code_margins(code, n0, sigma_pct):
    """(sigma in codes, margin to code 0 in sigmas, margin to code 127 in sigmas)."""
    sigma_codes = sigma_pct / 100.0 * (n0 + code + 0.5)
    return sigma_codes, code / sigma_codes, (127 - code) / sigma_codes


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
    argv = list(argv)
    margins = {}
    for option in ("--offset", "--mirrors"):
        if option in argv:
            i = argv.index(option)
            if i + 1 >= len(argv):
                print(f"table: {option} takes a run name", file=sys.stderr)
                return 2
            margins[option[2:]] = argv[i + 1]
            del argv[i:i + 2]
    if margins and len(margins) != 2:
        print("table: --offset and --mirrors go together", file=sys.stderr)
        return 2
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
    if margins:
        lines += margin_table(out, margins, values, keys, failed)
    if failed:
        lines += ["", "## Failed runs", ""] + [f"- {f}" for f in dict.fromkeys(failed)]
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    print(text)
    if failed:
        print(f"crossings: {len(dict.fromkeys(failed))} run(s) failed", file=sys.stderr)
        return 1
    return 0


def margin_table(out, margins, values, keys, failed):
    """The code's 3 sigma margins and the cut-off at every crossing with a cal run (R15)."""
    mirror_root = out / margins["mirrors"]
    offset = out / margins["offset"] / "spec" / "offset"
    cmp_sigma, cmp_n = sample_sigma(offset, "*sample*", "fc_shift_pct")
    if cmp_sigma is None or cmp_n < MIN_SAMPLES:
        failed.append(f"{margins['offset']}: {cmp_n} offset samples with fc_shift_pct in {offset} (at least {MIN_SAMPLES})")
        cmp_sigma = None
    lines = ["", "## The code's margins (design review R15)", "",
             "sigma of the code in % of I_F: the DAC and bias against what the loop asks for (`mirrors`,",
             "code_pct, mismatch samples at the same point and code) and the comparator's offset (`offset`,",
             f"fc_shift_pct at tt: sigma {'%.3f' % cmp_sigma if cmp_sigma is not None else 'missing'} % over {cmp_n} samples) in quadrature; in codes",
             "times N0 + code + 1/2, N0 = I0/LSB of the `dac` bench at the same point. Margins in sigmas",
             f"to code 0 and to code 127 (at least {MARGIN_MIN:g}); cut-off {FC_LOW:g}..{FC_HIGH:g} kHz.",
             "",
             "| crossing | ibias nA | code | rail | fc kHz | N0 | mirrors samples | sigma % | sigma codes | to 0 (sigmas) | to 127 (sigmas) | 3 sigma codes lo..hi |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for crossing, ibias in keys:
        got = values.get((crossing, ibias), {})
        if "x_code" not in got:
            continue
        code = got["x_code"][0][0]
        fc_khz = got.get("fc_cal", [(math.nan, "")])[0][0]
        rail = got.get("x_range_flag", [(math.nan, "")])[0][0]
        dac = values.get((crossing, ibias), {})
        label = f"{crossing}{', ibias ' + ibias + ' nA' if ibias else ''}"
        if "x_dac_i0" not in dac or "x_dac_lsb" not in dac:
            failed.append(f"margins: {label}: no dac figures (x_dac_i0, x_dac_lsb) at this point")
            continue
        n0 = dac["x_dac_i0"][0][0] / dac["x_dac_lsb"][0][0]
        point = folder_name(crossing + (f" ibias={float(ibias) * 1e-9:g}" if ibias else ""))
        mirrors = mirror_root / point / "spec" / "mirrors"
        dac_sigma, n = sample_sigma(mirrors, "*_sample_*", "code_pct")
        if dac_sigma is None or n < MIN_SAMPLES or cmp_sigma is None:
            failed.append(f"margins: {label}: {n} mirrors samples with code_pct in {mirrors}")
            continue
        sigma_pct = math.hypot(dac_sigma, cmp_sigma)
        sigma_codes, lo, hi = code_margins(code, n0, sigma_pct)
        cells = [f"{code:.0f}", f"{rail:.0f}", f"{fc_khz:.2f}", f"{n0:.1f}", str(n), f"{sigma_pct:.2f}",
                 f"{sigma_codes:.2f}", f"{lo:.1f}", f"{hi:.1f}",
                 f"{code - 3 * sigma_codes:.1f}..{code + 3 * sigma_codes:.1f}"]
        if lo < MARGIN_MIN:
            cells[7] = f"**{cells[7]}**"
            misses.append(f"- {label}: code {code:.0f} is {lo:.2f} sigma from code 0")
        if hi < MARGIN_MIN:
            cells[8] = f"**{cells[8]}**"
            misses.append(f"- {label}: code {code:.0f} is {hi:.2f} sigma from code 127")
        if not FC_LOW <= fc_khz <= FC_HIGH:
            cells[2] = f"**{cells[2]}**"
            misses.append(f"- {label}: cut-off {fc_khz:.2f} kHz outside {FC_LOW:g}..{FC_HIGH:g}")
        if rail != 0:
            cells[1] = f"**{cells[1]}**"
            misses.append(f"- {label}: range flag {rail:.0f} (the search ended at an end of the range)")
        lines.append(f"| {crossing} | {ibias or '-'} | " + " | ".join(cells) + " |")
    lines += ["", "### Margin misses", ""] + (misses or ["none"])
    failed.extend(m[2:] for m in misses)
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv))
