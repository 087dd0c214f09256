import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import datasheet as ds  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_parse_point():
    assert ds.parse_point("tt") == ("tt", {}, None)
    assert ds.parse_point("ss_cold_range_hi_1_temp_-40") == ("ss_cold", {"range_hi": 1.0, "temp": -40.0}, None)
    assert ds.parse_point("ff_hot_range_hi_0_sample_30") == ("ff_hot", {"range_hi": 0.0}, 30)


@pytest.mark.parametrize("name", ["nokit_range_hi_0", "tt_range_hi_x", "tt_extra_1"])
def test_parse_point_garbled(name):
    with pytest.raises(ds.DataError):
        ds.parse_point(name)


def test_load_runs_reads_figures_not_measures():
    runs = ds.Runs(ds.load_runs(os.path.join(CASES, "datasheet_runs"), "extracted"))
    assert runs.one("extracted", "wakeup", "tt", "t_settle_us", range_hi=1, temp=-40) == pytest.approx(0.46045780238)
    assert runs.one("extracted", "wakeup", "tt", "ifin", range_hi=1, temp=-40) is None
    assert runs.one("extracted", "wakeup", "tt", "t_settle_us", range_hi=0, temp=-40) is None
    assert runs.samples("extracted", "dnl", "ss_cold", "i31_ua", range_hi=0) == [9.4]
    assert runs.one("extracted", "dnl", "ss_cold", "i31_ua", index=1, sample=7, range_hi=0) == 9.5


def test_sigma_over_mean_known_answer():
    assert ds.sigma_over_mean([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert ds.sigma_over_mean([10.0, 10.2, 9.8, 10.0]) == pytest.approx(0.016330, rel=1e-4)


def test_sigma_over_mean_needs_two():
    with pytest.raises(ds.DataError):
        ds.sigma_over_mean([1.0])


@pytest.mark.parametrize("values, worst", [([0.1, -0.3, 0.2], -0.3), ([0.2, -0.3, 0.1][::-1], -0.3),
                                           ([0.31, -0.3], 0.31), ([-0.3, 0.31], 0.31)])
def test_worst_abs_both_orders(values, worst):
    assert ds.worst_abs(values) == worst


def test_read_svh_incomplete(tmp_path):
    p = tmp_path / "c.svh"
    p.write_text('      "tt": begin\n        lsb[0] = 1e-7; off[0] = 0;\n      end\n')
    with pytest.raises(ds.DataError):
        ds.read_svh(str(p))


def test_read_svh_committed():
    c = ds.read_svh(os.path.join(ROOT, "model", "viobiasdac_corners.svh"))
    assert set(c) == {"tt", "ss_cold", "ff_hot"}
    assert c["tt"][1]["lsb"] > 4 * c["tt"][0]["lsb"]


def test_fill_needs_its_markers():
    doc = "a\n<!-- generated: x (docs/datasheet.py) -->\nold\n<!-- end: x -->\nb\n"
    assert ds.fill(doc, "x", "new") == "a\n<!-- generated: x (docs/datasheet.py) -->\nnew\n<!-- end: x -->\nb\n"
    with pytest.raises(ds.DataError):
        ds.fill(doc, "y", "new")


def test_model_wake_curve():
    k = {"off": 0.0, "lsb": 1e-6, "ipd": 0.0, "td_ns": 50.0, "tau_ns": 100.0}
    assert ds.model_wake(k, 0.04) == 0.0
    assert ds.model_wake(k, 0.15) == pytest.approx(1 - math.exp(-1.0))
    assert ds.model_wake(k, 0.05 + 0.1 * math.log(100)) == pytest.approx(0.99)
