"""meas.decks.cal_tran: the command benches step cal.sp's circuit with cal.sp's own lines."""

import os
import re

import pytest

from meas import decks
from meas.fc import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_cal_tran_follows_cal_sp():
    text = open(os.path.join(ROOT, "benches", "cal.sp")).read()
    control = re.search(r"^\.control\n(.*?)^\.endc", text, flags=re.M | re.S).group(1)
    tran = next(ln for ln in control.splitlines() if ln.startswith("tran ")).split()
    out = decks.cal_tran(ROOT, "600u").splitlines()
    assert out[-1] == f"tran {tran[1]} 600u 0 {tran[4]}"
    assert out[:-1] == [ln for ln in control.splitlines() if ln.startswith("set ")]


def _root_with(tmp_path, control):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "cal.sp").write_text(f"* t\nR1 a 0 1\n.control\n{control}.endc\n.end\n")
    return str(tmp_path)


def test_cal_tran_without_tran_fails(tmp_path):
    with pytest.raises(MeasureError):
        decks.cal_tran(_root_with(tmp_path, "set num_threads=1\n"), "1u")


def test_cal_tran_with_a_fixed_stop_fails(tmp_path):
    with pytest.raises(MeasureError):
        decks.cal_tran(_root_with(tmp_path, "tran 100n 290u 0 20n\n"), "1u")
