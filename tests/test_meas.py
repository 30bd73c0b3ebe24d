"""Short cases for meas/: signals with a known answer, a swapped polarity, garbled files.

The raw files are written by these tests into tests/cases/ from analytic responses.
"""

import os

import numpy as np
import pytest

from meas import fc, rawfile, thd

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
os.makedirs(CASES, exist_ok=True)
TONES = fc.CAL_TONES  # the cal bench's tones


def biquad(f, f0, q, k=1.0):
    s = 2j * np.pi * np.asarray(f) / (2 * np.pi * f0)
    return k / (1 + s / q + s * s)


def f3db_exact(f0, q):
    a1, a2 = 1 / (q * 2 * np.pi * f0), 1 / (2 * np.pi * f0) ** 2
    bq = a1 * a1 - 2 * a2
    x = (-bq + np.sqrt(bq * bq + 4 * a2 * a2)) / (2 * a2 * a2)
    return np.sqrt(x) / (2 * np.pi)


def ngspice_like_time(t_end, seed=7):
    """Uneven time steps, as a transient writes them (fixed seed)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-6, 0.25e-6, size=int(t_end / 0.1e-6) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_end], t_end)


def write_multitone(name, f0, q, swap=False, amp=2e-3, vcm=0.4, vocm=0.68, delay=0.0):
    t = ngspice_like_time(300e-6)
    vin = np.zeros_like(t)
    vout = np.zeros_like(t)
    for i, f in enumerate(TONES):
        ph = 0.37 * i * i  # spread the phases to keep the crest factor low
        h = biquad(f, f0, q) * np.exp(-2j * np.pi * f * delay)
        vin += amp * np.sin(2 * np.pi * f * t + ph)
        vout += amp * abs(h) * np.sin(2 * np.pi * f * t + ph + np.angle(h))
    outp, outn = vocm + vout / 2, vocm - vout / 2
    if swap:
        outp, outn = outn, outp
    path = os.path.join(CASES, name)
    rawfile.write_binary(path, "Transient Analysis",
                         ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"],
                         [t, vcm + vin / 2, vcm - vin / 2, outp, outn],
                         kinds=["time", "voltage", "voltage", "voltage", "voltage"])
    return path


def measure(path):
    plot = rawfile.read(path)[0]
    vin = plot["v(inp)"] - plot["v(inn)"]
    vout = plot["v(outp)"] - plot["v(outn)"]
    return fc.multitone_f3db(plot["time"], vin, vout, TONES, 185e-6, 285e-6)


@pytest.mark.parametrize("f0,q", [(100e3, 1 / np.sqrt(2)), (50e3, 1 / np.sqrt(2)), (80e3, 1.0),
                                  (120e3, 0.55)])
def test_known_biquad_cutoff(f0, q):
    path = write_multitone(f"biquad_{int(f0 / 1e3)}k_q{q:.2f}.raw", f0, q)
    fit = measure(path)
    want = f3db_exact(f0, q)
    assert abs(fit.f3db / want - 1) < 0.005
    assert abs(fit.q / q - 1) < 0.01
    assert abs(fit.k - 1) < 0.005


def test_excess_phase_of_far_poles_leaves_the_cutoff():
    # a 60 ns delay: about the excess phase that the circuit's far poles add at 200 kHz
    fit = measure(write_multitone("biquad_delay.raw", 100e3, 1 / np.sqrt(2), delay=60e-9))
    assert abs(fit.f3db / 100e3 - 1) < 0.005


def test_not_a_biquad_fails():
    # a first-order response with a long delay is not a second-order low-pass
    path = write_multitone("biquad_delayed_far.raw", 100e3, 1 / np.sqrt(2), delay=1.5e-6)
    with pytest.raises(fc.MeasureError):
        measure(path)


def test_factor_of_two_is_seen():
    a = measure(write_multitone("biquad_a.raw", 100e3, 0.707))
    b = measure(write_multitone("biquad_b.raw", 50e3, 0.707))
    assert a.f3db / b.f3db == pytest.approx(2.0, rel=0.01)


def test_swapped_polarity_fails():
    path = write_multitone("biquad_swapped.raw", 100e3, 0.707, swap=True)
    with pytest.raises(fc.MeasureError, match="polarity"):
        measure(path)


def test_truncated_raw_fails():
    path = write_multitone("biquad_truncated.raw", 100e3, 0.707)
    size = os.path.getsize(path)
    with open(path, "r+b") as fh:
        fh.truncate(size - 1000)
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_garbled_header_fails():
    path = os.path.join(CASES, "garbled.raw")
    with open(path, "wb") as fh:
        fh.write(b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                 b"No. Points: 3\nSomething odd: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n")
        fh.write(np.zeros(6).astype("<f8").tobytes())
    with pytest.raises(rawfile.RawFileError, match="unknown header"):
        rawfile.read(path)


def test_missing_raw_fails():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(os.path.join(CASES, "does_not_exist.raw"))


def test_ascii_raw_matches_binary():
    path = os.path.join(CASES, "ascii.raw")
    t = np.linspace(0, 1e-3, 5)
    with open(path, "w") as fh:
        fh.write("Title: x\nDate: -\nPlotname: Transient Analysis\nFlags: real\n"
                 "No. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n")
        for i, ti in enumerate(t):
            fh.write(f" {i}\t{ti:.12e}\n\t{2 * ti:.12e}\n\n")
    plot = rawfile.read(path)[0]
    assert np.allclose(plot["v(a)"], 2 * t)


def test_window_outside_data_fails():
    plot = rawfile.read(write_multitone("biquad_short.raw", 100e3, 0.707))[0]
    with pytest.raises(fc.MeasureError, match="not inside"):
        fc.multitone_f3db(plot["time"], plot["v(inp)"], plot["v(outp)"], TONES, 185e-6, 385e-6)


@pytest.mark.parametrize("h2,h3", [(0.0, 10 ** (-50 / 20)), (10 ** (-46 / 20), 10 ** (-52 / 20)),
                                   (10 ** (-52 / 20), 10 ** (-46 / 20))])
def test_thd_known_harmonics(h2, h3):
    f = 20e3
    t = ngspice_like_time(300e-6, seed=3)
    v = 0.68 + 0.1 * (np.sin(2 * np.pi * f * t) + h2 * np.sin(4 * np.pi * f * t + 0.3)
                      + h3 * np.sin(6 * np.pi * f * t + 1.1))
    got = thd.thd_db(t, v, f, 100e-6, 300e-6)
    assert got == pytest.approx(20 * np.log10(np.hypot(h2, h3)), abs=0.1)


def test_thd_factor_of_two_in_amplitude_is_seen():
    f = 20e3
    t = ngspice_like_time(300e-6, seed=4)
    v1 = np.sin(2 * np.pi * f * t) + 0.01 * np.sin(6 * np.pi * f * t)
    v2 = np.sin(2 * np.pi * f * t) + 0.02 * np.sin(6 * np.pi * f * t)
    d = thd.thd_db(t, v2, f, 100e-6, 300e-6) - thd.thd_db(t, v1, f, 100e-6, 300e-6)
    assert d == pytest.approx(20 * np.log10(2), abs=0.05)


def test_thd_window_not_whole_periods_fails():
    t = ngspice_like_time(300e-6, seed=5)
    v = np.sin(2 * np.pi * 20e3 * t)
    with pytest.raises(fc.MeasureError, match="whole number"):
        thd.thd_db(t, v, 20e3, 100e-6, 290e-6)
