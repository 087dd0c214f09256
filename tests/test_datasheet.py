import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import datasheet as ds  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def runs():
    return ds.Runs(ds.load_runs(os.path.join(CASES, "datasheet_runs"), "extracted")
                   + ds.load_runs(os.path.join(CASES, "datasheet_runs"), "ci"))


def test_parse_point():
    assert ds.parse_point("tt") == ("tt", {}, None)
    assert ds.parse_point("ss_cold_range_hi_1_temp_-40") == ("ss_cold", {"range_hi": 1, "temp": -40}, None)
    assert ds.parse_point("ff_hot_range_hi_0_sample_30") == ("ff_hot", {"range_hi": 0}, 30)
    assert ds.parse_point("tt_agg_hi_1.0_range_hi_0") == ("tt", {"agg_hi": 1, "range_hi": 0}, None)
    assert ds.parse_point("ss_cold_pdw_2e-09_temp_105.0") == ("ss_cold", {"pdw": 2e-9, "temp": 105}, None)
    pt = ds.parse_point("ss_cold_cvbn_0.2p_cvbps_1p_sample_3")
    assert pt[0] == "ss_cold" and pt[2] == 3
    assert pt[1]["cvbn"] == pytest.approx(2e-13, rel=1e-9) and pt[1]["cvbps"] == pytest.approx(1e-12, rel=1e-9)
    assert ds.parse_point("tt_cvbn_0.0_cvbps_0.0") == ("tt", {"cvbn": 0.0, "cvbps": 0.0}, None)


@pytest.mark.parametrize("name", ["nokit_range_hi_0", "tt_range_hi_x", "tt_extra_1x", "tt_range_hi_0_sample_1.5", "tt_range_hi_0_sample_1e2",
                                  "tt_range_hi", "tt_range_hi__1", "tt_cvbn_0.2q", "tt_cvbn_0.2pp",
                                  "tt_range_hi_0_sample_1p"])
def test_parse_point_garbled(name):
    with pytest.raises(ds.DataError):
        ds.parse_point(name)


def test_load_runs_reads_figures_not_measures(runs):
    assert runs.need("extracted", "wakeup", "tt", "t_settle_us", count=2, range_hi=1, temp=-40) == pytest.approx(0.46045780238)
    assert runs.need("extracted", "wakeup", "tt", "t_settle_us", index=1, count=2, range_hi=1, temp=-40) == 0.47
    # a measure's own line ("ifin = ... from= ... to= ...") is not a figure
    assert runs.one("extracted", "wakeup", "tt", "ifin", range_hi=1, temp=-40) is None
    assert runs.one("extracted", "wakeup", "tt", "t_settle_us", range_hi=0, temp=-40) is None


def test_need_counts_the_prints(runs):
    # printed twice: asking for one print, or three, is an error
    with pytest.raises(ds.DataError):
        runs.need("extracted", "wakeup", "tt", "t_settle_us", range_hi=1, temp=-40)
    with pytest.raises(ds.DataError):
        runs.need("extracted", "wakeup", "tt", "t_settle_us", count=3, range_hi=1, temp=-40)
    # a missing figure and a missing run
    with pytest.raises(ds.DataError):
        runs.need("extracted", "wakeup", "tt", "t_vc_us", count=2, range_hi=1, temp=-40)
    with pytest.raises(ds.DataError):
        runs.need("extracted", "wakeup", "tt", "t_settle_us", count=2, range_hi=0, temp=-40)
    assert runs.need("extracted", "wakeup", "tt", "t_ref_us", range_hi=1, temp=-40) == 0.015


def test_chan_takes_each_channel_from_the_run_that_put_it_in_the_range(runs):
    # A in range r: run range_hi = r, first print; B in range r: run range_hi = 1 - r, second print
    assert ds.chan(runs, "extracted", "gmr", "tt", "gmr_rel", "A", 0, temp=27) == 1.001
    assert ds.chan(runs, "extracted", "gmr", "tt", "gmr_rel", "B", 0, temp=27) == 1.003
    assert ds.chan(runs, "extracted", "gmr", "tt", "gmr_rel", "A", 1, temp=27) == 1.002
    assert ds.chan(runs, "extracted", "gmr", "tt", "gmr_rel", "B", 1, temp=27) == 1.004


