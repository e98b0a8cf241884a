import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jotal.cellbuild import Builder, Island

NAME = "jotal_dfftspc_4"
SITES = 19

# DEVICE ROWS
# Two nFET rows (A next to VGND, B under the well edge) and two pFET rows (C over the
# well edge, D next to VPWR), in nm. Poly licons must stay licon.9 clear of the psdm
# above the implant edge, so every gate contact lies in the lower half: row A's in
# the channel over it, and the B and C pairs' and row D's between rows B and C.
ROWS = {"A": 430, "B": 2235, "C": 2900, "D": 5010}     # bottom of A and C, top of B and D


def islands(b):
    n, p = "nfet_01v8", "pfet_01v8"
    # ROW C
    Island(b, "C1", p, 1.6, 0.15, 2, 135, "C", ["ckb", "VPWR", "ck"], ["CLK", "ckb"])
    Island(b, "C2", p, 1.0, 0.15, 2, 1495, "C", ["VPWR", "s1", "x"], ["D", "ck"])
    Island(b, "C3", p, 0.42, 0.18, 1, 2855, "C", ["x", "su"], ["xb"])
    Island(b, "C4", p, 0.42, 0.18, 2, 3825, "C", ["xb", "VPWR", "qb"], ["x", "Q"])
    Island(b, "C5", p, 0.42, 0.5, 2, 5245, "C", ["yb", "VPWR", "y"], ["y", "yb"])
    Island(b, "C6", p, 1.68, 0.15, 2, 7305, "C", ["Q", "VPWR", "Q"], ["qb", "qb"])
    # ROW D
    Island(b, "D1", p, 0.84, 0.18, 2, 1495, "D", ["su", "VPWR", "y"], ["D", "ck"])
    Island(b, "D2", p, 0.84, 0.15, 3, 5245, "D", ["VPWR", "qb", "VPWR", "qb"], ["y", "y", "y"])
    # ROW B
    Island(b, "B1", n, 0.62, 0.15, 2, 135, "B", ["ckb", "VGND", "ck"], ["CLK", "ckb"])
    Island(b, "B2", n, 0.42, 0.18, 3, 1495, "B", ["x", "VGND", "s5", "x"], ["D", "ck", "xb"], (2,))
    Island(b, "B3", n, 0.42, 0.18, 2, 3825, "B", ["xb", "VGND", "qb"], ["x", "Q"])
    Island(b, "B4", n, 0.42, 0.18, 3, 5495, "B", ["yb", "VGND", "s6", "y"], ["y", "ck", "yb"], (2,))
    Island(b, "B5", n, 1.26, 0.15, 2, 7305, "B", ["Q", "VGND", "Q"], ["qb", "qb"])
    # ROW A
    Island(b, "A1", n, 0.63, 0.15, 6, 3045, "A", ["VGND", "s2b", "y", "s2a", "VGND", "s3", "qb"],
           ["ck", "x", "x", "ck", "ck", "y"], (1, 3, 5))


BAND = 2525                   # licon centre of the gate contacts between rows B and C


def fill(b, net, left, right, bottom, top):
    b.poly(net, left, bottom, right, top)


