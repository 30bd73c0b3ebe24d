"""Short cases for the model bench's measurement code: meas/netlist.py, meas/model_params.py and
meas/acfc.py. Known answers (a netlist's capacitances, an exponential and a moderate-inversion
device, the DAC's law, an RC and a biquad), worst picks in both orders, garbled inputs that fail.
"""

import os

import numpy as np
import pytest

from meas import acfc, fc, rawfile
from meas import model_params as mp
from meas import netlist as nl

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
os.makedirs(CASES, exist_ok=True)

# A small sf_biquad: 3 units A-O per side, 2 units O-O', 1 unit O-vss, wiring capacitance, a
# follower, a two-segment feedback stack and a unit sink per side; a comment, a continuation line.
BIQUAD = """* a small sf_biquad
.subckt sf_biquad vdd vss inp inn outp outn nbias
X1 ap inp outp outp sg13_lv_pmos w=32u l=2u ng=4   $ follower p
X2 an inn outn outn sg13_lv_pmos w=32u l=2u ng=4
X3 outp ap m2p1 vss sg13_lv_nmos w=4u l=0.2u
X4 m2p1 ap vss vss sg13_lv_nmos w=4u l=0.2u
X5 outn an m2n1 vss sg13_lv_nmos w=4u l=0.2u
X6 m2n1 an vss vss sg13_lv_nmos w=4u l=0.2u
X7 ap nbias vss vss sg13_lv_nmos w=2u l=16u
X8 an nbias vss vss sg13_lv_nmos
+ w=2u l=16u
X9 pm pm vdd vdd sg13_lv_pmos w=3u l=10u
XC1 ap outp cap_cmim w=10u l=10u
XC2 outp ap cap_cmim l=10u w=10u
XC3 ap outp cap_cmim w=10u l=10u
XC4 an outn cap_cmim w=10u l=10u
XC5 an outn cap_cmim w=10u l=10u
XC6 an outn cap_cmim w=10u l=10u
XC7 outp outn cap_cmim w=10u l=10u
XC8 outp outn cap_cmim w=10u l=10u
XC9 outp vss cap_cmim w=10u l=10u
XC10 outn vss cap_cmim w=10u l=10u
XC11 vss vss cap_cmim w=10u l=10u
Cw1 ap outp 2e-13
Cw2 outp vss 1e-13
Cw3 outp outn 5e-14
Cw4 ap vss 8e-14
Cw5 ap an 4e-14
Cw6 inp outp 1e-14
Cw7 inp ap 2f
Cw8 ap outn 3f
Cw9 outp pm 1e-15
Cw10 ap m2p1 7e-16
.ends sf_biquad
"""
UNIT = {(10e-6, 10e-6): 150e-15}


@pytest.mark.parametrize("text,want", [("10u", 10e-6), ("1.5e-15", 1.5e-15), ("2f", 2e-15),
                                       ("1meg", 1e6), ("1m", 1e-3), ("3.3", 3.3), ("0.2u", 0.2e-6),
                                       ("16um", 16e-6)])
def test_spice_values(text, want):
    assert nl.value(text) == pytest.approx(want)


@pytest.mark.parametrize("text", ["ten", "1..5u", "", "u5"])
def test_garbled_value_fails(text):
    with pytest.raises(nl.NetlistError):
        nl.value(text)


def test_units_and_wiring_by_nodes():
    sub = nl.read_subckt(BIQUAD, "sf_biquad")
    assert sub.unit_count("outp", "ap", 10e-6, 10e-6) == 3        # either node order
    assert sub.unit_count("outp", "outn", 10e-6, 10e-6) == 2
    assert sub.unit_count("vss", "vss", 10e-6, 10e-6) == 1
    assert sub.plain_cap("outp", "ap") == pytest.approx(2e-13)
    assert sub.plain_cap("ap", "inp") == pytest.approx(2e-15)
    assert len(sub.mos) == 9
    assert sub.devices("sg13_lv_nmos", g="nbias", d="an")[0].line.endswith("w=2u l=16u")


def test_half_circuit_capacitances():
    cell = nl.BiquadNetlist(BIQUAD)
    c = cell.caps("p", UNIT, 0.5e-12)
    assert c["Ca"] == pytest.approx(3 * 150e-15 + 2e-13)
    # O to ground (1 unit, 0.1 pF, 1 fF to pm) + twice O-O' (2 units, 50 fF) + load
    assert c["Cb"] == pytest.approx(150e-15 + 1e-13 + 1e-15 + 2 * (2 * 150e-15 + 5e-14) + 0.5e-12)
    assert c["CA0"] == pytest.approx(8e-14 + 2 * 4e-14)           # the stack's inner node is not ground
    assert c["Cio"] == pytest.approx(1e-14)
    assert c["Cia"] == pytest.approx(2e-15)
    assert c["left_out"] == pytest.approx(3e-15)
    n = cell.caps("n", UNIT, 0.5e-12)
    assert n["Ca"] == pytest.approx(3 * 150e-15)                   # no wiring on side n
    assert n["left_out"] == pytest.approx(0.0)


