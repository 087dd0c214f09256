import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import measure as ms  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CODES = [bench.IA, bench.IB, bench.IREF] + bench.DRIVERS


# ---- known answers (tests/cases/gen_model_cases.py) ----

def test_transistor_figures_known_answer():
    x = bench.transistor_figures(os.path.join(CASES, "model_tt"), 1.2)
    a, b = x["fits"]["A"], x["fits"]["B"]
    assert a["off"] == pytest.approx(20e-9, rel=1e-6)
    assert a["lsb"] == pytest.approx(500e-9, rel=1e-6)
    assert a["ipd"] == pytest.approx(10e-9, rel=1e-6)
    assert a["codes"][16] - a["codes"][15] == pytest.approx(1.2 * 500e-9, rel=1e-6)
    assert b["off"] == pytest.approx(40e-9, rel=1e-6)
    assert b["lsb"] == pytest.approx(4e-6, rel=1e-6)
    assert b["ipd"] == pytest.approx(12e-9, rel=1e-6)
    assert b["codes"][16] - b["codes"][15] == pytest.approx(4e-6, rel=1e-6)
    # A's cold wake: time to 1% = dead time + tau ln(100 (1 - ipd/fin))
    assert x["cold"]["td_ns"] == pytest.approx(200.0, abs=2.0)
    assert x["cold"]["tau_ns"] == pytest.approx(100.0, rel=0.01)
    assert x["cold"]["t1_us"] == pytest.approx((200 + 100 * math.log(100 * (1 - 10e-9 / 15.52e-6))) * 1e-3,
                                               abs=2e-3)
    # B's warm wake: no dead time, from its sleep current beside the running reference
    assert x["warm"]["isl"] == pytest.approx(40e-9, rel=1e-6)
    assert x["warm"]["t1_us"] == pytest.approx(40 * math.log(100 * (1 - 40e-9 / 124.04e-6)) * 1e-3, abs=1e-3)
    assert x["warm"]["tau_ns"] == pytest.approx(40.0, rel=0.01)
    assert x["warm"]["a_moved_pct"] == pytest.approx(2.0, rel=1e-3)


def test_transistor_figures_dc_not_the_transient():
    with pytest.raises(ms.MeasureError, match="B's code 31"):
        bench.transistor_figures(os.path.join(CASES, "model_dc_off"), 1.2)


def test_dnl_inl_sign_and_size():
    cur = [20e-9 + c * 500e-9 for c in range(32)]
    cur[16] += 0.2 * 500e-9
    dnl, inl = ms.dnl_inl(cur)
    assert dnl[15] == pytest.approx(0.2, abs=1e-9)     # code 16
    assert dnl[16] == pytest.approx(-0.2, abs=1e-9)    # code 17
    assert inl[16] == pytest.approx(0.2, abs=1e-9)
    assert max(abs(v) for k, v in enumerate(inl) if k != 16) < 1e-9


def test_wake_constants_known_answer():
    td, tau = ms.wake_constants(200e-9 + 100e-9 * math.log(10), 200e-9 + 100e-9 * math.log(100))
    assert td == pytest.approx(200e-9, rel=1e-9)
    assert tau == pytest.approx(100e-9, rel=1e-9)


def test_wake_constants_negative_dead_time_keeps_time_to_1pct():
    td, tau = ms.wake_constants(100e-9, 600e-9)
    assert td == 0.0
    assert td + tau * math.log(100) == pytest.approx(600e-9, rel=1e-9)


@pytest.mark.parametrize("start", [0.02, 0.3])
def test_wake_constants_from_a_start_current(start):
    t10 = 50e-9 + 100e-9 * math.log(10 * (1 - start))
    t1 = 50e-9 + 100e-9 * math.log(100 * (1 - start))
    td, tau = ms.wake_constants(t10, t1, start)
    assert td == pytest.approx(50e-9, rel=1e-9)
    assert tau == pytest.approx(100e-9, rel=1e-9)
    td, tau = ms.wake_constants(0.9 * t10 - 50e-9, t1, start)
    assert td == 0.0
    assert tau * math.log(100 * (1 - start)) == pytest.approx(t1, rel=1e-9)