def test_samples_in_sample_order_per_channel(runs):
    assert runs.samples("ci", "dnl", "ss_cold", "i31_ua", index=0, count=2, range_hi=0) == [9.4, 9.6]
    assert ds.chan_samples(runs, "dnl", "ss_cold", "i31_ua", "A", 0) == [9.4, 9.6]
    assert ds.chan_samples(runs, "dnl", "ss_cold", "i31_ua", "B", 1) == [75.0, 76.0]
    assert ds.chan_samples(runs, "dnl", "ss_cold", "dnl_lsb", "B", 0) == [0.31]
    assert runs.samples("ci", "dnl", "ss_cold", "iref_ua", range_hi=0) == [0.6, 0.62]
    # sample 10 comes after sample 2
    assert runs.samples("ci", "match", "tt", "ch_match_pct", range_hi=0) == [1.0, -1.0, 3.0]
    with pytest.raises(ds.DataError):
        runs.samples("ci", "dnl", "ff_hot", "i31_ua", range_hi=0)


def test_samples_garbled_or_missing_fail():
    g = ds.Runs(ds.load_runs(os.path.join(CASES, "datasheet_garbled"), "ci"))
    # sample 2's "1.2x" is no figure, so sample 2 lacks it
    with pytest.raises(ds.DataError):
        g.samples("ci", "match", "tt", "ch_match_pct", range_hi=0)
    # sample 2 prints gain_a twice
    with pytest.raises(ds.DataError):
        g.samples("ci", "match", "tt", "gain_a", range_hi=0)
    with pytest.raises(ds.DataError):
        ds.match_table(g)


def test_start_samples_silent_run_fails():
    # a sample run that printed nothing and was not stopped by ngspice is an error, not a stop
    g = ds.Runs(ds.load_runs(os.path.join(CASES, "datasheet_garbled"), "ci"))
    with pytest.raises(ds.DataError):
        ds.start_samples_table(g)


def test_match_table_known_answer(runs):
    t = ds.match_table(runs).splitlines()
    low = [c.strip() for c in t[2].strip("|").split("|")]
    # ch_match_pct 1, -1, 3: mean 1, sigma 2; gain_a 1.01, 0.99, 1.03; gain_b 0.99, 1.01, 0.97; I_REF 8.0, 7.9, 8.1
    assert low == ["low", "3", "2.00%", "+1.00%", "+3.00%", "15.5 / 15.4", "1.98%", "2.02%", "1.25%"]
    high = [c.strip() for c in t[3].strip("|").split("|")]
    assert high[:5] == ["high", "2", "0.71%", "+0.00%", "+0.50%"]


