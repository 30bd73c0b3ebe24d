"""The crossings table's code margins (crossings/table.py, design review R15)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))

import table  # noqa: E402


def test_code_margins_known_values():
    # sigma 2 % of N0 + code + 1/2 = 50 + 49.5 + 0.5 = 100 units: 2 codes; 49.5/2 and 77.5/2 sigmas
    sigma, lo, hi = table.code_margins(49.5, 50.0, 2.0)
    assert sigma == pytest.approx(2.0)
    assert lo == pytest.approx(24.75)
    assert hi == pytest.approx(38.75)


def test_code_margins_at_the_ends():
    _, lo, _ = table.code_margins(0, 56.0, 1.5)
    _, _, hi = table.code_margins(127, 56.0, 1.5)
    assert lo == 0.0 and hi == 0.0


def test_sample_sigma_reads_each_sample(tmp_path):
    for i, value in enumerate([1.0, 2.0, 3.0, 4.0], start=1):
        run = tmp_path / f"sf_hot_lv_sample_{i}"
        run.mkdir()
        (run / "run.log").write_text(f"noise line\ncode_pct = {value}\nother = x\n")
    (tmp_path / "sf_hot_hv_sample_1").mkdir()
    (tmp_path / "sf_hot_hv_sample_1" / "run.log").write_text("code_pct = 100\n")
    sigma, n = table.sample_sigma(tmp_path, "sf_hot_lv_sample_*", "code_pct")
    assert n == 4
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_sample_sigma_missing_figure(tmp_path):
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "run.log").write_text("Timestep too small\n")
    assert table.sample_sigma(tmp_path, "tt_sample_*", "code_pct") == (None, 0)


def test_folder_name_matches_signoff_points():
    assert table.folder_name("ss_hv ibias=8e-08") == "ss_hv_ibias_8e-08"


def test_seeds_summary(tmp_path):
    import seeds

    for seed, (code, fc, rail) in {20001: (101, 99.5, 0), 20002: (97, 101.0, 0)}.items():
        run = tmp_path / "spec" / "cal" / f"sf_hot_lv_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("t_cal_us = 273.5\n")
        (run / "post.log").write_text(f"fc_khz = {fc}\ncode = {code}\nrange_flag = {rail}\n")
    assert seeds.main(["seeds.py", str(tmp_path), "2"]) == 0
    assert seeds.main(["seeds.py", str(tmp_path), "3"]) == 1  # one sample missing
    bad = tmp_path / "spec" / "cal" / "sf_hot_lv_sample_20003"
    bad.mkdir()
    (bad / "post.log").write_text("fc_khz = 93.9\ncode = 127\nrange_flag = 1\n")
    assert seeds.main(["seeds.py", str(tmp_path), "3"]) == 1