def test_device_sets_and_wrapper():
    cell = nl.BiquadNetlist(BIQUAD)
    assert [m.name for m in cell.sets["p"]["m2"]] == ["x3", "x4"]
    text, ext = cell.wrapper("m2p_dev", cell.sets["p"]["m2"])
    assert ext == ["ap", "outp", "vss"]                              # m2p1 stays inside
    assert text.startswith(".subckt m2p_dev ap outp vss\n")
    assert cell.external(cell.sets["n"]["m1"]) == ["an", "inn", "outn"]


# The same cell with a neutraliser per side (gate on the other input, drain, source and well on
# this side's output) and wiring from the other input to each output.
BIQUAD_NEUT = BIQUAD.replace(".ends sf_biquad\n", """X10 outp inn outp outp sg13_lv_pmos w=24u l=2u ng=3
X11 outn inp outn outn sg13_lv_pmos w=24u l=2u ng=3
Cw11 inn outp 4f
.ends sf_biquad
""")


def test_neutralisers():
    assert nl.BiquadNetlist(BIQUAD).sets["p"]["neut"] == []
    cell = nl.BiquadNetlist(BIQUAD_NEUT)
    assert [m.name for m in cell.sets["p"]["neut"]] == ["x10"]
    assert [m.name for m in cell.sets["n"]["neut"]] == ["x11"]
    assert [m.name for m in cell.sets["p"]["m1"]] == ["x1"]          # the neutraliser is not M1
    assert cell.external(cell.sets["p"]["neut"]) == ["inn", "outp"]
    c = cell.caps("p", UNIT, 0.5e-12)
    assert c["Cion"] == pytest.approx(4e-15)
    assert c["Cio"] == pytest.approx(1e-14)
    assert c["left_out"] == pytest.approx(3e-15)
    assert cell.caps("n", UNIT, 0.5e-12)["Cion"] == pytest.approx(0.0)


def test_neutraliser_on_its_own_input_fails():
    # the slip of the planted fault: the gates on their own side's input
    bad = BIQUAD_NEUT.replace("X10 outp inn outp outp", "X10 outp inp outp outp")
    with pytest.raises(nl.NetlistError, match="neither a follower nor a neutraliser"):
        nl.BiquadNetlist(bad)


def test_missing_unit_value_fails():
    cell = nl.BiquadNetlist(BIQUAD)
    with pytest.raises(nl.NetlistError, match="no value"):
        cell.caps("p", {(18e-6, 18e-6): 1e-13}, 0.5e-12)


@pytest.mark.parametrize("bad,match", [
    (BIQUAD.replace("XC1 ap outp cap_cmim w=10u l=10u", "XC1 ap outp cap_cmim w=10u"), "w and l"),
    (BIQUAD.replace("Cw1 ap outp 2e-13", "Cw1 ap outp"), "without a value"),
    (BIQUAD.replace("Cw1 ap outp 2e-13", "Cw1 ap outp 2e-1x3"), "cannot read"),
    (BIQUAD.replace("Cw1 ap outp 2e-13", "R1 ap outp 1k"), "does not know"),
    (BIQUAD.replace(".ends sf_biquad\n", ""), "not closed"),
    (BIQUAD + BIQUAD, "2 times"),
    (BIQUAD.replace("sf_biquad", "sf_other"), "0 times"),
])
def test_garbled_netlist_fails(bad, match):
    with pytest.raises(nl.NetlistError, match=match):
        nl.BiquadNetlist(bad)


def test_missing_device_fails():
    with pytest.raises(nl.NetlistError, match="side n"):
        nl.BiquadNetlist(BIQUAD.replace("X8 an nbias vss vss sg13_lv_nmos",
                                        "X8 an vss vss vss sg13_lv_nmos"))


# --- slope factor and the moderate-inversion law ---------------------------------------------

UT = mp.thermal_voltage(27.0)


def test_thermal_voltage():
    assert UT == pytest.approx(25.865e-3, rel=1e-3)


@pytest.mark.parametrize("n,sign", [(1.3, 1), (2.6, 1), (1.3, -1)])
def test_slope_factor_of_an_exponential(n, sign):
    vg = np.linspace(0.2, 0.4, 201)
    i = 1e-7 * np.exp(sign * (vg - 0.3) / (n * UT))     # sign -1: a PMOS gate sweep
    _, n_eff = mp.slope_factor(vg, -i, UT)               # the current's sign does not matter
    assert np.allclose(n_eff, n, rtol=1e-3)


