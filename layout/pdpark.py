"""Draws pdpark from the kit's SG13_dev PCells: $PYTHON_EXE layout/pdpark.py OUT.gds"""
import sys

from draw import CONT, LINE, hline, ly, mos, pin, poly_contact, rect, report, start, tap_strip, vline

Y_P = 1.72        # PMOS row; the band below holds two Metal1 levels and the poly contacts
Y_LO, Y_HI = 0.9, 1.38

start("pdpark")


def row(kind, w, l, x, y, n):
    """n devices in one Activ, each sharing a contact column with the next (PCells overlaid there)."""
    devs = []
    for _ in range(n):
        devs.append(mos(kind, w, l, x, y))
        x = devs[-1]["act"].right - 0.30
    return devs


def main(out):
    # NMOS: NAND stack and inverter in one Activ, the park beside it
    ndc, ndd, inn = row("nmos", "0.3u", "0.13u", 0.0, 0.0, 3)
    pkbn = mos("nmos", "0.5u", "0.13u", inn["act"].right + 0.21, 0.0)          # Act.b
    # PMOS: PD_B gates in line, the two outer columns jog; the pmos gate is 0.59 into its
    # Activ and a shared contact column puts the next one 0.88 on
    x_p = ndd["gate"] - (0.59 + 0.88)
    nda, ndb, inp = row("pmos", "0.5u", "0.5u", x_p, Y_P, 3)
    pkbp = mos("pmos", "1u", "0.5u", inp["act"].right + 0.21, Y_P)
    p_foot = Y_P - 0.18            # pmos poly end cap
    n_head = ndc["act"].top + 0.18

    # gate columns
    jog = (0.6, 0.85)            # Gat.d: 0.1 over the NMOS park beside the inverter column
    for p, n in ((nda, ndc), (inp, inn)):
        rect("GatPoly", min(p["gl"], n["gl"]), jog[0], max(p["gr"], n["gr"]), jog[1])
        rect("GatPoly", p["gl"], jog[0], p["gr"], p_foot)
        rect("GatPoly", n["gl"], n_head - 0.01, n["gr"], jog[1])
    rect("GatPoly", ndb["gl"], 0.65, ndb["gr"], p_foot)
    rect("GatPoly", ndd["gl"], n_head - 0.01, ndd["gr"], 0.66)
    # PDN reaches the VBP park's gate in poly, under the PD drop
    rect("GatPoly", inp["gl"], p_foot - 0.30, pkbp["gr"], p_foot)
    # VBN park gate, high enough to clear its drain strip's corner
    rect("GatPoly", pkbn["gl"], pkbn["act"].top + 0.17, pkbn["gr"], Y_LO)
    poly_contact(pkbn["gate"], Y_LO, pad_poly=True)

    # PD_A and PD_B contacts on the wide PMOS gate poly
    xa = nda["gate"] - 0.10        # clear of the PDN drop at the right
    poly_contact(xa, Y_HI)
    pin("PD_A", xa - 0.15, Y_HI - 0.15, xa + 0.15, Y_HI + 0.15)
    poly_contact(ndb["gate"], Y_LO)
    pin("PD_B", ndb["gate"] - 0.15, Y_LO - 0.15, ndb["gate"] + 0.15, Y_LO + 0.15)

    # PDN: NAND drains, inverter and VBP park gates
    xc = inp["gate"] - 0.10        # clear of the PD drop at the right
    poly_contact(xc, Y_HI)
    vline(ndc["left"], ndc["act"].top - 0.01, Y_LO + LINE / 2)
    hline(Y_LO, ndc["left"] - CONT / 2, nda["right"] + CONT / 2)
    vline(nda["right"], Y_LO - LINE / 2, Y_P + 0.01)
    hline(Y_HI, nda["right"] - CONT / 2, xc)
    pin("PDN", nda["right"] + 0.3, Y_HI - 0.1, nda["right"] + 0.7, Y_HI + 0.1)

    # PD: inverter drains, NMOS park gate
    vline(inn["right"], inn["act"].top - 0.01, Y_LO + LINE / 2)
    hline(Y_LO, inn["right"] - CONT / 2, pkbn["gate"])
    vline(inp["right"], Y_LO - LINE / 2, Y_P + 0.01)
    pin("PD", inn["right"], Y_LO - 0.1, inn["right"] + 0.4, Y_LO + 0.1)

    # ndm alone must reach M1.d's 0.09 um2
    rect("Metal1", ndc["right"] - 0.16, 0.0, ndc["right"] + 0.16, ndc["act"].top)
    # park drains; VBN's strip lengthened downward for M1.d
    vline(pkbn["right"], -0.15, pkbn["act"].top)
    pin("VBN", pkbn["right"] - 0.08, -0.15, pkbn["right"] + 0.08, 0.15)
    pin("VBP", pkbp["right"] - 0.08, Y_P + 0.3, pkbp["right"] + 0.08, Y_P + 0.7)

    # rails and ties
    x1 = nda["act"].left - 0.31
    x2 = pkbp["act"].right + 0.31
    top_psd = pkbp["act"].top + 0.30
    y_vdd = tap_strip(x1 + 0.24, x2 - 0.24, top_psd + 0.05, True)     # pSD.d1 0.03 to the N+ tie
    rect("NWell", x1, Y_P - 0.31, x2, y_vdd + 0.15 + 0.24)                 # NW.c, NW.e
    y_vss = tap_strip(ndc["act"].left - 0.2, pkbn["act"].right + 0.2, -0.93, False)  # pSD.j 0.3 to the gates
    for d, x in ((nda, "left"), (ndb, "right"), (pkbp, "left")):
        vline(d[x], d["act"].top - 0.01, y_vdd)
    for d, x in ((ndd, "right"), (pkbn, "left")):
        vline(d[x], y_vss, 0.01)
    pin("VDD", x1 + 0.5, y_vdd - 0.15, x1 + 1.0, y_vdd + 0.15)
    pin("VSS", ndc["act"].left, y_vss - 0.15, ndc["act"].left + 0.5, y_vss + 0.15)
    ly.write(out)
    report()


if __name__ == "__main__":
    main(sys.argv[1])
