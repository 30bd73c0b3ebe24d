"""The flow bench's figures, read from the stock OpenROAD flow's own reports of thetasf_sar.

Usage: python3 flow/figures.py WORK_HOME   (the folder that flow/run.sh gave the flow)

Prints, as "name = number":
  violations      the detailed router's DRC markers after its last pass (5_route_drc.rpt, with
                  the count in 5_2_route.log, which must agree), the antenna check after detailed
                  routing (net and pin violations, 5_2_route.log; its report drt_antennas.log
                  must exist), the final report's slew, capacitance and fanout violations
                  (6_finish.rpt) and the flow's KLayout DRC of the final GDS (6_drc.lyrdb),
                  density and coverage rules aside (see DENSITY below)
  setup_slack_ns  the worst setup (max) slack over the flow's corners, from the final report's
  hold_slack_ns   per-corner path reports (6_final_timing_CORNER.rpt, flow/corner_reports.tcl);
                  hold is the worst min slack
  derate_pct      the smallest on-chip-variation derate, early or late, on cell or net delays,
                  in the SDC that the flow wrote at its end (6_final.sdc)
  idle_power_nw   the logic's own power after done with track low (inputs and flops static,
                  only the clock running at 1 MHz: flow/corner_reports.tcl), the larger of the
                  flow's corners (6_final_power_idle_CORNER.rpt, report_power's total)
  idle_current_na the same as a supply current: each corner's power over its supply (the
                  report's Supply line, the Liberty's nom_voltage), the larger of the corners
  idle_track_na   the logic's supply current after done with track high (the period domain
                  clocked, an update every 4000 clocks, averaged: flow/corner_reports.tcl),
                  the larger of the corners (6_final_power_track_CORNER.rpt)

A missing report, a report section that is not there, or a line that can't be read is an
error: the script then prints why and exits 1.
"""

import json
import os
import re
import sys
import xml.etree.ElementTree as ET

PLATFORM = "ihp-sg13g2"
DESIGN = "thetasf_sar"
VARIANT = "base"
CORNERS = ("slow", "fast")  # flow/config.mk's CORNERS

# KLayout DRC rules that judge a layer's density or coverage over the chip (global, or in
# 800 um windows): on this block's die (94.4 um square in `make flow` on the first cut) they
# judge its own unfilled area, which the chip's fill sets; the flow's fill has no Activ or
# GatPoly layer at all. Told apart by their descriptions in the report; their count is printed
# in the note line.
DENSITY = re.compile(r"\bdensity\b|coverage ratio", re.IGNORECASE)


class FlowReportError(Exception):
    """A report of the flow is missing, or has no line or section that should be there."""