def test_slope_factor_not_monotonic_fails():
    vg = np.linspace(0.2, 0.4, 101)
    i = 1e-7 * (1 + (vg - 0.3) ** 2)
    with pytest.raises(mp.ParamError, match="monotonically"):
        mp.slope_factor(vg, i, UT)


def test_slope_factor_zero_current_fails():
    vg = np.linspace(0.2, 0.4, 11)
    with pytest.raises(mp.ParamError, match="zero"):
        mp.slope_factor(vg, np.zeros_like(vg), UT)


@pytest.mark.parametrize("n,i_spec", [(1.20, 3.2e-6), (1.30, 1.6e-6), (1.20, 6.4e-6)])
def test_inversion_fit_recovers_the_law(n, i_spec):
    i = np.linspace(120e-9, 480e-9, 60)
    got_n, got_is, resid = mp.fit_inversion(i, mp.n_eff_law(i, n, i_spec))
    assert got_n == pytest.approx(n, rel=1e-3)
    assert got_is == pytest.approx(i_spec, rel=1e-2)
    assert resid < 1e-4


def test_inversion_fit_of_a_falling_slope_factor_fails():
    i = np.linspace(120e-9, 480e-9, 60)
    with pytest.raises(mp.ParamError, match="fits"):
        mp.fit_inversion(i, 1.4 - 0.3 * (i / 480e-9) ** 2)


def test_gm_law_limits():
    assert mp.gm_law(1e-9, 1.25, 1.0, UT) == pytest.approx(1e-9 / (1.25 * UT), rel=1e-6)
    assert mp.gm_law(2e-6, 1.25, 2e-6, UT) == pytest.approx(2e-6 / (1.25 * UT) * 2 / (1 + np.sqrt(5)))


# --- the DAC's law ------------------------------------------------------------------------

def test_dac_law_recovered():
    codes = [0, 48, 64, 127, 0]
    dones = [1, 1, 1, 1, 0]
    cur = [2.1e-9 * (66 + c + d / 2) for c, d in zip(codes, dones)]
    i_u, n0, resid = mp.dac_law(codes, dones, cur)
    assert i_u == pytest.approx(2.1e-9)
    assert n0 == pytest.approx(66.0)
    assert resid < 1e-9


def test_dac_law_factor_of_two():
    a = mp.dac_law([0, 127], [1, 1], [2e-9 * 66.5, 2e-9 * 193.5])
    b = mp.dac_law([0, 127], [1, 1], [4e-9 * 66.5, 4e-9 * 193.5])
    assert b[0] / a[0] == pytest.approx(2.0)
    assert b[1] == pytest.approx(a[1])


@pytest.mark.parametrize("codes,cur", [([48], [1e-7]), ([0, 127], [2e-7, 1e-7]), ([0, 0], [1e-7, 1e-7]),
                                       ([0, 127], [0.0, 1e-7])])
def test_dac_law_unusable_fails(codes, cur):
    with pytest.raises(mp.ParamError):
        mp.dac_law(codes, [1] * len(codes), cur)


# --- worst picks, both orders ----------------------------------------------------------------

@pytest.mark.parametrize("model,tran,want,key", [
    ({0: 59.0, 127: 150.0}, {0: 58.0, 127: 155.0}, 100 * 5 / 155, 127),
    ({0: 58.0, 127: 155.0}, {0: 59.0, 127: 150.0}, 100 * 5 / 150, 127),
    ({0: 56.0, 127: 154.0}, {0: 58.0, 127: 155.0}, 100 * 2 / 58, 0),
    ({0: 60.0, 127: 155.0}, {0: 58.0, 127: 154.0}, 100 * 2 / 58, 0),
])
def test_worst_error_both_orders(model, tran, want, key):
    err, at = mp.worst_error(model, tran)
    assert err == pytest.approx(want)
    assert at == key


def test_worst_error_codes_must_match():
    with pytest.raises(mp.ParamError, match="same codes"):
        mp.worst_error({0: 1.0, 48: 2.0}, {0: 1.0, 64: 2.0})
    with pytest.raises(mp.ParamError, match="not positive"):
        mp.worst_error({0: 1.0}, {0: 0.0})


@pytest.mark.parametrize("fcs,want", [({52: 99.0e3, 53: 100.4e3, 54: 101.9e3}, 53),
                                      ({52: 98.5e3, 53: 99.7e3, 54: 100.2e3}, 54),
                                      ({54: 100.2e3, 53: 99.7e3, 52: 98.5e3}, 54)])