def test_sigma_over_mean_known_answer():
    assert ds.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    assert ds.sigma_over_mean([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert ds.sigma_over_mean([10.0, 10.2, 9.8, 10.0]) == pytest.approx(0.016330, rel=1e-4)


def test_sigma_over_mean_needs_two():
    with pytest.raises(ds.DataError):
        ds.sigma_over_mean([1.0])


@pytest.mark.parametrize("values, worst", [([0.1, -0.3, 0.2], -0.3), ([0.2, -0.3, 0.1][::-1], -0.3),
                                           ([0.31, -0.3], 0.31), ([-0.3, 0.31], 0.31)])
def test_worst_abs_both_orders(values, worst):
    assert ds.worst_abs(values) == worst


@pytest.mark.parametrize("points", [[(9.4, "ss_cold A"), (26.9, "ff_hot B"), (15.4, "tt A")],
                                    [(15.4, "tt A"), (26.9, "ff_hot B"), (9.4, "ss_cold A")]])
def test_least_greatest_both_orders(points):
    assert ds.least_greatest(points) == ((9.4, "ss_cold A"), (26.9, "ff_hot B"))


def test_fmt_refuses_a_missing_figure():
    with pytest.raises(ds.DataError):
        ds.fmt(None)
    assert ds.pair(1.0, 2.5) == "1 / 2.5"


@pytest.mark.parametrize("v, cell", [((15.43, 15.43), "15.4"), ((15.43, 15.48), "15.4 / 15.5"),
                                     ((15.48, 15.43), "15.5 / 15.4"), (7.99, "7.99")])
def test_same_or_pair(v, cell):
    assert ds.same_or_pair(v) == cell


def test_read_svh_incomplete(tmp_path):
    p = tmp_path / "c.svh"
    p.write_text('      "tt": begin\n        lsb[0] = 1e-7; off[0] = 0;\n      end\n')
    with pytest.raises(ds.DataError):
        ds.read_svh(str(p))
    with pytest.raises(ds.DataError):
        ds.read_svh(str(tmp_path / "none.svh"))


def test_read_svh_committed():
    c = ds.read_svh(os.path.join(ROOT, "model", "viobiasdac_corners.svh"))
    assert set(c) == {"tt", "ss_cold", "ff_hot"}
    assert c["tt"][1]["lsb"] > 4 * c["tt"][0]["lsb"]
    assert c["tt"][0]["tauw_ns"] > 0


def test_fill_needs_its_markers():
    doc = "a\n<!-- generated: x (docs/datasheet.py) -->\nold\n<!-- end: x -->\nb\n"
    assert ds.fill(doc, "x", "new") == "a\n<!-- generated: x (docs/datasheet.py) -->\nnew\n<!-- end: x -->\nb\n"
    with pytest.raises(ds.DataError):
        ds.fill(doc, "y", "new")


def test_datasheet_has_every_generated_place():
    with open(os.path.join(ROOT, "docs", "datasheet.md")) as f:
        doc = f.read()
    for name in ("sources", "per_corner", "core_gain", "supply", "wakeup", "wakeup_temp", "wake_warm", "xtalk", "start_samples", "fs_spread",
                 "mismatch", "match", "model", "area"):
        ds.fill(doc, name, "x")


def test_model_wake_curve():
    k = {"off": 0.0, "lsb": 1e-6, "ipd": 0.0, "td_ns": 50.0, "tau_ns": 100.0}
    assert ds.model_wake(k, 0.04) == 0.0
    assert ds.model_wake(k, 0.15) == pytest.approx(1 - math.exp(-1.0))
    assert ds.model_wake(k, 0.05 + 0.1 * math.log(100)) == pytest.approx(0.99)
    assert ds.cold_t1(k) == pytest.approx(0.05 + 0.1 * math.log(100))


def test_model_warm_curve():
    # from the offset, a quarter of final, no dead time
    k = {"off": 31e-6 / 3, "lsb": 1e-6, "ipd": 0.0, "tauw_ns": 40.0}
    assert ds.model_warm(k, 0.0) == pytest.approx(0.25)
    assert ds.model_warm(k, 0.04) == pytest.approx(1 - 0.75 * math.exp(-1.0))
    t1 = ds.warm_t1(k)
    assert t1 == pytest.approx(0.04 * math.log(75))
    assert ds.model_warm(k, t1) == pytest.approx(0.99)


def test_instances():
    text = (".subckt other a b\nx1 a b steer\n.ends other\n"
            ".subckt viobiasdac_taps VDD VSS\n* channel A\nxsta VDD VSS n1\n+ n2 steer\nxref VDD VSS bmref\n"
            "xstb VDD VSS n3 n4 steer\nxr a b bn rppd w=1u l=2u\n.ends viobiasdac_taps\n")
    assert ds.instances(text) == {"steer": 2, "bmref": 1}
    with pytest.raises(ds.DataError):
        ds.instances(".subckt viobiasdac a b\n.ends\n")


def test_instances_of_the_top_level():
    with open(os.path.join(ROOT, "spice", "viobiasdac.sp")) as f:
        count = ds.instances(f.read())
    assert count["dac_core"] == 2 and count["steer"] == 2 and count["bmref"] == 1


def test_start_samples_known_answer(runs):
    t = [[c.strip() for c in ln.strip("|").split("|")] for ln in ds.start_samples_table(runs).splitlines()
         if ln.startswith("| ") and not ln.startswith("| corner")]
    # worst of A and B over the samples, wherever it lies
    # ss_cold's sample 3 stopped on the time step: named, not counted
    # landing least per event, fall-back and injector worst over both events
    assert t[0] == ["ss_cold", "2", "3", "1-1", "1-2", "0.55 / 0.71", "3.1", "0.004", "0.95", "0.75"]
    assert t[1] == ["ff_hot", "2", "none", "1-1", "1-1", "0.75 / 0.85", "0.2", "0.03", "0.45", "0.27"]
    assert t[2] == ["ff_hot, -40 C", "2", "1.120 / 1.100", "0.7"]


def test_clone_origin_needs_the_top_of_a_clone(tmp_path):
    # a folder inside this checkout is not a clone of its own
    inner = tmp_path / "x" / "build" / "signoff"
    inner.mkdir(parents=True)
    with pytest.raises(ds.DataError):
        ds.clone_origin(str(inner))
    with pytest.raises(ds.DataError):
        ds.clone_origin(os.path.join(ROOT, "tests", "build", "signoff"))
    assert "commit" in ds.clone_origin(os.path.join(ROOT, "build", "signoff"))


def test_a_run_that_says_why_it_gave_no_figure_is_a_hole(runs):
    # A in the low range is run range_hi=0's, which stopped; B in the low range is run range_hi=1's second print
    a = ds.chan_or_hole(runs, "extracted", "dnl", "ss_cold", "dnl_lsb", "A", 0)
    assert isinstance(a, ds.Hole)
    assert a.why == "the transient stopped at 2.04485E-08 s" and a.where == "ss_cold range_hi=0"
    assert ds.chan_or_hole(runs, "extracted", "dnl", "ss_cold", "dnl_lsb", "B", 0) == 0.0016
    assert ds.chan_or_hole(runs, "extracted", "dnl", "ss_cold", "dnl_lsb", "A", 1) == 0.0026
    assert isinstance(ds.chan_or_hole(runs, "extracted", "dnl", "ss_cold", "dnl_lsb", "B", 1), ds.Hole)
    assert ds.same_or_pair((a, 0.0016)) == "no figure / 0.0016"
    assert ds.same_or_pair((0.0016, a)) == "0.0016 / no figure"


def test_a_run_with_no_figure_and_no_reason_fails():
    g = ds.Runs(ds.load_runs(os.path.join(CASES, "datasheet_garbled"), "ci"))
    with pytest.raises(ds.DataError):
        ds.chan_or_hole(g, "ci", "dnl", "ss_cold", "dnl_lsb", "A", 0)
    assert ds.chan_or_hole(g, "ci", "dnl", "ss_cold", "dnl_lsb", "B", 0) == 0.0016


def test_area_of_the_drawn_blocks():
    areas = ds.area_table(os.path.join(ROOT, "tests", "cases", "datasheet_ci"))
    assert areas == {"dac_core": 4355.0, "steer": 1514.3, "pdpark": 22.62}
    rows = ds.area_rows(areas)
    assert "| steer, drawn (bounding box), x 2 | 1514 each, 3029 in all |" in rows
    assert "| drawn blocks together | 11761 |" in rows
    assert "bmref, startup, biasgen: not drawn" in rows


def test_area_needs_every_drawn_block():
    with pytest.raises(ds.DataError, match="no figure steer.area_um2"):
        ds.area_table(os.path.join(ROOT, "tests", "cases", "datasheet_ci_short"))
