"""Writes the model bench's test inputs in tests/cases (run from the project root).

Known answers: PD's 50% point at 2.0005 us; a 200 ns dead time and a 100 ns time constant from
10 nA in power-down to full scale; codes at 20 nA + code x 500 nA, with code 16 0.2 LSB high."""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.2
IREF = "@n.xdut.xref.xmn1.nsg13_lv_nmos[ids]"
TPD, TD, TAU, IPD = 2.0005e-6, 200e-9, 100e-9, 10e-9
OFF, LSB = 20e-9, 500e-9
FIN = OFF + 31 * LSB


def code_current(c):
    return OFF + c * LSB + (0.2 * LSB if c == 16 else 0.0)


def wake_rows():
    ts = [k * 0.1e-6 for k in range(20)]                        # 0 .. 1.9 us
    ts += [1.9e-6 + k * 10e-9 for k in range(1, 311)]           # to 5 us, 10 ns apart
    ts += [5e-6 + k * 0.5e-6 for k in range(1, 55)]             # to 32 us
    ts = sorted(ts + [2.001e-6])                                 # the PD edge's end
    rows = []
    for t in ts:
        vpd = VDD if t <= 2e-6 else (0.0 if t >= 2.001e-6 else VDD * (2.001e-6 - t) / 1e-9)
        x = t - TPD - TD
        i = IPD if x <= 0 else FIN - (FIN - IPD) * math.exp(-x / TAU)
        rows.append((t, i, vpd, 1e-6))
    return rows


def gray(i):
    return i ^ (i >> 1)


def code_rows():
    rows = []
    for step in range(32):
        g = gray(step)
        bits = [VDD * ((g >> k) & 1) for k in (4, 3, 2, 1, 0)]
        rows.append((float(step), code_current(g), 1e-6, *bits))
    return rows


def write(path, head, rows):
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{h:<15}" for h in head) + "\n")
        for r in rows:
            f.write(" " + " ".join(f"{v:.8e}" for v in r) + " \n")


def main():
    wake_head = ["time", "i(vim)", "v(pd)", IREF]
    code_head = ["v-sweep", "i(vim)", IREF, "v(d4s)", "v(d3s)", "v(d2s)", "v(d1s)", "v(d0s)"]
    write(os.path.join(HERE, "model_tt/wake.txt"), wake_head, wake_rows())
    write(os.path.join(HERE, "model_tt/codes.txt"), code_head, code_rows())
    rows = code_rows()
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
