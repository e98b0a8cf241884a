import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jotal.cellbuild import Builder, Island
from jotal.tech import tech

NAME = "jotal_dffpl_4"
SITES = 19
ROWS = {"A": 325, "B": 2250, "C": 2900, "D": 5010}     # bottom of A and C, top of B and D
N, P = "nfet_01v8", "pfet_01v8"
BAND = 2525                   # licon centre of the gate contacts between rows B and C
LANE = (2440, 2610)           # li1 lane of the band, level with those licons
HALF = tech()["li.1"] // 2     # half the narrowest li1, licon and mcon


# HELPERS

def wire(b, net, x, y1, y2, layer="li1"):
    b.box(layer, x - HALF, min(y1, y2), x + HALF, max(y1, y2), net)


def run(b, net, y, x1, x2, layer="li1", half=HALF):
    b.box(layer, min(x1, x2), y - half, max(x1, x2), y + half, net)


def cross(b, net, low, high, index):
    """li1 from a row B strip across the band to the row C strip above it."""
    bottom, top = b.islands[low].strip(index), b.islands[high].strip(index)
    b.li1(net, bottom.left, bottom.top - 100, bottom.right, top.bottom + 100)


def strap(b, net, low, high, index):
    """met1 from a row B strip across the band to the row C strip above it."""
    bottom, top = b.islands[low].strip(index), b.islands[high].strip(index)
    x = bottom.center().x
    b.li1(net, bottom.left, bottom.bottom, bottom.right, 2270)
    b.li1(net, top.left, 2780, top.right, top.top)
    b.mcon(net, x, 2185, horizontal=False)
    b.mcon(net, x, 2865, horizontal=False)
    b.met1(net, x - 115, 2185, x + 115, 2865)


def contact(b, net, x, y, across=True):
    """Poly licon with its pad along the gate and an li1 pad across the gate, or along it."""
    b.gate_contact(net, x, y, across=across)


def join_gates(b, low, high):
    """Poly through the band between the gates of a row B island and the row C island above."""
    bottom, top = b.islands[low], b.islands[high]
    for index, net in enumerate(bottom.gates):
        g1, g2 = bottom.gate(index), top.gate(index)
        b.poly(net, max(g1.left, g2.left), g1.top - 10, min(g1.right, g2.right), g2.bottom + 10)


# DEVICES

def islands(b):
    # ROW C
    Island(b, "C1", P, 1.68, 0.15, 2, 135, "C", ["Q", "VPWR", "Q"], ["mb", "mb"])
    Island(b, "C2", P, 1.26, 0.15, 1, 1495, "C", ["VPWR", "mb"], ["m"])
    Island(b, "C3", P, 1.26, 0.18, 1, 2465, "C", ["dd", "VPWR"], ["da"])
    Island(b, "C4", P, 0.86, 0.18, 2, 3435, "C", ["da", "VPWR", "p"], ["D", "pb"])
    Island(b, "C5", P, 1.04, 0.15, 2, 4885, "C", ["ckb", "VPWR", "ck"], ["CLK", "ckb"])
    Island(b, "C6", P, 0.84, 0.22, 2, 6335, "C", ["c1", "VPWR", "c2"], ["ck", "c1"])
    Island(b, "C7", P, 0.84, 0.22, 1, 7865, "C", ["ckd", "VPWR"], ["c2"])
    # ROW B
    Island(b, "B1", N, 1.26, 0.15, 2, 135, "B", ["Q", "VGND", "Q"], ["mb", "mb"])
    Island(b, "B2", N, 0.84, 0.15, 1, 1495, "B", ["VGND", "mb"], ["m"])
    Island(b, "B3", N, 0.84, 0.18, 1, 2465, "B", ["dd", "VGND"], ["da"])
    Island(b, "B4", N, 0.64, 0.18, 2, 3435, "B", ["da", "VGND", "p"], ["D", "pb"])
    Island(b, "B5", N, 0.52, 0.15, 2, 4885, "B", ["ckb", "VGND", "ck"], ["CLK", "ckb"])
    Island(b, "B6", N, 0.81, 0.22, 2, 6335, "B", ["c1", "VGND", "c2"], ["ck", "c1"])
    Island(b, "B7", N, 0.81, 0.22, 1, 7865, "B", ["ckd", "VGND"], ["c2"])
    # ROW A
    Island(b, "A2", N, 0.42, 0.18, 2, 1965, "A", ["VGND", "s3", "m"], ["mb", "pb"], bare=(1,), y=365)
    Island(b, "A4", N, 0.64, 0.15, 1, 4435, "A", ["m", "dd"], ["p"], y=425)
    Island(b, "A6", N, 0.84, 0.18, 1, 6355, "A", ["pb", "s1"], ["ck"])
    Island(b, "A7", N, 0.84, 0.18, 1, 7365, "A", ["s1", "VGND"], ["ckd"])
    # ROW D
    Island(b, "D2", P, 0.42, 0.18, 1, 1965, "D", ["s2", "VPWR"], ["mb"])
    Island(b, "D4", P, 0.84, 0.15, 1, 3900, "D", ["dd", "m"], ["pb"])
    Island(b, "D5", P, 0.42, 0.18, 1, 4840, "D", ["m", "s2"], ["p"])
    Island(b, "D6", P, 0.42, 0.18, 1, 6355, "D", ["VPWR", "pb"], ["ck"])
    Island(b, "D7", P, 0.84, 0.18, 1, 7365, "D", ["pb", "VPWR"], ["ckd"])