def test_nearest_code(fcs, want):
    assert mp.nearest_code(fcs, 100e3) == want


@pytest.mark.parametrize("fcs,want", [({0: 110.0, 27: 100.0, 70: 88.0}, 12.0),
                                      ({0: 88.0, 27: 100.0, 70: 110.0}, 12.0),
                                      ({0: 105.0, 27: 100.0, 70: 93.0}, 7.0)])
def test_worst_drift_both_orders(fcs, want):
    assert mp.worst_drift(fcs, 27) == pytest.approx(want)


def test_worst_drift_needs_its_reference():
    with pytest.raises(mp.ParamError):
        mp.worst_drift({0: 110.0, 70: 88.0}, 27)


# --- the -3 dB point of an .ac run ------------------------------------------------------------

def write_ac(name, h, f, swap=False):
    vin = np.ones_like(f, dtype=complex)
    outp, outn = 0.5 * h, -0.5 * h
    if swap:
        outp, outn = outn, outp
    path = os.path.join(CASES, name)
    rawfile.write_binary(path, "AC Analysis", ["frequency", "v(inp)", "v(inn)", "v(outp)", "v(outn)"],
                         [f.astype(complex), 0.5 * vin, -0.5 * vin, outp, outn],
                         kinds=["frequency", "voltage", "voltage", "voltage", "voltage"])
    return path


F_LIN = np.linspace(20e3, 200e3, 10)


@pytest.mark.parametrize("f0,q", [(100e3, 1 / np.sqrt(2)), (50e3, 1 / np.sqrt(2)), (100e3, 0.55)])
def test_ac_cutoff_of_a_known_biquad(f0, q):
    s = 1j * F_LIN / f0
    h = 1 / (1 + s / q + s * s)
    got = acfc.cutoff(rawfile.read(write_ac(f"ac_biquad_{int(f0 / 1e3)}k_{q:.2f}.raw", h, F_LIN))[0])
    a1, a2 = 1 / (q * 2 * np.pi * f0), 1 / (2 * np.pi * f0) ** 2
    bq = a1 * a1 - 2 * a2
    want = np.sqrt((-bq + np.sqrt(bq * bq + 4 * a2 * a2)) / (2 * a2 * a2)) / (2 * np.pi)
    assert got == pytest.approx(want, rel=1e-3)


def test_ac_cutoff_of_a_known_rc_ladder():
    # two RC sections (R1 C1, then R2 C2 loading C1): H = 1/(1 + s*(R1C1 + R1C2 + R2C2) + s^2*R1C1R2C2)
    r1, c1, r2, c2 = 10e3, 100e-12, 10e3, 33e-12
    a1, a2 = r1 * c1 + r1 * c2 + r2 * c2, r1 * c1 * r2 * c2
    s = 2j * np.pi * F_LIN
    got = acfc.cutoff(rawfile.read(write_ac("ac_rc.raw", 1 / (1 + a1 * s + a2 * s * s), F_LIN))[0])
    # |H|^2 = 1/2: a2^2 w^4 + (a1^2 - 2 a2) w^2 - 1 = 0
    b = a1 * a1 - 2 * a2
    w2 = (-b + np.sqrt(b * b + 4 * a2 * a2)) / (2 * a2 * a2)
    assert got == pytest.approx(np.sqrt(w2) / (2 * np.pi), rel=1e-3)
    assert 105e3 < got < 112e3                     # 108.6 kHz: inside the tones


def test_ac_swapped_polarity_fails():
    s = 1j * F_LIN / 100e3
    path = write_ac("ac_swapped.raw", 1 / (1 + s * np.sqrt(2) + s * s), F_LIN, swap=True)
    with pytest.raises(fc.MeasureError, match="polarity"):
        acfc.cutoff(rawfile.read(path)[0])


def test_ac_truncated_raw_fails():
    s = 1j * F_LIN / 100e3
    path = write_ac("ac_truncated.raw", 1 / (1 + s * np.sqrt(2) + s * s), F_LIN)
    with open(path, "r+b") as fh:
        fh.truncate(os.path.getsize(path) - 100)
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_ac_cutoff_of_a_real_plot_fails():
    path = os.path.join(CASES, "ac_real.raw")
    rawfile.write_binary(path, "DC transfer characteristic",
                         ["frequency", "v(inp)", "v(inn)", "v(outp)", "v(outn)"],
                         [F_LIN, F_LIN, F_LIN, F_LIN, F_LIN])
    with pytest.raises(fc.MeasureError, match="not complex"):
        acfc.cutoff(rawfile.read(path)[0])
