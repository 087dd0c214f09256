import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gates_parked as gp  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "gates_parked")


def gaps(op_file):
    gates = gp.gate_nets(gp.logical_lines(os.path.join(CASE, "run.sp")))
    return gp.rail_gaps(gates, gp.read_op(os.path.join(CASE, op_file)))


def test_gate_nets_flattened():
    gates = gp.gate_nets(gp.logical_lines(os.path.join(CASE, "run.sp")))
    # xp's gate is a port (the deck's net), xn's an inner net, xq's and xm's the same mapped net
    assert sorted(set(g[0] for g in gates)) == ["in1", "in2", "x1.mid", "x1.xb.g", "x2.mid", "x2.xb.g"]
    assert len(gates) == 8
    assert set((g[1], g[2], g[3]) for g in gates if g[3] == "x2") == {("vdd2", "0", "x2")}


def test_known_answer(capsys):
    n, worst = gp.report(CASE)
    out = capsys.readouterr().out
    assert n == 2
    assert worst == pytest.approx(0.25, abs=1e-9)
    assert "gates_off_rail = 2" in out
    assert "gate_gap_pct = 25" in out
    g = gaps("gates_op.txt")
    # 0.3 V of 1.2 V from VSS; 0.97 V of a 1.0 V supply is 0.03 from VDD, not 0.97
    assert g["xb.g"] == pytest.approx((0.25, 0.25, "x1"))
    assert g["mid"][0] == pytest.approx(0.03) and g["mid"][2] == "x2"
    assert g["in1"][0] == pytest.approx(0.0) and g["in2"][0] == pytest.approx(0.0)
    assert "off rail: xb.g at 0.250 x VDD (x1)" in out
    assert "off rail: mid at 0.970 x VDD (x2)" in out


def test_worst_copy_in_both_orders():
    assert gaps("gates_op.txt")["xb.g"][2] == "x1"
    g = gaps("gates_op_swapped.txt")
    assert g["xb.g"] == pytest.approx((0.25, 0.25, "x2"))


def test_missing_net_fails():
    with pytest.raises(gp.ParkError, match="no voltage for net x2.mid"):
        gaps("gates_op_missing.txt")


def test_garbled_number_fails():
    with pytest.raises(gp.ParkError, match="x1.xb.g is not a number"):
        gaps("gates_op_garbled.txt")


def test_no_ip_fails():
    with pytest.raises(gp.ParkError, match="no instance of viobiasdac"):
        gp.gate_nets(gp.logical_lines(os.path.join(CASE, "no_ip.sp")))


def test_missing_files_fail(tmp_path):
    with pytest.raises(gp.ParkError, match="cannot read"):
        gp.report(str(tmp_path))
    shutil.copy(os.path.join(CASE, "run.sp"), tmp_path)
    with pytest.raises(gp.ParkError, match="cannot read .*cells.spice"):
        gp.report(str(tmp_path))
    shutil.copy(os.path.join(CASE, "cells.spice"), tmp_path)
    with pytest.raises(gp.ParkError, match="cannot read .*gates_op.txt"):
        gp.report(str(tmp_path))


def test_main_exits_non_zero_without_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gp.main() == 1
    out = capsys.readouterr().out
    assert "no figure" in out and "gates_off_rail =" not in out