# CLOCK AND PULSE

def pulse(b):
    for low, high in (("B5", "C5"), ("B6", "C6"), ("B7", "C7")):
        join_gates(b, low, high)

    # CLK and ckb
    cross(b, "ckb", "B5", "C5", 0)
    b.li1("ckb", 4925, LANE[0], 5725, LANE[1])
    contact(b, "ckb", 5640, BAND)
    b.poly("CLK", 5145, 1170, 5295, 1610)
    contact(b, "CLK", 5220, 1340)

    # ck crosses the band beside its strip, so that its contact can sit west of C1C2 on a
    # poly jog from the C1 gate. NA below and PA above share that gate.
    contact(b, "ck", 6120, BAND, across=False)
    b.poly("ck", 5985, 2450, 6815, 2600)
    b.li1("ck", 5765, 2100, 6205, 2270)
    b.li1("ck", 5765, 2780, 6205, 2950)
    b.li1("ck", 6035, 2100, 6205, 2950)
    b.poly("ck", 6615, 1155, 6795, 1450)
    b.poly("ck", 6615, 3730, 6795, 4600)

    # c1 and c2
    cross(b, "c1", "B6", "C6", 0)
    b.li1("c1", 6375, LANE[0], 7280, LANE[1])
    contact(b, "c1", 7195, BAND)
    strap(b, "c2", "B6", "C6", 2)
    contact(b, "c2", 8330, BAND, across=False)
    run(b, "c2", BAND, 7440, 8330, "met1", 70)
    b.mcon("c2", 8330, BAND)

    # ckd: one column from NB through the gap to PB
    cross(b, "ckd", "B7", "C7", 0)
    b.li1("ckd", 7550, LANE[0], 8075, LANE[1])
    contact(b, "ckd", 7715, BAND)
    b.poly("ckd", 7640, 1155, 7790, 4180)

    # s1 and the NAND pull-ups
    b.li1("s1", 6845, 410, 7575, 580)
    b.li1("pb", 6845, 4700, 7575, 4870)


# OUTPUT AND STORAGE

def output(b):
    join_gates(b, "B1", "C1")
    for index in (0, 2):
        cross(b, "Q", "B1", "C1", index)
    b.gate_contact("mb", 680, BAND)
    for x in (260, 1100):
        b.mcon("Q", x, 1200)
    run(b, "Q", 1200, 115, 1245, "met1", 70)

    # mb to the output gates, and to KN1 and KP1 by one poly column
    join_gates(b, "B2", "C2")
    cross(b, "mb", "B2", "C2", 1)
    b.mcon("mb", 2040, 2250)
    b.mcon("mb", 680, 2445, horizontal=False)
    b.met1("mb", 565, 2180, 2155, 2320)
    b.met1("mb", 565, 2180, 795, 2560)
    b.li1("mb", 1955, 2360, 2335, 2690)
    contact(b, "mb", 2250, BAND, across=False)
    b.poly("mb", 2240, 775, 2390, 4600)

    # m: band contact for the pFET drains, channel pad for the nFET drains
    contact(b, "m", 1700, BAND, across=False)
    b.poly("m", 1565, 1000, 1905, 1290)
    b.poly("m", 1755, 1000, 1905, 1420)
    contact(b, "m", 1700, 1130, across=False)
    b.li1("m", 1615, 910, 3015, 1080)
    b.li1("m", 2845, 700, 3015, 1080)
    b.li1("m", 2845, 410, 4645, 580)


# D DELAY, PULSE INVERTER AND TRANSMISSION GATE

