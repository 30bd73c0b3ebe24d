"""Short cases for flow/figures.py: small excerpts of the stock flow's reports, typed here, with
known answers; the worst picked in both orders; missing and garbled reports, which must fail."""

import json
import os

import pytest

from flow import figures as ff
from flow.figures import FlowReportError

DRT_RPT = """\
  violation type: Short
    srcs: net:_012_ net:clknet_0_clk 
    bbox = ( 21.36, 30.24 ) - ( 21.6, 30.45 ) on Layer Metal2
  violation type: Metal Spacing
    srcs: net:code[3] 
    bbox = ( 40.1, 12.6 ) - ( 40.3, 12.81 ) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 66.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
Design area 2083 um^2 44% utilization.
"""

FINISH_RPT = """\
==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 1

==========================================================================
finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

==========================================================================
finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 2
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space or notch = 0.21</description>
   <categories></categories></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description>
   <categories></categories></category>
  <category><name>M3Fil.h/k</name><description>Metal3 and Metal3:filler coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 75.00</description>
   <categories></categories></category>
 </categories>
 <items>
  <item><category>'M2.b'</category><cell>thetasf_sar</cell><multiplicity>1</multiplicity></item>
  <item><category>'M2.b'</category><cell>thetasf_sar</cell><multiplicity>2</multiplicity></item>
  <item><category>'M1.j/k'</category><cell>thetasf_sar</cell><multiplicity>1</multiplicity></item>
  <item><category>'M3Fil.h/k'</category><cell>thetasf_sar</cell><multiplicity>1</multiplicity></item>
 </items>
</report-database>
"""

LYRDB_CLEAN = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space or notch = 0.21</description></category>
 </categories>
 <items>
 </items>
</report-database>
"""


IDLE_ROWS = [  # report_power's rows (internal, switching, leakage) of the fast corner's report
    ("Sequential", 1.547507e-06, 0.0, 2.251500e-08),  # of a flow run on this machine
    ("Combinational", 0.0, 0.0, 6.572994e-08),
    ("Clock", 2.434144e-07, 2.122225e-07, 6.321276e-09),
    ("Macro", 0.0, 0.0, 0.0),
    ("Pad", 0.0, 0.0, 0.0),
]
IDLE_TOTAL = 2.097710e-06


def idle_rpt(corner, volts, scale=1.0, total=None):
    """An idle power report as flow/corner_reports.tcl writes it: its header, then report_power
    (-digits 6) with every power times scale; total replaces the Total row's sum."""
    rows = [(g, *(scale * x for x in r)) for g, *r in IDLE_ROWS]
    parts = [sum(r[k] for r in rows) for k in (1, 2, 3)]
    tot = sum(parts) if total is None else total
    body = "".join(f"{g:<20} {a:.6e} {b:.6e} {c:.6e} {a + b + c:.6e}  {100 * (a + b + c) / tot:4.1f}%\n"
                   for g, a, b, c in rows)
    return (f"Corner: {corner}\n"
            f"Supply: {volts} V (nom_voltage of sg13g2_stdcell_{corner}.lib)\n"
            "Activity: inputs and register outputs static, clk from its SDC definition\n"
            "Group                    Internal    Switching      Leakage        Total\n"
            "                            Power        Power        Power        Power (Watts)\n"
            + "-" * 72 + "\n" + body + "-" * 72 + "\n"
            f"Total                {parts[0]:.6e} {parts[1]:.6e} {parts[2]:.6e} {tot:.6e} 100.0%\n"
            "                            85.4%        10.1%         4.5%\n")


def path(kind, corner, slack):
    """One path of report_checks -format full_clock_expanded, cut to the lines that matter."""
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""\
Startpoint: cmp (input port clocked by clk)
Endpoint: code[5]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}
Corner: {corner}

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000   clock clk (rise edge)
             0.0524    0.0001  501.4756 v code[5]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)
                               501.4756   data arrival time
-------------------------------------------------------------------------------
                               999.9589   data required time
                              -501.4756   data arrival time