def gates(b):
    """Poly joins between rows and every gate contact."""

    # BAND
    for net, left, right in (("CLK", 395, 545), ("ckb", 815, 965), ("D", 1755, 1905), ("ck", 2175, 2385),
                             ("x", 4085, 4265), ("Q", 4535, 4715), ("y", 5755, 5935), ("yb", 6595, 6775),
                             ("qb", 7565, 7715), ("qb", 7985, 8135)):
        fill(b, net, left, right, 2360, 2770)
    fill(b, "xb", 2595, 2775, 2360, 2740)
    fill(b, "xb", 2595, 3295, 2590, 2740)
    fill(b, "xb", 3115, 3295, 2360, 2770)
    b.gate_contact("xb", 3320, BAND)
    b.gate_contact("Q", 4625, BAND)
    b.gate_contact("yb", 6730, BAND)
    fill(b, "qb", 7565, 8135, 2360, 2530)
    b.gate_contact("qb", 7850, BAND)

    # CHANNEL BETWEEN ROWS C AND D
    fill(b, "D", 1755, 1905, 3980, 4060)
    fill(b, "ck", 2175, 2385, 3975, 4095)
    fill(b, "y", 5505, 6495, 3890, 4040)
    fill(b, "y", 5505, 6005, 3450, 3890)

    # CHANNEL BETWEEN ROWS A AND B
    fill(b, "CLK", 395, 545, 535, 1485)
    b.gate_contact("CLK", 470, 700)
    fill(b, "ckb", 815, 965, 1085, 1485)
    b.gate_contact("ckb", 890, 1250)
    fill(b, "D", 1755, 1935, 1135, 1685)
    b.gate_contact("D", 1845, 1300)
    fill(b, "ck", 2205, 2385, 800, 1685)
    fill(b, "ck", 2205, 2655, 800, 950)
    b.gate_contact("ck", 2520, 800)
    fill(b, "ck", 3305, 3455, 1190, 1470)
    b.gate_contact("ck", 3290, 1335, wide=True)
    fill(b, "x", 3665, 4235, 1190, 1340)
    fill(b, "x", 4085, 4235, 1340, 1685)
    b.gate_contact("x", 3950, 1335, wide=True)
    fill(b, "ck", 4445, 5015, 1190, 1340)
    b.gate_contact("ck", 4730, 1335, wide=True)
    fill(b, "y", 5225, 5375, 1190, 1500)
    fill(b, "y", 5225, 5935, 1350, 1500)
    fill(b, "y", 5755, 5935, 1500, 1685)
    b.gate_contact("y", 5725, 1425)
    fill(b, "ck", 6205, 6385, 835, 1685)
    b.gate_contact("ck", 6365, 1000)


def supplies(b):
    i = b.islands
    height = b.frame.height

    # OUTER STRIPS TO THE RAILS
    for name, index in (("A1", 0), ("A1", 4)):
        strip = i[name].strip(index)
        b.li1("VGND", strip.left, 0, strip.right, strip.bottom)
    b.li1("VGND", 7765, 0, 7935, 1100)
    for name, index in (("D1", 1), ("D2", 0), ("D2", 2)):
        strip = i[name].strip(index)
        b.li1("VPWR", strip.left, strip.top, strip.right, height)
    b.li1("VPWR", 595, 4375, 765, height)
    b.li1("VPWR", 4315, 3275, 4485, height)
    b.li1("VPWR", 7765, 4585, 7935, height)
    b.li1("VPWR", 6055, 3275, 6295, 4255)

    # INNER SOURCES OF ROW B: met1 down to the rail
    for x, y in ((680, 1925), (2070, 2025), (4400, 2025)):
        b.mcon("VGND", x, y)
        b.met1("VGND", x - 70, 300, x + 70, y)
    b.mcon("VGND", 6070, 2025)
    b.met1("VGND", 5795, 1955, 6070, 2095)
    b.met1("VGND", 5795, 300, 5935, 2025)
    # C2 reaches VPWR through C1
    b.mcon("VPWR", 680, 3700)
    b.mcon("VPWR", 1620, 3700)
    b.met1("VPWR", 680, 3630, 1620, 3770)