def test_wake_constants_rejects_a_start_near_final():
    with pytest.raises(ms.MeasureError):
        ms.wake_constants(100e-9, 600e-9, 0.95)


def test_wake_constants_out_of_order():
    with pytest.raises(ms.MeasureError):
        ms.wake_constants(600e-9, 100e-9)


def test_warm_tau_known_answer():
    # from 2% of final: 1% left after tau ln(98)
    assert ms.warm_tau(50e-9 * math.log(98), 0.02, 1.0) == pytest.approx(50e-9, rel=1e-9)
    assert ms.warm_tau(50e-9 * math.log(100), 0.0, 1.0) == pytest.approx(50e-9, rel=1e-9)


@pytest.mark.parametrize("t1, start, final", [(0.0, 0.0, 1.0), (-1e-9, 0.0, 1.0), (1e-7, 0.995, 1.0),
                                              (1e-7, 0.0, 0.0)])
def test_warm_tau_rejects(t1, start, final):
    with pytest.raises(ms.MeasureError):
        ms.warm_tau(t1, start, final)


def test_last_exit_and_edge():
    t = [k * 1e-9 for k in range(1001)]
    y = [1.0 - math.exp(-tt / 100e-9) for tt in t]
    assert ms.last_exit(t, y, 1.0, 0.01, 0.0) == pytest.approx(100e-9 * math.log(100), abs=0.5e-9)
    v = [1.2 if tt < 500e-9 else 0.0 for tt in t]
    assert ms.falling_edge(t, v, 0.6) == pytest.approx(499.5e-9, abs=1e-12)


def test_last_exit_ignores_what_follows_its_window():
    t = [k * 1e-9 for k in range(1001)]
    y = [1.0 - math.exp(-tt / 100e-9) for tt in t]
    y[900:] = [1.05] * 101                 # another event after the window
    assert ms.last_exit(t, y, 1.0, 0.01, 0.0, 850e-9) == pytest.approx(100e-9 * math.log(100), abs=0.5e-9)
    with pytest.raises(ms.MeasureError):
        ms.last_exit(t, y, 1.0, 0.01, 0.0)


def test_last_exit_still_outside_at_end():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(ms.MeasureError):
        ms.last_exit(t, [0.0, 0.5, 0.8], 1.0, 0.01, 0.0)
    with pytest.raises(ms.MeasureError):
        ms.last_exit(t, [0.0, 0.5, 1.0], 1.0, 0.01, 0.0, 1.5)


def test_mean_over_known_answer():
    t = [0.0, 1.0, 2.0, 3.0]
    assert ms.mean_over(t, [0.0, 2.0, 4.0, 6.0], 1.0, 3.0) == pytest.approx(4.0)


def test_endpoint_line_rejects_falling_output():
    with pytest.raises(ms.MeasureError):
        ms.endpoint_line([1e-6 - c * 1e-8 for c in range(32)])


# ---- picking the worst, in both orders ----

def _line(off, lsb):
    return [off + c * lsb for c in range(32)]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_error_picks_worst_range_and_code(swap):
    trans = [_line(0.0, 1e-6), _line(0.0, 8e-6)]
    model = [list(trans[0]), list(trans[1])]
    model[0][5] += 0.31e-6      # 1% of the low range's 31 uA
    model[1][20] -= 1.24e-6     # 0.5% of the high range's 248 uA
    if swap:
        trans = trans[::-1]
        model = model[::-1]
    err, r, c = ms.worst_error(model, trans)
    assert err == pytest.approx(1.0, rel=1e-6)
    assert (r, c) == ((1, 5) if swap else (0, 5))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_error_either_sign(sign):
    trans = [_line(0.0, 1e-6), _line(0.0, 8e-6)]
    model = [list(trans[0]), list(trans[1])]
    model[1][31] += sign * 4.96e-6   # 2% of 248 uA
    err, r, c = ms.worst_error(model, trans)
    assert err == pytest.approx(2.0, rel=1e-6)
    assert (r, c) == (1, 31)