-------------------------------------------------------------------------------
{slack:32.4f}   slack ({verdict})


"""


def timing(corner, maxes, mins):
    return "".join(path("max", corner, s) for s in maxes) + "".join(
        path("min", corner, s) for s in mins)


SDC = """\
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_false_path -hold\\
    -from [get_ports {en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


# --- the detailed router -------------------------------------------------------------------

def test_drt_report_counts_markers():
    assert ff.drt_report_count(DRT_RPT) == 2
    assert ff.drt_report_count("") == 0


def test_drt_report_garbled_fails():
    with pytest.raises(FlowReportError):
        ff.drt_report_count(DRT_RPT + "  something else\n")
    with pytest.raises(FlowReportError):  # a marker without its box
        ff.drt_report_count("  violation type: Short\n    srcs: net:a \n")


def test_drt_log_takes_the_last_pass():
    assert ff.drt_log_count(ROUTE_LOG) == 2
    with pytest.raises(FlowReportError):
        ff.drt_log_count("Design area 2083 um^2 44% utilization.\n")


def test_antennas_last_check_nets_and_pins():
    assert ff.antenna_count(ROUTE_LOG) == 3
    with pytest.raises(FlowReportError):
        ff.antenna_count("[INFO ANT-0002] Found 0 net violations.\n")


def test_electrical_counts():
    assert ff.electrical_count(FINISH_RPT) == 3
    with pytest.raises(FlowReportError):
        ff.electrical_count(FINISH_RPT.replace("max cap violation count 2", ""))


# --- KLayout DRC ---------------------------------------------------------------------------

def test_klayout_drc_sets_density_aside():
    assert ff.klayout_drc_count(LYRDB) == (3, 2)
    assert ff.klayout_drc_count(LYRDB_CLEAN) == (0, 0)


def test_klayout_drc_garbled_fails():
    with pytest.raises(FlowReportError):
        ff.klayout_drc_count(LYRDB[: len(LYRDB) // 2])
    with pytest.raises(FlowReportError):  # an item of a rule that the report does not list
        ff.klayout_drc_count(LYRDB.replace("<category>'M2.b'", "<category>'M9.x'"))


# --- slack -----------------------------------------------------------------------------------

def test_slack_known_answer():
    assert ff.worst_slacks(timing("slow", [499.1767, 498.4833], [0.3864]), "slow") == (
        498.4833, 0.3864)


def test_slack_worst_in_both_orders():
    a = timing("fast", [12.5, 3.25], [0.75, 0.125])
    b = timing("fast", [3.25, 12.5], [0.125, 0.75])
    assert ff.worst_slacks(a, "fast") == (3.25, 0.125)
    assert ff.worst_slacks(b, "fast") == (3.25, 0.125)


def test_slack_violated_is_negative():
    assert ff.worst_slacks(timing("slow", [1.5], [-0.0625]), "slow") == (1.5, -0.0625)


def test_slack_missing_or_garbled_fails():
    with pytest.raises(FlowReportError):  # no hold path
        ff.worst_slacks(timing("slow", [1.5], []), "slow")
    with pytest.raises(FlowReportError):  # another corner's paths
        ff.worst_slacks(timing("fast", [1.5], [0.5]), "slow")
    with pytest.raises(FlowReportError):
        ff.worst_slacks(timing("slow", [1.5], [0.5]).replace("slack (MET)", "slack (M"), "slow")
    with pytest.raises(FlowReportError):
        ff.worst_slacks("No paths found.\n", "slow")


# --- derate ------------------------------------------------------------------------------------

def test_derate_known_answer():
    assert ff.derate_pct(SDC) == pytest.approx(5.0)


def test_derate_smaller_of_early_and_late_in_both_orders():
    assert ff.derate_pct("set_timing_derate -early 0.90\nset_timing_derate -late 1.05\n") == (
        pytest.approx(5.0))
    assert ff.derate_pct("set_timing_derate -late 1.05\nset_timing_derate -early 0.90\n") == (
        pytest.approx(5.0))
    assert ff.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.10\n") == (
        pytest.approx(5.0))


def test_derate_sign_and_gaps():
    # an early factor above 1 is no derate: a negative figure
    assert ff.derate_pct("set_timing_derate -early 1.05\nset_timing_derate -late 1.05\n") == (
        pytest.approx(-5.0))
    # late only, or cell delays only: what is left underated counts as 0 %
    assert ff.derate_pct("set_timing_derate -late 1.05\n") == 0.0
    assert ff.derate_pct("set_timing_derate -early -cell_delay 0.95\n"
                         "set_timing_derate -late -cell_delay 1.05\n") == 0.0
    assert ff.derate_pct("create_clock -name clk -period 1000\n") == 0.0


def test_derate_garbled_fails():
    with pytest.raises(FlowReportError):
        ff.derate_pct("set_timing_derate -early\n")
    with pytest.raises(FlowReportError):
        ff.derate_pct("set_timing_derate 0.95\n")
    with pytest.raises(FlowReportError):  # a derate on named instances is not read
        ff.derate_pct("set_timing_derate -early 0.95 [get_cells u1]\n")


# --- idle power after done ---------------------------------------------------------------------

def test_idle_power_known_answer():
    p, v = ff.idle_power(idle_rpt("fast", 1.32), "fast")
    assert p == pytest.approx(2.097710e-06)
    assert v == pytest.approx(1.32)


def test_idle_power_garbled_fails():
    good = idle_rpt("fast", 1.32)
    with pytest.raises(FlowReportError):  # another corner's report
        ff.idle_power(good, "slow")
    with pytest.raises(FlowReportError):  # no supply line
        ff.idle_power(good.replace("Supply: 1.32 V", "Supply:"), "fast")
    with pytest.raises(FlowReportError):  # the table cut off before its Total row
        ff.idle_power(good[: good.index("Total ")], "fast")
    with pytest.raises(FlowReportError):  # a Total that is not the sum of its parts
        ff.idle_power(idle_rpt("fast", 1.32, total=3.0e-06), "fast")
    with pytest.raises(FlowReportError):  # a number that does not read
        ff.idle_power(good.replace("1.790921e-06", "n/a"), "fast")
    with pytest.raises(FlowReportError):  # not in watts
        ff.idle_power(good.replace("(Watts)", "(mW)"), "fast")
    with pytest.raises(FlowReportError):  # an empty report
        ff.idle_power("", "fast")


# --- a whole run's folder --------------------------------------------------------------------

def write_run(root, slow, fast, lyrdb=LYRDB_CLEAN, drop=None, idle=(1.0, 1.0)):
    sub = os.path.join(ff.PLATFORM, ff.DESIGN, ff.VARIANT)
    files = {
        ("logs", "5_2_route.log"): ROUTE_LOG.replace("= 2.", "= 0.").replace(
            "Found 1 net", "Found 0 net").replace("Found 2 pin", "Found 0 pin"),
        ("reports", "5_route_drc.rpt"): "",
        ("reports", "drt_antennas.log"): "",
        ("reports", "6_finish.rpt"): FINISH_RPT.replace("count 1", "count 0").replace(
            "count 2", "count 0"),
        ("reports", "6_drc.lyrdb"): lyrdb,
        ("reports", "6_final_timing_slow.rpt"): timing("slow", *slow),
        ("reports", "6_final_timing_fast.rpt"): timing("fast", *fast),
        ("results", "6_final.sdc"): SDC,
        ("reports", "6_final_power_idle_slow.rpt"): idle_rpt("slow", 1.08, scale=idle[0]),
        ("reports", "6_final_power_idle_fast.rpt"): idle_rpt("fast", 1.32, scale=idle[1]),
        ("reports", "6_final_power_track_slow.rpt"): idle_rpt("slow", 1.08, scale=2 * idle[0]),
        ("reports", "6_final_power_track_fast.rpt"): idle_rpt("fast", 1.32, scale=2 * idle[1]),
        ("logs", "6_report.json"): json.dumps({
            "finish__design__instance__count__stdcell": 124,
            "finish__design__instance__area__stdcell": 2082.93,
            "finish__design__instance__utilization": 0.62}),
    }
    for (top, name), text in files.items():
        if name == drop:
            continue
        d = os.path.join(root, top, sub)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, name), "w") as f:
            f.write(text)


def test_run_worst_over_corners_in_both_orders(tmp_path):
    write_run(tmp_path / "a", ([498.5], [0.375]), ([499.25], [0.125]))
    write_run(tmp_path / "b", ([499.25], [0.125]), ([498.5], [0.375]))
    for run in ("a", "b"):
        out, _ = ff.figures(str(tmp_path / run))
        assert out == {"violations": 0, "setup_slack_ns": 498.5, "hold_slack_ns": 0.125,
                       "derate_pct": pytest.approx(5.0),
                       "idle_power_nw": pytest.approx(IDLE_TOTAL * 1e9),
                       "idle_current_na": pytest.approx(IDLE_TOTAL / 1.08 * 1e9),
                       "idle_track_na": pytest.approx(2 * IDLE_TOTAL / 1.08 * 1e9)}


def test_run_idle_worst_corner_in_both_orders(tmp_path):
    # the larger power at one corner, the larger current at the other (its lower supply)
    write_run(tmp_path / "a", ([1.0], [1.0]), ([1.0], [1.0]), idle=(1.0, 1.1))
    write_run(tmp_path / "b", ([1.0], [1.0]), ([1.0], [1.0]), idle=(1.1, 1.0))
    out, notes = ff.figures(str(tmp_path / "a"))
    assert out["idle_power_nw"] == pytest.approx(1.1 * IDLE_TOTAL * 1e9, rel=1e-5)
    assert out["idle_current_na"] == pytest.approx(IDLE_TOTAL / 1.08 * 1e9, rel=1e-5)
    assert "slow" in notes and "at 1.32 V" in notes
    out, _ = ff.figures(str(tmp_path / "b"))
    assert out["idle_power_nw"] == pytest.approx(1.1 * IDLE_TOTAL * 1e9, rel=1e-5)
    assert out["idle_current_na"] == pytest.approx(1.1 * IDLE_TOTAL / 1.08 * 1e9, rel=1e-5)


def test_run_missing_idle_report_fails(tmp_path, capsys):
    write_run(tmp_path, ([1.0], [1.0]), ([1.0], [1.0]), drop="6_final_power_idle_slow.rpt")
    with pytest.raises(FlowReportError):
        ff.figures(str(tmp_path))
    assert ff.main(["figures.py", str(tmp_path)]) == 1
    assert "idle_power_nw =" not in capsys.readouterr().out


def test_run_missing_track_report_fails(tmp_path, capsys):
    write_run(tmp_path, ([1.0], [1.0]), ([1.0], [1.0]), drop="6_final_power_track_fast.rpt")
    with pytest.raises(FlowReportError):
        ff.figures(str(tmp_path))
    assert ff.main(["figures.py", str(tmp_path)]) == 1
    assert "idle_track_na =" not in capsys.readouterr().out


def test_run_counts_drc_but_not_density(tmp_path):
    write_run(tmp_path, ([1.0], [1.0]), ([1.0], [1.0]), lyrdb=LYRDB)
    out, notes = ff.figures(str(tmp_path))
    assert out["violations"] == 3
    assert "2 density" in notes


def test_run_missing_report_fails(tmp_path, capsys):
    write_run(tmp_path, ([1.0], [1.0]), ([1.0], [1.0]), drop="6_final_timing_fast.rpt")
    with pytest.raises(FlowReportError):
        ff.figures(str(tmp_path))
    assert ff.main(["figures.py", str(tmp_path)]) == 1
    assert "violations =" not in capsys.readouterr().out
    assert ff.main(["figures.py", str(tmp_path / "nothing")]) == 1
