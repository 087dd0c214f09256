"""Writes the model bench's test inputs in tests/cases (run from the project root).

Known answers, as one run of model/char.sp with A in the low range and B in the high range:
PD_A's 50% point at 1.0005 us, PD_B's at 5.0005 us. A: 10 nA asleep, then a 200 ns dead time and a
100 ns time constant to full scale; codes at 20 nA + code x 500 nA, with code 16 0.2 LSB high.
B: 12 nA asleep, 40 nA from PD_A's edge (asleep beside the running reference), then from PD_B's edge
a 40 ns time constant with no dead time; codes at 40 nA + code x 4 uA. B's wake lifts A by 2% of its
full scale from 5.05 to 5.1 us."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
IA, IB = "i(v.xa.vim)", "i(v.xb.vim)"
IREF = "@n.xdut.xip.xref.xmn1.nsg13_lv_nmos[ids]"
TPA, TPB = 1.0005e-6, 5.0005e-6
A = {"ipd": 10e-9, "off": 20e-9, "lsb": 500e-9, "td": 200e-9, "tau": 100e-9}
B = {"ipd": 12e-9, "off": 40e-9, "lsb": 4e-6, "tau": 40e-9}


def fin(ch):
    return ch["off"] + 31 * ch["lsb"]


def code_a(c):
    return A["off"] + c * A["lsb"] + (0.2 * A["lsb"] if c == 16 else 0.0)


def code_b(c):
    return B["off"] + c * B["lsb"]


def pd_level(t, t_fall):
    if t <= t_fall:
        return VDD
    if t >= t_fall + 1e-9:
        return 0.0
    return VDD * (t_fall + 1e-9 - t) / 1e-9


def wake_rows():
    ts = [k * 0.1e-6 for k in range(10)]                        # 0 .. 0.9 us
    ts += [0.9e-6 + k * 5e-9 for k in range(1, 421)]            # to 3 us, 5 ns apart
    ts += [3e-6 + k * 0.1e-6 for k in range(1, 20)]             # to 4.9 us
    ts += [4.9e-6 + k * 5e-9 for k in range(1, 221)]            # to 6 us
    ts += [6e-6 + k * 0.1e-6 for k in range(1, 31)]             # to 9 us
    ts = sorted(set(ts + [1.001e-6, 5.001e-6]))                  # the PD edges' ends
    rows = []
    for t in ts:
        x = t - TPA - A["td"]
        ia = A["ipd"] if x <= 0 else fin(A) - (fin(A) - A["ipd"]) * math.exp(-x / A["tau"])
        if 5.05e-6 - 1e-12 <= t <= 5.1e-6 + 1e-12:
            ia += 0.02 * fin(A)
        if t <= TPA:
            ib = B["ipd"]
        elif t <= TPB:
            ib = B["off"]
        else:
            ib = fin(B) - (fin(B) - B["off"]) * math.exp(-(t - TPB) / B["tau"])
        rows.append((t, ia, ib, pd_level(t, 1e-6), pd_level(t, 5e-6), 1e-6))
    return rows


def gray(i):
    return i ^ (i >> 1)


def code_rows():
    rows = []
    for step in range(32):
        g = gray(step)
        bits = [VDD * ((g >> k) & 1) for k in (4, 3, 2, 1, 0)]
        rows.append((float(step), code_a(g), code_b(g), 1e-6, *bits))
    return rows


def write(path, head, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{h:<15}" for h in head) + "\n")
        for r in rows:
            f.write(" " + " ".join(f"{v:.8e}" for v in r) + " \n")


def main():
    wake_head = ["time", IA, IB, "v(pdas)", "v(pdbs)", IREF]
    code_head = ["v-sweep", IA, IB, IREF, "v(d4s)", "v(d3s)", "v(d2s)", "v(d1s)", "v(d0s)"]
    write(os.path.join(HERE, "model_tt/wake.txt"), wake_head, wake_rows())
    write(os.path.join(HERE, "model_tt/codes.txt"), code_head, code_rows())
    # B's code 31 by DC 1% off its transient
    rows = code_rows()
    k = [gray(s) for s in range(32)].index(31)
    bad = list(rows)
    bad[k] = (bad[k][0], bad[k][1], bad[k][2] * 1.01, *bad[k][3:])
    write(os.path.join(HERE, "model_dc_off/wake.txt"), wake_head, wake_rows())
    write(os.path.join(HERE, "model_dc_off/codes.txt"), code_head, bad)
    write(os.path.join(HERE, "model_codes_short.txt"), code_head, rows[:31])
    dup = list(rows)
    dup[5] = dup[4]
    write(os.path.join(HERE, "model_codes_dup.txt"), code_head, dup)
    write(os.path.join(HERE, "model_codes_garbled.txt"), code_head, rows)
    with open(os.path.join(HERE, "model_codes_garbled.txt")) as f:
        text = f.read().splitlines()
    text[9] = text[9].replace("e-06", "e-06x", 1)
    with open(os.path.join(HERE, "model_codes_garbled.txt"), "w") as f:
        f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