def test_worst_error_rejects_short_range():
    with pytest.raises(ms.MeasureError):
        ms.worst_error([_line(0, 1e-6)[:31], _line(0, 8e-6)], [_line(0, 1e-6), _line(0, 8e-6)])


@pytest.mark.parametrize("worse", ["A", "B"])
def test_errors_per_channel(worse):
    fits = {ch: [{"codes": _line(0.0, 1e-6)}, {"codes": _line(0.0, 8e-6)}] for ch in ms.CHANNELS}
    model = {"code": {ch: [_line(0.0, 1e-6), _line(0.0, 8e-6)] for ch in ms.CHANNELS}}
    other = "A" if worse == "B" else "B"
    model["code"][worse][1][7] += 2.48e-6     # 1% of 248 uA
    model["code"][other][0][3] -= 0.155e-6    # 0.5% of 31 uA
    err = bench.errors(model, fits)
    assert err[worse] == pytest.approx((1.0, 1, 7), rel=1e-6)
    assert err[other] == pytest.approx((0.5, 0, 3), rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_split_picks_worst_in_both_orders(swap):
    a = [_line(0.0, 1e-6), _line(0.0, 8e-6)]
    b = [list(a[0]), list(a[1])]
    b[0][9] += 0.31e-6          # 1% of 31 uA
    b[1][30] -= 0.496e-6        # 0.2% of 248 uA
    if swap:
        a, b = b, a
    pct, r, c = ms.split_pct(a, b)
    assert pct == pytest.approx(1.0, rel=1e-6)
    assert (r, c) == (0, 9)


def test_split_rejects_short_range():
    with pytest.raises(ms.MeasureError):
        ms.split_pct([_line(0, 1e-6), _line(0, 8e-6)[:30]], [_line(0, 1e-6), _line(0, 8e-6)])


def test_shared_constants_known_answer():
    fits = {"A": [{"lsb": 500e-9, "off": 20e-9, "ipd": 10e-9}, {"lsb": 4e-6, "off": 30e-9, "ipd": 12e-9}],
            "B": [{"lsb": 510e-9, "off": 24e-9, "ipd": 14e-9}, {"lsb": 3.9e-6, "off": 50e-9, "ipd": 12e-9}]}
    cold = [{"td_ns": 20.0, "tau_ns": 170.0}, {"td_ns": 30.0, "tau_ns": 180.0}]
    warm = [{"tau_ns": 50.0}, {"tau_ns": 45.0}]
    c = ms.shared_constants(fits, cold, warm)
    assert c[0] == pytest.approx({"lsb": 505e-9, "off": 22e-9, "ipd": 12e-9, "td_ns": 20.0, "tau_ns": 170.0,
                                  "tauw_ns": 50.0})
    assert c[1] == pytest.approx({"lsb": 3.95e-6, "off": 40e-9, "ipd": 12e-9, "td_ns": 30.0, "tau_ns": 180.0,
                                  "tauw_ns": 45.0})


# ---- missing and garbled input ----

def test_missing_file():
    with pytest.raises(ms.MeasureError):
        ms.read_wrdata(os.path.join(CASES, "no_such_file.txt"), CODES)


def test_missing_column():
    with pytest.raises(ms.MeasureError):
        ms.read_wrdata(os.path.join(CASES, "model_tt", "codes.txt"), CODES + ["v(d5s)"])


def test_missing_run_folder():
    with pytest.raises(ms.MeasureError):
        bench.transistor_figures(os.path.join(CASES, "no_such_run"), 1.2)


def test_garbled_number():
    with pytest.raises(ms.MeasureError):
        ms.read_wrdata(os.path.join(CASES, "model_codes_garbled.txt"), CODES)


def _codes(name):
    c = ms.read_wrdata(os.path.join(CASES, name), CODES)
    return [c[d] for d in bench.DRIVERS], c[bench.IA]


def test_short_sweep():
    drivers, cur = _codes("model_codes_short.txt")
    with pytest.raises(ms.MeasureError):
        ms.codes_in_order(drivers, cur, 1.2)


def test_duplicated_code():
    drivers, cur = _codes("model_codes_dup.txt")
    with pytest.raises(ms.MeasureError):
        ms.codes_in_order(drivers, cur, 1.2)


def test_driver_between_levels():
    drivers, cur = _codes("model_tt/codes.txt")
    drivers[2][7] = 0.6
    with pytest.raises(ms.MeasureError):
        ms.codes_in_order(drivers, cur, 1.2)


def _model_text(nan_at=None, drop=None, extra=""):
    lines = []
    for ra in (0, 1):
        rb = 1 - ra
        lines.append(f"pd A {ra} 1.0e-08")
        lines.append(f"pd B {rb} 1.2e-08")
        lines.append(f"wake A {ra} cold 620.0")
        lines.append(f"sleep B {rb} 4.0e-08")
        lines.append(f"wake B {rb} warm 180.0")
        for c in range(32):
            for ch, r in (("A", ra), ("B", rb)):
                if (ch, r, c) == drop:
                    continue
                v = "nan" if (ch, r, c) == nan_at else f"{(c + (100 if ch == 'B' else 0)) * 1e-6:.6e}"
                lines.append(f"code {ch} {r} {c} {v}")
    return "\n".join(lines) + extra


def test_model_run_reads():
    m = ms.parse_model_run("ERROR-free preamble\n" + _model_text())
    assert m["code"]["A"][1][7] == pytest.approx(7e-6)
    assert m["code"]["B"][1][7] == pytest.approx(107e-6)
    assert m["wake_ns"][("A", 0, "cold")] == pytest.approx(620.0)
    assert m["wake_ns"][("B", 1, "warm")] == pytest.approx(180.0)
    assert m["sleep"][("B", 0)] == pytest.approx(4e-8)


def test_model_run_nan():
    with pytest.raises(ms.MeasureError):
        ms.parse_model_run(_model_text(nan_at=("B", 1, 3)))


@pytest.mark.parametrize("drop", [("A", 0, 31), ("B", 1, 0)])
def test_model_run_missing_code(drop):
    with pytest.raises(ms.MeasureError):
        ms.parse_model_run(_model_text(drop=drop))


def test_model_run_missing_warm_wake():
    text = "\n".join(ln for ln in _model_text().splitlines() if ln != "wake B 1 warm 180.0")
    with pytest.raises(ms.MeasureError):
        ms.parse_model_run(text)


@pytest.mark.parametrize("extra", ["\ncode A x 1 1.0", "\ncode C 0 1 1.0", "\nwake A 0 hot 1.0", "\npd B 2 1e-9"])
def test_model_run_garbled_line(extra):
    with pytest.raises(ms.MeasureError):
        ms.parse_model_run(_model_text(extra=extra))


def test_svh_item_round_trip():
    c = {"lsb": 5e-7, "off": 1e-8, "ipd": 2e-9, "td_ns": 12.5, "tau_ns": 130.0, "tauw_ns": 45.0}
    text = ms.svh_items("tt", [c, c])
    assert text.startswith('      "tt": begin\n')
    assert "lsb[1] = 5.000000e-07;" in text
    assert "tauw_ns[0] = 4.500000e+01;" in text
    with pytest.raises(ms.MeasureError):
        ms.svh_items("tt; $finish", [c, c])


def test_top_subckts_takes_both_levels(tmp_path):
    p = tmp_path / "top.sp"
    p.write_text("* title\n.include a.sp\n.subckt viobiasdac_taps a b\nx1 a b c\n.ends viobiasdac_taps\n"
                 ".subckt viobiasdac a\nx2 a a viobiasdac_taps\n.ends viobiasdac\n")
    text = bench.top_subckts(str(p))
    assert ".include" not in text
    assert text.count(".subckt") == 2 and text.rstrip().endswith(".ends viobiasdac")