def signals(b):
    # CKB: pad below row B, strips joined through the band
    b.li1("ckb", 175, 2090, 345, 3025)
    b.li1("ckb", 175, 1165, 345, 1760)
    b.li1("ckb", 175, 1165, 975, 1335)

    # CK: driver strips joined through the band, met2 to the pads of rows A and B
    b.li1("ck", 1015, 2090, 1185, 3025)
    b.stack("ck", 1100, 3200)
    b.met2("ck", 1030, 1265, 1170, 3200)
    b.met2("ck", 1030, 1265, 6295, 1405)
    b.stack("ck", 2520, 800)
    b.met2("ck", 2450, 800, 2590, 1335)
    b.stack("ck", 3290, 1335)
    b.stack("ck", 4810, 1335)
    b.via("ck", 6295, 1335)
    b.met1("ck", 6135, 855, 6480, 1465)
    b.mcon("ck", 6365, 1000, horizontal=False)

    # X
    b.li1("x", 2825, 2190, 3065, 2945)
    b.li1("x", 2895, 3275, 3065, 3620)
    b.li1("x", 2375, 3450, 3065, 3620)
    b.li1("x", 1535, 2190, 1705, 2610)
    b.mcon("x", 1620, BAND)
    b.mcon("x", 2945, BAND)
    b.mcon("x", 3950, 1335)
    b.met1("x", 1620, BAND - 70, 4020, BAND + 70)
    b.met1("x", 3880, 1335, 4020, BAND)

    # XB: pad to the strips of B3 and C4 in li1
    b.li1("xb", 3865, 2190, 4035, 2945)
    b.li1("xb", 3235, 2440, 4035, 2610)

    # Q
    for left in (7345, 8185):
        b.li1("Q", left, 1100, left + 170, 2945)
    b.li1("Q", 7345, 700, 7515, 1100)
    b.stack("Q", 4625, BAND)
    b.stack("Q", 7430, BAND)
    b.stack("Q", 8270, BAND)
    b.met2("Q", 4625, BAND - 70, 8270, BAND + 70)

    # QB: all in met1
    b.mcon("qb", 7850, BAND, horizontal=False)
    b.met1("qb", 7780, BAND, 7920, 3700)
    b.met1("qb", 4850, 3630, 7920, 3770)
    b.mcon("qb", 4850, 2025)
    b.mcon("qb", 4850, 3110)
    b.met1("qb", 4990, 2025, 5130, 3700)
    b.met1("qb", 4850, 3040, 5130, 3180)
    b.mcon("qb", 5510, 800, horizontal=False)
    b.met1("qb", 5440, 800, 5580, 2025)
    b.met1("qb", 4850, 1955, 5580, 2095)
    for x in (5790, 6630):
        b.mcon("qb", x, 4400)
        b.met1("qb", x - 70, 3700, x + 70, 4400)

    # YB: the strips of B4 and C5 to the pad in li1
    b.li1("yb", 5285, 2440, 5455, 2945)
    b.li1("yb", 5535, 2190, 5705, 2440)
    b.li1("yb", 5285, 2440, 6815, 2610)

    # Y
    b.li1("y", 6825, 1340, 6995, 2190)
    b.li1("y", 5615, 1340, 6995, 1510)
    b.mcon("y", 6910, 2025, horizontal=False)
    b.met1("y", 6840, 2025, 6980, 3190)
    b.stack("y", 6910, 3190)
    b.met2("y", 2450, 3230, 6910, 3370)
    b.stack("y", 2520, 4340)
    b.met2("y", 2450, 3230, 2590, 4340)
    b.stack("y", 3950, 760)
    b.met2("y", 3950, 690, 6800, 830)
    b.via("y", 6800, 760)
    b.met2("y", 6730, 760, 6870, 1425)
    b.stack("y", 6800, 1425)

    # SU
    b.li1("su", 3345, 3275, 3515, 4775)
    b.stack("su", 3430, 4690)
    b.stack("su", 1620, 4690)
    b.met2("su", 1620, 4620, 3430, 4760)


def pins(b):
    licon = b.t["licon.1"]
    b.frame.pin("CLK", 145, 700 - licon // 2, 555, 700 + licon // 2)
    b.frame.pin("D", 1525, 1300 - licon // 2, 1930, 1300 + licon // 2)
    b.frame.pin("Q", 7045, 700, 7515, 870)
    b.frame.body_labels()
    for net, x, y in (("ckb", 260, 2525), ("ck", 1100, 2525), ("x", 2945, 2700), ("xb", 3950, 2525),
                      ("y", 6910, 1425), ("yb", 5370, 2525), ("qb", 7850, 2700)):
        b.frame.label("li1.label", net, x, y)


def build():
    b = Builder(NAME, SITES, ROWS)
    islands(b)
    gates(b)
    supplies(b)
    signals(b)
    pins(b)
    return b


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds") / f"{NAME}.gds"
    build().write(out)