def _num(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowReportError(f"{what}: not a number: {text!r}") from None


def drt_report_count(text):
    """Markers in the detailed router's DRC report (three lines a marker)."""
    count = boxes = 0
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            count += 1
        elif s.startswith("srcs:"):
            pass
        elif re.match(r"bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+$", s):
            boxes += 1
        else:
            raise FlowReportError(f"detailed router's DRC report: unread line: {s!r}")
    if boxes != count:
        raise FlowReportError(f"detailed router's DRC report: {count} markers but {boxes} boxes")
    return count


def drt_log_count(text):
    """The detailed router's last count of violations in its log (DRT-0199)."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FlowReportError("detailed routing log: no 'Number of violations' line (DRT-0199)")
    return int(found[-1])


def antenna_count(text):
    """Net and pin violations of the last antenna check in the detailed routing log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise FlowReportError("detailed routing log: no antenna check (ANT-0001, ANT-0002)")
    return int(nets[-1]) + int(pins[-1])


def electrical_count(text):
    """Slew, capacitance and fanout violations in the final report (6_finish.rpt)."""
    total = 0
    for kind in ("slew", "fanout", "cap"):
        found = re.findall(rf"^max {kind} violation count (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"final report: {len(found)} 'max {kind} violation count' lines")
        total += int(_num(found[0], f"max {kind} violation count"))
    return total


def klayout_drc_count(text):
    """Items in the flow's KLayout DRC report: (counted, density items set aside)."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowReportError(f"KLayout DRC report: not XML: {e}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowReportError("KLayout DRC report: no report database with items")
    descriptions = {}
    for cat in root.iter("category"):
        name = cat.findtext("name")
        if name:
            descriptions[name] = cat.findtext("description") or ""
    counted = density = 0
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in descriptions:
            raise FlowReportError(f"KLayout DRC report: item of an unknown rule {name!r}")
        mult = int(_num(item.findtext("multiplicity") or "1", "KLayout DRC multiplicity"))
        if DENSITY.search(descriptions[name]):
            density += mult
        else:
            counted += mult
    return counted, density


def worst_slacks(text, corner):
    """Worst setup (max) and hold (min) slack of one corner's path report."""
    worst = {}
    path_type = None
    for line in text.splitlines():
        s = line.strip()
        m = re.match(r"Path Type: (\S+)$", s)
        if m:
            path_type = m.group(1)
            if path_type not in ("max", "min"):
                raise FlowReportError(f"{corner} timing report: unknown path type {path_type!r}")
            continue
        m = re.match(r"Corner: (\S+)$", s)
        if m:
            if m.group(1) != corner:
                raise FlowReportError(f"{corner} timing report: a path of corner {m.group(1)}")
            continue
        if "slack (" in s:
            m = re.match(r"(\S+)\s+slack \((MET|VIOLATED)\)$", s)
            if not m or path_type is None:
                raise FlowReportError(f"{corner} timing report: unread slack line {s!r}")
            value = _num(m.group(1), f"{corner} slack")
            if (value < 0) != (m.group(2) == "VIOLATED"):
                raise FlowReportError(f"{corner} timing report: {s!r} contradicts itself")
            worst[path_type] = min(worst.get(path_type, value), value)
            path_type = None
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowReportError(f"{corner} timing report: no {kind} path")
    return worst["max"], worst["min"]


def derate_pct(text):
    """The smallest global derate in an SDC, in %: early (1 - f) and late (f - 1), on cell
    and net delays, data and clock paths, rise and fall; what no line sets counts as 0 %."""
    factors = {}
    for line in re.sub(r"\\\n", " ", text).splitlines():
        tok = line.split()
        if not tok or tok[0] != "set_timing_derate":
            continue
        flags, values = set(), []
        for t in tok[1:]:
            if t.startswith("-"):
                flags.add(t)
            else:
                values.append(t)
        unknown = flags - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                           "-data", "-clock", "-rise", "-fall"}
        if unknown or len(values) != 1:
            raise FlowReportError(f"SDC: unread derate line {line.strip()!r}")
        f = _num(values[0], "derate factor")
        ends = [e for e in ("early", "late") if "-" + e in flags]
        if len(ends) != 1:
            raise FlowReportError(f"SDC: derate line without one of -early, -late: {line.strip()!r}")
        kinds = [k for k in ("cell_delay", "net_delay", "cell_check") if "-" + k in flags]
        kinds = kinds or ["cell_delay", "net_delay"]
        paths = [p for p in ("data", "clock") if "-" + p in flags] or ["data", "clock"]
        edges = [e for e in ("rise", "fall") if "-" + e in flags] or ["rise", "fall"]
        for k in kinds:
            for p in paths:
                for e in edges:
                    factors[(ends[0], k, p, e)] = f
    pct = []
    for end in ("early", "late"):
        for k in ("cell_delay", "net_delay"):
            for p in ("data", "clock"):
                for e in ("rise", "fall"):
                    f = factors.get((end, k, p, e), 1.0)
                    pct.append(100.0 * ((1.0 - f) if end == "early" else (f - 1.0)))
    return min(pct)


def idle_power(text, corner):
    """(total power in W, supply in V) of one corner's idle power report: its header (Corner,
    Supply) and report_power's table, whose Total row must be the sum of its three parts."""
    m = re.search(r"^Corner: (\S+)$", text, re.MULTILINE)
    if not m or m.group(1) != corner:
        raise FlowReportError(f"{corner} idle power report: no 'Corner: {corner}' line")
    m = re.search(r"^Supply: (\S+) V\b", text, re.MULTILINE)
    if not m:
        raise FlowReportError(f"{corner} idle power report: no 'Supply: ... V' line")
    volts = _num(m.group(1), f"{corner} supply")
    if not 0.5 < volts < 2.0:
        raise FlowReportError(f"{corner} idle power report: supply {volts} V")
    if not re.search(r"Power \(Watts\)", text):
        raise FlowReportError(f"{corner} idle power report: no table in watts")
    found = re.findall(r"^Total\s+(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{corner} idle power report: {len(found)} Total lines")
    tok = found[0].split()
    if len(tok) != 5 or not tok[4].endswith("%"):
        raise FlowReportError(f"{corner} idle power report: unread Total line {found[0]!r}")
    internal, switching, leakage, total = (_num(t, f"{corner} power") for t in tok[:4])
    if min(internal, switching, leakage) < 0 or not total > 0:
        raise FlowReportError(f"{corner} idle power report: a negative or zero power")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowReportError(f"{corner} idle power report: Total is not the sum of its parts")
    return total, volts


def _read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"missing report: {path}")
    with open(path, encoding="utf-8", errors="replace") as f:
        return f.read()


