# LIMITS
# From the SKY130 Process Design Rules, licon section, in um.
LICON_9_SPACE = 0.110  # licon.9
LICON_12_MAX = 5.700  # licon.12
LICON_15_ENCLOSURE = 0.100  # licon.15

# INPUT AND REPORT
$input or raise "jotal_extra.drc: no input, run with -rd input=FILE.gds"
$report or raise "jotal_extra.drc: no report, run with -rd report=FILE.lyrdb"

if $topcell && !$topcell.empty?
  source($input, $topcell)
else
  source($input)
end
report("Jotal extra licon rules", $report)

# LAYERS
diff = polygons(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
licon = polygons(66, 44)
areaid_ce = polygons(81, 2)
npc = polygons(95, 20)
psdm = polygons(94, 20)

gate = diff & poly
source_drain = diff - poly
bare = source_drain.not_overlapping(licon)

# LICON.12
# The limit itself passes, so the selection starts one database unit above it.
bare.with_bbox_max(LICON_12_MAX + 1.dbu, nil)
  .output("licon.12", "licon.12 : S/D without licon longer than #{LICON_12_MAX} um")

# LICON.16
# A piece between two gates is an inner node of a series stack and may go bare.
bare.not_interacting(gate, 2)
  .or(tap.not_overlapping(licon))
  .output("licon.16", "licon.16 : source diff or tap without licon")

# LICON.15
# Each flagged poly licon is reported whole, once, rather than as edge pairs.
poly_licon = licon.and(poly).not(areaid_ce)
short = npc.enclosing(poly_licon, LICON_15_ENCLOSURE, euclidian).polygons(1.dbu)
poly_licon.interacting(short)
  .or(poly_licon.not_inside(npc))
  .output("licon.15", "licon.15 : npc enclosure of poly licon under #{LICON_15_ENCLOSURE} um")

# LICON.9
# A cell's psdm may cover a poly licon that no diff is near, where the engines' p diff
# spacing cannot see it.
contact_on_poly = licon.and(poly)
contact_on_poly.and(psdm)
  .or(contact_on_poly.separation(psdm, LICON_9_SPACE, euclidian).polygons(1.dbu))
  .output("licon.9", "licon.9 : poly licon to psdm under #{LICON_9_SPACE} um")
