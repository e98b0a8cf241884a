source($input)
report("jotal extra rules", $report)

LICON_9_SPACE = 0.110  # licon.9
LICON_12_MAX = 5.705  # licon.12
LICON_15_ENCLOSURE = 0.100  # licon.15

diff = input(65, 20)
poly = input(66, 20)
licon = input(66, 44)
npc = input(95, 20)
psdm = input(94, 20)

poly_licon = licon.and(poly)
npc.enclosing(poly_licon, LICON_15_ENCLOSURE, euclidian).output("licon.15", "licon.15 : npc enclosure of poly licon : 0.1um")
diff.not_interacting(licon).output("licon.16", "licon.16 : source diff without licon")
diff.not(licon.sized(LICON_12_MAX / 2)).output("licon.12", "licon.12 : diff farther than 5.7um from a licon")
licon.and(poly).separation(psdm, LICON_9_SPACE).output("licon.9", "licon.9 : poly licon to psdm : 0.11um")
