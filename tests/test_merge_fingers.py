"""layout/merge_fingers.py: parallel fingers of one device become one instance."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("merge_fingers", os.path.join(ROOT, "layout", "merge_fingers.py"))
mf = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mf)

NETLIST = """* test
.subckt t a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=8u l=2u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=8u l=2u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=8u l=1u pre_layout=0
X3 a b cap_cmim l=10u w=10u
C0 a vss 1e-15
.ends t
"""


def _merged(text):
    lines, n = mf.merge(text.splitlines(keepends=True))
    return "".join(lines), n


def params(line):
    return dict(p.split("=", 1) for p in line.split()[6:])


def test_fingers_either_way_round_are_one_device():
    out, n = _merged(NETLIST)
    assert n == 2                        # the L=1u device stays apart
    first = [ln for ln in out.splitlines() if ln.startswith("X0 ")][0]
    p = params(first)
    assert p["ng"] == "2"
    assert float(p["w"]) == pytest.approx(16e-6)
    # X1 is drawn the other way round: its as/ad and ps/pd are exchanged before summing
    assert float(p["ad"]) == pytest.approx(2e-12)
    assert float(p["as"]) == pytest.approx(5e-12)
    assert "X1 " not in out
    assert "X3 a b cap_cmim" in out and "C0 a vss" in out


def test_a_device_without_its_sizes_fails():
    with pytest.raises(ValueError):
        _merged("X0 a g b vss sg13_lv_nmos w=8u l=2u\n")


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        _merged("X0 a g b vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=8u l=2u\n")
