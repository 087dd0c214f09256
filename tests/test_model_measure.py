import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import measure as ms  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CODES = ["i(vim)", "@n.xdut.xref.xmn1.nsg13_lv_nmos[ids]", "v(d4s)", "v(d3s)", "v(d2s)", "v(d1s)", "v(d0s)"]


# ---- known answers (tests/cases/gen_model_cases.py) ----

def test_transistor_figures_known_answer():
    x = bench.transistor_figures(os.path.join(CASES, "model_tt"), 1.2)
    assert x["off"] == pytest.approx(20e-9, rel=1e-6)
    assert x["lsb"] == pytest.approx(500e-9, rel=1e-6)
    assert x["ipd"] == pytest.approx(10e-9, rel=1e-6)
    assert x["td_ns"] == pytest.approx(200.0, abs=2.0)
    assert x["tau_ns"] == pytest.approx(100.0, rel=0.01)
    # time to 1%: dead time + tau ln(100 (1 - ipd/fin))
    assert x["t1_us"] == pytest.approx((200 + 100 * math.log(100 * (1 - 10e-9 / 15.52e-6))) * 1e-3, abs=2e-3)
    assert x["codes"][16] - x["codes"][15] == pytest.approx(1.2 * 500e-9, rel=1e-6)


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


def test_wake_constants_out_of_order():
    with pytest.raises(ms.MeasureError):
        ms.wake_constants(600e-9, 100e-9)


def test_last_exit_and_edge():
    t = [k * 1e-9 for k in range(1001)]
    y = [1.0 - math.exp(-tt / 100e-9) for tt in t]
    assert ms.last_exit(t, y, 1.0, 0.01, 0.0) == pytest.approx(100e-9 * math.log(100), abs=0.5e-9)
    v = [1.2 if tt < 500e-9 else 0.0 for tt in t]
    assert ms.falling_edge(t, v, 0.6) == pytest.approx(499.5e-9, abs=1e-12)


def test_last_exit_still_outside_at_end():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(ms.MeasureError):
        ms.last_exit(t, [0.0, 0.5, 0.8], 1.0, 0.01, 0.0)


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


# ---- missing and garbled input ----

def test_missing_file():
    with pytest.raises(ms.MeasureError):
        ms.read_wrdata(os.path.join(CASES, "no_such_file.txt"), CODES)


def test_missing_column():
    with pytest.raises(ms.MeasureError):
        ms.read_wrdata(os.path.join(CASES, "model_tt", "codes.txt"), CODES + ["v(d5s)"])


def test_garbled_number():
    with pytest.raises(ms.MeasureError):
        ms.read_wrdata(os.path.join(CASES, "model_codes_garbled.txt"), CODES)


def _codes(name):
    c = ms.read_wrdata(os.path.join(CASES, name), CODES)
    return [c[f"v(d{k}s)"] for k in (4, 3, 2, 1, 0)], c["i(vim)"]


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


def _model_text(nan_at=None, drop=None):
    lines = []
    for r in (0, 1):
        lines.append(f"pd {r} 1.0e-08")
        lines.append(f"wake {r} 620.0")
        for c in range(32):
            if (r, c) == drop:
                continue
            v = "nan" if (r, c) == nan_at else f"{c * 1e-6:.6e}"
            lines.append(f"code {r} {c} {v}")
    return "\n".join(lines)


def test_model_run_reads():
    m = ms.parse_model_run("ERROR-free preamble\n" + _model_text())
    assert m["code"][1][7] == pytest.approx(7e-6)
    assert m["wake_ns"][0] == pytest.approx(620.0)


def test_model_run_nan():
    with pytest.raises(ms.MeasureError):
        ms.parse_model_run(_model_text(nan_at=(1, 3)))


def test_model_run_missing_code():
    with pytest.raises(ms.MeasureError):
        ms.parse_model_run(_model_text(drop=(0, 31)))


def test_model_run_garbled_line():
    with pytest.raises(ms.MeasureError):
        ms.parse_model_run(_model_text() + "\ncode 0 x 1.0")


def test_svh_item_round_trip():
    c = {"lsb": 5e-7, "off": 1e-8, "ipd": 2e-9, "td_ns": 12.5, "tau_ns": 130.0}
    text = ms.svh_items("tt", [c, c])
    assert text.startswith('      "tt": begin\n')
    assert "lsb[1] = 5.000000e-07;" in text
    with pytest.raises(ms.MeasureError):
        ms.svh_items("tt; $finish", [c, c])
