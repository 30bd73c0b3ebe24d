"""meas/spice.py: a run that works returns its output; a run that fails, or that says a vector
is missing, raises, and its log is kept either way."""

import os

import pytest

from meas import spice

GOOD = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
"""


def test_good_run_returns_output(tmp_path):
    out = spice.run(str(tmp_path), "good", GOOD, timeout=60)
    line = [x for x in out.splitlines() if x.startswith("vb = ")]
    assert len(line) == 1 and float(line[0].split()[-1]) == pytest.approx(0.75, rel=1e-9)
    assert os.path.isfile(tmp_path / "good.log")


def test_missing_vector_fails(tmp_path):
    bad = GOOD.replace("let vb = v(b)", "let vb = v(nosuch)")
    with pytest.raises(spice.SpiceRunError):
        spice.run(str(tmp_path), "bad", bad, timeout=60)
    assert os.path.isfile(tmp_path / "bad.log")


def test_missing_include_fails(tmp_path):
    bad = GOOD.replace("V1 a 0 1", ".include /nonexistent/models.lib\nV1 a 0 1")
    with pytest.raises(spice.SpiceRunError):
        spice.run(str(tmp_path), "noinc", bad, timeout=60)