def figures(work):
    """All figures of one flow run under WORK_HOME, and a line of notes."""
    sub = os.path.join(PLATFORM, DESIGN, VARIANT)
    rep = os.path.join(work, "reports", sub)
    log = os.path.join(work, "logs", sub)
    res = os.path.join(work, "results", sub)

    route_log = _read(os.path.join(log, "5_2_route.log"))
    drt = drt_report_count(_read(os.path.join(rep, "5_route_drc.rpt")))
    if drt != drt_log_count(route_log):
        raise FlowReportError(f"DRC report has {drt} markers, the routing log "
                              f"{drt_log_count(route_log)}")
    _read(os.path.join(rep, "drt_antennas.log"))  # the antenna check's report must be there
    ant = antenna_count(route_log)
    elec = electrical_count(_read(os.path.join(rep, "6_finish.rpt")))
    drc, density = klayout_drc_count(_read(os.path.join(rep, "6_drc.lyrdb")))

    setups, holds = [], []
    for corner in CORNERS:
        s, h = worst_slacks(_read(os.path.join(rep, f"6_final_timing_{corner}.rpt")), corner)
        setups.append(s)
        holds.append(h)

    derate = derate_pct(_read(os.path.join(res, "6_final.sdc")))

    idle = {c: idle_power(_read(os.path.join(rep, f"6_final_power_idle_{c}.rpt")), c)
            for c in CORNERS}
    track = {c: idle_power(_read(os.path.join(rep, f"6_final_power_track_{c}.rpt")), c)
             for c in CORNERS}

    out = {
        "violations": drt + ant + elec + drc,
        "setup_slack_ns": min(setups),
        "hold_slack_ns": min(holds),
        "derate_pct": derate,
        "idle_power_nw": max(p for p, _ in idle.values()) * 1e9,
        "idle_current_na": max(p / v for p, v in idle.values()) * 1e9,
        "idle_track_na": max(p / v for p, v in track.values()) * 1e9,
    }
    notes = (f"routing DRC {drt}, antenna {ant}, slew/cap/fanout {elec}, KLayout DRC {drc} "
             f"(and {density} density or coverage items set aside); setup slack "
             + ", ".join(f"{c} {s:.4f}" for c, s in zip(CORNERS, setups)) + " ns; hold slack "
             + ", ".join(f"{c} {h:.4f}" for c, h in zip(CORNERS, holds)) + " ns; idle power "
             + ", ".join(f"{c} {p * 1e9:.1f} nW at {v:g} V" for c, (p, v) in idle.items())
             + "; with track high "
             + ", ".join(f"{c} {p * 1e9:.1f} nW" for c, (p, _) in track.items()))
    try:
        metrics = json.loads(_read(os.path.join(log, "6_report.json")))
        notes += (f"; {metrics['finish__design__instance__count__stdcell']} cells, "
                  f"{metrics['finish__design__instance__area__stdcell']:.0f} um^2 of cells "
                  f"(fill aside), {100 * metrics['finish__design__instance__utilization']:.0f} "
                  "% of the core")
    except (FlowReportError, KeyError, ValueError, TypeError) as e:
        raise FlowReportError(f"final metrics (6_report.json): {e}") from None
    return out, notes


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        out, notes = figures(argv[1])
    except FlowReportError as e:
        print(f"flow figures: {e}", file=sys.stderr)
        return 1
    print(f"flow: {notes}")
    for name in ("violations", "setup_slack_ns", "hold_slack_ns", "derate_pct", "idle_power_nw",
                 "idle_current_na", "idle_track_na"):
        v = out[name]
        print(f"{name} = {v}" if isinstance(v, int) else f"{name} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