def latch(b):
    join_gates(b, "B3", "C3")
    join_gates(b, "B4", "C4")

    # da and D
    cross(b, "dd", "B3", "C3", 0)
    cross(b, "da", "B4", "C4", 0)
    contact(b, "da", 2930, BAND, across=False)
    b.li1("da", 2845, LANE[0], 3645, LANE[1])
    contact(b, "D", 3785, 1335)
    b.li1("D", 3620, 1250, 3995, 1420)

    # pb: band contact for the pull-ups, poly below the D contact to KN2
    contact(b, "pb", 4235, BAND)
    b.mcon("pb", 4235, BAND)
    run(b, "pb", BAND, 4235, 6480, "met1", 70)
    b.poly("pb", 2615, 775, 2795, 1010)
    b.poly("pb", 2615, 860, 3280, 1010)
    b.poly("pb", 3130, 600, 3280, 1010)
    b.poly("pb", 3130, 600, 4325, 750)
    b.poly("pb", 4145, 600, 4325, 1480)
    b.poly("pb", 4160, 3810, 4310, 4370)

    # p crosses the band beside its strip, so that the pb contact can take the band. TN and
    # KP2 share one poly column through the gap east of DA/PINV.
    b.li1("p", 4375, 2100, 4750, 2270)
    b.li1("p", 4580, 2100, 4750, 2950)
    b.li1("p", 4375, 2780, 4750, 3030)
    b.li1("p", 4375, 1425, 4855, 1600)
    contact(b, "p", 4715, 1340)
    b.poly("p", 4660, 1140, 4810, 4430)
    b.poly("p", 4660, 4280, 5280, 4430)
    b.poly("p", 5100, 4280, 5280, 4600)

    # dd
    b.mcon("dd", 2590, 1580)
    run(b, "dd", 1530, 2590, 5765, "met1", 70)
    b.met1("dd", 5535, 1075, 5765, 1600)
    b.li1("dd", 4895, 410, 5735, 580)
    wire(b, "dd", 5650, 410, 1275)
    b.mcon("dd", 5650, 1190)
    b.li1("dd", 2505, 4035, 2675, 4375)
    b.li1("dd", 2505, 4205, 4110, 4375)


# KEEPER

def keeper(b):
    # m of TP and KP2 to the band contact
    b.li1("m", 4360, 4700, 5050, 4870)
    wire(b, "m", 4445, 3840, 4400)
    b.mcon("m", 4445, 3925)
    run(b, "m", 3925, 1585, 4590, "met1", 70)
    b.met1("m", 1585, 2525, 1815, 3995)
    b.li1("m", 1615, 2360, 1785, 2725)
    b.mcon("m", 1700, 2640)

    # s2
    wire(b, "s2", 2090, 4505, 4640)
    wire(b, "s2", 5415, 4505, 4640)
    b.mcon("s2", 2090, 4590)
    b.mcon("s2", 5415, 4590)
    run(b, "s2", 4590, 1945, 5560, "met1", 70)

    # pb of PA, PB and NA
    wire(b, "pb", 7490, 3825, 4300)
    b.mcon("pb", 7490, 3910)
    run(b, "pb", 3910, 6365, 7635, "met1", 70)
    b.met1("pb", 6365, 1110, 6595, 3980)
    wire(b, "pb", 6480, 1080, 1340)
    b.mcon("pb", 6480, 1255, horizontal=False)


# SUPPLIES

def supplies(b):
    # VGND: the row A devices below most row B sources leave no room for drops, so those
    # sources meet on two met1 buses that drop beside the output stage and C3
    for x in (680, 1620, 3040, 4010, 5430):
        b.mcon("VGND", x, 1915)
    run(b, "VGND", 1915, 535, 5575, "met1", 70)
    for x in (6950, 8480):
        b.mcon("VGND", x, 1830)
    run(b, "VGND", 1830, 6805, 8625, "met1", 70)
    wire(b, "VGND", 680, 0, 1200)
    wire(b, "VGND", 8480, 0, 1600)
    for x in (2090, 7940):
        wire(b, "VGND", x, 0, 500)

    # VPWR: TP covers the DA/PINV source and DB's rise would cut dd, so both join CB/CK's
    # source over met1, which rises through the D row with C1C2's
    for x in (3040, 4010, 5430):
        b.mcon("VPWR", x, 3230)
    run(b, "VPWR", 3230, 2895, 5575, "met1", 70)
    for x in (680, 1620, 8480):
        wire(b, "VPWR", x, 3600, 5440)
    b.li1("VPWR", 5345, 3900, 5515, 4265)
    b.li1("VPWR", 5345, 4095, 7035, 4265)
    b.li1("VPWR", 6865, 3600, 7035, 4265)
    b.li1("VPWR", 6395, 4095, 6565, 4700)
    for x in (2540, 6480, 7940):
        wire(b, "VPWR", x, 4900, 5440)


# PINS AND LABELS

def pins(b):
    f = b.frame
    f.pin("CLK", 5205, 1255, 5385, 1425)
    f.pin("D", 3825, 1250, 3995, 1420)
    f.pin("Q", 145, 1200, 345, 1500)
    f.body_labels()
    for net, x, y in (("ckb", 5010, 2000), ("ck", 5850, 2000), ("ckd", 7990, 2000), ("p", 4460, 2000),
                      ("pb", 4235, BAND), ("dd", 2590, 2000), ("m", 1700, BAND), ("mb", 2040, 2000)):
        f.label("li1.label", net, x, y)


def build():
    b = Builder(NAME, SITES, ROWS)
    islands(b)
    pulse(b)
    output(b)
    latch(b)
    keeper(b)
    supplies(b)
    pins(b)
    return b


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds") / f"{NAME}.gds"
    # npc is closed rather than merged into bounding boxes, because the boxes would reach
    # over the TN and KN drain licons
    build().write(out, npc="close")
